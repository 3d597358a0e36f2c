# One reversed input current passes a sign check on P_in alone

## Case

The conv post script was run on a synthetic run folder whose irfn column had its sign reversed, with irfp left correct. The drive is differential, so the two terms of P_in = mean(v(rfp) i(rfp) + v(rfn) i(rfn)) are equal when both currents point into the rectifier, and they cancel when one is reversed.

With a check on P_in <= 0 and P_out <= 0 only, the run was accepted. The cancelled P_in came out as rounding noise of about 1e-20 W, and its sign depended on how many digits the data file carried. On the full-precision arrays it was -1.8e-20 W and the check raised, while the same waveforms written with 12 significant digits gave a small positive value, and the script printed pce_pct = 4.63e15 with exit 0.

## Cause

A sign test on a sum of two terms of equal size only catches the case where both terms are reversed. One reversed term leaves a residue whose sign is undecided.

## Fix

`pce()` in model/measure.py also raises when P_out exceeds P_in. A passive rectifier cannot deliver more DC power than it takes in, so a ratio above one means that a current column has the wrong sign or belongs to the wrong node. The capacitor discharge during a falling output cannot explain it either, because at 1 nF and a drift of a few millivolts per window it stays below a few percent of P_out.

The damaged-run test `reversed_input_current` in tests/test_measure.py covers the case end to end, and `test_pce_refuses_reversed_sign` covers it with a cancelled P_in of 1e-12 W.
