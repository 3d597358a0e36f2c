# Cascade MIM area and the kit's chip limit

## Case

`signoff run signoff/cascade.toml --only drc` on the drawn cascade of commit 2c190c9 and later found one rule only, MIM.gR, on all 88 MIM units. The kit's deck gives 174800 um2 as the recommended largest MIM area of a chip, and the cascade covered 425397 um2. Every other rule of the deck passed, MIM.g (5625 um2 a device) included.

## Cause

The capacitance was the plan's, about 640 pF of coupling and storage capacitors. At 1.5 fF/um2 this is 0.43 mm2 of MIM. MIM.gR belongs to the recommended rules of the deck, and signoff's drc runs them on the block.

## Fix

Every capacitor is now built of units of 70.62 um (7.49 pF). Each coupling capacitor is an array of 8 units (about 60 pF), which keeps the core within MIM.gR, and the pump is sized so that its surplus at tt and ff_cold stays out of the limiter. Each storage capacitor is one unit. The 34 units cover 169564 um2, and the limiter's own MIM (2258 um2) brings the chip to 171822 um2, 2978 um2 under the limit. layout/hazir_cascade.tcl counts the units that it draws and prints the total to the Magic log, and `make layout` shows that line. The pending row of MIM.gR is removed.

## Results

| Run | Figure |
|---|---|
| signoff drc, cascade, commit 2c190c9 | MIM.gR only, 425397 um2 against 174800 um2 |
| signoff drc, stage 3 with Cc3 alone (hand trial) | MIM.gR only, 199487 um2 |
| signoff drc, cascade of 34 units, 48 pMOS fingers of 5 um at L 0.2 um (837e4b2) | no violation, MIM.gR included; 169564 um2 |
