# Wells behind their input at 2.0 Vpp on the drawn cascade

## Failure

On the extracted cascade of 837e4b2 (pMOS switches 240u at 0.2 um, one body selector a well in stages 1 and 2, three in stage 3), `signoff sim signoff/hazir.toml conv --corner slow_cold --at vin_pp=2.0 --at rload=10e3` gave well_fwd_mv = 307.4 against the 300 mV of well_forward_2v0. The schematic of the same sizes had given 297 mV (doc/notes/pump-window.md). tt and fast_hot gave 257.0 and 228.7 mV.

## Cause

The excess comes in the second carrier cycle of a run from 0 V. The largest ones, read from conv.dat of that run:

| Well | Excess | Time |
|---|---|---|
| stage 3, wp against a3p | 307.4 mV | 77.1 ns |
| stage 1, wn against rfn | 299.4 mV | 46.1 ns |
| stage 2, wn against a2n | 298.8 mV | 46.8 ns |
| stage 2, wp against a2p | 295.9 mV | 77.4 ns |

Between 56 and 72 ns the opposite input a3n falls by 0.4 V and pulls the stage-3 wp well down through the switch's gate-to-body capacitance, from 0.276 to 0.143 V, while the output hi is still near 8 mV. a3p then rises by 0.3 V in 4 ns. The input-side selector has only about 0.43 V of gate drive at that instant, under the LV pMOS threshold at ss and 0 C, so it conducts weakly and the well lags. In the last 20 cycles the excess is at most 144 mV. The drawn cell adds well and wiring capacitance that the schematic does not have, which accounts for the 10 mV between the two.

## Attempts

Each trial was a clone of 837e4b2 with the selectors changed in the schematics and in layout/hazir_cascade.tcl (sel_widths), extracted, and run with conv at slow_cold at the fixed drive that the search had found (4.72547 mA for 2.0 Vpp, 1.44898 mA for 1.2 Vpp):

| Selectors a well, stages 1, 2, 3 | Excess at 2.0 Vpp | vout at 1.2 Vpp | Start-up at 1.2 Vpp |
|---|---|---|---|
| 1, 1, 3 (837e4b2) | 307.4 mV | 1.2783 V | 18.05 us |
| 1, 1, 4 | 303.8 mV | 1.2782 V | 18.05 us |
| 2, 2, 3 | 305.7 mV | 1.2779 V | 18.05 us |
| 2, 2, 4 | 301.7 mV | 1.2778 V | 18.05 us |
| 2, 2, 6 | 294.1 mV | 1.2777 V | 18.09 us |
| 3, 3, 6 | 292.7 mV | not run | not run |

The selectors cost slow_cold less than a millivolt here, unlike the 0.3 um trials in doc/notes/pump-window.md, so the cascade takes two selectors a well in stages 1 and 2 and six in stage 3.

## Fix

Six selectors a well in stage 3 are drawn as one 6 um device. Its source and drain run in M2 along its width, and its lower gate pad then lies below the via2 of the gate's original route: the first drawing failed M2.b (6 markers) and then M2.d (one). The script now puts that via2 below the pad and widens a short M2 piece to the minimum area. `signoff run signoff/cascade.toml --only drc,lvs,pex` then passed in the trial clone. The figures of the committed cascade are those of the CI run named in the README.
