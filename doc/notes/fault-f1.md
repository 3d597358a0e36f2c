# Fault F1, a stage-2 pMOS gate slip

## Case

F1 is planted by tests/faults/stage2_pmos_gate.patch, a change to layout/hazir_cascade.tcl and cells/hazir_cascade.spice. In stage 2 the pMOS switch mp1 (a2p to v2) takes its gate contacts out at the bottom, onto the a2p gate bar, which is lengthened to reach them. Its top contacts no longer reach the a2n bar. The switch is then a diode-connected pMOS from a2p to v2, and the other seven devices of the stage and both other stages are drawn as before.

## Extracted netlist

`make extracted` on a copy of commit 725c963, with and without the patch, gives the same 24 merged devices and the same 46 node pairs of wiring capacitance. Exactly one device line differs:

```
- XM2 a2p a2n v2 xs2_wp sg13_lv_pmos ad=4.56e-11 pd=0.00025824 as=4.71e-11 ps=0.00026884 w=0.00024 l=1.3e-07 ng=48 pre_layout=0
+ XM2 a2p a2p v2 xs2_wp sg13_lv_pmos ad=4.56e-11 pd=0.00025824 as=4.71e-11 ps=0.00026884 w=0.00024 l=1.3e-07 ng=48 pre_layout=0
```

Only capacitor values on stage-2 nets move. The gate plate's coupling to the well follows the gate (a2n to xs2_wp falls from 19.2 to 1.0 fF, a2p to xs2_wp rises from 2.3 to 20.7 fF), a2n to v2 falls from 86.7 to 78.5 fF and a2p to v2 rises from 86.1 to 94.1 fF. Magic's layout and extraction logs are the same as on the clean copy, and Magic's own full DRC reports the same 1048 items on both GDS files (the Slt.c, MIM.i and MIM.e items that Magic's rule set also gives on the clean cascade).

Note that signoff matches the extraction against the schematic before it simulates it. With the layout patched alone, conv stopped with "not an extraction of this cell" on nets a2p and a2n and no row was measured, which would have caught the fault for the wrong reason. The patch therefore gives stage 2 of cells/hazir_cascade.spice the same slip, through a copy of the stage (hazir_stage_slip, with XMP1 hi inp inp wp), and netgen matches the patched extraction uniquely. The [[fault]] entry rebuilds with `make extracted` and fails the model_vout row, which the modelonly bench (the characterisation and the model, with no transistor run) prints.

## Results

conv (`signoff sim -j 1 signoff/hazir.toml conv --at vin_pp=1.2 --at rload=10e3`), extracted cascade with the schematic limiter and monitor, commit 725c963 (design files as in 0350be6). The clean slow_cold and tt runs were repeated on the same commit, and the clean fast_hot figures are those of the CI run of 0350be6.

| Corner | Cascade | Drive | vout | PCE | Limiter | Start-up to 1.1 V |
|---|---|---|---|---|---|---|
| tt | clean | 1.9687 mA | 1.4599 V | 56.47% | 49.18 uA | 7.9 us |
| tt | F1 | 1.5569 mA | 1.2139 V | 58.73% | 0.96 uA | 22.9 us |
| slow_cold | clean | 1.5089 mA | 1.3522 V | 75.59% | 0.62 uA | 17.3 us |
| slow_cold | F1 | 1.0905 mA | 0.5940 V | 30.93% | 0.01 uA | none |
| fast_hot | clean (CI) | | 1.4664 V | 54.56% | 4.04 uA | 6.4 us |
| fast_hot | F1 | 1.9823 mA | 1.2352 V | 44.27% | 1.71 uA | 10.6 us |

- The slip takes vout under 1.20 V at slow_cold only. At tt it leaves vout 14 mV above the row and at fast_hot 35 mV, so a model that meets its own 4% row may land on either side of 1.20 V at those corners.
- At tt and slow_cold the drive search settles at a lower coil drive than on the clean cascade, because the slipped rectifier loads the tank less at the same terminal amplitude.
- At tt the limiter no longer takes its 49 uA, and PCE rises with the slip. At fast_hot PCE falls under the 45% row.
- At slow_cold the output stays at 0.59 V and pg stays low.

## Caught by the model

The model reads the slipped device line from the extracted netlist and characterises mp1 with its gate on its own input. `signoff run signoff/hazir.toml --only faults` on commit 66cbb36 (the model with 64 phases a cycle) failed model_vout under the patch at slow_cold.

| Corner | model_vout, clean | model_vout, F1 | Transistors, F1, 1.2 Vpp searched | Fixed-drive run, F1: vin_pp, vout | Model at that amplitude |
|---|---|---|---|---|---|
| tt | 1.458 V | 1.328 V | 1.214 V | 1.341 Vpp, 1.413 V | 1.460 V |
| slow_cold | 1.315 V | **1.032 V** | 0.594 V | 1.339 Vpp, 1.080 V | 1.306 V |
| fast_hot | 1.434 V | 1.319 V | 1.235 V | 1.247 Vpp, 1.276 V | 1.367 V |

- Like the transistors, the model takes vout under 1.20 V only at slow_cold, which is enough for the fault to fail its row.
- Under the slip the model reads high, by 3.3% at tt, 7.1% at fast_hot and 20.9% at slow_cold against the fixed-drive transistor run, because the half-wave stage 2 conducts once a cycle at an angle far from the clean operating point, where the 4% row holds. The slipped rectifier also loads the tank less, so at the fixed drive the terminals reach 1.25 to 1.34 Vpp instead of 1.2 Vpp.

## On the cascade of 8-unit Cc

With the cascade of a7bee8e the model under F1 stopped at tt and slow_cold before the chain was given its own bracketed root (doc/notes/model-solver.md). With it, model_vout under F1 reads 0.978 V at tt, 1.029 V at slow_cold and 1.171 V at fast_hot, so the fault now fails its row at every corner; clean, the row holds at 1.3798 V at tt (hand runs of `signoff sim signoff/hazir.toml modelonly`, the fault in a clone with the patch applied).
