# Rectifier model: what failed on the way to the solver

The model (model/rectifier.py) solves each stage over one carrier cycle from tables of its four switches, which model/characterise.py measures on the netlist that signoff simulates, and chains the stages so that each passes the load current. These failures were met while it was built, on the characterisation of the extracted cascade at tt (commit 725c963 cells).

- **Droop as an amplitude loss.** Taking each coupling capacitor's droop as a loss of I / (2 f Cc) from the stage input's peak gave 1.405 V at 1.2027 Vpp into 10 kOhm at tt, 3.7% under the transistors' 1.4599 V. Solving each input's waveform with the charge its capacitor passes during the cycle gave 1.457 V. A clamp that conducts over a finite angle moves its input by less than the whole charge step.
- **Droop by fixed-point passes.** Updating the droop waveform from the last pass's currents diverged wherever the switches pass milliamperes (2.0 Vpp, or a stage tried with lo equal to hi), because a switch's conductance times one phase step is near the coupling capacitance. Damping only slowed it. Newton on the whole periodic waveform of both inputs (128 unknowns, the charge sum implicit in the phase it ends) converges in four to six passes.
- **Current interpolated in asinh(I).** Between the drop points 0 and 25 mV, a linear interpolation of asinh(I / 1 nA) gives a current hundreds of times too small, and a conducting switch's drop lies mostly in that cell. The tables are now held as conductance I / x, interpolated in asinh(g / 1 nS), which is exact for a channel linear in its drop. The known-answer test (a plain 3.3 Ohm conductance) checks it.
- **Threaded BLAS.** A 128 by 128 solve took 0.27 s instead of well under a millisecond while other simulations ran, because numpy's BLAS started a thread per core. model/__init__.py and tests/conftest.py set one thread before numpy loads.
- **Subnormal Jacobian entries.** Off-state conductances near 1e-300 S made the same solve about a hundred times slower; entries under 1e-30 are set to zero.
- **Probes far from the operating point.** A stage tried at hi = lo with a 1.0 V peak is far from any operating point, and its Newton passes may not settle. There the sign of the answer is plain (the stage passes any load current), so the chain takes it without a solution; near lo + peak it takes the opposite sign.
- **A bracket end asked twice.** In the CI run of a7bee8e (the cascade of 8-unit Cc), modelonly under fault F1 stopped at tt and slow_cold with scipy's "f(a) and f(b) must have different signs", so the fault was not caught there. The stage solve starts from the last state found, and with stage 2 slipped to half-wave the stage at lo + 1 mV passed more than the trial current when first asked and less when brentq asked again after the top end. The chain now finds each stage's hi with its own bracketed root (Illinois method, model/rectifier.py bracketed_root), which keeps the signs found at the two ends and never asks them again, and stops with a message after 200 steps. Under F1, model_vout then reads 0.978 V at tt, 1.029 V at slow_cold and 1.171 V at fast_hot (hand runs of `signoff sim signoff/hazir.toml modelonly` in a clone with the patch applied); clean, tt gives 1.3798 V, as with brentq.
- **A chain that found no output level.** `make sweeps` on 7daf3f2 ran the model bench and every transistor point off the grid, then stopped in the model's grid with "TypeError: cannot unpack non-iterable NoneType object": at one grid point the outer brentq on the trial current ended on a current at which the stage chain returns no levels (a stage passing less than the trial current at lo + 1 mV), and solve() unpacked that empty answer. A solve that does not converge must stop with a message that names its case, never with a Python error. In bf711fc the chain (now fixed_rails, the whole-cycle solve's first guess) raises a message there, and the whole-cycle solve then starts from every rail at 0 V instead; at slow_cold, 1.0 Vpp into 5 kOhm it settles at 0.249 V.
- **A tank pass that did not settle.** The first `make sweeps` with the whole-cycle model stopped at tt, 1.4 Vpp into 5 kOhm: the cycle settled with a sine drive, but not from the last cycle after one pass of the tank's harmonics ("balance off by 0.00175 V"). A pass whose cycle does not settle is now tried again with half its waveform move, up to four times; that point then gives 1.4569 V. The whole-cycle solve's own failures are in doc/notes/model-whole-cycle.md.

The model's figures against the transistors are in doc/notes/model-agreement.md.
