# Crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, with crossings/hazir.toml and `make crossings` (commit 1b2b423, extracted cascade) and `make crossings-monitor` (commit b9eb152, the same monitor cell). The corners are ss_hot (ss, 70 C, res wcs, cap bcs, hbt wcs), ff_cold (ff, 0 C, res bcs, cap wcs, hbt bcs), ss_capwcs (ss, 0 C, every passive wcs), ff_capbcs (ff, 70 C, every passive bcs), and sf and fs at 0 C and 70 C with typical passives. Misses are marked in bold.

## Whole circuit, conv

| Case | vin_pp | vout | PCE | Start-up | Peak | Limiter | Handover | Settled |
|---|---|---|---|---|---|---|---|---|
| ss_hot, 10 kOhm | 1.2027 V | 1.4403 V | 76.7% | 13.3 us | 1.4424 V | 1.02 uA | 22.3 us | 39.2 us |
| ss_capwcs, 10 kOhm | 1.1981 V | 1.3523 V | 75.2% | **21.0 us** | 1.3548 V | 0.64 uA | **36.1 us** | 46.2 us |
| ff_capbcs, 10 kOhm | 1.2001 V | 1.4578 V | 55.7% | 6.8 us | 1.4624 V | 2.03 uA | 11.9 us | 21.7 us |
| ff_cold, 10 kOhm, commit 01938b6 | 1.1997 V | 1.4616 V | **42.3%** | 7.3 us | 1.4768 V | **108.7 uA** | 16.4 us | **35.4 us** |
| fast_hot, 0.6 Vpp, 10 kOhm | 0.5991 V | 0.3793 V | 43.5% | none | 0.3799 V | 0.64 uA | none | 40.3 us |
| tt, 2.0 Vpp, 50 kOhm | 1.9987 V | 1.4645 V | 0.97% | 0.80 us | 1.5002 V | 1844 uA | 10.6 us | 30.9 us |
| slow_cold, 2.0 Vpp, 50 kOhm | 1.9986 V | 1.4531 V | 1.17% | 0.98 us | **1.7640 V** | 1463 uA | 10.5 us | 33.7 us |
| fast_hot, 2.0 Vpp, 50 kOhm | 2.0025 V | 1.4766 V | 0.83% | 0.76 us | 1.5041 V | 2200 uA | 8.4 us | 25.1 us |

- ss_capwcs misses the 20 us start-up row by 1.0 us. It is slow_cold with 10% more capacitance everywhere, so the thin margin at slow_cold (19.5 us) does not cover it. The limiter costs about 2.6 us of the start-up at slow_cold (doc/notes/limiter-startup-slew.md), and recovering that is the mend.
- At ff_cold the drive search of 1b2b423 missed 0.25% after four runs, because the limiter clamps at 1.2 Vpp and the terminal amplitude hardly grows with the drive. The row above is from commit 01938b6, whose search met it in five runs (1.1997 Vpp at 2.438 mA), with the limiter cell of add0c44. The rest of the table is from 1b2b423. At ff_cold the limiter sinks 108.7 uA at the 1.2 Vpp operating point against the 12 uA row, PCE falls to 42.3% against the 45% row, and the output settles 0.4 us after the 35 us row.
- At fast_hot and 0.6 Vpp the output reaches 0.379 V, as the three-stage pump allows (the specification asks for 1.2 V only at 1.2 Vpp), and pg stays low (pg over vout 9.5e-6).
- At 2.0 Vpp and 50 kOhm the clamp holds 1.453 to 1.477 V at all three corners, and the slow_cold peak of the start-up is 1.764 V, the same miss as vout_peak_clamped at 10 kOhm.
- Well and gate stress stayed inside their rows in every run (well excess at most 286.6 mV, LV gate voltage at most 1.163 V).

## Limiter

| Case | limdc 12 uA point | limdc 2 mA point | Current at 1.2 V | limramp 1 ms peak | limstart 2.0 Vpp peak | limstart handover | limstart settled at 40 us |
|---|---|---|---|---|---|---|---|
| ss_hot | 1.4615 V | 1.4611 V | 0.95 uA | 1.4944 V | 1.4835 V | 11.7 us | 1.83 mV |
| ff_cold | 1.4677 V | 1.4674 V | 1.05 uA | 1.4966 V | 1.4863 V | 10.9 us | 0.34 mV |
| ss_capwcs | 1.4533 V | 1.4528 V | 0.63 uA | not run | not run | not run | not run |
| ff_capbcs | 1.4762 V | 1.4767 V | 1.69 uA | not run | not run | not run | not run |

limstart picks its source strength by temperature, so ss_hot ran with the fast_hot source and ff_cold with the slow_cold source. Both met every limstart row.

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
