# conv drive search missed its tolerance in four runs

The first drive search scaled the drive by the ratio of target to measured amplitude and then took secant steps on a linear scale. In a trial `signoff run` of the whole circuit it missed the 0.25% tolerance after four runs at fast_hot at 1.2 Vpp (amplitudes 0.929, 1.068, 1.036 and 1.608 V) and at 2.0 Vpp (2.008 V on the fourth run), and the bench stopped with an error.

- Cause: the amplitude grows much more slowly than the drive once the limiter or the heavier rectifier load acts, so proportional steps undershoot, and a secant through two points that straddle the clamp's onset can point the wrong way.
- Fix: the first drive scales with vin_pp to the power 1.5, extrapolation assumes a power law with an exponent fitted to the last two runs (less 15%, held between 0.3 and 1), and once the target is bracketed the next drive interpolates between the brackets on log scales.
- The non-monotonic amplitude at fast_hot was traced to the limiter, not to the search (see the limiter notes).
