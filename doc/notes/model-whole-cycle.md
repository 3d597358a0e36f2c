# Model: the fixed-rail chain read the cascade low; the whole cycle on the coil tank

## Failure

On the cascade of 8-unit Cc the model read 1.8 to 2.4% under the transistors at 1.2 Vpp into 10 kOhm and its PCE 3.8 to 4.4 points under theirs (CI run of 262b297, doc/notes/model-agreement.md). The model then held v1, v2 and vout as plain DC levels, drove each stage with a pure sine of the measured peak, tied the two terminals to one DC level, and charged 2 C_bp V^2 f of bottom-plate charge as a loss (finding G4).

## What was measured

Hand runs at tt on the extracted cascade of 7daf3f2 and its characterisation from the CI run of that commit:

- The model bench's transistor deck with v1 and v2 saved (coil drive 1.60022 mA): 1.1970 Vpp at the terminals, v1 0.4799 V, v2 0.9431 V, vout 1.4054 V. v1 ripples by 132 mV and v2 by 70 mV peak to peak; each has one MIM unit to ground, and stage 1 fills v1 on the same half-cycles as stage 2 empties it. The terminal waveform has a 0.6242 V fundamental against 0.5985 V of half its peak to peak, a 29.3 mV third harmonic (the rectifier's current pulses across the tank), and a 34.6 mV common-mode ripple at twice the carrier.
- The fixed-rail model at 1.197 Vpp: v1 0.4943 V, v2 0.9383 V, vout 1.3752 V: stage 1 14 mV high, stages 2 and 3 16 and 24 mV low.
- The cascade with v1, v2 and vout held by sources at the transistor run's levels and a pure 0.5985 V sine across the terminals: stage 1 passes 194.2 uA against the model's 194.1 uA; stages 2 and 3 pass 100.5 and 99.6 uA against the model's 107.0 and 107.2 uA.
- At those mean rails, stage 3 passes 99.6 uA with a sine and fixed rails, 131 uA with a sine and rails free to ripple (held through 10 mH), 105.8 uA with the transistor run's own waveform and fixed rails, and 139.4 uA with that waveform, free rails and a floating common level; the full run carries 141 uA.

So the rails' ripple and the floating common level of the terminals give the transistors about 30% more current at the same mean levels, and the tank's flattened peaks about 6% more; the model had none of them.

## Fix

model/rectifier.py now solves every node over one cycle at once (equation E5): the floating common level of the terminals, the four coupled inputs, v1, v2 and vout, each with its capacitors (the rail capacitors are measured by model/characterise.py from the netlist), Newton on 8 x 128 unknowns from the fixed-rail chain as first guess. The terminal waveform carries the harmonics that the rectifier's own current makes across the coil tank of benches/tank.inc (E6), and the fundamental is scaled so that the peak to peak is the vin_pp that conv measures. The bottom plates' charge is reactive and takes no power (E2). At tt and 1.197 Vpp:

| Model | v1 | v2 | vout | PCE |
|---|---|---|---|---|
| fixed rails, sine (before) | 0.4943 V | 0.9383 V | 1.3752 V | 70.6% with the bottom-plate term |
| whole cycle, sine | 0.4738 V | 0.9320 V | 1.3913 V | 75.0% |
| whole cycle on the tank | 0.4861 V | 0.9493 V | 1.4133 V | 75.6% |
| transistors | 0.4799 V | 0.9431 V | 1.4054 V | 74.7% |

The whole-cycle solve gives v1 a 131 mV and v2 a 69 mV ripple, as the transistors do. 256 phases instead of 128 raise vout by 3.4 mV. Solving takes 3 to 7 s a point, and up to 33 s where the limiter clamps.

## What is left

The model now reads 0.5 to 1.4% high at the three corners. The switch tables are DC and carry no gate or junction capacitance: with rails fixed and a sine, the model's stages 2 and 3 pass 6.5 and 7.6% more than the transistors, which an extra 0.45 pF on each coupled input of the model's divider accounts for. That capacitance is not modelled.

## Failures on the way

- A Newton step along the common level of the terminals and coupled inputs, which only the bottom plates and the inputs' own small capacitors hold, ran far and was cut by the step limit to nothing; with the test fixture's ideal switches the solve stalled. A damped least-squares step (Levenberg-Marquardt) now follows any Newton step that does not lower the balance by 1%.
- With the test fixture's switches, whose current is zero when off and turns on over 25 mV, the balance still stalls between 2e-5 and 2e-4 V; the solve stops at 1e-4 V, which at a 60 pF coupled input is 6 fC a cycle, under 0.1 uA of mean current. The whole-cycle tests use a smooth channel with a 1 nS floor (tests/test_model.py, cascade_like); the diode-like fixture stays for the stage and fixed-rail tests.
- Cubic-convolution interpolation of the switch tables was tried against the stall; it did not remove it and overshot the fixture's step at zero drop by 5%, so the tables stay bilinear.
