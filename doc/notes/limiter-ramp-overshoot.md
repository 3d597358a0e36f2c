# Overshoot of the clamp on a 1 ms ramp

## Case

limramp with t_ramp = 1 ms (3 V through 1 kOhm into 1 nF and 10 kOhm) gave vout_max = 1.531 V at tt with the first gain stage (25 nA tail), and 1.505 V to 1.550 V across the corners after the stage became single-ended. The knee itself was near 1.43 V.

## Cause

When vout crosses the knee, x has to fall about 0.8 V, from vout to where xmp conducts, while the pair sees only a few tens of millivolts and delivers a few nanoamperes of net current. A waveform dump at slow_cold showed x needing 16 us after the tap crossed vref, in which vout rose another 50 mV. vref also ran about 11 mV above its settled value during the ramp.

## Fix

- The tail rose to 75 nA (three core currents), with a load of half of it.
- The load current now reaches x through xmw, a diode with four times the W/L of xmp, and a 5 nA bleed holds x one threshold below vout at rest. xmp then carries about 1 nA, and a 10 nA sink on the shunt gate keeps the shunt off. x needs about 0.3 V of swing instead of 0.8 V.

limramp at 1 ms then gave 1.459 V at tt, 1.458 V at slow_cold and 1.470 V at fast_hot, with the 12 uA point at 1.430 V to 1.435 V.
