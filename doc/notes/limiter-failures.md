# Limiter: failures met during the first cut

Each case below was found in a schematic run of hazir_limiter and changed the cell or a bench.

## Divider tap followed the capacitors, not the diodes

The first divider used six diode-connected sg13_hv_pmos with each well on its source. At 0.24 V per element they carried about 4 pA at tt and 0.1 pA at slow_cold, so on a 10 ms sweep the tap sat at 0.74 vout (the ratio of the MIM and gate capacitances) instead of 5/6, and slow_cold did not clamp below 1.6 V. We moved each well to the element's own drain. The forward well bias raises the current about 25 times while every element still sees the same VSG, VDS and VSB, and the tap now holds 5/6 within 0.1% at all three corners. The top MIM is sized so that the capacitive ratio is also 5/6.

## A starved reference released the shunt

The first start-up detector released the hold once vref exceeded one VBE plus one nMOS VGS. At fast_hot that threshold is about 0.6 V, so at vout of 0.8 to 0.9 V the core was declared alive while its mirrors were still short of headroom. With vref at 0.6 V and the tap at 0.67 V the gain stage turned the shunt on, and the limiter sank 377 uA at 0.9 V. The detector now looks at the voltage across R2 (vref minus e3), which is the core current itself, so a starved core keeps the hold on.

## Stepped source read the slew of the gain stage

With a 10 Ohm source and 40 us steps, limdc gave a knee at 12 uA above the one at 2 mA. Below the knee the gain stage output rests at gnd, and on the first step past the knee it needs about 0.1 ms at a few nA to reach the shunt threshold, so the reading caught vout still rising. The bench now drives through 25 Ohm with 150 us fine steps, and the gain stage output mirrors are 1:4 (four times the output current with no change in idle current). The two readings now agree within 0.5 mV at every corner.

## Double injection at the pin returns zero

The limiter senses and sinks at its one pin, so the loop does not cross a break at the pin. A current injection there returns exactly the inverse of the voltage ratio (Tv Ti = 1 to 1e-8 in every run), and Middlebrook's double-injection formula gives T = 0. limloop therefore takes the phase margin from Tv = Z_net Y_lim, whose return difference has the zeros of the clamp loop plus those of the passive network, and prints the Tv Ti check beside it.

## limloop operating point at slow_cold

Without node sets the operating point at slow_cold settled in the dead state (no shunt current) or failed to converge, and ngspice fell back to a transient point with negative node voltages. The node sets in limloop now carry the clamping values of a slow_cold transient, and the deck prints `pm_deg = failed` when the shunt current is outside 0.3 to 2 mA.

## Open: 1 ms ramp at slow_cold

Under a 1 ms ramp to 3.0 V through 1 kOhm, vout peaks at 1.569 V at slow_cold (limit 1.50 V); tt gives 1.473 V and fast_hot 1.463 V, and every 100 ms ramp stays below 1.45 V. At slow_cold dn only falls to about one VBE (0.65 V at 0 C), so the pMOS that reads it releases the hold only near vout = 1.35 V. Until then the start current holds pb low and vref sits in dropout at vout minus 30 mV. After the release the core amplifier needs about 40 us to bring vref back to 1.19 V, and vout overshoots meanwhile. A weaker start current avoided the overshoot but left the core dead up to 1.4 V at slow_cold. The likely fix is a level shift for dn, so that the hold releases near 1.15 V at slow_cold.

## limloop voided by a vector from the operating-point plot

In the first whole `signoff run` with this limiter, limiter_pm had no value at any corner: ngspice warned that the vector isink was not available, and signoff voids a run on that warning. isink was set after `op` and read after `ac`, when the operating-point plot was no longer current. The deck now creates isink before the loop, so the assignment after `op` updates that vector, and limloop gave 92.7 to 107.1 deg at the three corners in the next CI run.
