# A 24:1 pair made the core ring at slow_cold

## Case

To cut the mismatch of the clamp, the pair ratio was raised from 8:1 to 24:1 (R1 1.5 times longer, R2/R1 from 10 to 6.7), in one trial together with a larger core amplifier load (4 um by 40 um) and a start-up inverter referred to the bottom divider node. At tt the four limloop cases settled at 1.443 V with 62 to 77 deg, but at slow_cold the transients before the AC runs did not settle: the mirror gate swung from 0.05 V to vout, vref reached 1.6 V, and the operating point that followed failed.

## Cause

The trial with 24:1 alone showed the same failure at slow_cold, so the ratio is the cause. The likely mechanism is that the 24 emitters and the longer R1 slow the branch that carries the negative feedback of the core, while the branch through the single emitter stays fast, so the core loop loses its margin. No separate stability run of the core was made.

## Fix

The core went back to 8:1 with the 2 um by 20 um load and the start-up inverter to gnd. The mismatch of the clamp is handled by its level and by the gain stage sizes instead.
