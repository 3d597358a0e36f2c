# conv at 50 us against a 400 us run

`make steady` holds the coil drive that each corner's 1.2 Vpp search found in a CI run for 400 us (extracted cascade, `python3 -m model.steady` in that run's clone) and reads the same figures over the last 20 carrier cycles. The allowed differences are 5 mV of vout, 1 point of PCE and 2 uA of limiter current.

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
