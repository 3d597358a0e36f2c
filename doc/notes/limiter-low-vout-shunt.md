# Shunt turned on below the clamp while vref was in dropout

## Case

Two related failures came from the gain stage below about 1.3 V, where the reference branch has no headroom and vref follows vout about 50 mV below it.

- With a five-transistor gain stage (diode load on the vref side), a 16 ms ramp of vout at tt drew 80 uA at 0.8 V and 140 uA at fast_hot. x had dropped to 0.2 V and the shunt gate was at 0.64 V.
- With longer loads (2 um by 40 um, or 1 um by 20 um) the limiter held vout at 0.97 V in the 1 ms limramp run at tt. With 2 um by 20 um the limloop operating point at slow_cold came out at 1.03 V with 1 mA in the shunt.

## Cause

With vref next to vout, the vref-side device of the pair has its gate above its drain (vout minus one load VSG), so it cannot carry the tail current. The tap side takes it, x falls and the shunt turns on, even though vref is above the tap. A longer load has a larger VSG and makes this worse.

## Fix

The vref-side device now drains straight to vout, so it keeps its tail current whatever the level of vref. The tap side has a current-source load of half the tail, fed from the core mirror, so the stage output is single-ended. A small pMOS gated by vref also holds x on vout while the core is still dead.

After the change limramp and limloop start up and settle at the clamp at tt, slow_cold and fast_hot, and the 16 ms ramp draws no more than the idle current below 1.2 V at all three corners.
