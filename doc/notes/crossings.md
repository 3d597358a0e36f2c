# Crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, with crossings/hazir.toml: `make crossings` on commit a7bee8e (extracted cascade with Cc of 8 units, pMOS switches of 0.2 um, two body selectors a well in stages 1 and 2 and six in stage 3; about 42 minutes wall, three runs at a time) and `make crossings-monitor` on commit b9eb152 (the monitor cell has not changed since). The corners are ss_hot (ss, 70 C, res wcs, cap bcs, hbt wcs), ff_cold (ff, 0 C, res bcs, cap wcs, hbt bcs), ss_capwcs (ss, 0 C, every passive wcs), ff_capbcs (ff, 70 C, every passive bcs), and sf and fs at 0 C and 70 C with typical passives. Misses against the rows that CI holds at the three corners are marked in bold.

## Whole circuit, conv

| Case | vin_pp | vout | PCE | Start-up | Peak | Limiter | Handover | Settled | Stage-3 ratio |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot, 10 kOhm | 1.2020 V | 1.3582 V | 75.5% | 13.3 us | 1.3600 V | 0.97 uA | 22.3 us | **36.9 us** | 0.9682 |
| ss_capwcs, 10 kOhm | 1.1991 V | 1.3173 V | 75.0% | 17.2 us | 1.3191 V | 0.62 uA | 33.6 us | **43.0 us** | 0.9730 |
| ff_capbcs, 10 kOhm | 1.2001 V | 1.3579 V | 63.3% | 8.2 us | 1.3610 V | 1.89 uA | 12.6 us | 19.9 us | **0.9362** |
| ff_cold, 10 kOhm | 1.2000 V | 1.4291 V | 71.0% | 9.6 us | 1.4320 V | 1.29 uA | 18.1 us | 34.0 us | 0.9609 |
| fast_hot, 0.6 Vpp, 10 kOhm | 0.6001 V | 0.3014 V | 35.3% | none | 0.3018 V | 0.05 uA | none | 38.2 us | 0.9779 |
| tt, 2.0 Vpp, 50 kOhm | 1.9991 V | 1.4604 V | 2.3% | 1.6 us | 1.4671 V | 811 uA | 11.2 us | 26.7 us | 0.7519 |
| slow_cold, 2.0 Vpp, 50 kOhm | 1.9975 V | 1.4462 V | 2.8% | 1.8 us | 1.4514 V | 650 uA | 12.6 us | 33.2 us | 0.7478 |
| fast_hot, 2.0 Vpp, 50 kOhm | 1.9951 V | 1.4736 V | 2.0% | 2.0 us | 1.4987 V | 963 uA | 8.6 us | 19.9 us | 0.7606 |

- ff_cold, which missed PCE with Cc of 150 pF (42.6%, 106.8 uA in the limiter on 2e50c2c), now gives 71.0% with 1.29 uA: the pump sits 32 mV under the limiter's 12 uA point there (doc/notes/pump-window.md).
- ss_hot and ss_capwcs settle late for the reason slow_cold does: the limiter does not act there at 1.2 Vpp, and the pump approaches its final value slowly (doc/notes/conv-settle-slow-cold.md). Both start up within the 20 us row and hand over within 35 us.
- At ff_capbcs the stage-3 input amplitude is 0.9362 of the terminal amplitude, against 0.95. The MIM at bcs is the least capacitance, and the fast switches pass stage 3's charge in the shortest window, so the input droops most there; fast_hot, with the same transistors and cap wcs, gives 0.9514. The row is held at 1.2 Vpp only; at 2.0 Vpp the clamp draws the ratio to about 0.75 at every corner, as in CI.
- At fast_hot and 0.6 Vpp the output reaches 0.301 V, as the three-stage pump allows (the specification asks for 1.2 V only at 1.2 Vpp), and pg stays low (pg over vout 7.6e-5).
- At 2.0 Vpp and 50 kOhm the clamp holds 1.446 to 1.474 V at all three corners, with peaks of at most 1.499 V.
- Well and gate stress stayed inside their rows in every run (well excess at most 295.4 mV, LV gate voltage at most 1.156 V).

## Limiter

| Case | limdc 12 uA point | limdc 2 mA point | Current at 1.2 V | limramp 1 ms peak | limstart 2.0 Vpp peak | limstart handover | limstart settled at 40 us | limstart coarse overshoot |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.4568 V | 1.4579 V | 0.94 uA | 1.4800 V | 1.4985 V | 11.2 us | 0.24 mV | 3.1% |
| ff_cold | 1.4619 V | 1.4631 V | 1.06 uA | 1.4782 V | 1.4666 V | 10.8 us | 0.08 mV | 6.2% |
| ss_capwcs | 1.4477 V | 1.4481 V | 0.63 uA | not run | not run | not run | not run | not run |
| ff_capbcs | 1.4719 V | 1.4738 V | 1.69 uA | not run | not run | not run | not run | not run |

limstart picks its source strength by temperature, and crossings/runs runs it at its 2.0 Vpp strength (the deck's default), so ss_hot ran with the fast_hot source and ff_cold with the slow_cold source of doc/notes/limstart-source.md. Both met every limstart row. The 1.2 and 1.22 Vpp strengths were not run at the crossings.

## Earlier runs

On 2e50c2c (Cc of 150 pF) ff_cold gave PCE 42.6% against 45% with 106.8 uA in the limiter, and ss_hot and ss_capwcs settled in 37.7 and 45.2 us; every other crossing figure met its row.

The first crossings run (commit 1b2b423) missed the start-up row at ss_capwcs (21.0 us), the handover row there (36.1 us), the 2.0 Vpp peak at slow_cold (1.764 V) and, with the drive search of 01938b6 and the limiter of add0c44, PCE at ff_cold (42.3%, 108.7 uA in the limiter). Its 12 uA points were 1.4533 to 1.4762 V.

## Monitor

`make crossings-monitor` on the extracted monitor with five switched Rs units and the static pgth (doc/notes/pgood-static-hysteresis.md). Every monitor row was met at all eight crossings (pgth and pgstart). "none": pg did not cross half of vout before vout was gone.

| Crossing | Rising threshold | Hysteresis | Lowest pg over vout to 1.6 V | pg while vout below 0.85 V | Fall on a 20 us collapse |
|---|---|---|---|---|---|
| ss_hot | 1.0486 V | 105.66 mV | 0.99994 | 0.0377 V | 0.569 V |
| ff_cold | 0.9761 V | 85.87 mV | 0.99999 | 0.0373 V | 0.610 V |
| ss_capwcs | 1.0405 V | 84.00 mV | 0.99999 | 0.0456 V | none |
| ff_capbcs | 1.0009 V | 110.58 mV | 0.99999 | 0.0289 V | 0.692 V |
| sf_cold | 0.9799 V | 84.85 mV | 0.99999 | 0.0416 V | none |
| sf_hot | 0.9968 V | 108.89 mV | 0.99998 | 0.0328 V | 0.626 V |
| fs_cold | 1.0302 V | 84.56 mV | 0.99999 | 0.0411 V | none |
| fs_hot | 1.0440 V | 106.76 mV | 0.99995 | 0.0329 V | 0.673 V |

The table that this one replaces (note of 9bc7d7e), on the schematic monitor with three switched units and pgth's 2 ms triangle, gave 83.3 to 99.4 mV of hysteresis there, the detector's delay included. The columns of pg while vout is below 0.85 V and of the fall on a collapse moved with the extraction, not with the switched units: on this cell `signoff sim signoff/hazir.toml pgstart --corner slow_cold` gives 0.0456 V and no crossing on the extracted monitor, and 0.0101 V and 0.690 V with `--schematic`.
