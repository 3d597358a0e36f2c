# casc timed out on the finger-by-finger extraction

## Case

`signoff sim signoff/cascade.toml casc --corner tt` on Magic's extraction of the drawn cascade (commit 2c190c9, the extraction signoff makes from the GDS) stopped at signoff's 30-minute limit in the third run of the drive search. Each 50 us run took about 11 CPU-minutes, against about 3.5 for the schematic.

## Cause

Magic writes every gate finger as its own transistor, so the six 48-finger pMOS switches and six 16-finger nMOS switches become 384 instances of the kit's PSP model, and 396 transistors in all instead of 24. conv in hazir.toml simulates the same netlist and would time out at every corner as well.

## Fix

The project makes its own extraction (`make extracted`). layout/extract.tcl runs Magic on the flattened GDS with capacitance only, and layout/merge_fingers.py joins the fingers that share gate, bulk, size and the two diffusion nets into one instance with ng set and the junction areas and perimeters summed per net. Every wiring capacitor is kept. Both configurations point `extracted` at build/layout/hazir_cascade.merged.spice, and signoff checks it against the schematic and against Magic's own capacitance.

## Results

| Run | Netlist | Result |
|---|---|---|
| casc, tt, commit 2c190c9 | finger by finger | no value, 30-minute limit |
| casc, tt, commit f0ef04d | fingers merged | vout 1.4945 V in three runs, about 9 minutes |
| conv, tt, commit f0ef04d | fingers merged | vout 1.4938 V, PCE 73.52%, start-up 9.50 us |
