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

pg_level_high is read from 1 ms after the rising crossing, about 1 uV of vout later, to the top at 1.6 V. The gap is 1 ms because ngspice hands the time to alter and meas in six digits, 0.1 ms where the crossing lies (71 to 84 s at the three corners).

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

## Cause

The hysteresis is the PTAT drop on the Rs units that xmh shorts while pg is high: I·Rs,switched = (units/3)·n·VT·ln 8, since the core sets I·Rb = n·VT·ln 8 on three units of Rb. Three units gave 56.9 mV at 37 C, and the drop falls with absolute temperature, to 49.8 mV at 0 C with slow devices, with nothing left for mismatch (the mismatch run at tt kept 55.3 mV or more; twenty samples at slow_cold in hand runs went down to 47.1 mV).

## The mend

Rs keeps its 17 units, so the rising threshold, one VSG of Mdet plus the drop on all 17, is unchanged. xmh now shorts five of them instead of three (xrh1 to xrh5, twelve fixed units xra1 to xra12), which makes the hysteresis 5/3 of the old one, near the 100 mV that the plan asked for. The layout moves the nh tap of the resistor row by two columns (layout/hazir_pgood.tcl, rs_nets); the area stays 15656 um2, and `signoff run signoff/pgood.toml` passes DRC, LVS and extraction.

`signoff sim signoff/hazir.toml pgth` on the extracted monitor of this change, 30 mismatch samples at tt:

| | tt | slow_cold | fast_hot | samples at tt |
|---|---|---|---|---|
| rising threshold (V) | 1.0128 | 1.0405 | 1.0009 | 1.0012 to 1.0318 |
| falling threshold (V) | 0.9166 | 0.9565 | 0.8904 | 0.9074 to 0.9304 |
| hysteresis (mV) | 96.16 | 84.00 | 110.58 | 93.65 to 101.41 |

Another seed (`--seed 2`) gave 93.13 to 101.42 mV in its 30 samples, and 30 samples at slow_cold (`--corner slow_cold --samples 30`), outside the binding run, 81.45 to 89.11 mV. The schematic monitor gives 96.159, 83.999 and 110.58 mV (`signoff sim signoff/pgood.toml pgth --schematic --corner C`). A ramp ten times slower moves the hysteresis by at most 0.01 mV (0.009, 0.004 and 0.010 mV at tt, slow_cold and fast_hot).

`make crossings-monitor` (static thresholds): rising threshold 0.9761 V (ff_cold) to 1.0486 V (ss_hot), hysteresis 84.6 mV (fs_cold) to 110.6 mV (ff_capbcs); every monitor row met at the eight crossings (doc/notes/crossings.md).

## What else moved

- The falling threshold is lower by the added 2/3: 0.917 V at tt against 0.956 V, 0.890 V at fast_hot. No row bounds it.
- pgstart's pg_fall_collapse_v, which no row holds (vout collapsed from 1.2 V to 0 V in 20 us): 0.583 V at tt and 0.692 V at fast_hot, against 0.627 and 0.725 V in the CI run of 9775501. At slow_cold pg did not cross half of vout before vout was gone, before this change as after it. At the crossings it found no crossing at ss_capwcs, sf_cold and fs_cold.
- idle 1.0687 uA at tt, as before: the Rs path carries the core current whichever units are shorted.
- conv at tt and 1.2 Vpp (`make typical`): vout 1.4064 V, PCE 74.846%, pg 0.036 V at most while vout is under 0.85 V, pg over vout 0.99999 at the end, as before.

## The model's block table at slow_cold

The first CI run of this change (a fresh clone of c2525bf) stopped the model and modelonly benches at slow_cold: the deck of model/characterise.py that swept the limiter's and the monitor's DC currents held both blocks in one circuit, and its limiter sweep ended on 'timestep too small' at 0.608 V (trouble at xlim.xq3a), with the monitor unpowered at 0 V beside it. With the monitor of 9775501 the same deck had run. Run by hand on the same header, the limiter alone swept from 0 to 2 V without an error (14 s) and the monitor alone too (1 s), where the shared deck failed after 60 s. Without the model's figures, the fault stage2_pmos_gate had nothing to be caught by, so faults failed too.

The fix sweeps each block in a deck of its own (limiter.sp and monitor.sp in the blocks folder). The two blocks share no node, so each table is that block's current alone, as before. Over the three corners the CI run of f789b8e gives the model's vout within 0.537 to 1.391% of the transistors' (0.537 to 1.392% in the CI run of 9775501) and model_vout 1.2922 to 1.4175 V, as in the run of 9775501.
