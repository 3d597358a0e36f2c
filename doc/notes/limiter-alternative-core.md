# A 25 nA limiter core that could not follow a fast start-up

A second limiter was built in parallel with the one in cells/hazir_limiter.spice. It used an 8:1 pnpMPA core at 25 nA with large mirrors for matching, a 75 nA gain stage and a 200 um shunt driven through a 1:200 mirror. On its own benches it met every limiter row at the three corners and in 30 mismatch samples (knee 1.44 to 1.47 V, phase margin 57 to 67 deg).

In the whole circuit it failed. Hand runs of the conv tank with the cascade and monitor at fixed drives gave a vout peak of 2.07 to 2.22 V at tt for a drive in the 2.0 Vpp class, followed by a false clamp at 1.25 to 1.40 V that sank about 0.5 mA. At fast_hot and 3 mA of drive vout swung between 1.03 and 1.24 V. In a trial `signoff run`, no conv point reached its amplitude within four runs, so even the typical row had no value.

- Cause: vout rises at up to 0.5 V/us, and the start-up kick drives the core far above its current. The core amplifier then overshoots and the core settles in a switched-off state (its amplifier is biased by the emitter voltages and turns off with the core), or at fast_hot oscillates against the start-up path. While vref decays the tap stands above it, so the shunt clamps low.
- Tried and dropped: sensing the core current through 40 MOhm of rhigh (its own capacitance made the sense as slow as vref), a comparator on an nMOS diode (the start-up and core then oscillated), and smaller amplifier pairs or vref capacitance alone (vref stayed at 0.62 to 0.82 V at 1.30 V).
- Outcome: this design was dropped for the one in the cell file, whose shunt stays held until vref itself is up. A core that settles within a few microseconds needs far less capacitance on its mirror gates than the mismatch budget allows at this current, or more current than the 0.3 uA budget at 1.2 V leaves.
