# Limiter slowed the 1.2 Vpp start-up through its Miller capacitor

## Case

With the two-path limiter (merged in commit 934a2b4) and the extracted cascade, conv at tt with a fixed coil drive of 1.73 mA took 20.0 us to bring vout to 1.1 V, against 9.5 us with the first limiter. From 0.6 V to 1.15 V the limiter sank 40 to 100 uA while its fine path was not valid and vout was well below the coarse knee.

## Cause

The 1.5 pF Miller capacitor couples every rise of vout into the shunt gate, and in the coarse phase only one coarse bias current (about 55 nA) pulls the gate down. The shunt therefore turns on until vout rises no faster than 55 nA / 1.5 pF, about 0.04 V/us. A 1.2 Vpp start-up needs about 0.1 V/us. A hand deck of the limiter alone behind a source of the rectifier's tt strength (2.44 V through 6.33 kOhm, rising with 8 us) reproduced it: 1.1 V at 24.0 us against 15.4 us with no limiter.

## Fix

The coarse gate sink is four bias currents instead of one (xcsk1 8u/2u). On the same hand deck, 1.1 V came at 16.3 us (tt) and 17.0 us (slow_cold), against 15.4 us with no limiter. Eight bias currents gave 16.0 us but lifted the coarse knee by 130 mV at 1 mA and let a current ramp of about 0.1 V/us overshoot to 1.62 V, because the coarse detector then has to source eight times more before it holds the gate.

| Gate sink | Coarse knee at 1 mA, tt / slow_cold / fast_hot | Peak on a 5 uA to 2.5 mA current ramp, tt / slow_cold / fast_hot | 1.1 V reached, tt / slow_cold |
|---|---|---|---|
| one bias current | 1.302 / 1.291 / 1.329 V | 1.312 / 1.298 / 1.348 V | 24.0 / not run |
| three | 1.360 / 1.340 / 1.397 V | 1.491 / 1.404 / 1.557 V | 16.8 / 17.9 us |
| four (kept) | 1.378 / 1.355 / 1.418 V | 1.557 / 1.462 / 1.573 V | 16.3 / 17.0 us |
| eight | 1.429 / 1.398 / 1.479 V | 1.624 / 1.622 / 1.629 V | 16.0 / 16.1 us |

The knees were read with the fine reference held at 0 V (a hand deck of the limiter alone, fed by a current ramp into 1 nF with 1 MOhm). The ramp peaks are a harsher case than any start-up bench (a stiff current into the bare hold capacitor). The coarse path's speed, not its knee, now sets the overshoot, and conv and limstart at 2.0 Vpp hold the peak row.

## The 2.0 Vpp peak at slow_cold

conv at 2.0 Vpp with the four-current sink (extracted cascade, fixed searches of this commit's tree) held vout at 1.4645 V (tt), 1.4527 V (slow_cold) and 1.4766 V (fast_hot), but peaked at 1.7126 V at slow_cold, 1.75 us after the start, against the 1.55 V row. vout passed 1.3 V at 1.25 us with only 14 uA in the shunt. The coarse bias starts with an overshoot, and four copies of it pull the shunt gate down faster than the Miller capacitor lifts it, so the rise is no longer slowed while the coarse detector is still charging the gate. tt and fast_hot peaked at 1.5001 V and 1.5042 V.

The same hand deck behind the 2.0 Vpp source of limstart (2.965 V through 632 Ohm at slow_cold, rising with 0.85 us) gave these peaks, with the 1.1 V times of the 1.2 Vpp deck beside them:

| Attempt | Peak, tt / slow_cold / fast_hot | 1.1 V reached, tt / slow_cold |
|---|---|---|
| two bias currents | 1.479 / 1.459 / 1.489 V | 18.2 / 20.0 us |
| three | not run / 1.629 V / not run | 16.8 / 17.9 us |
| four (kept) | 1.479 / 1.799 / 1.489 V | 16.3 / 17.0 us |
| one, plus three more through a 1 MOhm, 1 pF low-pass from cn | 1.039 / 1.224 / 1.484 V | 27.1 / 29.4 us |
| the same with 2 MOhm or 2 pF | 0.89 to 1.24 V | 40 to 56 us |

The low-pass loaded the coarse bias node and stalled its start, so vout hung near 1 V. No sink strength meets both the start-up row (20 us, locked) and the peak row (1.55 V) at slow_cold, so the four-current sink stays for the locked row and vout_peak_clamped is open at slow_cold. A fix must keep the shunt gate coupled to a fast rise until the coarse detector holds it, for example a sink that grows only after the coarse bias has settled.
