# limstart's source against the pump of 8-unit Cc

## Case

limstart starts the limiter and monitor from a source of the rectifier's strength: an open-circuit voltage behind a source resistance at each corner, fitted to hand runs of the cascade without the limiter. Up to 837e4b2 it used the strength of the cascade of 703d873 (Cc of 150 pF). The pump of 8-unit Cc and 0.2 um pMOS switches is weaker at tt and fast_hot and stronger at slow_cold, so the table was measured again.

## Runs

`signoff sim` of conv with the limiter replaced by 1 TOhm (a scratch copy of benches/conv.sp), on the extracted cascade, at a fixed coil drive and two loads, mean vout over the last 20 carrier cycles of a 50 us run. The open-circuit voltage and source resistance come from the two points; tau is fitted so that the source model, 1 - exp(-t/tau) behind that resistance into 10 kOhm and 1 nF, passes 1.0 V when the 10 kOhm run does (scipy solve_ivp and brentq).

| Strength | Drive | Corner | vout, first load | vout, second load | Voc | Rs | 1.0 V at | tau |
|---|---|---|---|---|---|---|---|---|
| 1.2 Vpp | 1.60238 mA | tt | 1.4128 V (10k) | 1.2652 V (8k) | 2.650 V | 8.75 kOhm | 8.87 us | 2.55 us |
| 1.2 Vpp | 1.60238 mA | slow_cold | 1.4594 V | 1.2382 V | 5.109 V | 25.0 kOhm | 10.19 us | 1.71 us |
| 1.2 Vpp | 1.60238 mA | fast_hot | 1.2944 V | 1.1971 V | 1.918 V | 4.82 kOhm | 8.09 us | 2.49 us |
| 1.4 Vpp | 2.70576 mA | tt | 1.8791 V (10k) | 1.4991 V (4.7k) | 2.424 V | 2.90 kOhm | 3.48 us | 1.68 us |
| 1.4 Vpp | 2.70576 mA | slow_cold | 2.0663 V | 1.5368 V | 2.976 V | 4.40 kOhm | 3.67 us | 1.56 us |
| 1.4 Vpp | 2.70576 mA | fast_hot | 1.6798 V | 1.4006 V | 2.041 V | 2.15 kOhm | 3.34 us | 1.56 us |
| 2.0 Vpp | 5.62867 mA | tt | 2.3217 V (10k) | 1.7572 V (2.2k) | 2.553 V | 996 Ohm | 1.32 us | 0.90 us |
| 2.0 Vpp | 5.62867 mA | slow_cold | 2.4919 V | 1.7868 V | 2.804 V | 1.25 kOhm | 1.35 us | 0.85 us |
| 2.0 Vpp | 5.62867 mA | fast_hot | 2.1436 V | 1.6718 V | 2.329 V | 865 Ohm | 1.30 us | 0.86 us |

Each drive is the one that conv's search found at tt for that amplitude with the limiter in place (1.2 and 2.0 Vpp on 837e4b2, 1.4 Vpp with the selectors of doc/notes/well-forward-2v0.md). The 1.2 and 2.0 Vpp rows ran on the cascade of 837e4b2 and the 1.4 Vpp rows on the cascade with two selectors a well in stages 1 and 2 and six in stage 3, which moved conv's vout by at most 4 mV. The deck uses one tau a strength, the tt fit, as before.

## Reading the deck again

The coarse copy takes a 10% load step (13.8 uA out of 138 uA) in its coarse phase. With the new 1.2 Vpp source the coarse shunt carries only 7.8 uA at tt, 14.9 uA at slow_cold and 1.4 uA at fast_hot before the step, so the step turns it off at tt and fast_hot and takes 91% of it at slow_cold. The overshoot figures there (0, 4.6 and 0%) read a shunt cut off, not the loop's response. The old 1.2 Vpp source put about 31 uA into the coarse shunt at tt and 38 uA at slow_cold, where the coarse loop overshot by 30.1% and 33.1%.

At the coarse knee (about 1.377 V at tt) the new sources give 145.5 uA at 1.2 Vpp and 361 uA at 1.4 Vpp, and the old one 168.2 uA, the current that the new pump gives near 1.22 Vpp by linear interpolation. limstart therefore keeps the old source as a third strength, labelled vin_pp = 1.22, with its old tau of 3 us, and its four rows run at 1.2, 1.22 and 2.0 Vpp.

## Figures

`signoff sim signoff/hazir.toml limstart --corner C` at each corner, with the deck of this note:

| Corner, strength | Peak | Handover | Settled at 40 us | Coarse shunt before the step | Coarse overshoot |
|---|---|---|---|---|---|
| tt, 1.2 Vpp | 1.4076 V | 20.6 us | 0.61 mV | 7.8 uA | 0% |
| tt, 1.22 Vpp | 1.4626 V | 19.7 us | 2.29 mV | 30.6 uA | **30.1%** |
| tt, 2.0 Vpp | 1.4642 V | 11.0 us | 0.18 mV | 1043 uA | 4.0% |
| slow_cold, 1.2 Vpp | 1.4455 V | 28.8 us | **19.3 mV** | 14.9 uA | 4.6% |
| slow_cold, 1.22 Vpp | 1.4476 V | 26.3 us | **7.5 mV** | 38.4 uA | **33.1%** |
| slow_cold, 2.0 Vpp | 1.4509 V | 11.3 us | 3.23 mV | 1025 uA | 3.6% |
| fast_hot, 1.2 Vpp | 1.2877 V | 14.9 us | 0.01 mV | 1.4 uA | 0% |
| fast_hot, 1.22 Vpp | 1.3231 V | 14.7 us | 0.02 mV | 1.4 uA | 0% |
| fast_hot, 2.0 Vpp | 1.4800 V | 8.9 us | 0.08 mV | 912 uA | 6.3% |

- At slow_cold the 1.2 Vpp source (5.109 V through 25.0 kOhm) and the 10 kOhm load give the hold capacitor a time constant of 7.1 us, and the handover comes at 28.8 us, so at 40 us vout is 1.4256 V, still rising to 1.4448 V. The source is stronger than the 1.2 Vpp operating point there, because the deck keeps tt's drive at every corner: at 1.60238 mA the slow_cold terminals reach 1.27 Vpp.
- The 1.22 Vpp figures equal those of the old 1.2 Vpp source in the CI run of 7b8795f (30.1% and 33.1%, 7.5 mV), as they must: the limiter and the source are the same.
- limstart_settle and limstart_coarse_overshoot stay in signoff/pending with these figures.
