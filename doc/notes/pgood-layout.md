# Monitor layout

The monitor is drawn by layout/hazir_pgood.tcl. Every device terminal is brought out in Metal2 to a Metal3 track in the channel above or below its row, and the nets that leave a channel run on Metal4 trunks in the bus between the transistor rows and the resistor array.

- The PTAT pair takes two nMOS rows on one shared source/drain channel. The upper row is A B A B xmn1 B A B A and the lower row A B B A A B B A, where A is a unit of xmn2 and B a unit of the replica xmnr, so that both centroids fall in the column of xmn1 and every unit has the same orientation.
- The pMOS mirrors (xmp1, xmp3, xmen as five single units, xmsc, xmi2s) stand side by side in one orientation. xmdet sits in its own well.
- The 23 resistor units and two dummies tied to gnd form one row. Rb and its replica are interleaved about the same centre column, with the units of Rs around them.
- The devices on det, pgb and pg sit next to the bus, because their wiring capacitance moves the threshold (below).

## Failures met while drawing

- pSD.i, pSD.i1, pSD.j and pSD.j1 on every HV gate. The devices had been generated with the gate contacted at the top only (`botc 0`), which put the guard ring's implant edge 0.22 um from the gate. The generator's default, a contact at both ends, is clean, with the source and drain stubs moved out by 0.03 um to keep M2.b from the lower gate bar.
- A multi-finger device leaves Metal2 no way out of its inner columns between its gate bars, so xmen is drawn as five single units, which LVS merges back to w=50u ng=5.
- M1.d on the 0.3 um devices xmk1 and xmk2, whose source and drain pads are 0.063 um2. The script widens them to the Metal1 minimum area.
- EXTB.b at the generator's 0.98 um resistor pitch, from the EXTBlock grown around each head. The units are generated one by one at 1.62 um with their rings overlapping, and layout/resistor_layers.py also closes gaps under 0.31 um.
- No resistor in the project's extraction. The EXTBlock and nSD were added in the top cell only, and Magic recognises an rhigh only where its layers lie in one cell. signoff's LVS flattens first and passed regardless. layout/resistor_layers.py now flattens the GDS before it adds the layers.
- gnd shorted to ntop once the rows grew taller and the resistor array's tracks met the rows' tracks in the bus. The array is centred on the rows' tracks, and the script stops with an error if they would overlap.
- The first cut moved the rising threshold up by 22 mV and the hysteresis by 38 mV against the schematic. The wiring capacitance of det, pgb and pg slows the threshold detector on the ramp. Moving those devices next to the bus and splitting the matched pair into two rows brought it to +11 mV and +19 mV (pgth at tt in the CI run of a84ead4: a rising threshold of 1.046 V and 110.9 mV of hysteresis, against 1.0345 V and 91.8 mV on the schematic).
