# Model against the transistors

## At 1.2 Vpp into 10 kOhm

The model bench runs conv's circuit at each corner's searched 1.2 Vpp coil drive, on the extracted cascade with the schematic limiter and monitor, and solves the model at the amplitude that run measured. CI run of feccfb5 (the model figures are the same on later commits, which only split off the modelonly bench):

| Corner | Transistors: vin_pp, vout, PCE | Model at that vin_pp | vout_err_pct | Model at 1.2 Vpp: vout, PCE, ripple, limiter |
|---|---|---|---|---|
| tt | 1.2027 Vpp, 1.4599 V, 56.5% | 1.4583 V | 0.11 | 1.4582 V, 66.0%, 5.7 mV, 8.3 uA |
| slow_cold | 1.1997 Vpp, 1.3521 V, 75.6% | 1.3233 V | 2.13 | 1.3245 V, 69.6%, 4.9 mV, 0.63 uA |
| fast_hot | 1.1988 Vpp, 1.4664 V, 54.6% | 1.4350 V | 2.14 | 1.4363 V, 51.5%, 5.4 mV, 2.3 uA |

- The locked row (at most 4%) is met at every corner, with the model reading low at slow_cold and fast_hot. At tt both sit on the limiter's knee, which hides most of the pump's error.
- PCE is printed and not held. At tt the model's output lands 1.7 mV under the transistors' on the limiter's knee, where the limiter's current rises from 8 to 49 uA, so its PCE reads 9.5 points high. At slow_cold the bottom-plate term (C_bp V^2 f with 1.6 pF at each terminal, 15.7 uW) costs the model about 4 points that the transistor run, whose bottom plate is a plain capacitance, does not lose.
- Each stage of the model gives 8 to 15 mV less than the transistors at slow_cold (v1 0.477 V against 0.492 V in the 400 us run). Going from 64 to 128 phases a cycle raised the model's slow_cold output by 9.4 mV, and 128 is used.

## Off the CI grid
