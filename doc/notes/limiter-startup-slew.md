# Limiter slowed the 1.2 Vpp start-up through its Miller capacitor

## Case

With the two-path limiter (merged in commit 934a2b4) and the extracted cascade, conv at tt with a fixed coil drive of 1.73 mA took 20.0 us to bring vout to 1.1 V, against 9.5 us with the first limiter. From 0.6 V to 1.15 V the limiter sank 40 to 100 uA while its fine path was not valid and vout was well below the coarse knee.

## Cause

The 1.5 pF Miller capacitor couples every rise of vout into the shunt gate, and in the coarse phase only one coarse bias current (about 55 nA) pulls the gate down. The shunt therefore turns on until vout rises no faster than 55 nA / 1.5 pF, about 0.04 V/us. A 1.2 Vpp start-up needs about 0.1 V/us. A hand deck of the limiter alone behind a source of the rectifier's tt strength (2.44 V through 6.33 kOhm, rising with 8 us) reproduced it: 1.1 V at 24.0 us against 15.4 us with no limiter.

## Fix

The coarse gate sink is four bias currents instead of one (xcsk1 8u/2u). On the same hand deck, 1.1 V came at 16.3 us (tt) and 17.0 us (slow_cold), against 15.4 us with no limiter. Eight bias currents gave 16.0 us but lifted the coarse knee by 130 mV at 1 mA and let a current ramp of about 0.1 V/us overshoot to 1.62 V, because the coarse detector then has to source eight times more before it holds the gate.

| Gate sink | Coarse knee at 1 mA, tt / slow_cold / fast_hot | Peak on a 5 uA to 2.5 mA current ramp, tt / slow_cold / fast_hot | 1.1 V reached, tt / slow_cold |
|---|---|---|---|
| one bias current | 1.302 / 1.291 / 1.329 V | 1.312 / 1.298 / 1.348 V | 24.0 / not run |
| three | 1.360 / 1.340 / 1.397 V | 1.491 / 1.404 / 1.557 V | 16.8 / 17.9 us |
| four (kept) | 1.378 / 1.355 / 1.418 V | 1.557 / 1.462 / 1.573 V | 16.3 / 17.0 us |
| eight | 1.429 / 1.398 / 1.479 V | 1.624 / 1.622 / 1.629 V | 16.0 / 16.1 us |

The knees were read with the fine reference held at 0 V (a hand deck of the limiter alone, fed by a current ramp into 1 nF with 1 MOhm). The ramp peaks are a harsher case than any start-up bench (a stiff current into the bare hold capacitor). The coarse path's speed, not its knee, now sets the overshoot, and conv and limstart at 2.0 Vpp hold the peak row.

## The 2.0 Vpp peak at slow_cold

conv at 2.0 Vpp with the four-current sink (extracted cascade, fixed searches of this commit's tree) held vout at 1.4645 V (tt), 1.4527 V (slow_cold) and 1.4766 V (fast_hot), but peaked at 1.7126 V at slow_cold, 1.75 us after the start, against the 1.55 V row. vout passed 1.3 V at 1.25 us with only 14 uA in the shunt. The coarse bias starts with an overshoot, and four copies of it pull the shunt gate down faster than the Miller capacitor lifts it, so the rise is no longer slowed while the coarse detector is still charging the gate. tt and fast_hot peaked at 1.5001 V and 1.5042 V.

The same hand deck behind the 2.0 Vpp source of limstart (2.965 V through 632 Ohm at slow_cold, rising with 0.85 us) gave these peaks, with the 1.1 V times of the 1.2 Vpp deck beside them:

| Attempt | Peak, tt / slow_cold / fast_hot | 1.1 V reached, tt / slow_cold |
|---|---|---|
| two bias currents | 1.479 / 1.459 / 1.489 V | 18.2 / 20.0 us |
| three | not run / 1.629 V / not run | 16.8 / 17.9 us |
| four (kept) | 1.479 / 1.799 / 1.489 V | 16.3 / 17.0 us |
| one, plus three more through a 1 MOhm, 1 pF low-pass from cn | 1.039 / 1.224 / 1.484 V | 27.1 / 29.4 us |
| the same with 2 MOhm or 2 pF | 0.89 to 1.24 V | 40 to 56 us |

The low-pass loaded the coarse bias node and stalled its start, so vout hung near 1 V. No sink strength meets both the start-up row (20 us, locked) and the peak row (1.55 V) at slow_cold, so the four-current sink stays for the locked row and vout_peak_clamped is open at slow_cold. A fix must keep the shunt gate coupled to a fast rise until the coarse detector holds it, for example a sink that grows only after the coarse bias has settled.

## The slow_cold peak and the coarse-phase overshoot

### Case

With the four-current sink of add0c44, limstart at slow_cold peaked at 1.8036 V at 2.0 Vpp strength, and its coarse copy overshot by 32.6% at 1.2 Vpp strength (30.2% at tt), against 1.55 V and 25%. The start-up row (20 us) held at 19.5 us at slow_cold.

### Cause

A hand deck of limstart's start-up copy cut to 20 us (2.0 Vpp strength, slow_cold) showed the Miller capacitor clamping vout near 1.0 V at 1.0 us with 1 mA in the shunt. The coarse bias then started with cn at 0.90 V against 0.60 V settled, and the 8u/2u sink, an undegenerated mirror of cn, sank about 10 uA. It pulled the gate from 0.84 V to 0.31 V in 0.4 us, while ng overshot to 0.66 V (0.51 V settled) and raised the knee. xmc, limited by xcen, took until 1.75 us to recharge the gate, and vout peaked at 1.80 V.

At slow_cold the bias and ng also lag a 1.2 Vpp start. cn reaches 0.6 V at 9 us, cp starts at 9.5 us, and ng reaches 0.5 V only at 12 us. Until then xmc sees a low gate and sources current into the shunt gate against the sink.

The overshoot comes from xmc running at four bias currents at the knee, where its transconductance against the 1.5 pF sets a crossover too close to the output pole at 30 to 40 uA of shunt current.

### Attempts

Hand decks of limstart cut short (start-up copy for 20 us at 2.0 Vpp and 30 us at 1.2 Vpp, coarse copy with its 10% step at 150 us and 300 us in all), slow_cold, each a cell variant of add0c44. The 1.1 V time is that deck's own and reads 13.24 us where conv reads 19.5 us, so only its change counts.

| Cell | Peak, 2.0 Vpp | 1.1 V reached, 1.2 Vpp | Coarse overshoot, 1.2 Vpp |
|---|---|---|---|
| add0c44 (8u/2u sink) | 1.802 V | 13.24 us | 32.6% |
| extra three currents fed from cp, cut by a second pMOS detector on a tap at 18/24 of the ng string | 1.603 V | 15.28 us | not run |
| xcen 32u/0.5u | 1.732 V | not run | not run |
| xcen 64u/0.5u | 1.784 V | 15.33 us | not run |
| sink as four copies of xcn2 on Rb/4 (64u/2u, one unit) | 1.397 V | 14.52 us | 27.5% |
| the same with three copies (48u/2u, 4/3 of a unit) | 1.382 V | 15.38 us | not run |
| four copies at 16u/0.5u, one unit | not run | 16.59 us | not run |
| four copies at 32u/1u, one unit | not run | 14.92 us | not run |
| 8u/2u sink, xmc degenerated by one unit | 2.056 V | 12.39 us | 17.6% |
| four copies on Rb/4, xmc degenerated by one unit (kept) | 1.453 V | 13.66 us | 16.1% |

- **Lower trip.** The second detector shares ng, so during the ng lag its trip sat near 0.8 V and cut the extra sink through most of a 1.2 Vpp start at slow_cold. Its cp-fed sink also came up 2 us after cn. It was dropped.
- **Degenerated sink.** A copy of the bias branch carries four bias currents once the bias runs, but cn's overshoot adds only about its excess over Rb/4. This alone cured the peak. Its 128 um2 of gate on cn delays the bias by about 1 us, which cost 1.3 us of start-up.
- **Degenerated detector.** One Rb unit in xmc's source cuts its transconductance at the knee about three times and keeps it from fighting the sink while ng lags, which gave back 0.9 us of start-up. Alone it slows xmc's recharge of the gate and the 2.0 Vpp peak gets worse. It raises the coarse knee by about 80 mV.

### Results

`signoff sim` on commit a25b3aa, which holds the kept variant.

| Bench, corner | Figure | Value | Row |
|---|---|---|---|
| limstart, slow_cold, 1.2 Vpp | vout_peak, t_valid_us, coarse_overshoot_pct, settle_mv | 1.5158 V, 29.43 us, 16.08%, 24.64 mV | 1.55 V, 35 us, 25%, 5 mV |
| limstart, slow_cold, 2.0 Vpp | vout_peak, t_valid_us, coarse_overshoot_pct, settle_mv | 1.4637 V, 13.00 us, 0.31%, 2.42 mV | 1.55 V, 35 us, 25%, 5 mV |
| conv, slow_cold, 1.2 Vpp, extracted cascade | t_start_us, t_valid_us, vout, i_lim_ua | 19.966 us, 34.14 us, 1.3478 V, 0.60 uA | 20 us, 35 us, 1.2 V, 12 uA |
| conv, slow_cold, 2.0 Vpp, extracted cascade | vout_peak, vout, t_valid_us, t_settle_us | 1.4666 V, 1.4477 V, 14.05 us, 36.96 us | 1.55 V, 1.50 V, 35 us, 35 us |
| limstart, tt, 1.2 Vpp | vout_peak, t_valid_us, coarse_overshoot_pct, settle_mv | 1.4885 V, 21.03 us, 0.00%, 23.45 mV | 1.55 V, 35 us, 25%, 5 mV |
| limramp, fast_hot, 1 ms | vout_max | 1.5161 V | 1.50 V |

The coarse knee, read on a hand deck of the limiter alone with vref held at 0 V and a current ramp from 5 uA to 2.5 mA over 2 ms into 1 nF with 1 MOhm, was 1.4359 V at 1 mA at slow_cold and 1.5247 V at 1 mA at fast_hot. The ramp peaked at 1.641 V (slow_cold) and 1.709 V (fast_hot), against 1.462 and 1.573 V with the add0c44 sink, because the degenerated detector recharges the gate more slowly on that stiff ramp. The 10 uA point could not be read on this deck, because the shunt passes 10 uA through the Miller coupling while vout is still rising (0.51 V at fast_hot).

The start-up at slow_cold holds the row by only 34 ns (19.526 us before), and its drive search settled on 1.507 mA. The limramp miss is not the coarse path's. The same hand deck of limramp at fast_hot gave 1.5155 V with the add0c44 cell and 1.5162 V with the degenerated sink alone, with the peak at 559 us, on the fine knee.

Two things are still wrong with this cell. conv at 2.0 Vpp and slow_cold now settles at 36.96 us against the 35 us row, which was met before, so the row regresses there. At tt the raised coarse knee leaves only 6.4 uA in the coarse copy's shunt at 1.2 Vpp strength, less than the 10% step, so the overshoot figure of 0% only shows that the step switches the shunt off.

## The degenerated detector at tt and fast_hot, and 1 pF of Miller capacitance

The degenerated detector of a25b3aa was checked at the other corners with the core of 033a892. conv at tt and 1.2 Vpp then peaked at 1.5612 V, 22.6 us after the start, and conv at 2.0 Vpp and fast_hot at 1.5612 V, against the 1.55 V row. With the Rb unit in its source, xmc's current grows by only about 1 uA/V, so the coarse path needs about 0.2 V more than its onset before it outweighs the four-current sink. At tt vout rose to 1.556 V with about 1 uA in the shunt until the fine path took over at 19.5 us.

The variants below were run with `signoff sim` at a fixed coil drive (the drive that each case's search found on 033a892: 1.507 mA at slow_cold and 1.907 mA at tt for 1.2 Vpp, 9.309 mA at slow_cold and 13.31 mA at fast_hot for 2.0 Vpp), and limstart at slow_cold and 1.2 Vpp strength for the coarse-phase overshoot. Each was a worktree of 731b1f1 with only the named lines changed.

| Detector degeneration, Miller capacitor | Start-up, slow_cold | Peak, tt 1.2 Vpp | Peak, fast_hot 2.0 Vpp | Peak, slow_cold 2.0 Vpp | Coarse overshoot |
|---|---|---|---|---|---|
| one Rb unit, 1.5 pF (a25b3aa) | 19.97 us | 1.5612 V | 1.5612 V | 1.4611 V | 16.1% |
| one Rb unit, 1.0 pF | 17.94 us | not run | not run | 1.4631 V | 20.8% |
| half a unit, 1.0 pF | 17.98 us | 1.5392 V | 1.5321 V | 1.4572 V | 26.8% |
| none, 1.5 pF | 20.67 us | 1.4747 V | 1.4904 V | 1.4569 V | 27.5% |
| none, 1.0 pF (kept) | 18.42 us | 1.4924 V | 1.4937 V | 1.4570 V | 31.9% |

The two one-unit rows are searched runs (a25b3aa's cell on 731b1f1, and a worktree of 731b1f1 with 1 pF), so their drives differ slightly. The kept cell has no degeneration and 1 pF of Miller capacitance. It meets the peak rows at every corner with about 60 mV to spare and starts up at slow_cold in 18.4 us. limloop on it gave at least 51.8 deg.

The coarse-phase overshoot stays open. The detector runs at the sink current at the knee, and the start-up needs that sink to outweigh the Miller current (about 0.15 uA at 0.15 V/us on 1 pF). The detector's transconductance over the Miller capacitance then puts the integrating corner of the coarse loop near 1 MHz, well above its crossover at 30 to 40 uA of shunt current (below 100 kHz). A smaller capacitor needs a proportionally smaller sink, so the corner does not move, and degeneration softens the knee until the peak rows fail.
