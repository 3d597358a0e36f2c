# HAZIR datasheet

HAZIR is the wireless-power front end of an implanted blood-flow monitor in a vascular graft, built in IHP SG13G2. It takes the 13.56 MHz voltage of the receive coil's parallel tank and turns it into a DC supply for the low-dropout regulator that follows, with a 1 nF hold capacitor on its output. Nothing in it is trimmed.

The rectifier, `hazir_cascade`, is a cascade of three gate cross-coupled CMOS stages. Each stage has two LV nMOS switches to its low side and two LV pMOS switches to its high side, and every gate is driven from the opposite coil terminal, so each switch sees the whole differential swing as gate drive whatever the stage's DC level. Dynamic body selectors tie each pMOS well to the higher of its input and the stage output, two on each well in stages 1 and 2 and six in stage 3. The input-side selector device takes its gate from the opposite input, because at 1.2 Vpp the input swings less than a threshold about the stage centre. Stages 2 and 3 are coupled through MIM capacitors of about 60 pF whose bottom plates face the coil terminals, where the tank absorbs their parasitic capacitance.

The shunt limiter, `hazir_limiter`, keeps vout below 1.5 V once settled when the coil comes close. A start-up can take vout above 1.5 V briefly (Peak vout at start-up, under Electrical characteristics). It drives one wide HV nMOS shunt from two paths, with a 1 pF Miller capacitor from vout that makes the shunt gate the dominant pole of both loops. With the 1 nF hold capacitor, the clamp loop keeps at least 55.2 deg of phase margin when the extracted cascade's own output resistance near the knee is its source (13.4 to 25.2 kOhm at slow_cold, 5.6 to 11.1 kOhm at tt and 2.4 to 5.4 kOhm at fast_hot) and the load is 5, 10 or 50 kOhm, from 5 uA to 1 mA of shunt current. From stiff sources of 0.5 to 5 kOhm into 10 kOhm, at 10 uA to 2 mA, it keeps at least 79.8 deg (limloop in the CI run of 9775501).

- The coarse path needs no settled reference. It trips at one HV gate-source voltage plus a PTAT drop set by a resistor ratio, has its own small bias with a start-up path, and holds the gate whenever the fine path is not valid. The coarse path therefore acts from the first microseconds of a start-up, and the output stays clamped if the fine reference is dead.
- The fine path sets the DC knee. A divider of six like diode-connected HV pMOS gives 5/6 of vout, and a current-starved gain stage compares that tap with a VBE plus PTAT reference built on the kit's pnpMPA.
- The reference approaches its final value from below, so an unsettled reference can only lower the knee. A floor test on vref hands the gate from the coarse path to the fine one and back (node `valid` of the cell).

The power-good monitor, `hazir_pgood`, tells the regulator when vout can be used. It trips at one HV gate-source voltage plus a resistor-ratio PTAT drop from its self-biased core, takes its hysteresis from its own output and has a start-up path of its own. pg is driven to vout when power is good. It is pulled to gnd only the detector's delay after vout falls past the falling threshold. With vout brought from 1.2 V to 0 V in 20 us, pg crosses half of vout at 0.583 V at tt and 0.692 V at fast_hot, 5.6 and 3.3 us after vout passed the static falling threshold (0.917 and 0.890 V), and at slow_cold not before vout is gone (pgstart, CI run of f789b8e). After a collapse faster than the detector (that one at slow_cold, or the one that the 10 kOhm load can make of the 1 nF hold capacitor once the coil is taken away), the monitor loses its supply before it acts and pg is undriven, holding its charge, until vout returns. The monitor then pulls pg low before vout reaches the rising threshold, so pg rises again only above it. The limiter and the monitor sit across the output, so both use HV devices.

## Ports

The top level is `hazir` (cells/hazir.spice), with the xschem symbol cells/hazir.sym.

| Port | Direction | Function |
|---|---|---|
| rfp | input | coil terminal |
| rfn | input | coil terminal |
| vout | output | rectified supply, to the hold capacitor and the regulator |
| pg | output | power good, at vout when asserted and pulled to gnd the detector's delay after vout falls past the falling threshold. After a faster collapse it is undriven until vout returns, and it is pulled low before it rises again. |
| gnd | ground | ground and substrate |

The blocks are placed in `hazir` as below.

| Cell | Ports | Made from |
|---|---|---|
| hazir_cascade | rfp rfn v1 v2 vout gnd | cells/hazir_cascade.spice with the xschem cells hazir_stage, hazir_stage3 and hazir_bodysel, drawn by layout/hazir_cascade.tcl |
| hazir_limiter | vout gnd | cells/hazir_limiter.spice, drawn by layout/hazir_limiter.tcl |
| hazir_pgood | vout pg gnd | cells/hazir_pgood.spice, drawn by layout/hazir_pgood.tcl |

v1 and v2 are the outputs of stages 1 and 2. They are ports of the cascade only so that each stage can be characterised on the extracted netlist, and they connect to nothing else in `hazir`.

## Operating conditions

| Condition | Value |
|---|---|
| Carrier | 13.56 MHz |
| Input amplitude | 0.6 to 2.0 Vpp differential at rfp and rfn, 1.2 Vpp nominal |
| Temperature | 0 to 70 C, 37 C typical |
| Hold capacitor | 1 nF |
| Load | 5 to 50 kOhm, 10 kOhm nominal |
| pg load | 50 fF |

Every testbench drives the rectifier through the same lumped coil tank (benches/tank.inc): a sinusoidal current across L = 1 uH, Rp = 852 Ohm (Q = 10 at 13.56 MHz) and C = 132.5 pF. C was chosen once at tt, with the rectifier's input capacitance across the tank, for the highest terminal amplitude at a fixed drive. rfp and rfn each have 100 MOhm to gnd. The input amplitude is the differential peak-to-peak voltage at rfp and rfn over the last 20 carrier cycles, and the conv bench searches the coil current until it lies within 0.25% of the target.

The corners are those of signoff/hazir.limits.toml.

| Corner | MOS | Temperature | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|
| tt | tt | 37 C | typical | typical | typical |
| slow_cold | ss | 0 C | wcs | bcs | wcs |
| fast_hot | ff | 70 C | bcs | wcs | bcs |

The MIM corner runs against the kit's speed naming, because less capacitance weakens the pump.

## Electrical characteristics

The figures below are those of the sign-off run. Each row names the netlist that it comes from.

- extracted core: conv and top simulate the drawn and extracted cascade, limiter and monitor.
- extracted cascade, limiter or monitor: casc, the limiter benches (idle, limloop, limdc, limramp, limstart, limfloor) and the monitor benches (pgth, pgstart) simulate the extracted blocks that they hold.
- model: the Python rectifier model.

PCE is P_out,DC = mean(vout) mean(i_load) over P_in = mean(v(rfp) i(rfp) + v(rfn) i(rfn)), both over the last 20 carrier cycles, with currents into the rectifier. The mismatch rows are 30 samples at tt with fixed seeds. A stretch row is printed and gates nothing, and the reasons for the misses are in signoff/pending.

Vout, clamped is the settled output at 2.0 Vpp. Peak vout at start-up is the highest vout of the start-up from 0 V at 2.0 Vpp, which the specification bounds at 1.55 V. It is not the highest start-up peak. In limstart, the source of the 1.22 Vpp strength only just drives vout over the knee (1.4506 V settled at tt, with 11.3 uA in the limiter), and it peaks at 1.4889 V at tt and 1.4626 V at slow_cold, against 1.4551 and 1.4470 V from the 2.0 Vpp source (CI run of f789b8e).

<!-- BEGIN GENERATED TABLES -->

The tables in this block were generated by `doc/datasheet_tables.py` from spec/table.md, spec/values.csv and report.json of `signoff run` on signoff/hazir.toml, signoff/cascade.toml, signoff/limiter.toml, signoff/pgood.toml, as run by `.ci/run` on commit f789b8e.
The verdicts were SIGNOFF OPEN (hazir), SIGNOFF PASS (cascade), SIGNOFF PASS (limiter), SIGNOFF PASS (pgood). The drawn blocks cover hazir_cascade 196747 um2, hazir_limiter 53052 um2, hazir_pgood 15656 um2 (CELL.area_um2).

### At each corner

| Figure | Condition | tt | slow_cold | fast_hot | Unit | From |
|---|---|---|---|---|---|---|
| Vout | 1.2 Vpp, 10 kOhm | 1.4064 | 1.2713 | 1.3857 | V | extracted core |
| Vout, cascade alone | 1.2 Vpp, 10 kOhm | 1.4109 | 1.2746 | 1.387 | V | extracted cascade |
| PCE | 1.2 Vpp, 10 kOhm | 74.846 | 73.352 | 61.843 | % | extracted core |
| Start-up to 1.1 V | 1.2 Vpp, 10 kOhm | 11.558 | 19.12 | 8.1293 | us | extracted core |
| Fine path valid | 1.2 Vpp, 10 kOhm | 20.697 | 32.65 | 13.847 | us | extracted core |
| Limiter current | 1.2 Vpp, 10 kOhm | 0.87579 | 0.54631 | 1.7151 | uA | extracted core |
| Vout, clamped | 2.0 Vpp, 10 kOhm | 1.4513 | 1.4427 | 1.4634 | V | extracted core |
| Peak vout at start-up | 2.0 Vpp, 10 kOhm | 1.4692 | 1.4491 | 1.5313 | V | extracted core |
| Fine path valid | 2.0 Vpp, 10 kOhm | 10.72 | 12.141 | 8.3813 | us | extracted core |
| Limiter knee | 12 uA sink | 1.4516 | 1.4409 | 1.4626 | V | extracted limiter |
| Limiter knee | 2 mA sink | 1.4514 | 1.4401 | 1.4636 | V | extracted limiter |
| Power-good rising threshold | static, vout ramped at 1 mV/s | 1.0128 | 1.0405 | 1.0009 | V | extracted monitor |
| Power-good hysteresis | static, vout ramped at 1 mV/s | 96.16 | 84 | 110.58 | mV | extracted monitor |

### Every row of signoff/hazir.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Vout at 1.2 Vpp into 10 kOhm \|\| 1 nF, whole circuit, typical | at least 1.2 | 1.4064 | V | tt rload=10000.0 vin_pp=1.2 | 1.4064 | 1.4064 | met | extracted core |
| Vout at 1.2 Vpp into 10 kOhm \|\| 1 nF, extracted cascade | at least 1.2 | 1.2713 | V | slow_cold rload=10000.0 vin_pp=1.2 | 1.2713 | 1.4064 | met | extracted core |
| PCE at 1.2 Vpp into 10 kOhm, P_out,DC over P_in,AC over the last 20 cycles | at least 45 | 61.843 | % | fast_hot rload=10000.0 vin_pp=1.2 | 61.843 | 74.846 | met | extracted core |
| Vout at 2.0 Vpp into 10 kOhm \|\| 1 nF, limiter active | at most 1.5 | 1.4634 | V | fast_hot rload=10000.0 vin_pp=2.0 | 1.4427 | 1.4634 | met | extracted core |
| Start-up from 0 V to 1.1 V at 1.2 Vpp into 10 kOhm \|\| 1 nF | at most 20 | 19.12 | us | slow_cold rload=10000.0 vin_pp=1.2 | 8.1293 | 19.12 | met | extracted core |
| Power-good rising threshold | at least 0.9, at most 1.15 | 1.0009 | V | fast_hot | 1.0009 | 1.0405 | met | extracted monitor |
| Power-good rising threshold, mismatch | at least 0.9, at most 1.15 | 1.0012 | V | tt sample 4 | 1.0012 | 1.0318 | met | extracted monitor |
| Power-good hysteresis | at least 50 | 84 | mV | slow_cold | 84 | 110.58 | met | extracted monitor |
| Power-good hysteresis, mismatch | at least 50 | 93.652 | mV | tt sample 25 | 93.652 | 101.41 | met | extracted monitor |
| Monitor self-bias start-up: PG level over Vout after a 1 ms ramp of the output from 0 V to vdd | at least 0.9 | 1 |  | fast_hot | 1 | 1 | met | extracted monitor |
| Limiter clamp loop phase margin, clamping, with the 1 nF hold capacitor | at least 45 | 79.811 | deg | fast_hot | 79.811 | 129.96 | met | extracted limiter |
| Limiter and monitor supply current at a 1.2 V output, from a transient | at most 1.5 | 1.0687 | uA | tt | 1.0687 | 1.0687 | met | extracted limiter and monitor |
| Model Vout against the transistors at 1.2 Vpp into 10 kOhm | at most 4 | 1.3914 | % | slow_cold | 0.53679 | 1.3914 | met | model |
| Vout at 1.0 Vpp into 10 kOhm, extracted, typical | at least 1.2 | 1.0502 | V | tt rload=10000.0 vin_pp=1.0 | 1.0502 | 1.0502 | missed (stretch) | extracted core |
| PCE at 1.2 Vpp into 10 kOhm, extracted, typical | at least 60 | 74.846 | % | tt rload=10000.0 vin_pp=1.2 | 74.846 | 74.846 | met (stretch) | extracted core |
| Highest pg while vout is below 0.85 V, real start-up at 1.2 Vpp | at most 0.1 | 0.04297 | V | slow_cold rload=10000.0 vin_pp=1.2 | 0.029178 | 0.04297 | met | extracted core |
| pg over vout at the end of a start-up at 1.2 Vpp | at least 0.9 | 0.99993 |  | slow_cold rload=10000.0 vin_pp=1.2 | 0.99993 | 0.99999 | met | extracted core |
| Limiter current at the 1.2 Vpp operating point | at most 12 | 1.7151 | uA | fast_hot rload=10000.0 vin_pp=1.2 | 0.54631 | 1.7151 | met | extracted core |
| Largest excess of a pMOS terminal over its well, 1.2 Vpp | at most 300 | 277.73 | mV | slow_cold rload=10000.0 vin_pp=1.2 | 178.51 | 277.73 | met | extracted core |
| Stage-3 input amplitude over the terminal amplitude, 1.2 Vpp | at least 0.95 | 0.95129 |  | fast_hot rload=10000.0 vin_pp=1.2 | 0.95129 | 0.96905 | met | extracted core |
| Peak vout during a 2.0 Vpp start-up | at most 1.55 | 1.5313 | V | fast_hot rload=10000.0 vin_pp=2.0 | 1.4491 | 1.5313 | met | extracted core |
| Largest gate-source or gate-drain voltage of any LV device, 2.0 Vpp | at most 1.5 | 1.1589 | V | fast_hot rload=10000.0 vin_pp=2.0 | 1.073 | 1.1589 | met | extracted core |
| Largest excess of a pMOS terminal over its well, 2.0 Vpp | at most 300 | 295.59 | mV | slow_cold rload=10000.0 vin_pp=2.0 | 228.84 | 295.59 | met | extracted core |
| Limiter output at 12 uA sink current | at least 1.4 | 1.4409 | V | slow_cold | 1.4409 | 1.4626 | met | extracted limiter |
| Limiter output at 2 mA sink current | at most 1.48 | 1.4636 | V | fast_hot | 1.4401 | 1.4636 | met | extracted limiter |
| Limiter output at 12 uA sink current, mismatch | at least 1.4 | 1.4198 | V | tt sample 17 | 1.4198 | 1.4742 | met | extracted limiter |
| Limiter output at 2 mA sink current, mismatch | at most 1.5 | 1.4744 | V | tt sample 24 | 1.4194 | 1.4744 | met | extracted limiter |
| Peak vout under a slow current-limited ramp (reference start-up) | at most 1.5 | 1.4975 | V | slow_cold t_ramp=0.001 | 1.4405 | 1.4975 | met | extracted limiter |
| Limiter clamp loop phase margin with the rectifier's own output resistance as its source, 5 to 50 kOhm, 5 uA to 1 mA | at least 45 | 55.191 | deg | slow_cold | 55.191 | 125.1 | met | extracted limiter |
| Peak vout from 0 V, source of the rectifier's strength, limiter and monitor | at most 1.55 | 1.504 | V | fast_hot vin_pp=2.0 | 1.2884 | 1.504 | met | extracted limiter and monitor |
| Time from 0 V until the fine path holds the shunt gate | at most 35 | 29.279 | us | slow_cold vin_pp=1.2 | 8.6431 | 29.279 | met | extracted limiter and monitor |
| vout at 40 us less its mean over the last 100 us of 1 ms, magnitude | at most 5 | 34.208 | mV | slow_cold vin_pp=1.22 | 0.076 | 34.208 | missed | extracted limiter and monitor |
| Shunt current overshoot on a 10% load step, coarse path with the fine reference held dead | at most 25 | 34.655 | % | slow_cold vin_pp=1.22 | 0 | 34.655 | missed | extracted limiter and monitor |
| Settled vref less the vref at which valid rises, mismatch | at least 50 | 75.808 | mV | tt sample 15 | 75.808 | 146.74 | met | extracted limiter |
| pg over vout after a 5 us ramp of the output from 0 V to vdd | at least 0.9 | 1 |  | fast_hot | 1 | 1 | met | extracted monitor |
| Lowest pg over vout from the rising threshold up to a 1.6 V output | at least 0.9 | 0.99999 |  | slow_cold | 0.99999 | 0.99999 | met | extracted monitor |
| Fine path valid, from the start of a 1.2 Vpp run | at most 35 | 32.65 | us | slow_cold rload=10000.0 vin_pp=1.2 | 13.847 | 32.65 | met | extracted core |
| Fine path valid, from the start of a 2.0 Vpp run | at most 35 | 12.141 | us | slow_cold rload=10000.0 vin_pp=2.0 | 8.3813 | 12.141 | met | extracted core |
| Every later cycle mean of vout within 5 mV of the measured vout, from the start of a 1.2 Vpp run | at most 35 | 43.453 | us | slow_cold rload=10000.0 vin_pp=1.2 | 19.772 | 43.453 | missed | extracted core |
| Every later cycle mean of vout within 5 mV of the measured vout, from the start of a 2.0 Vpp run | at most 35 | 28.128 | us | slow_cold rload=10000.0 vin_pp=2.0 | 18.101 | 28.128 | met | extracted core |
| Vout of the shipped top level at a fixed coil drive of 1.8 mA into 10 kOhm \|\| 1 nF | at least 1.2 | 1.3804 | V | fast_hot drive_fixed=0.0018 t_run=5e-05 | 1.3804 | 1.4514 | met | extracted core |
| pg over vout of the shipped top level at a fixed coil drive of 1.8 mA | at least 0.9 | 0.99998 |  | tt drive_fixed=0.0018 t_run=5e-05 | 0.99998 | 0.99999 | met | extracted core |
| Model Vout at 1.2 Vpp into 10 kOhm, from the per-stage characterisation | at least 1.2 | 1.2922 | V | slow_cold | 1.2922 | 1.4175 | met | model |
| Model PCE against the transistors' at 1.2 Vpp into 10 kOhm, both at the amplitude the transistor run measured | at most 3 | 1.4524 | points | fast_hot | 0.75274 | 1.4524 | met | model |

### The drawn cascade, signoff/cascade.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Vout of the extracted cascade alone at 1.2 Vpp into 10 kOhm \|\| 1 nF | at least 1.2 | 1.2746 | V | slow_cold rload=10000.0 vin_pp=1.2 | 1.2746 | 1.4109 | met | extracted cascade |

### The drawn limiter, signoff/limiter.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Output of the extracted limiter alone at 2 mA sink current | at most 1.5 | 1.4636 | V | fast_hot | 1.4401 | 1.4636 | met | extracted limiter |

### The drawn monitor, signoff/pgood.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Rising threshold of the extracted monitor alone | at least 0.9, at most 1.15 | 1.0009 | V | fast_hot | 1.0009 | 1.0405 | met | extracted monitor |

<!-- END GENERATED TABLES -->

## Curves

`make plots` runs the benches behind the curves and then `python3 doc/plots.py`, which writes the PNGs into doc/. The model curves also need `build/sweeps/sweeps.csv`, `build/sweeps/xtor.csv` and `build/sweeps/commit.txt` from `make sweeps`. The script fails if any input is missing or a run stopped early. The start-up, limiter and monitor curves below are from `make plots` on the circuit of d51ccba, on the extracted cascade, limiter and monitor. The curves of output against input and load, and doc/model-sweeps.md, are from `make sweeps` with the model of bf711fc (`--no-runs`, 50 minutes wall and 112 CPU-minutes for the model's grid and bounds). Its transistor points are runs on the circuit of 7daf3f2 with the schematic limiter and monitor: conv at four points by `make sweeps` on 7daf3f2, conv at the two points added since by `signoff sim` in a clone of 7daf3f2, and the model bench's own transistor run.

### Output against input and load

The model's sweep at each corner (`make sweeps`), with the transistor runs that fall on a curve as markers: the model bench's own run near 1.2 Vpp into 10 kOhm, and conv at 0.6 and 0.8 Vpp into 10 kOhm. Each transistor point is plotted at its nominal input, within 0.3% of the amplitude it measured. The first plot holds 10 kOhm and sweeps the input from 0.6 to 2.0 Vpp, and the second holds 1.2 Vpp and sweeps the load from 5 to 50 kOhm. Below the input from which the model holds (doc/model-sweeps.md: at 10 kOhm 0.925 Vpp at tt, 1.137 Vpp at slow_cold, and the whole range at fast_hot) the curves show where the output rises, not a figure to hold: there a 1% change of input moves vout by more than 4% or 20 mV. Two of the eighteen transistor points miss the model by more than 4% and 20 mV, both on that cliff and both model low: tt at 0.8 Vpp into 10 kOhm (43.2 mV) and fast_hot at 0.6 Vpp into 10 kOhm (34.7 mV); they are listed in signoff/pending.

![Vout and PCE against input amplitude](sweep_input.png)

![Vout and PCE against load](sweep_load.png)

### Start-up

vout and pg from 0 V at 1.2 and 2.0 Vpp into 10 kOhm and 1 nF at tt, from the measured run of conv's drive search on the extracted cascade.

![Start-up at 1.2 and 2.0 Vpp](startup.png)

### Limiter

Limiter current against vout at the three corners, from benches/limiv.sp. It is the stair of limdc up to 1.6 V, through 25 Ohm with 1 nF at the pin, read once a step just before the next one starts. Above the knee the pin barely moves while the current rises by decades, which is the clamp's regulation.

![Limiter current against vout](limiter_iv.png)

### Power-good monitor

pg against vout on a triangle of vout (0 to 1.6 V and back in 2 ms through 1 kOhm, 50 fF on pg) at tt, from benches/pghyst.sp. The distance between the rising and falling branches is the hysteresis plus the detector's delay on each edge, so it is wider than the static hysteresis in the table above. The curve is of the monitor of d51ccba, which shorted three of its 17 Rs units for the hysteresis where the monitor now shorts five.

![Power-good hysteresis](pg_hysteresis.png)

### Layout

The drawn blocks, from layout/plot_layout.py. The three stages of the cascade sit in a column between the two coupling arrays, with the rfp and rfn halves mirrored. The limiter and the monitor stand in rows of like devices, with their resistor banks and the limiter's MIM capacitors in the top row.

![Cascade layout](hazir_cascade_layout.png)

![Limiter layout](hazir_limiter_layout.png) ![Monitor layout](hazir_pgood_layout.png)

## Port from the 0.18 um design

HAZIR ports the rectifier of "A 13.56 MHz CMOS Multi-Stage Rectifier for Wireless Power Transfer in Biomedical Applications" (H.-K. Cha, Journal of the Institute of Electronics Engineers of Korea, vol. 50, no. 3, in Korean with an English abstract). HAZIR keeps that design's three gate cross-coupled stages, the differential gate drive of every switch, the body selectors of the pMOS switches and the MIM coupling into stages 2 and 3. The rest changed as follows.

| Item | 0.18 um design | HAZIR |
|---|---|---|
| Process | 0.18 um CMOS, one poly, six metals | IHP SG13G2, LV devices in the rectifier and HV devices across vout |
| Thresholds | Vtp 0.49 V, Vtn 0.42 V | LV nMOS 0.50 V at 0.13 um and 0.20 V at 10 um in the kit's models |
| pMOS switch | 316 um / 0.18 um | 240 um / 0.2 um, 48 fingers |
| nMOS switch | 68 um / 0.18 um | 80 um / 0.3 um, 16 fingers |
| Coupling capacitors | MIM at the inputs of stages 2 and 3 | about 60 pF, 8 units of 70.62 um each |
| Storage capacitors | not stated | 7.49 pF, one unit of 70.62 um each |
| Limiter | diode-connected low-threshold pMOS, meant to hold 1.5 V (1.55 V measured) | two-path shunt limiter, knee below 1.5 V |
| Power-good monitor | none | hazir_pgood |
| Hold capacitor | 10 uF | 1 nF |

The switches were sized for slow_cold. There the SG13G2 LV pMOS carries about a tenth of the nMOS current at 0.5 V of gate drive, so the pMOS switches set the drop. The first sizes (120 um and 40 um) gave 0.977 V at slow_cold, and doubling both widths gave 1.337 V (doc/notes/cascade-slow-cold-drop.md). With the coupling capacitors cut to 8 units, the pMOS switches went from 0.13 um to 0.2 um, where the LV pMOS carries more current at ss, 0 C and 0.5 V of drive and less at tt, so that slow_cold gains and the strong corners stay under the limiter's knee; at 0.3 um the larger gate-to-body capacitance left the wells up to 339 mV under their input in the first cycle at 2.0 Vpp (doc/notes/pump-window.md). Each well of stages 1 and 2 has two body selectors of 1 um devices, drawn as one of 2 um; stage 3, whose output carries the hold capacitor, has six on each well, drawn as one of 6 um, so that the wells stay within 300 mV of their input in the first cycles at 2.0 Vpp (doc/notes/well-forward-2v0.md). The nMOS switches stay at 0.3 um, because at the kit's shortest length the cascade reached only 0.956 V at slow_cold (doc/notes/conv-settle-slow-cold.md).

The kit allows at most 5625 um2 for one MIM device (MIM.g), so each coupling capacitor is an array of equal units of 70.62 um, in the schematic as in the layout, and LVS merges like with like. The kit also recommends at most 174800 um2 of MIM for a whole chip (MIM.gR). Eight units a coupling capacitor and one a storage capacitor keep the cascade's 34 units at 169564 um2, and the pump is sized so that its surplus at tt and ff_cold stays out of the limiter (doc/notes/cascade-mim-area.md).

We could not keep the bare diode string as the limiter. The kit has no low-threshold device, and a knee of two or more HV thresholds moves by 0.3 to 0.5 V between slow_cold and fast_hot (finding D1 of doc/design_review.rst), while it must sit above the 1.2 Vpp operating point at fast_hot and clamp below 1.5 V at slow_cold. A referenced clamp has the accuracy, but its sub-microampere reference needs time to start, and a 2.0 Vpp start-up takes vout past 1.5 V long before that (finding C1). The coarse path covers the start-up and the fine path sets the knee.

The 0.18 um design has no power-good monitor. The regulator that follows HAZIR must know when vout can be used, so the monitor was added, and its output is checked during every conv start-up as well as on its own benches.

The 0.18 um design was simulated and measured with 10 uF on its output. The specification sets 1 nF, and every figure above is taken with it. The 20 us start-up row and the limiter's phase margin (limloop) both depend on it, so the paper's 10 uF figures do not carry over.

## Not covered

Noise is not claimed, because ngspice has no periodic noise analysis and its devices are silent in transient.

HAZIR contains no logic, so it has no logic bench and no digital flow.
