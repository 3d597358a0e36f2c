# CI over its CPU budget

## Case

`.ci/run` in a fresh clone with an empty HOME, 8 cores:

| Commit | Wall | CPU | Beside it |
|---|---|---|---|
| 7b8795f | 1091 s | 107.2 CPU-minutes | nothing |
| 747036b | 1590 s | 165.8 CPU-minutes | nothing |
| 262b297 | 1616 s | 157.7 CPU-minutes | `make steady` and `make sweeps` at nice 19 |
| 45e79b7 | 1370 s | 137.6 CPU-minutes | nothing |
| 7daf3f2 | 1274 s | 126.4 CPU-minutes | nothing |
| bf711fc | 2043 s | 175.4 CPU-minutes | the model's grid of `make sweeps`, three processes at normal priority, for most of the run |

The budget is about 150 CPU-minutes, so that a 2-core machine stays inside CI's 120-minute cut.

## Cause

Per-bench time, read from the run folders of the two later runs (last file written less first, one thread a run):

| Bench | 747036b | 262b297 |
|---|---|---|
| conv (7 points) | 62.7 min | 50.3 min |
| limstart (9 runs) | 49.3 min | 50.6 min |
| limdc (3 corners and 30 samples) | 15.4 min | 17.8 min |
| model | 8.3 min | 9.5 min |
| top | 7.0 min | 6.6 min |
| everything else | 16.2 min | 17.3 min |

- limstart gained its 1.22 Vpp strength (doc/notes/limstart-source.md): three more runs of about 5.5 minutes. Each run holds a step of about 5 ns for the whole millisecond: a copy of the tt, 1.2 Vpp deck of the 262b297 run with `length(time)` printed after `tran 5n 1m` gave 200,023 points. `tran` names no maximum step, and ngspice then limits the step to the 5 ns print step, although the deck's comment expects longer steps once the ripple stops at 100 us.
- The drive search started from the drives of the 150 pF pump (1.73 mA for 1.2 Vpp, 8 mA for 2.0 Vpp), which the 8-unit pump needs only 1.45 to 1.81 mA and 4.7 to 6.6 mA for, so the 2.0 Vpp searches took four runs at tt and slow_cold. 262b297 starts from 1.60 and 5.63 mA and needs one to three runs; conv fell by 12.4 minutes.

## Result

45e79b7 has the circuit, benches and drive search of 262b297 and changed only documents and a comment. Alone on the machine its run took 137.6 CPU-minutes, within the budget; the 157.7 of 262b297 includes the slowdown of the two runs at nice 19 beside it, which shared the cores. limstart's quiet part is still the largest single saving left: a maximum step after 100 us, with its figures compared against these before it is kept.

## The whole-cycle model

bf711fc solves the model over the whole cycle on the coil tank. Its CI run shared the machine with three processes of `make sweeps` for about 25 of its 34 minutes, so its 175.4 CPU-minutes are not its own; the run alone on the machine is recorded in the README once made. The model bench's and modelonly's solves take 3 to 7 s a corner, against about 3 s for the fixed-rail chain, and tests/test_model.py takes 2.7 minutes.
