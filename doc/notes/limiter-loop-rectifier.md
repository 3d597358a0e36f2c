# Limiter loop with the rectifier as its source

## Case

limloop drove the limiter through 0.5 to 5 kOhm with a 10 kOhm load, and its lightest case was 10 uA of shunt current. The rectifier near the knee is a much weaker source than that, and the datasheet's loads reach 50 kOhm. `make source-resistance` (benches/rectout.sp) holds vout of the extracted cascade 10 mV either side of 1.455 V at seven coil drives from 0.8 to 6 mA and takes the mean current over the last 20 carrier cycles of a 30 us run:

| Corner | Current at 1.455 V | Output resistance |
|---|---|---|
| tt | 3 to 903 uA | 5.6 to 11.1 kOhm |
| slow_cold | 20 to 898 uA | 13.4 to 25.2 kOhm |
| fast_hot | 26 to 893 uA | 2.4 to 5.4 kOhm |

limloop now also runs the limiter from that resistance, read from the table at the current that the cascade gives at each case, into 5, 10 and 50 kOhm, at 5 uA to 1 mA of shunt current (pm_rect_deg, the project row limiter_pm_rectifier). On the cell of 743c11c it gave 36.7 deg at slow_cold, 5 uA into 50 kOhm, 38.4 deg at 10 uA, 49.1 deg at tt and 63.8 deg at fast_hot at worst (`signoff sim`, extracted limiter, commit e0301b9).

## Cause

The fine loop is a proportional path and an integrating path onto the shunt gate. The Miller capacitor puts about 0.6 of a step of vout onto the gate (0.58 to 0.64 at fast_hot from an ac run of the schematic), and the gain stage integrates the tap error onto the gate, so the controller has a zero at (5/6) gm / Cc, near 150 to 200 kHz with a full core current in the tail. With 50 kOhm and about 14 kOhm of source the hold capacitor's pole lies near 14 kHz, and at 5 uA the shunt's gm puts the crossover at 36 to 54 kHz, between the pole and the zero. Both add nearly 90 deg of lag there, and a one-pole model of the plant with that zero gives the 36.7 deg that limloop found.

## Attempts

Each was a copy of the cell of e0301b9 on the schematic limiter, with `signoff sim` of limloop at slow_cold and fast_hot and of limramp at fast_hot. The foot is the limiter's incremental conductance at 5 uA at fast_hot, from an operating-point sweep of the pin in 0.1 mV steps. There 5 uA into 5 kOhm from the rectifier needs more than 0.54 mS for the loop gain to reach 1 (the cell of e0301b9 has 0.61 mS), and 10 uA from 500 Ohm in the stiff cases needs more than 2.1 mS. The start-up is conv at slow_cold at a fixed coil drive of 1.44651 mA (1.2000 Vpp), schematic limiter and extracted cascade, where the cell of e0301b9 gives 18.42 us.

| Variant | pm_rect_deg, slow_cold | limramp 1 ms, fast_hot | Foot, 5 uA | What else |
|---|---|---|---|---|
| e0301b9 | 36.8 deg | 1.4874 V | 0.61 mS | |
| two rhigh units in each source of the gain stage's pair | 51.0 deg | not run | | no crossover at fast_hot, 5 uA from the rectifier and 10 uA from 500 Ohm |
| four units | 61.1 deg | 1.4918 V | 0.23 mS | no crossover at fast_hot as above; idle at tt 1.299 against 1.202 uA |
| six units | 68.8 deg | 1.4931 V | | |
| four units, floor diode 400u | 59.5 deg | 1.4989 V | 0.51 mS | no crossover at fast_hot, 5 uA into 5 kOhm |
| four units, floor diode 600u | 58.9 deg | 1.5039 V | 0.81 mS | |
| Miller capacitor 1.5 pF | 44.3 deg | | | |
| Miller capacitor 2 pF | 50.6 deg | | | start-up 21.33 us from the drive search, and 21.29 us with the coarse sink doubled |
| tail 0.5 of a core current | 49.6 deg | not run | 1.87 mS | |
| tail 0.4 | 55.3 deg | 1.5094 V | 2.76 mS | |
| tail 0.25 | 69.5 deg | 1.5271 V | | |
| three units, tail 0.7 | 58.7 deg | 1.4991 V | 0.59 mS | |
| the same with a boost branch, 2 or 4 times the excess of the source current over 1.1 times the sink, through a diode into the gate | | 1.4965, 1.4976 V | 0.57, 0.52 mS | no crossover at fast_hot, 5 uA into 5 kOhm |
| tail 0.5, floor diode 100u | 50.6 deg | 1.4973 V | 0.87 mS | |
| tail 0.4, floor diode 80u | 56.3 deg | 1.5016 V | 0.93 mS | |
| tail 0.4, floor diode 80u, twelve VBE units | 56.3 deg | 1.4911 V | 0.94 mS | start-up 19.01 us; drawn and extracted, see below |
| tail 0.4, floor diode 200u, twelve VBE units, boost of 4 times over 1.2 times the sink | 52.3 deg | 1.4904 V | 2.85 mS | start-up 18.38 us; limstart at tt, 1.22 Vpp: 43.3 mV at 40 us, the gate overshot after the handover and had no boost to come down |
| tail 0.4, floor diode 80u, twelve VBE units, 0.15 pF from gate to gnd (kept) | 56.4 deg | 1.4935 V | | start-up 18.20 us |

- **Source resistors.** They cut the pair's gm at an unchanged tail, so the 1 ms ramp hardly moved, but they cut the stage's DC gain with it. At fast_hot the knee's foot, where the gate rests on the floor diode, reaches up to about 5 uA, and the loop gain at 5 and 10 uA fell under 1. At 1.2 V the pair also stayed in its linear range at the 107 mV of error that vref's dropout leaves, and the shunt carried 115 nA against 18 nA.
- **Miller capacitor.** It lowers the zero without touching the DC gain, but it puts more of a 1.2 Vpp start-up onto the gate before the coarse bias runs, and a stronger coarse sink does not give that time back.
- **Tail.** A lower tail lowers gm and the current that the floor diode carries at balance, so the foot moves down to a few uA and the DC gain stays. It also lowers the floor and the current that lifts the gate on a slow ramp, and the 1 ms ramp passed 1.50 V at fast_hot. A floor diode smaller in proportion keeps the floor's level, and twelve VBE units in place of nine move the knee about 10.5 mV lower, which gives the ramp its margin back. The knee at 12 uA is then 1.4406 V at slow_cold and 1.4625 V at fast_hot, against 1.40 and 1.48 V.
- **Gate capacitance.** The smaller floor diode took about 0.15 pF off the gate, so the Miller capacitor put a larger share of a rising vout onto it. `signoff run` of signoff/hazir.toml on the extracted cell without xcg (the tree of e0301b9 with this cell) missed the start-up row at slow_cold: 20.1158 us at the 1.19894 Vpp where the drive search stopped, and 20.0026 us at 1.19997 Vpp with a fixed drive, against 19.5606 us at 1.19992 Vpp for the extracted cell of e0301b9 at the same drive. With the floor diode back at 200u the schematic gave 18.42 us, as before. A 10 by 10 um MIM from the gate to gnd (xcg) gives the capacitance back, and the margin does not move with it.

## Fix

The gain stage's tail is 0.4 of a core current (xmt2 1.6u/20u), the floor diode xgd is 80u/0.5u, a fifth of the shunt, the gate carries xcg, and the reference has twelve VBE units. `signoff run` of signoff/hazir.toml on the drawn and extracted cell, in the CI run of 9775501 (the same spec/values.csv as a `signoff run` of its tree before the commit):

| Row | Before (CI run of d51ccba) | After | Limit |
|---|---|---|---|
| limiter_pm_rectifier, worst | 36.7 deg (e0301b9) | 55.2 deg, slow_cold, 5 uA into 50 kOhm | at least 45 |
| limiter_pm, worst | 60.6 deg | 79.8 deg, fast_hot | at least 45 |
| startup, slow_cold | 19.67 us | 19.12 us at 1.19893 Vpp | at most 20 |
| limiter_slow_ramp, 1 ms | 1.4892 V, fast_hot | 1.4975 V slow_cold, 1.4960 V fast_hot, 1.4934 V tt | at most 1.50 |
| limiter_knee_low, limiter_knee_high | 1.4478, 1.4739 V | 1.4409 V slow_cold, 1.4636 V fast_hot | at least 1.40, at most 1.48 |
| idle_current, tt | 1.2034 uA | 1.0687 uA | at most 1.5 |
| vout_peak_clamped, fast_hot | 1.552 V | 1.5313 V | at most 1.55 |
| settle_2v0, slow_cold | 19.62 us | 28.13 us | at most 35 |
| limstart_settle, 1.22 Vpp, tt and slow_cold | 6.28, 5.94 mV | 33.9, 34.2 mV | at most 5 (open) |

The 1 ms ramp is now closest at slow_cold, where the gate must climb from its floor near 0.45 V to about 0.7 V on the smaller tail, and vout passes the knee by 57 mV for a few microseconds (a hand run of the extracted cell: error zero at 530 us, peak at 554 us). The 2.0 Vpp peak at fast_hot comes under its row, from the lower knee and the added gate capacitance, and its pending row is gone.

What the slower gain stage costs is the recovery of the gate after the handover, when the coarse path has left vout under the fine knee and the gate at its floor. limstart's vout at 40 us at the 1.22 Vpp strength stands about 34 mV from its final value at tt and slow_cold, on the open row limstart_settle. A hand run of that case at tt (first 150 us, the extracted cell without xcg) shows vout 35 mV over the knee after the handover and the gate climbing from 0.28 to 0.50 V over 20 us on about 40 nA, and vout within 1 mV of its final value from about 52 us.

## Settling of the CI figures

The gate's slower climb moves the clamp's settling, so conv was held at the drive of the CI run of 9775501 for 200 us (`signoff sim` with `drive_fixed` and `t_run=200e-6` on the tree of fbac765, whose circuit is that of 9775501) and read as conv reads its 50 us run. At 2.0 Vpp vout came out 0.16 mV (tt), 2.80 mV (slow_cold) and 0.11 mV (fast_hot) lower than the CI figures, and the limiter current within 0.3 uA. At 1.2 Vpp at fast_hot, where the limiter takes the most current at that amplitude, vout was 0.18 mV lower, PCE 0.02 points lower and the limiter current 0.06 uA higher. 1.2 Vpp at tt and slow_cold was not run again; there the limiter carries under 1 uA, and `make steady` (steady_slow_cold) covers the pump's own tail.
