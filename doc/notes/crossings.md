# Crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, with crossings/hazir.toml: `make crossings` on commit 2e50c2c (extracted cascade, the limiter cell of 0350be6; about 35 minutes wall, three runs at a time) and `make crossings-monitor` on commit b9eb152 (the monitor cell has not changed since). The corners are ss_hot (ss, 70 C, res wcs, cap bcs, hbt wcs), ff_cold (ff, 0 C, res bcs, cap wcs, hbt bcs), ss_capwcs (ss, 0 C, every passive wcs), ff_capbcs (ff, 70 C, every passive bcs), and sf and fs at 0 C and 70 C with typical passives. Misses against the rows that CI holds at the three corners are marked in bold.

## Whole circuit, conv

| Case | vin_pp | vout | PCE | Start-up | Peak | Limiter | Handover | Settled |
|---|---|---|---|---|---|---|---|---|
| ss_hot, 10 kOhm | 1.1997 V | 1.4348 V | 76.6% | 12.6 us | 1.4368 V | 1.28 uA | 22.2 us | **37.7 us** |
| ss_capwcs, 10 kOhm | 1.2021 V | 1.3675 V | 76.0% | 17.8 us | 1.3697 V | 0.62 uA | 34.3 us | **45.2 us** |
| ff_capbcs, 10 kOhm | 1.2004 V | 1.4577 V | 55.5% | 6.2 us | 1.4623 V | 2.89 uA | 11.6 us | 15.7 us |
| ff_cold, 10 kOhm | 1.1998 V | 1.4626 V | **42.6%** | 6.1 us | 1.4668 V | **106.8 uA** | 15.0 us | 29.5 us |
| fast_hot, 0.6 Vpp, 10 kOhm | 0.6000 V | 0.3844 V | 44.4% | none | 0.3850 V | 0.19 uA | none | 41.1 us |
| tt, 2.0 Vpp, 50 kOhm | 1.9993 V | 1.4605 V | 0.96% | 0.72 us | 1.4730 V | 1845 uA | 8.9 us | 24.2 us |
| slow_cold, 2.0 Vpp, 50 kOhm | 1.9997 V | 1.4469 V | 1.16% | 0.84 us | 1.4651 V | 1465 uA | 6.7 us | 18.6 us |
| fast_hot, 2.0 Vpp, 50 kOhm | 1.9953 V | 1.4737 V | 0.83% | 0.69 us | 1.4924 V | 2187 uA | 7.4 us | 18.6 us |

- ss_hot and ss_capwcs settle late for the reason slow_cold does: the limiter does not act there at 1.2 Vpp, and the pump approaches its final value with a time constant near 9 us (doc/notes/conv-settle-slow-cold.md). ss_capwcs now starts up in 17.8 us and hands over in 34.3 us, inside the 20 us and 35 us rows that it missed on the cell of 1b2b423 (21.0 and 36.1 us).
- At ff_cold the pump reaches the fine knee at 1.2 Vpp, and the settled limiter takes 106.8 uA, so PCE falls to 42.6% against the 45% row. It is the case of limiter_leak_1v2 at tt with a stronger pump (doc/notes/limiter-current-at-1v2.md), and it stays on the crossings item of signoff/pending.
- At fast_hot and 0.6 Vpp the output reaches 0.384 V, as the three-stage pump allows (the specification asks for 1.2 V only at 1.2 Vpp), and pg stays low (pg over vout 9.0e-6).
- At 2.0 Vpp and 50 kOhm the clamp holds 1.447 to 1.474 V at all three corners, with peaks of at most 1.492 V. The 1.764 V peak of slow_cold on the cell of 1b2b423 is gone.
- Well and gate stress stayed inside their rows in every run (well excess at most 286.6 mV, LV gate voltage at most 1.170 V).

## Limiter

| Case | limdc 12 uA point | limdc 2 mA point | Current at 1.2 V | limramp 1 ms peak | limstart 2.0 Vpp peak | limstart handover | limstart settled at 40 us | limstart coarse overshoot |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.4568 V | 1.4579 V | 0.94 uA | 1.4800 V | 1.4960 V | 10.0 us | 0.39 mV | 1.5% |
| ff_cold | 1.4619 V | 1.4631 V | 1.06 uA | 1.4782 V | 1.4710 V | 9.4 us | 0.26 mV | 1.7% |
| ss_capwcs | 1.4477 V | 1.4481 V | 0.63 uA | not run | not run | not run | not run | not run |
| ff_capbcs | 1.4719 V | 1.4738 V | 1.69 uA | not run | not run | not run | not run | not run |

limstart picks its source strength by temperature, and crossings/runs runs it at its 2.0 Vpp strength, so ss_hot ran with the fast_hot source and ff_cold with the slow_cold source. Both met every limstart row. The 1.2 Vpp strength was not run at the crossings.

## On the cell of 1b2b423

The first crossings run (commit 1b2b423) missed the start-up row at ss_capwcs (21.0 us), the handover row there (36.1 us), the 2.0 Vpp peak at slow_cold (1.764 V) and, with the drive search of 01938b6 and the limiter of add0c44, PCE at ff_cold (42.3%, 108.7 uA in the limiter). Its 12 uA points were 1.4533 to 1.4762 V.

## Monitor

Every monitor row was met at all eight crossings (pgth and pgstart).

| Crossing | Rising threshold | Hysteresis | Lowest pg over vout to 1.6 V | pg while vout below 0.85 V | Fall on a 20 us collapse |
|---|---|---|---|---|---|
| ss_hot | 1.0723 V | 99.4 mV | 0.99983 | 0.0081 V | 0.776 V |
| ff_cold | 0.9957 V | 83.3 mV | 0.99987 | 0.0079 V | 0.749 V |
| ss_capwcs | 1.0692 V | 99.1 mV | 0.99981 | 0.0101 V | 0.717 V |
| ff_capbcs | 1.0174 V | 89.9 mV | 0.99988 | 0.0063 V | 0.795 V |
| sf_cold | 1.0044 V | 90.6 mV | 0.99983 | 0.0090 V | 0.707 V |
| sf_hot | 1.0165 V | 93.8 mV | 0.99985 | 0.0070 V | 0.756 V |
| fs_cold | 1.0540 V | 91.4 mV | 0.99984 | 0.0090 V | 0.758 V |
| fs_hot | 1.0642 V | 94.8 mV | 0.99986 | 0.0071 V | 0.804 V |
