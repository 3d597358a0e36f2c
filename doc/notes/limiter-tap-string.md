# Limiter tap set by the capacitors instead of the diode string

## Case

The first divider used six HV pMOS diodes of 1 um by 2 um with each well on its own source, and a MIM divider beside it for the loop. In hand runs of a 16 ms ramp of vout from 0 to 1.6 V (limiter alone, driven from a source), the tap sat at 0.809 of vout at tt, 0.799 at slow_cold and 0.831 at fast_hot instead of 5/6. The 12 uA point moved from 1.409 V (fast_hot) to 1.475 V (slow_cold).

## Cause

At 0.24 V per element the string carries femtoamperes at slow_cold and a few picoamperes at tt, so over milliseconds the tap follows the capacitive ratio, and the lower plate plus the gate of the input device made that ratio 0.80.

## Fix

- Each well now sits on its gate. The forward well bias lowers the threshold of every element alike, so the ratio stays exact while the current rises 20 to 40 times. The elements are 20 um by 0.5 um.
- The lower MIM plate was trimmed (14 um square against ten 10 um squares) so that the capacitive ratio is also 5/6 with the input gate on the tap.

The same ramp then gave a tap of 0.833 to 0.834 of vout at all three corners and a 12 uA point between 1.446 V and 1.452 V.
