# conv settles late at slow_cold at 1.2 Vpp

## Case

conv's settle_1v2 row asks for every later carrier-cycle mean of vout within 5 mV of its final value by 35 us. The CI run of 0350be6 (extracted cascade) gave 34.1 us at tt, 28.0 us at fast_hot and **44.7 us at slow_cold**. The 400 us run of `make steady` on the same cell (doc/notes/conv-steady-state.md) gave 51.95 us at slow_cold, and vout there is still 6.9 mV short of its final value at 50 us.

At slow_cold the limiter does not act at 1.2 Vpp (vout 1.352 V against the 1.448 V knee, 0.62 uA), so the approach is the pump's own.

## Measured

Cycle means of vout in the 400 us run at slow_cold (drive held at 1.50882 mA), less the final 1.3590 V:

| t | 25 us | 30 us | 35 us | 40 us | 50 us | 70 us |
|---|---|---|---|---|---|---|
| vout less final | -104 mV | -59 mV | -33 mV | -19 mV | -6 mV | -0.4 mV |

The shortfall falls by a factor of 0.57 every 5 us, a single time constant of about 8.8 us from the end of the start-up on.

A hand deck (the steady run's deck and cells at slow_cold, extracted cascade, the same drive, 170 us) added a 13.6 uA current step to the 10 kOhm load at 100 us. vout fell from 1.3592 to 1.2536 V, so the output sees 7.76 kOhm in all (the pump's 34.7 kOhm in parallel with the load). The step recovered to 51.6% in 6 us and 11.4% in 20 us, a time constant of 9.1 us, so the output node carries about 1.17 nF (the 1 nF hold capacitor and about 0.17 nF that the pump's coupling capacitors add).

## Cause

At a fixed coil drive the tank is a soft source: its 852 Ohm parallel resistance (Q = 10) sets how far the terminal amplitude falls when the rectifier draws more. With PCE near 76%, vout 1.36 V and a 0.6 V differential peak, the terminal peak falls by about 5.1 mV for every extra microampere at the output (852 Ohm times 2 vout / (PCE times the peak)). The measured 34.7 kOhm then puts the pump's slope at about 6.8 V of output per volt of input peak at this operating point. The output time constant is therefore about 1.17 nF times 7.8 kOhm. From the end of the start-up (about 250 mV short at 17.5 us), the last 5 mV are reached about ln(50) = 3.9 time constants later, near 45 us.

Even an ideal three-stage pump moves its output three times its input peak, which gives about 15 kOhm, a time constant near 7.1 us and, scaled from the 44.7 us above, a settle figure near 35 us, at the limit. The faster pumps below also bring vout closer to the knee, where the limiter's current counts against the 12 uA row and PCE at fast_hot.

## Attempts

Each was one `signoff sim` of conv at slow_cold, 1.2 Vpp into 10 kOhm with the drive search, on the schematic cascade (a scratch copy of the configuration without the cascade's layout key) and the limiter and monitor of 0350be6. The first row is the same cascade as the CI run.

| Cascade | vout | Start-up | Limiter | Handover | settle |
|---|---|---|---|---|---|
| as built (schematic) | 1.3496 V | 17.4 us | 0.62 uA | 31.1 us | 44.7 us |
| switches 1.25 times as wide (300u and 100u) | 1.4237 V | 15.1 us | 0.72 uA | 29.7 us | 43.5 us |
| switches 1.5 times as wide (360u and 120u) | 1.4389 V | 12.0 us | 20.8 uA | 26.6 us | 44.5 us |
| nMOS switches at l = 0.13u | 0.9557 V | none | 0.69 uA | 46.9 us | 43.5 us |
| Cc 1.5 times larger (225 pF, units of 86.49 um, past MIM.g) | 1.3693 V | 17.8 us | 0.62 uA | 31.4 us | 45.5 us |

- 1.25 times the switch width lowers the time constant to about 7.2 us, but vout is still 24.7 mV short at 35 us.
- At 1.5 times the pump reaches the knee. The coarse path, whose knee lies lower at slow_cold (1.354 V at 1 mA), takes up to 67 uA before the handover and pulls vout down to 1.316 V between 25 and 32 us, and the fine path's recovery from that dip ends at 44.5 us. The limiter then takes 20.8 uA at slow_cold, past the 12 uA row, and more at tt.
- nMOS switches at the kit's shortest length reach only 0.956 V, so no start-up is measured; the cause was not traced.
- A larger Cc lowers the droop (vout +20 mV) but adds to the output's capacitance and to its settling.

## Result

settle_1v2 stays open at slow_cold with its best figure of 44.7 us on the signed-off cascade (43.5 us with 1.25 times the switch width). The 35 us budget of the plan assumed a pump that settles in about one start-up time; with the coil tank's source resistance seen through the pump, the slow_cold approach needs about 45 us. The crossings ss_capwcs (45.2 us) and ss_hot (37.7 us) miss for the same reason (doc/notes/crossings.md). The same tail puts conv's 50 us figure at slow_cold 6.9 mV under the 400 us value (doc/notes/conv-steady-state.md).
