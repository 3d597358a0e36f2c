# Pump sized to the kit's chip MIM

## Case

The cascade of 7b8795f drew 88 MIM units (Cc of 20 units of 70.62 um a coupling capacitor, Cs of 4 units of 57.47 um), 425,397 um2 against the kit's 174,800 um2 for a whole chip (MIM.gR). Its pump was also stronger than it needs to be where the corners are kind. At 1.2 Vpp the settled limiter took 49.2 uA at tt and 106.8 uA at ff_cold, and PCE fell to 56.5% and 42.6%, while slow_cold gave 75.6%.

The cascade now has 34 units: Cc of 8 units for each of the four coupling capacitors and Cs of 1 unit for each storage capacitor, 169,564 um2 in the drawn cell. With the limiter's 2,258 um2 the core stays within MIM.gR. The targets on the extracted cascade were vout at least 1.26 V and start-up at most 18 us at slow_cold, at most 12 uA in the limiter at every corner, PCE at least 70% at tt, and, with the limiter removed, a settled vout at least 30 mV under the limiter's 12 uA point at tt, fast_hot and ff_cold.

## Limits of the window

limdc on the limiter of 7b8795f gives the 12 uA point at 1.4596 V (tt), 1.4719 V (fast_hot), 1.4619 V (ff_cold) and 1.4476 V (slow_cold). With the limiter removed, the rectifier must therefore settle at or under 1.4296 V at tt, 1.4419 V at fast_hot and 1.4319 V at ff_cold.

Two project rows also bound the switches, and both were close in every trial:

- `stage3_amplitude` (stage-3 input amplitude at least 0.95 of the terminal amplitude) is lowest at fast_hot. With 60 pF of Cc the charge that stage 3 passes during its short conduction window pulls its input down by about 5% of the terminal swing, and stronger switches make the window shorter and the dip deeper. It is a droop figure here, not the divider against the stage input that it was written for.
- `well_forward` and `well_forward_2v0` (a pMOS terminal at most 300 mV over its well) are highest in the first carrier cycles of a run from 0 V. The stage input rises by about 0.3 V in 5 ns while the well still sits near 0 V, and the input-side selector, gated from the opposite input, needs a few nanoseconds to charge the well. The switch's gate-to-body capacitance grows with its length, so a longer pMOS slows the well. In the last 20 cycles the excess is at most 150 mV in every trial.

## Attempts

Each was one `signoff sim` of conv with the drive search, on the schematic cascade (a scratch configuration without the cascade's layout key), with the limiter and monitor of 7b8795f. "alone" means the same deck with the limiter replaced by 1 TOhm. Switch sizes are the pMOS width and length; the nMOS stays at 80 um and 0.3 um unless stated. The selector is the body selector's device width (0.13 um long).

| Trial | slow_cold vout, 1.2 Vpp | Start-up | Well, 1.2 / 2.0 Vpp | tt vout, PCE | fast_hot stage-3 ratio | Alone, ff_cold |
|---|---|---|---|---|---|---|
| 7b8795f switches (240u, 0.13u), 8-unit Cc, 1-unit Cs | 1.2006 V | 23.6 us | 247 mV / not run | 1.4213 V, 75.4% | not run | not run |
| 240u, 0.3u | 1.2834 V | 17.3 us | 309 / 339 mV | 1.3982 V, 74.1% | 0.9576 | 1.4210 V |
| 360u, 0.3u | 1.2962 V | 16.3 us | 298 mV / not run | 1.4094 V, 73.6% | 0.9430 | 1.4209 V |
| 240u, 0.3u, selectors 3u | 1.2665 V | 18.2 us | 294 / 323 mV | not run | not run | not run |
| 240u, 0.3u, input-side selector 3u | 1.2582 V | 18.7 us | 295 mV / not run | not run | not run | not run |
| 240u, 0.3u, output-side selector 3u | 1.2786 V | 17.4 us | 308 mV / not run | not run | not run | not run |
| 240u, 0.3u, well-to-input MOS capacitor of half the switch | 1.2393 V | 20.1 us | 195 mV / not run | not run | not run | not run |
| 240u, 0.25u | 1.2846 V | 17.5 us | 296 mV / not run | not run | not run | not run |
| 240u, 0.2u | 1.2796 V | 18.0 us | 281 / 307 mV | 1.4085 V, 74.7% | 0.9523 | not run |
| 300u, 0.2u | 1.2967 V | 16.9 us | 277 / 299 mV | 1.4176 V, 74.4% | 0.9449 | 1.4283 V |
| 300u, 0.2u, selectors 2u | not run | not run | 294 mV at 2.0 Vpp | not run | not run | not run |
| 240u, 0.2u, stage-3 selectors 3u | 1.2748 V | 18.2 us | 276 / 297 mV | not run | 0.9513 | not run |
| 240u, 0.25u, stage-3 selectors 3u | 1.2768 V | 17.9 us | 291 / 312 mV | not run | 0.9543 | not run |
| stages 1 and 2 300u, stage 3 240u, 0.2u | 1.2902 V | 17.5 us | 280 mV / not run | not run | 0.9506 | not run |
| stages 1 and 2 300u, stage 3 240u, 0.2u, stage-3 selectors 4u | 1.2844 V | 17.8 us | 272 mV / not run | not run | 0.9495 | not run |
| stages 1 and 2 300u, stage 3 200u, 0.2u, stage-3 selectors 4u | 1.2674 V | 18.9 us | not run | not run | 0.9534 | not run |
| 300u, 0.2u, nMOS 60u | 1.2275 V | 20.0 us | 266 mV / not run | not run | 0.9569 | not run |

- The pMOS at 0.3 um gives the start-up and vout that slow_cold needs with 60 pF of Cc, and it keeps every corner inside the window. At 2.0 Vpp its wells lag by 339 mV in the first cycle, and wider selectors cost slow_cold more than they gain on the well.
- A well-to-input capacitor lets the well follow its input (195 mV), but it shuttles charge every cycle and costs 44 mV at slow_cold.
- A narrower nMOS helps the stage-3 ratio at fast_hot but loses 69 mV at slow_cold, because the stage-2 and stage-3 nMOS carry their source 0.4 to 0.9 V above the substrate.

## On the extracted cascade

The chosen trial, "240u, 0.2u, stage-3 selectors 3u", was drawn in 837e4b2: cascade drc (MIM.gR included), lvs and pex passed, and the F3 patch was caught. conv on its extracted cascade then gave 307.4 mV of well excess at 2.0 Vpp and slow_cold, and the selectors went to two a well in stages 1 and 2 and six in stage 3 (doc/notes/well-forward-2v0.md). The figures below are hand runs of `signoff sim signoff/hazir.toml conv` with the drive search, 1.2 Vpp and 10 kOhm, on the extracted cascade with those selectors; ff_cold ran with the corners of crossings/hazir.toml. "Alone" is the same run with the limiter replaced by 1 TOhm, against the limiter's 12 uA point less 30 mV (limdc on the limiter of 7b8795f).

| Corner | vout | PCE | Limiter | Start-up | Well, 1.2 Vpp | Stage-3 ratio | Alone | Alone limit |
|---|---|---|---|---|---|---|---|---|
| tt | 1.4057 V | 74.7% | 1.10 uA | 11.1 us | 224.9 mV | 0.9691 | 1.4118 V | 1.4296 V |
| slow_cold | 1.2743 V | 73.5% | 0.62 uA | 18.2 us | 277.8 mV | 0.9597 | not run | at least 1.32 V at 1.2 Vpp |
| fast_hot | 1.3848 V | 61.8% | 1.97 uA | 7.9 us | 178.5 mV | 0.9514 | 1.3861 V | 1.4419 V |
| ff_cold | see doc/notes/crossings.md | | | | | | 1.4300 V | 1.4319 V |

At 2.0 Vpp and slow_cold the well excess is 295.4 mV (limit 300 mV).

- Every corner is inside the window at tt, fast_hot and ff_cold, with 47.8, 55.8 and 31.9 mV under the 12 uA point. ff_cold has the least margin.
- The limiter takes 1.10 uA at tt against 49.2 uA with 150 pF, and PCE at tt rises from 56.5% to 74.7%.
- At slow_cold, vout is 1.2743 V against the 1.26 V target and start-up takes 18.2 us against the 18 us target: 0.2 us over. The locked startup row (20 us) holds. The "stages 1 and 2 300u" trial started in 17.5 us on the schematic, but it strengthens tt and ff_cold, where ff_cold alone has 1.9 mV left over its limit; it was not drawn.
- The architecture's slow_cold line of the window (at least 1.32 V at 1.2 Vpp) is not met: conv at slow_cold gives 1.2743 V with 0.62 uA in the limiter (the rectifier alone was not run there). The 1.32 V was the floor for a start-up of 18 to 19 us, and the start-up row it protects holds at 18.2 us; the specification's vout_min (1.2 V) holds with 74 mV.
