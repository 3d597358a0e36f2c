# Limiter clamping below its knee in conv at fast_hot

## Case

The conv testbench at fast_hot with a fixed coil drive of 2.0 mA, run by hand for 80 us with the first limiter cell, held vout at 0.964 V with 148 uA in the limiter. At 3.0 mA and 4.5 mA it held 1.207 V and 1.353 V with 260 uA and 481 uA. On its own benches the same limiter has its knee at 1.43 to 1.45 V. In conv, vout rises within about 10 us and carries a 13.56 MHz ripple, and no limiter bench applies either. At tt and slow_cold the 2.0 mA case gave 0.978 V with 143 uA and 1.034 V with 122 uA.

## Cause

We reran the 2.0 mA case and saved the nodes of xlim. The rectifier brought vout to 1.42 V before the reference core had started. The detector that releases the shunt compares vref with e3, and e3 charges through R2 for tens of us, so vref - e3 passed the xmvd threshold at 23.5 us with vref at only 0.66 V while the tap stood at 1.18 V. The gain stage, which had been held with its input far off, then drove the shunt to 1.2 mA and vout fell to 0.65 V within about 2 us.

At that level the gain stage has no headroom. g1 and g2 fell to about 20 mV, both output branches carried equal currents and the shunt gate stayed near 0.56 V, so the shunt kept about 180 uA although the tap was 0.15 V below vref. The fall also pulled pb below ground through the gate capacitance of the mirrors, and the core came back slowly. When vout had climbed back to 0.96 V at 45 us, the core amplifier was still 31 mV off balance (e1 at 0.547 V, sb at 0.516 V), vref was 0.797 V, and the clamp held the tap on that low vref until the end of the run.

A limiter-only hand deck with a soft source (1.8 V through 2 kOhm, rising in 5 us, with a ripple current of 0.85 mA at 13.56 MHz into the 1 nF hold capacitor) showed the same state at fast_hot, with vout at 1.11 V and 230 uA at 40 us, and needed about 200 us to reach the clamp at 1.44 V. On that deck the old cell gave 1.164 V with 198 uA at 80 us at fast_hot.

## Fix

The shunt gate is now held by a second detector, a copy of the xmvd chain whose nMOS has its source on e1 instead of e3. e1 sits one VBE up as soon as the core runs, so the shunt is released only when vref itself is up. The kick on pb still ends on the first detector, so the start of the core is unchanged. A fixed sink of a quarter of the tail current on the gain stage output makes the output default low when the stage runs out of headroom.

## Results

With the new cell, the 2.0 mA run at fast_hot gave 1.426 V and 0.73 uA at 80 us, and the 3.0 mA run gave 1.592 V with 97 uA while vref was still settling. limstart gave 1.499 V with 0.91 uA at 80 us and 1.462 V with 23 uA at 300 us at fast_hot, and 1.500 V with 0.29 uA and 1.444 V with 34 uA at tt. At 4.5 mA the limiter no longer pulls vout down, but the clamp is late. vref overshoots after the kick to 1.84 V at 25 us and falls slowly, so vout stayed at 1.91 V until about 55 us and was still 1.637 V with 326 uA at 80 us. At tt with 2.0 mA, vout was 1.623 V with 0.36 uA at 80 us, because vref was 1.365 V and still falling. At slow_cold with 2.0 mA, vref reached 1.77 V at 35 us and was 1.506 V at 80 us, and vout stood at 1.788 V with 0.19 uA. The early release used to hide this overshoot. It is the next item for the limiter, as is the 1 ms ramp at slow_cold.

The limiter benches, run with `signoff sim` on the schematic, gave the following. limdc put v_at_12ua and v_at_2ma at 1.4437 V and 1.4436 V at tt, 1.4336 V and 1.4336 V at slow_cold, and 1.4625 V and 1.4629 V at fast_hot, with 0.256 uA at 1.2 V at tt. With 30 mismatch samples at tt they ranged from 1.4256 V to 1.4661 V and from 1.4256 V to 1.4662 V. limramp at 100 ms peaked at 1.4457 V, 1.4368 V and 1.4637 V (tt, slow_cold, fast_hot). At 1 ms it peaked at 1.4839 V, 1.5726 V and 1.4781 V, so slow_cold still fails as before (1.5686 V with the old cell). The worst limloop phase margin was 93.4 deg at tt, 92.7 deg at slow_cold and 92.8 deg at fast_hot. idle gave 0.485 uA for limiter and monitor at tt.

We also tried a small copy of the core mirror that ends the kick as soon as the mirror conducts. It cut the vref overshoot in the limiter-only deck at tt, but at slow_cold the core then failed to start on the 1 ms ramp and vout reached 2.40 V, so it is not in the cell.

## Consequence for the conv figures

conv measures the last 20 cycles of a 50 us run. At tt and 1.2 Vpp the rectifier brings vout to about 1.49 V there, above the limiter's settled knee of 1.44 V, but the limiter then sinks only 0.4 uA because vref is still falling back from its overshoot. On the limiter-only start-up deck the clamp was reached only after about 300 us. So the conv figures at tt and fast_hot at 1.2 Vpp describe the first 50 us, and in a longer run the limiter is expected to pull vout toward 1.44 V and sink tens of microamperes, which would cost PCE and break the 12 uA row. A faster reference, or a longer conv run, is needed before these figures count as steady state.
