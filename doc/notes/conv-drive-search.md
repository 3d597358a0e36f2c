# conv drive search missed its tolerance in four runs

The first drive search scaled the drive by the ratio of target to measured amplitude and then took secant steps on a linear scale. In a trial `signoff run` of the whole circuit it missed the 0.25% tolerance after four runs at fast_hot at 1.2 Vpp (amplitudes 0.929, 1.068, 1.036 and 1.608 V) and at 2.0 Vpp (2.008 V on the fourth run), and the bench stopped with an error.

- Cause: the amplitude grows much more slowly than the drive once the limiter or the heavier rectifier load acts, so proportional steps undershoot, and a secant through two points that straddle the clamp's onset can point the wrong way.
- Fix: the first drive scales with vin_pp to the power 1.5, extrapolation assumes a power law with an exponent fitted to the last two runs (less 15%, held between 0.3 and 1), and once the target is bracketed the next drive interpolates between the brackets on log scales.
- The non-monotonic amplitude at fast_hot was traced to the limiter, not to the search (see the limiter notes).

## Four runs were too slow on the extracted cascade

On the extracted cascade a 50 us conv run took about 4.5 minutes with steps of at most 0.5 ns, and the searches took three or four runs, so conv alone would have needed about 110 CPU-minutes in CI. At 2.0 Vpp the search also missed its tolerance after four runs at every corner (last amplitudes 1.913 V at fast_hot, 1.969 V at slow_cold and 1.944 V at tt), because the first drive of 2.8 mA gave only 1.27 Vpp and the clamp holds the amplitude's exponent near 0.2 to 0.5.

- Fix: the first drive is the tt drive (1.73 mA at 1.2 Vpp) scaled with vin_pp to the power 1.3 below 1.2 Vpp and 3 above it, where the first exponent is 0.47. Steps are held to 1 ns, 74 points a carrier cycle. Each run prints its drive and amplitude.
- With the same cell and a fixed drive of 1.73 mA at tt (the cell with the gate floor of doc/notes/limiter-two-paths.md), 1 ns against 0.5 ns moved vout by -1.0 mV (1.4586 V against 1.4596 V), PCE by -0.05 points, the terminal amplitude by -0.03% and the limiter current by -1.0 uA (9.8 against 10.8 uA), at about two thirds of the time.
- Results: the searches met 0.25% in one run at tt, two at fast_hot and three at slow_cold at 1.2 Vpp, and in two or three runs at 2.0 Vpp. A run takes about 2 minutes.

## The search crept along the clamped branch

At ff_cold, a crossing, the search missed 0.25% after four runs on commit 1b2b423 (1.136, 1.178, 1.184 and 1.189 Vpp for 1.73 to 2.16 mA). On commit add0c44, with the limiter's new gain stage, the unchanged search missed in the same way at ff_cold (1.136, 1.170, 1.180 and 1.188 Vpp for 1.73 to 2.23 mA) and also at tt (1.183, 1.187, 1.193 and 1.196 Vpp for 1.73 to 1.88 mA), so the typical conv row gave no figure.

- Cause: the limiter clamps there at 1.2 Vpp and the terminal amplitude hardly grows with the drive. The exponent fitted to the last two runs fell to about 0.07 to 0.12 after the 15% cut, but the floor of 0.3 held each step to 2 to 9% of the drive, and the amplitude rose by only 0.2 to 0.9% a run.
- Fix: below the target the floor is 0.05, raised where needed so that no step exceeds 1.25 times the drive (and never above 0.3). Above the target it stays 0.3, because the exponent is larger again below the clamp's onset and a bigger step down overshoots. Inside a bracket the next drive interpolates on log scales with the bracket's own exponent and no floor, and a bracket whose higher drive gave no more amplitude is halved on a log scale. The search stops after six runs.
- Whenever the amplitude is above the target or the cut exponent is at least 0.3, the new rules pick the drive that the old ones picked. Replayed on the drives and amplitudes logged by the 1b2b423 runs (the signed-off corners at 1.2 and 2.0 Vpp and the eight conv crossings), they choose the same drive at every run of every search except ff_cold's.

The table compares the unchanged include on add0c44 with the new one on 01938b6. The two commits simulate the same cells and benches apart from the include. Every case is conv into 10 kOhm on the extracted cascade, run with `signoff sim signoff/hazir.toml conv --corner C --at vin_pp=V --at rload=10e3` (ff_cold with crossings/hazir.toml). Where both searches finished, they ran the same drives and gave the same amplitudes.

| Case | Runs, add0c44 | Runs, 01938b6 | Last run, 01938b6 |
|---|---|---|---|
| tt, 1.2 Vpp | 4, missed (1.1961 V) | 4 | 1.2005 V at 1.940 mA |
| slow_cold, 1.2 Vpp | 4 | 4 | 1.1988 V at 1.507 mA |
| fast_hot, 1.2 Vpp | 2 | 2 | 1.2008 V at 2.150 mA |
| tt, 2.0 Vpp | 3 | 3 | 1.9992 V at 11.37 mA |
| slow_cold, 2.0 Vpp | 2 | 2 | 1.9997 V at 9.309 mA |
| fast_hot, 2.0 Vpp | 2 | 2 | 1.9956 V at 13.31 mA |
| ff_cold, 1.2 Vpp | 4, missed (1.1876 V) | 5 | 1.1997 V at 2.438 mA |

A run takes about 2 minutes, so the longest search now costs about 12 CPU-minutes against 8 before. At tt the search met the target in four runs where the unchanged one gave no figure.
