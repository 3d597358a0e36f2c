# conv at 50 us against a 400 us run

`make steady` holds the coil drive that each corner's 1.2 Vpp search found in the CI run of commit 1b2b423 for 400 us (extracted cascade, `python3 -m model.steady` in that run's clone) and reads the same figures over the last 20 carrier cycles.

| Corner | Drive | vout, 50 us / 400 us | PCE, 50 us / 400 us | Limiter, 50 us / 400 us |
|---|---|---|---|---|
| tt | 1.730 mA | 1.4869 / **1.4641 V** | 72.76 / **70.52%** | 2.64 / **8.11 uA** |
| slow_cold | 1.504 mA | 1.3440 / **1.3531 V** | 75.19 / **76.19%** | 0.62 / 0.61 uA |
| fast_hot | 2.150 mA | 1.4696 / 1.4696 V | 54.90 / 54.90% | 2.08 / 2.08 uA |

Only fast_hot agrees within 5 mV, 1 point of PCE and 2 uA of limiter current.

- At tt the fine path winds its gate down after the handover at 20.3 us, vout overshoots the 1.464 V knee, and the limiter takes over only near the end of the 50 us run. The settled output is 22.8 mV lower and the limiter takes 8.1 uA, inside the 12 uA row. PCE at tt settles at 70.5%, still above the 45% row and the 60% stretch row.
- At slow_cold the limiter does not act at 1.2 Vpp, and vout rises with the pump's own time constant of about 10 us. At 50 us it is still 9.1 mV short, so the CI figure is the lower one and vout_min holds with margin either way.
- conv's settle_1v2 row (every later cycle mean within 5 mV by 35 us) fails at both corners for the same reasons and stays open with them. A gate floor that ended the windup is described in doc/notes/limiter-two-paths.md, with the reason it was taken out.
