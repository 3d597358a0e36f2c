# Order of the extracted capacitors, and Newton at the handover edge

The CI run of b719a0b stopped with an error in limiter_knee_low_mc and limiter_knee_high_mc: at tt
sample 18, limdc's transient gave up at 94.2 us ("Timestep too small", trouble named at a pnpMPA unit
on e2), where two local runs of the same commit had passed.

## The order

- Magic writes the parasitic capacitors of a flattened cell in an order that changes from one
  extraction to the next (the limiter's 1096 lines, the monitor's 305), and the folded resistor bodies
  were summed in that order, so their last digit moved too. ngspice's matrix, and with it every time
  step, follows the netlist's order. Sorted, the lines of two extractions differed only in the last
  digit of five folded sums.
- Fix: layout/merge_fingers.py sorts the capacitor lines by their two nets and renames them before it
  folds the bodies, so two extractions give the same netlist byte for byte (checked on the extractions
  of the CI runs of a84ead4 and b719a0b, and by tests/test_casc.py). A CI run now takes the same steps
  as a local run of the same commit.

## The edge

With the sorted netlist, the CI run of 7cae9c8 (fresh clone) passed limdc's 30 samples but stopped in
idle at tt (20.4 us) and in limramp at tt, 100 ms ramp (32.1 ms), again with the trouble named at a
pnpMPA unit. Each stop falls on the edge where the floor test raises valid (vb falling through the
inverter's threshold). The decks of those runs were rerun by hand with the limiter's capacitor lines
(extracted) or device lines (schematic) shuffled, each order once, 32 orders a case unless said:

| Case | Stopped |
|---|---|
| limdc, tt sample 18, extracted, order of b719a0b's CI | 2 of 32 |
| idle, tt, extracted | 14 of 32, all at 20.39 us |
| limramp, tt, 100 ms, extracted | 10 of 32, at 20.1 or 32.1 ms |
| idle, tt, schematic limiter | 13 of 32 |
| limramp, tt, 100 ms, schematic limiter | 7 of 32 |
| idle, schematic, the eleven R2 units as plain resistors | 0 of 32 |
| idle, schematic, any other group of rhigh as plain resistors (Rb and Rb/4, Rg, Rf, Rh, R1) | 9 to 12 of 32 |
| idle, schematic, every rhigh as a plain resistor | 0 of 32 |

- The stop is not the extraction's: the schematic limiter stops as often. It follows the kit's rhigh
  (r3_cmc, compiled model) in the R2 chain, and the pnpMPA unit named is only the last device that
  reported non-convergence; a pnpMPA without its base, emitter and collector resistances, and without
  irb, stopped as often.
- Options tried on limramp (extracted, 32 orders each): rshunt=1e12 13, gmin=1e-11 16, trtol=10 14,
  chgtol=1e-13 20, pivrel=0.1 10, klu 14, vntol=1e-5 20, abstol=1e-11 21, method=trap 7, maxord=1 0.
  rshunt and gmin each gave 0 of 32 on idle and on limdc sample 18, but not on limramp.
- maxord=1 (first-order Gear): 0 of 32 on idle, limramp and limdc sample 18. CPU of one run against
  the default second order, hand runs of the CI decks of 7cae9c8: limdc 13.0 against 10.4 s, idle
  4.2 s, limramp 1 ms and limloop unchanged, limstart at fast_hot, 2.0 Vpp 246 against 223 s; conv at
  tt, 1.2 Vpp had covered 24 of its 50 us after 6 CPU-minutes, about five times slower, and was stopped.
  Figures moved by at most 0.05 mV (limdc, limramp) and 0.7 mV (limstart's peak).
- Fix: `.option maxord=1` in idle, limdc, limiv and limramp, the benches of the limiter alone that run
  through the handover. conv, top, limstart, limfloor and the model's transistor run keep the second
  order: no CI run stopped in them, and conv would not fit the CPU budget at first order. A netlist
  change can still bring the stop into those benches; it then fails as a run that gave no value.
