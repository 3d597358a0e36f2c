# Static hysteresis of the power-good monitor

## What pgth read before

pgth read the thresholds on a 2 ms triangle of vout (0 to 1.6 V and back, 1.6 mV/us). The current-starved detector takes some microseconds to move det, so its delay added to both edges: on the extracted monitor at slow_cold the triangle gave 1.0839 V rising and 0.9581 V falling, 125.7 mV apart (CI run of 9775501), where the static thresholds are 1.0405 V and 0.9907 V, 49.8 mV apart. pg_hyst and pg_hyst_mc passed on the delay.

## The bench now

pgth runs the same triangle first. Its crossings bound the static thresholds: the rising one lies over the static rising threshold and the falling one under the static falling threshold. A second run of the same circuit takes vout to 0.1 V under the first rising crossing, ramps it at 1 mV/s to 5 mV over that crossing, climbs to 1.6 V, drops to 0.1 V over the first falling crossing and ramps down at 1 mV/s to 5 mV under it. The thresholds are read on the two slow parts. A static threshold outside its slow part is not crossed there, and its figure fails.

The longest step is 20 uV of vout on the slow parts (20 ms). With 0.2 mV steps, runs at 10, 1 and 0.1 mV/s gave 49.94, 49.69 and 49.80 mV at slow_cold: the steps, not the slope, moved the figure.

Extracted monitor of 9775501 alone, signoff/pgood.toml, `signoff sim signoff/pgood.toml pgth --corner C --at NAME=VALUE` on the bench of this change (hysteresis in mV, read from each run.log):

| corner | the bench: 1 mV/s, 20 uV steps | 0.1 mV/s | 10 mV/s | 1 mV/s, 5 uV steps |
|---|---|---|---|---|
| tt | 56.871 | 56.876 | 56.875 | 56.865 |
| slow_cold | 49.825 | 49.810 | 49.830 | 49.815 |
| fast_hot | 65.866 | 65.853 | 65.857 | 65.856 |

A ramp ten times slower moves the hysteresis by at most 0.015 mV and the rising threshold by at most 0.006 mV. One run takes about 6.5 s of CPU, where the triangle alone took about 3 s.

pg_level_high is read from 1 ms after the rising crossing (about 1 uV of vout later, since ngspice hands the time to alter and meas in six digits) to the top at 1.6 V.

On the monitor of 9775501 the bench gives, on signoff/hazir.toml (`signoff sim signoff/hazir.toml pgth`, 30 mismatch samples at tt): rising threshold 1.0128, 1.0405 and 1.0010 V at tt, slow_cold and fast_hot, 1.0012 to 1.0318 V in the samples; hysteresis 56.87, 49.83 and 65.87 mV, 55.29 to 59.60 mV in the samples. pg_hyst misses at slow_cold.

## Runs that stopped on 'timestep too small'

Steps of milliseconds on the slow parts, followed by the microsecond flip of the detector or by the start-up of the core, stopped some runs with 'timestep too small; trouble with node vout'. Each was seen in a `signoff sim signoff/hazir.toml pgth` run of 33 (the three corners and 30 samples at tt) on the monitor of the next change:

| second run | runs stopped |
|---|---|
| reltol 1e-6, abstol 1e-15 A, vntol 1e-9 V; vout through 1 kOhm | 2, at a falling flip |
| the same with 1 nF on vout | 1, at a falling flip |
| signoff's tolerances, 1 nF on vout | 5, at rising flips and at 5.9 ms |
| backward Euler (maxord=1), 1 nF on vout | 1, at 3.1 ms |
| backward Euler, print step 1 us (first steps a tenth of that, not of tmax) | 2, at rising flips |
| the same with rshunt 1e12 | 3, at 3.6 ms; the thresholds also moved by 0.2 mV |
| backward Euler, print step 1 us, vout driven by the source itself | none, and none in 30 samples of another seed |

The bench keeps the last: signoff's tolerances, backward Euler, a first step from a 1 us print step, and vout on the source. The 1 kOhm that fed vout on the triangle has no part in a static threshold, since the thresholds are read on vout itself.
