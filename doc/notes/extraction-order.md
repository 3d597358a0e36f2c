# Order of the extracted capacitors

The CI run of b719a0b stopped with an error in limiter_knee_low_mc and limiter_knee_high_mc: at tt
sample 18, limdc's transient gave up at 94.2 us ("Timestep too small", trouble named at a pnpMPA unit
on e2), where two local runs of the same commit had passed.

- Cause: Magic writes the parasitic capacitors of a flattened cell in an order that changes from one
  extraction to the next (the limiter's 1096 lines, the monitor's 305), and the folded resistor bodies
  were summed in that order, so their last digit moved too. ngspice's matrix, and with it every time
  step, follows the netlist's order. The content was the same: sorted, the lines of two extractions
  differed only in the last digit of five folded sums.
- Size of the effect: sample 18's deck was run by hand with the limiter's capacitor lines shuffled 32
  ways (hand runs outside the repository, shuffle seeds 1 to 32). Two stopped at the same instant, 94.2 us, and 30 passed,
  with v_at_2ma between 1.44988 and 1.44997 V. At that instant vb falls through the floor test's
  regenerative edge while vref passes about 0.9 V. In the failing copies the step did not converge
  from 0.54 us down to 2.5e-18 s. Adding one of rshunt=1e12, abstol=1e-13 or chgtol=1e-16 let both
  failing copies pass, which shows only how chaotic the step sequence is, and none was kept.
- Fix: layout/merge_fingers.py sorts the capacitor lines by their two nets and renames them before it
  folds the bodies, so two extractions give the same netlist byte for byte (checked on the extractions
  of the CI runs of a84ead4 and b719a0b, and by tests/test_casc.py). A CI run now takes the same steps
  as a local run of the same commit. `signoff sim signoff/hazir.toml limdc --corner tt --samples 30`
  with the sorted netlist: all 30 samples ran, v_at_2ma 1.4368 to 1.4970 V.
- Left open: the edge itself is near the limit of what the time step can follow on the extracted
  limiter (2 of 32 orders). A change of the limiter's layout can bring the failure back; the run then
  fails as a run that gave no value, and is not passed over.
