# Limiter layout

The limiter is drawn by layout/hazir_limiter.tcl. Devices stand in rows, and every terminal rises in Metal3 into the channel above or below its row, where it lands on its net's Metal4 track. A net with pins in more than one channel also gets a trunk beside the rows, on the side where most of its pins are. The device lines name their nets as the schematic does, so a rewire (fault F2) is an edit of one line.

- The six divider diodes stand in one row with a dummy at each end, every terminal of each dummy on vout. LVS drops the dummies as shorted devices.
- xq1 sits in the centre of a 3 by 3 array with the eight units of xq2, and the nine units of xq3 stand beside it.
- The mirrors stand side by side in one orientation.
- R1 sits in the middle of the eleven R2 units. The 45 units of 84 um (Rb, Rg, the floor test's resistors and Rb/4) are interleaved in one bank.
- The seven MIM capacitors are single devices within MIM.g, 2274 um2 in all, with no guard ring (a ring makes a cap_rfcmim).
- The generator draws no thick-oxide marker. Magic's GDS output derives ThickGateOx from the HV layers per device, and the devices stand at least 2.8 um apart ring to ring, so no marker edge crosses a device.

## Failures met while drawing

- Rhi.a and Rhi.f on every rhigh, with nSD and EXTBlock put on the GatPoly heads only. The body is on PolyRes (128/0), so both layers must cover body and heads plus 0.18 um, as layout/resistor_layers.py does.
- Every net open after extraction. Vias drawn 0.19 um square give no cut in Magic's GDS output, which needs at least 0.2 um (Via1 to Via4) or 0.62 um (TopVia1).
- M3.a on Metal3 risers that stopped at a via's centre. Risers now run 0.15 um past the via.
- M5.b beside each MIM, because the generated Metal5 plate reaches side/2 + 0.6 um and not + 0.8 um.
- A singular matrix at every operating point, and limloop stalled. Magic gives each rhigh body a node of its own, joined to the rest only by capacitance. layout/merge_fingers.py now moves each body's capacitance half onto each of the resistor's terminals.
- The start-up was far off with every trunk at the block's edge. tap carried 157 fF of wiring against a tap load of about 0.2 pF, and the 2.0 Vpp peak in limstart went to 1.60 V (limit 1.55 V) with 29 mV of settling error at 1.22 Vpp. vb carried 73 fF against the 54 fF of xcvb, which made the handover late and cut the floor margin to 4 to 32 mV. Trunks were moved to the pins, the rows ordered by connection, and xcvb and xcfh placed beside the resistor bank, which left 77 fF on tap and 27 fF on vb.
- limstart read the handover at 23 ps in one draft. Before the inverters switch on, valid coupled to vout while vb sat at 0.52 of vout, which crossed `v(valid) = 0.5 v(outa)` at once and met the row without meaning anything. The routing now couples valid to vref and gnd. The bench's crossing can still fire at a vout below the inverters' threshold, which no later change should be allowed to hide.
- Every net shorted after layout/resistor_layers.py flattened the GDS, because the generators' port labels (S, D, G, C, E) joined nets by name. Devices are generated with `doports 0`, and the labels of the pnpMPA generator, which ignores that option, are erased.

## Start-up and peak on the extracted limiter

The first CI run with both blocks drawn (commit 366e856) missed the locked start-up row at slow_cold: 20.33 us from 0 V to 1.1 V against 20 us, where the schematic blocks gave 18.27 us. The top bench at slow_cold (1.8 mA of coil drive) showed the same 2.1 us, and swapping the blocks one at a time in a hand copy of that deck put it all on the limiter (1.1 V at 10.23 us with the schematic limiter and 12.33 us with the extracted one, the monitor either way).

- When the coarse bias comes alive, near 1.0 V, xcen enables xmc before ng carries its PTAT drop. xmc then pulls the shunt gate up to about 0.75 V, and vout falls from 1.05 to 0.94 V before ng catches up. The schematic does this too, for a shorter time.
- ng is the top of Rg, 24 units of about 250 kOhm. Magic gave each unit's body about 14 fF to the substrate, on top of the body capacitance that the kit's rhigh model already carries, so the chain charged about twice as slowly as in the schematic. Keeping each chain's units side by side in the bank instead of spread across it saved only about 30 fF and left 1.1 V at 12.27 us.
- layout/merge_fingers.py now drops each body's capacitance to the substrate, which the model holds, and keeps what couples a body to other nets. The limiter's wiring fell from 2312 to 1520 fF, and the top bench reached 1.1 V at 11.04 us.
- With the chain that light, ng took its drop within the first microsecond of a 2.0 Vpp start-up at fast_hot, the coarse path held the gate later, and limstart's peak rose from 1.485 to 1.555 V (limit 1.55 V). In the schematic Rg is one long rhigh, whose model puts about 0.1 pF on ng at its end, and that lag had been holding the peak down. A MIM from ng to gnd, xcng, trades the two rows against each other. limstart was run at fast_hot and 2.0 Vpp and the top bench's hand copy at slow_cold, for each size:

| xcng | limstart peak, fast_hot, 2.0 Vpp | top at slow_cold, 0 to 1.1 V |
|---|---|---|
| none | 1.555 V | 10.93 us |
| 3 by 3 um | 1.528 V | 11.63 us |
| 4 by 4 um | 1.522 V | 11.85 us |
| 5 by 5 um | 1.515 V | 12.08 us |
| 8 by 8 um | 1.4945 V | 12.85 us |

conv's start-up at slow_cold ran 8.0 us behind the top bench in both the schematic and the first extracted run. conv itself (`signoff sim`) gave 19.41 us at slow_cold and a 1.558 V peak at fast_hot and 2.0 Vpp with 3 by 3 um, and 19.67 us and 1.552 V with 4 by 4 um, against the 20 us start-up row and the 1.55 V peak row. 4 by 4 um was kept, because the start-up row is the specification's, and the peak row stands in signoff/pending.

The coarse path still lets xmc act before ng is up at a slow start-up. A start-up path that holds xmc off until ng has risen would remove the dip, but it moves the coarse clamp at a 2.0 Vpp start-up, and it was not tried.

## Settling at 2.0 Vpp, slow_cold: the tap's capacitive ratio

settle_2v0 at slow_cold went from 33.7 us (schematic limiter) to 36.4 us (CI run of a84ead4, limit
35 us). A hand copy of conv's deck at slow_cold and 2.0 Vpp, at the drive conv's search had found
(4.727 mA), with vref, tap, gate and ng saved, cycle means:

| | schematic limiter | drawn, xctap 26 um | drawn, 29 um | drawn, 30 um |
|---|---|---|---|---|
| vout at 24 us | 1.4193 V | 1.4698 V | 1.4437 V | 1.4313 V |
| vout at 58 us | 1.4466 V | 1.4536 V | 1.4470 V | 1.4405 V |
| tap / vout at 24 us | 0.8348 | 0.8208 | 0.8346 | 0.8415 |
| vref at 24 us | 1.1907 V | 1.2055 V | 1.2058 V | 1.2057 V |

- Cause: xctap (26 by 26 um) was sized so that a fast step of vout lands on the tap at 5/6, five times
  the tap's load to other nets. The drawn tap carries about 64 fF more to nets other than vout (42 fF
  to gnd, 8 fF to d2, the rest spread), which put the tap 1.5% low after the handover. The loop held the
  tap at vref, so vout stood about 20 mV high at 24 us and came down only as the slow_cold diodes took
  the tap to their own ratio. The schematic's slower tail is vref's own approach (1.1907 V at 24 us).
- Fix: xctap 28.5 by 28.5 um (about 0.33 pF more, five times the added load), between the 29 um run,
  which came up from 3 mV low, and the interpolation of the three drawn sizes. The core's MIM goes from
  171838 to 171974 um2 and the block's area does not change. `signoff sim` of conv on the drawn
  limiter with xctap 28.5 um (commit 7cae9c8 with that one change): settle_2v0 at slow_cold 19.62 us
  (was 36.4 us), the slow_cold 1.2 Vpp start-up 19.67 us as before, and the fast_hot 2.0 Vpp peak
  1.55196 V, unchanged (it is set before the handover, by the coarse path).
