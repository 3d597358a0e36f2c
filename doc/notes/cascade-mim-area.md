# Drawn cascade misses the kit's recommended total MIM area

## Case

`signoff run signoff/cascade.toml --only drc` on the drawn cascade (commit 2c190c9 and later) finds one rule only, MIM.gR, on all 88 MIM units. The kit's deck gives 174800 um2 as the recommended largest MIM area of a chip, and the cascade covers 425397 um2. Every other rule of the deck passes, MIM.g (5625 um2 a device) included.

## Cause

The capacitance is the plan's: four coupling capacitors of 150 pF and two storage capacitors of 20 pF, about 640 pF in all. At 1.5 fF/um2 this is 0.43 mm2 of MIM, which the plan already gave as the cascade's area. MIM.gR belongs to the recommended rules of the deck, and signoff's drc runs them on the block.

## Fix

None within the specification. The rule allows about 260 pF for the whole chip. Cc would have to fall to about 60 pF, which raises the coupling droop I/(2 f Cc) from about 37 mV to about 90 mV a stage at 150 uA and costs roughly 0.1 V of vout at slow_cold, where the start-up row is already close (17.0 us against 20 us). The specification asks for cap_cmim interstage capacitors, so no other capacitor can take the charge. The rule is left failing and is listed as open.

## Results

| Run | Figure |
|---|---|
| signoff drc, cascade, commit 2c190c9 | MIM.gR only, 425397 um2 against 174800 um2 |
| signoff drc, stage 3 with Cc3 alone (hand trial) | MIM.gR only, 199487 um2 |
