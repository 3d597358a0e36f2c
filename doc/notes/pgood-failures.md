# hazir_pgood design failures

## Output never switched with an nMOS detector

The first detector used an nMOS Mdet with its gate at vout and Rs under its source. In the first pgth run at tt, rise_v and fall_v were not found. det only fell to the top of Rs (0.5 V), where the output nMOS was still on, and the trip point sat near 1.3 V. We cut Rs from fourteen to eight units and weakened the output nMOS, after which pgth at tt gave rise_v = 1.039 V.

## Temperature drift of the nMOS threshold

With the nMOS detector, hand runs of pgth at tt gave 1.000 V at 0 C and 1.081 V at 70 C, which is +1.2 mV/K against a budget of +-15 mV. Sweeps of Mdet width and Rs units showed that an HV nMOS VGS plus a PTAT drop has zero drift only near 0.8 V, well below the 1.025 V aim. We moved to an nMOS core with a pMOS Mdet in its own well, whose VSG falls faster with temperature and carries no body effect. The same sweep then gave 1.028 V at 0 C and 1.041 V at 70 C.

## pg lost at the top of the range at fast_hot

A hand run at fast_hot with vout ramped to 1.5 V showed pg dropping to 0 V at the peak. The keeper nMOS that holds det low in the dead state takes its gate from vp, which follows vout upward, so it pulled det below the inverter threshold. The keeper is now in series with a device gated by pgb, so it is open while power is good. pg then stayed high up to 1.65 V at every corner.

## pg left charged after a fast collapse

With a narrow, long pull-up on pgb (0.3 um by 10 um), a hand run in which vout fell from 1.2 V to 0 V in 20 us left pg at 0.26 V at tt and slow_cold. pgb could not rise before vout was gone, so the pg pull-down never turned on. A 1 um by 1 um pull-up brings pg to 0 V at all three corners.

## pg latched low after a fast start-up at fast_hot

In a trial `signoff run` the conv bench at fast_hot and 1.2 Vpp ended with pg at 0 V while vout stood at 1.468 V (pg_ratio of 8e-9), although pgth and pgstart passed at the same corner. vout reaches 1.1 V in 6 us there. A hand run of the monitor alone, driven with the vout waveform of that conv run, showed the core alive (vp 0.56 V below vout) but det held at 0.22 V. The core had come alive only near vout = 1.3 V, where vp drives the dead-core keeper (0.3u/10u) hard, so the keeper sank about 110 nA against Mdet and the output stayed low. The keeper was lengthened to 60 um. The same hand run then gave det at 1.14 V and pg at vout, and pgth and pgstart still met every row at the three corners and in 30 mismatch samples (rise_v 1.017 to 1.068 V, hysteresis at least 88.8 mV).

## Late fall on a fast collapse

When vout falls from 1.2 V to 0 V in 20 us, pg falls below half of vout only at 0.760 V at tt, against a falling threshold of 0.943 V on the slow ramp (pgstart.pg_fall_collapse_v, 0.717 V at slow_cold and 0.795 V at fast_hot, commit 0e6a7b3). Hand runs of the monitor alone at tt, with ammeters in the drains of Mdet and of the replica, show why.

- While pg is high, Mdet is in triode with det a few mV below nsp, so its channel (about 180 fF at 1.2 V) loads det.
- Below the threshold the replica current falls with det, because the replica has no cascode (75 nA at det = 0.9 V, 60 nA at 0.5 V, 52 nA at 0.23 V). Mdet's current falls almost as fast, so only a few nA discharge det.
- det must fall to about 0.2 V before the first inverter switches, because its nMOS is then nearly off and its pMOS needs about 0.6 V of gate drive.

We tried three changes by hand at tt, with the collapse and pgth decks:

| Change | pg falls at (V) | Other effect |
|---|---|---|
| none | 0.760 | |
| Mdet 4u/4u | 0.812 | rise_v 1.030 V, 11 mV from 0 to 70 C; in `signoff sim signoff/hazir.toml pgth --corner tt` 2 of 30 mismatch samples stopped with "timestep too small" at the rising crossing |
| Mdet 2u/2u | 0.810 | no gain over 4u/4u |
| Mdet 4u/4u, first inverter nMOS 1u/3u or 1u/10u | 0.806, 0.788 | the longer gate loads det |
| Mdet 4u/4u, first inverter pMOS 4u/1u | 0.815 | pg_ratio_high still 0.9998 at slow_cold and fast_hot |

None of them halves the delay, and the smaller Mdet breaks the mismatch run, so the monitor is left as it was. A cascoded replica would make det a high-gain node, but its bias adds current and start-up cases, and it has not been tried. The LDO that follows sees pg high down to about 0.72 V on such a collapse.
