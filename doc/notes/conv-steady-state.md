# conv at 50 us against a 400 us run

`make steady` holds the coil drive that each corner's 1.2 Vpp search found in a CI run for 400 us (extracted cascade, `python3 -m model.steady` in that run's clone) and reads the same figures over the last 20 carrier cycles. The allowed differences are 5 mV of vout, 1 point of PCE and 2 uA of limiter current.

## On the pump of 8-unit Cc

Run in the clone of commit 262b297 whose CI run gave the README's figures (extracted cascade with Cc of 8 units, 0.2 um pMOS switches, two body selectors a well in stages 1 and 2 and six in stage 3).

| Corner | Drive | vout, 50 us / 400 us | PCE, 50 us / 400 us | Limiter, 50 us / 400 us |
|---|---|---|---|---|
| tt | 1.6087 mA | 1.41141 / 1.41145 V | 74.645 / 74.650% | 1.124 / 1.123 uA |
| slow_cold | 1.44593 mA | 1.27395 / 1.27815 V | 73.45 / 73.93% | 0.621 / 0.628 uA |
| fast_hot | 1.813 mA | 1.38530 / 1.38530 V | 61.764 / 61.765% | 1.968 / 1.968 uA |

- Every corner agrees within its tolerance; slow_cold by 4.2 mV against 5 mV, because the pump is still approaching its final value at 50 us, and the 50 us figure is the lower one. The same tail sets settle_1v2 at slow_cold (47.9 us in the 400 us run, 42.9 us in the 50 us run).
- The first attempt, in the clone of 747036b at the lowest priority beside a CI run, gave no figures: `make sweeps`, started in the same clone, rebuilt build/layout while the tt and fast_hot runs started, and the slow_cold run reached signoff's 30-minute limit.

## On the cell of 0350be6

Run in the clone of commit 0350be6 whose CI run gave the README's figures. The limiter cell is the final one of that pass.

| Corner | Drive | vout, 50 us / 400 us | PCE, 50 us / 400 us | Limiter, 50 us / 400 us |
|---|---|---|---|---|
| tt | 1.96868 mA | 1.45994 / 1.45998 V | 56.474 / 56.479% | 49.18 / 49.20 uA |
| slow_cold | 1.50882 mA | 1.35214 / **1.35902 V** | 75.59 / 76.35% | 0.624 / 0.647 uA |
| fast_hot | 2.15095 mA | 1.46641 / 1.46644 V | 54.558 / 54.561% | 4.038 / 4.033 uA |

- tt and fast_hot agree within 0.04 mV, 0.01 points and 0.02 uA: the limiter settles inside conv's 50 us run there.
- slow_cold misses by 6.88 mV (PCE +0.76 points, inside its tolerance). The limiter does not act there, and the pump approaches its final value with a time constant of about 9 us (doc/notes/conv-settle-slow-cold.md), so the 50 us figure is the lower one and vout_min holds with margin either way. The same tail sets conv's settle_1v2 figure at slow_cold (51.95 us in the 400 us run, 44.7 us in the 50 us run).
- The steady-state item stays open for slow_cold with that figure.

## On the cell of 1b2b423

| Corner | Drive | vout, 50 us / 400 us | PCE, 50 us / 400 us | Limiter, 50 us / 400 us |
|---|---|---|---|---|
| tt | 1.730 mA | 1.4869 / **1.4641 V** | 72.76 / **70.52%** | 2.64 / **8.11 uA** |
| slow_cold | 1.504 mA | 1.3440 / **1.3531 V** | 75.19 / **76.19%** | 0.62 / 0.61 uA |
| fast_hot | 2.150 mA | 1.4696 / 1.4696 V | 54.90 / 54.90% | 2.08 / 2.08 uA |

Only fast_hot agrees within 5 mV, 1 point of PCE and 2 uA of limiter current.

- At tt the fine path winds its gate down after the handover at 20.3 us, vout overshoots the 1.464 V knee, and the limiter takes over only near the end of the 50 us run. The settled output is 22.8 mV lower and the limiter takes 8.1 uA, inside the 12 uA row. PCE at tt settles at 70.5%, still above the 45% row and the 60% stretch row.
- At slow_cold the limiter does not act at 1.2 Vpp, and vout rises with the pump's own time constant of about 10 us. At 50 us it is still 9.1 mV short, so the CI figure is the lower one and vout_min holds with margin either way.
- conv's settle_1v2 row (every later cycle mean within 5 mV by 35 us) fails at both corners for the same reasons and stays open with them. A replica gate floor that ended the windup is described in doc/notes/limiter-two-paths.md, with the reason it was taken out; the cell of 0350be6 has a gate-floor diode in the sink instead.

## On the drawn core (circuit of d51ccba)

Run in the clone of commit 855b100 (/work/ci-j after its CI run, circuit and benches of d51ccba), with the extracted cascade, limiter and monitor. The drive is each corner's 1.2 Vpp search result of that run.

| Corner | vout, 50 us / 400 us | PCE, 50 us / 400 us | Limiter, 50 us / 400 us |
|---|---|---|---|
| tt | 1.40564 / 1.40556 V | 74.763 / 74.756% | 1.090 / 1.106 uA |
| slow_cold | 1.27080 / **1.27589 V** | 73.27 / 73.86% | 0.623 / 0.626 uA |
| fast_hot | 1.38529 / 1.38528 V | 61.762 / 61.761% | 1.979 / 1.979 uA |

- tt and fast_hot agree within 0.08 mV, 0.01 points and 0.02 uA.
- slow_cold misses by 5.09 mV against 5 mV (PCE +0.59 points, inside its tolerance): the same pump tail as before and as settle_1v2 at slow_cold. The 50 us figure is the lower one, so vout_min (1.2708 V against 1.2 V) holds either way. The item stays open in signoff/pending as steady_slow_cold.
- The 2.0 Vpp runs were not held for 400 us on the drawn core. A 60 us hand run at slow_cold and 2.0 Vpp with xctap at 29 um came within 3 mV of its 58 us value by 24 us (doc/notes/limiter-layout.md); the kept 28.5 um was not run past conv's 50 us.
