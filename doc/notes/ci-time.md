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
| 0429b0b | 1865 s | 174.4 CPU-minutes | nothing |
| d0538e6 | 1519 s | 144.2 CPU-minutes | nothing |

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

## The whole-cycle model and limstart's step

bf711fc solves the model over the whole cycle on the coil tank. Its CI run shared the machine with three processes of `make sweeps` for about 25 of its 34 minutes. 0429b0b, which changed only documents and generated plots, ran alone: 174.4 CPU-minutes, over the budget. The model is not the cause: modelonly at tt takes 38 CPU-seconds, and the model bench about 3 minutes a corner with its transistor run. The same ngspice deck (the model bench's transistor run at tt) took 1 min 47 s of CPU at 07:40 with other runs beside it and 2 min 7 s at 11:00 alone, so the machine itself ran about 19% slower than for the run of 7daf3f2 (126.4 CPU-minutes).

limstart's `tran 5n 1m` now names a 10 ns maximum step. `signoff sim` of limstart at the three corners and three strengths, against the run folders of the CI run of 0429b0b:

| Maximum step | CPU for the nine runs | Largest change of a figure |
|---|---|---|
| 5 ns (the print step, before) | about 54 minutes (run folders) | |
| 20 ns | 18.8 minutes | settle_mv by 0.5 mV, vout_peak by 1.5 mV at tt, 2.0 Vpp |
| 10 ns (kept) | 29.9 minutes | settle_mv by at most 0.35 mV (slow_cold, 2.0 Vpp: 3.23 to 3.58 mV, limit 5); t_valid_us by 0.015 us; the coarse overshoot by 0.007 points; vout_peak under 0.1% |

At 10 ns the one-cycle mean at 40 us still sees about seven points a carrier cycle, which is where settle_mv moves.

d0538e6, with the 10 ns step, took 144.2 CPU-minutes alone on the machine, within the budget; its limstart figures at slow_cold, 1.2 Vpp are settle_mv 19.449 mV and, at 1.22 Vpp, 7.524 mV and a coarse overshoot of 33.12%.

## The whole core drawn

With the limiter and the monitor extracted, the first run (366e856) took 172.4 CPU-minutes up to the end of signoff/hazir.toml, over the budget: every limiter bench ran 12 to 34% longer on the extracted limiter (1072 capacitors, 57 resistor units against 21). limdc now names its stair's 2 us rise as the maximum step instead of 0.5 us; its 33 runs fell from about 1342 s to about 390 s, and all 66 knee figures stayed within 0.12 mV. Dropping the resistor bodies' substrate capacitance left 1520 fF and fewer capacitors in the limiter. The run of a84ead4 took 146.1 CPU-minutes and 1969 s wall up to the end of signoff/hazir.toml, and signoff/limiter.toml and signoff/pgood.toml about 3 CPU-minutes more.

The run of d51ccba (first-order Gear in idle, limdc, limiv and limramp; the model bench's transistor run on the extracted limiter and monitor) stopped after signoff/hazir.toml, so it printed no CPU total; its spec check took 1097 s against 1011 s for the run of 7cae9c8 before those changes. First order costs limdc about 24% more CPU a run (13.0 against 10.4 s); the model bench's transistor run with the extracted blocks took 2 min 37 s at tt alone on the machine, against about 2 min 23 s with the schematics in a loaded CI run (doc/notes/extraction-order.md).

The run of 855b100, whose circuit and benches are those of d51ccba, finished whole alone on the machine: 1903 s wall and 139.6 CPU-minutes (user 138 min 9 s, system 1 min 29 s), within the budget. Its spec/values.csv of hazir is byte-identical to that of the d51ccba run.

## The limiter's loop from the rectifier

The CI run of 9775501 (limloop with the rectifier as its source, the gain stage on 0.4 of a core current) took 2542 s wall and 200.0 CPU-minutes (user 198 min 34 s, system 1 min 28 s) in a fresh clone alone on the machine, over the budget of about 150. Its spec step of signoff/hazir.toml took 1386 s, against 1097 s in the run of d51ccba.

limloop's 21 new cases a corner add about 5 CPU-minutes (2 min 13 s at slow_cold against 37 s for the 16 stiff cases alone). The circuit change does not slow the other benches. The tree of 743c11c and that of 9775501 were run side by side under the same load after the CI run: conv at 2.0 Vpp at slow_cold and fast_hot 28.99 and 28.76 CPU-minutes (three search runs each in both), limstart at slow_cold and 1.22 Vpp 4 min 18 s and 4 min 21 s, and limdc, limfloor and limramp with their samples 19.41 and 19.58 CPU-minutes. The rest of the difference against the 139.6 CPU-minutes of 855b100 was not traced, and the whole CI of 743c11c was not run again on this machine; the item stands in signoff/pending as ci_time.

## The static power-good thresholds

The first CI run of the static pgth (c2525bf) stopped after signoff/hazir.toml on the model's block table (doc/notes/pgood-static-hysteresis.md): 178.1 CPU-minutes (user 175 min 56 s, system 2 min 8 s) and 2335 s wall, without the model's slow_cold runs. The run of f789b8e, which sweeps the limiter's and the monitor's currents in decks of their own, finished whole in a fresh clone alone on the machine: 2281 s wall and 172.1 CPU-minutes (user 170 min 4 s, system 2 min 0 s), still over the budget. pgth's second run adds about 3.5 CPU-seconds to each of its 36 runs in signoff/hazir.toml and signoff/pgood.toml, about 2 CPU-minutes. By hand at slow_cold the split decks took 14 s and 1 s, where the shared deck ran 60 s before it failed; at tt and fast_hot the two were not timed. The whole run took 28 CPU-minutes less than that of 9775501; why was not traced.

The same circuit and benches ran three more times in fresh clones, with byte-identical values.csv in every configuration: a8d6376 in 2310 s wall and 183.1 CPU-minutes, c9080bb in 2132 s and 168.5, and 1b87ca7 in 1824 s and 131.0. Over these four runs the same work varies by 52 CPU-minutes, so one run under 150 does not show that the budget holds.
