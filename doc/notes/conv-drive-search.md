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
