# HAZIR

HAZIR is the 13.56 MHz wireless-power front end of an implanted vascular-graft blood-flow monitor, designed in IHP SG13G2. The receive coil's parallel tank drives a three-stage gate cross-coupled CMOS rectifier, which charges a 1 nF hold capacitor and the LDO that follows it (10 kOhm). A shunt limiter holds the settled output below 1.5 V when the coil comes close, though a start-up can take vout above 1.5 V briefly (the peak rows under Results), and a power-good monitor tells the LDO when the output can be used. Nothing is trimmed.

```
   coil tank          rfp +---------------------------+------||------+------------||------+
  (testbench)   ----------+                           |    Cc2p      |          Cc3p      |
  i_emf L C Rp  ----------+-----------+------||-------|--------+     |   ||----|--------+ |
                      rfn |           |    Cc2n       |        |     |  Cc3n   |        | |
                     [ stage 1 ]    [ stage 2 ]                 [ stage 3 ]               |
                     gnd -> v1      v1 -> v2                    v2 -> vout ---------------+-- vout
                     Cs1 to gnd     Cs2 to gnd                  limiter (vout, gnd) ------+
                                                                monitor (vout, pg, gnd) --+-- pg
```

Each stage has two LV nMOS switches to its low side and two LV pMOS switches to its high side, with every gate driven from the opposite input, so each switch sees the whole differential swing as gate drive. Dynamic body selectors tie each pMOS well to the higher of its input and the stage output: two on each well in stages 1 and 2 and six in stage 3, so that the wells stay within 300 mV of their input in the first carrier cycles of a 2.0 Vpp start-up. The input-side selector device takes its gate from the opposite input, because the input swings less than a threshold about the stage centre at 1.2 Vpp. Stages 2 and 3 are coupled through MIM capacitors of about 60 pF whose bottom plates face the coil terminals.

The limiter drives one wide HV nMOS shunt from two paths, with a 1 pF Miller capacitor from vout that makes the shunt gate the dominant pole of both loops. The coarse path needs no settled reference. It has its own small bias with a start-up path, trips at one HV gate-source voltage plus a PTAT drop set by a resistor ratio (about 1.38 V at 1 mA at tt), and holds the gate whenever the fine path is not valid, so the coarse path acts from the first microseconds of a start-up and the output stays clamped if the fine reference is dead. The fine path sets the DC knee (about 1.45 V at tt). A divider of six like diode-connected HV pMOS gives 5/6 of vout, and a current-starved gain stage with 1:1 output mirrors compares that tap with a VBE plus PTAT reference made with the kit's pnpMPA. The stage's tail is 0.4 of the reference's core current, which keeps the loop's integrating corner low enough for a weak rectifier and a light load (doc/notes/limiter-loop-rectifier.md). Its sink reaches the gate through a diode, so below the knee the gate waits one diode drop up instead of at 0 V. The reference approaches its final value from below, so an unsettled reference can only lower the knee, and a floor test on vref hands the gate from the coarse path to the fine one and back (node `valid` of the cell).

The monitor trips at one HV gate-source voltage plus a PTAT drop set by a resistor ratio, with hysteresis from its own output and a start-up path of its own. Read with vout ramped at 1 mV/s (pgth, CI run of f789b8e), it rises at 1.001 to 1.041 V and falls 84.0 to 110.6 mV lower over tt, slow_cold and fast_hot, and at least 93.7 mV lower in the 30 mismatch samples at tt. pg falls some microseconds after vout passes the falling threshold, and after a faster collapse of vout it is left undriven until vout returns (doc/datasheet.md).

## Blocks

| Cell | Source | Ports |
|---|---|---|
| hazir_bodysel | cells/hazir_bodysel.sch (xschem) | x xb hi well |
| hazir_stage | cells/hazir_stage.sch (xschem), stages 1 and 2 | inp inn lo hi sub |
| hazir_stage3 | cells/hazir_stage3.sch (xschem), stage 3 | inp inn lo hi sub |
| hazir_cascade | cells/hazir_cascade.spice, drawn by layout/hazir_cascade.tcl (Magic) | rfp rfn v1 v2 vout gnd |
| hazir_limiter | cells/hazir_limiter.spice, drawn by layout/hazir_limiter.tcl (Magic) | vout gnd |
| hazir_pgood | cells/hazir_pgood.spice, drawn by layout/hazir_pgood.tcl (Magic) | vout pg gnd |
| hazir | cells/hazir.spice (top level), symbol cells/hazir.sym (xschem) | rfp rfn vout pg gnd |

v1 and v2 are ports of the cascade for per-stage characterisation only and connect to nothing else in `hazir`. The conv testbench places the three blocks as `hazir` does, with an ammeter in the limiter branch.

## Layout

The whole core is drawn, each block by one Magic Tcl script with the kit's device generators and plain paint and box commands. Every block passes the kit's DRC, MIM.gR included, and signoff's LVS, and every row simulates its extracted netlist.

The cascade (layout/hazir_cascade.tcl) stacks its three stages in a column between the coupling arrays, with the rfp and rfn halves mirrored and one storage unit above and one below the column. Every capacitor is built of equal units of 70.62 um (7.49 pF), because one MIM device may cover at most 5625 um2 (MIM.g): each coupling capacitor is an array of 4 by 2 units and each storage capacitor one unit. The pMOS finger count and length and the body selector width of each stage are variables at the top of the script, from which every coordinate of a stage follows. The bottom plates of the coupling units lie on Metal5 sheets tied to rfp and rfn, where the tank absorbs their parasitic capacitance.

The limiter (layout/hazir_limiter.tcl) and the monitor (layout/hazir_pgood.tcl) stand in rows of like devices. Every terminal rises into the routing channel above or below its row and lands on its net's track there, and the device lines name their nets as the schematic does. Matched devices are placed as follows:

- the limiter's six divider diodes in one row with a dummy at each end, the PTAT pnpMPA pair in common centroid (xq1 in the centre of a 3 by 3 array with the eight units of xq2), R1 in the middle of the eleven R2 units and the 45 units of Rb and its ratioed resistors interleaved in one bank
- the monitor's PTAT pair and its replica in two rows around xmn1, with both centroids in its column, and its 23 resistor units interleaved in one row with a dummy at each end
- the current mirrors of both blocks side by side in one orientation

Magic writes an rhigh without its EXTBlock and nSD layers, which layout/resistor_layers.py adds to the flattened GDS of the limiter and the monitor. The core's MIM is 172074 um2, the cascade's 34 units (169564 um2) and the limiter's eight capacitors (2510 um2), within the kit's 174800 um2 for a whole chip (MIM.gR). `make layout` prints each block's total and the sum, and fails above that limit. Substrate ties keep every N+ area within 20 um of a tie (LU.b). `make extracted` merges the fingers of each device into one instance, keeps their junctions and every wiring capacitor, sorts the capacitors by their nets so that every extraction gives the same netlist (doc/notes/extraction-order.md), drops each resistor body's capacitance to the substrate, which the kit's model carries, and moves what couples a body to other nets onto the resistor's terminals. The failures met while drawing are in doc/notes/limiter-layout.md and doc/notes/pgood-layout.md.

![Cascade layout](doc/hazir_cascade_layout.png)

![Limiter layout](doc/hazir_limiter_layout.png) ![Monitor layout](doc/hazir_pgood_layout.png)

## Model

A Python model (model/rectifier.py, numpy and scipy) gives vout, PCE and ripple against input amplitude and load, with the limiter and monitor included. It is built from per-stage simulations at the same corner on the netlist that signoff simulates, which is the extracted cascade (model/characterise.py):

- each of the twelve switches alone, from its own device line in the netlist, with its drive (the differential between the stage inputs) and its drop swept from conduction through reverse leakage, and each nMOS at six source levels for its body effect
- the coupling capacitors and the rail capacitors of v1 and v2 from their MIM units at the corner, the stage inputs' wiring load and the coil terminals' bottom-plate capacitance from the netlist's capacitors, and the coil tank from benches/tank.inc
- the limiter's and the monitor's DC currents against vout, from their schematics

The whole cascade is solved over one carrier cycle at once: the common level of the coil terminals (held only by the bottom plates), the four coupled inputs of stages 2 and 3, v1, v2 and vout each keep the charge balance of their capacitors against the switch, load, limiter and monitor currents, phase step by phase step, at zero mean current. The terminal waveform carries the harmonics that the rectifier's own current makes across the coil tank, scaled so that its peak to peak is the input amplitude. PCE is the load's DC power over the real input power; the capacitors' charge returns each cycle and counts nothing. Ripple is vout's peak to peak over the cycle. Nothing is fitted to a conv result. Each equation and its source is listed at the head of model/rectifier.py. Why the earlier model, which held the rails as DC levels, read 2% low is in doc/notes/model-whole-cycle.md, and the failures met while the solver was built are in doc/notes/model-solver.md.

The model bench characterises, runs the transistors once in conv's tank at a fixed coil drive (conv's 1.2 Vpp search result of each corner), and evaluates the model at the terminal amplitude that the transistor run measured (vout_err_pct, the locked model_agreement row; model_pce_err, the model's PCE against the transistors', the project row of at most 3 points). A solve that does not settle stops the bench with a message that names its input and load. The modelonly bench characterises and solves the model alone at exactly 1.2 Vpp into 10 kOhm for the project row model_vout, so that a fault rerun of that row needs no transistor run. Fault F1 (tests/faults/stage2_pmos_gate.patch) gates one stage-2 pMOS switch from its own input, in the layout and in the schematic, and must fail model_vout.

The datasheet is doc/datasheet.md.

## Results

The tables below are spec/table.md from `signoff run` on each configuration, as run by `.ci/run` in a fresh clone with an empty HOME on commit f789b8e, which gave SIGNOFF PASS for the drawn cascade, limiter and monitor and SIGNOFF OPEN for signoff/hazir.toml, every miss of it on signoff/pending. Every bench simulates the extracted blocks, the model bench's transistor run included. The one exception is the model's own table of the limiter's and the monitor's DC currents against vout (block_currents in model/characterise.py), which is still taken from their schematics. The wall and CPU times of the CI runs are in doc/notes/ci-time.md.

| Corner | vout, 1.2 Vpp | PCE | Start-up to 1.1 V | vout, 2.0 Vpp | Peak, 2.0 Vpp | Handover, 1.2 / 2.0 Vpp | Limiter at 1.2 Vpp |
|---|---|---|---|---|---|---|---|
| tt | 1.4064 V | 74.8% | 11.6 us | 1.4514 V | 1.4692 V | 20.7 / 10.7 us | 0.88 uA |
| slow_cold | 1.2713 V | 73.4% | 19.1 us | 1.4427 V | 1.4491 V | 32.6 / 12.1 us | 0.55 uA |
| fast_hot | 1.3857 V | 61.8% | 8.1 us | 1.4634 V | 1.5313 V | 13.8 / 8.4 us | 1.72 uA |

vout at 2.0 Vpp is the settled output, and the peak is the highest vout of the start-up from 0 V, which the specification bounds at 1.55 V. A start-up that only just drives vout over the knee peaks higher than the one at 2.0 Vpp at tt and slow_cold (limstart, doc/datasheet.md).

With the 1 nF hold capacitor, the limiter's clamp loop keeps at least 55.2 deg of phase margin (slow_cold, 5 uA into 50 kOhm) when the extracted cascade's own output resistance near the knee is its source, into 5, 10 and 50 kOhm from 5 uA to 1 mA of shunt current, and at least 79.8 deg from 0.5 to 5 kOhm into 10 kOhm from 10 uA to 2 mA. The source table is that of `make source-resistance`: 13.4 to 25.2 kOhm at slow_cold, 5.6 to 11.1 kOhm at tt and 2.4 to 5.4 kOhm at fast_hot. The limiter and the monitor draw 1.07 uA at 1.2 V at tt (idle). The open rows are listed in `signoff/pending` with their reasons: the coarse loop's overshoot on a load step where the coarse shunt carries about 30 uA, settling within 35 us at slow_cold at 1.2 Vpp, and settling within 5 mV at 40 us in limstart at the 1.22 Vpp strength (33.9 mV at tt, 34.2 mV at slow_cold), where the gain stage lifts the shunt gate from its floor after the handover on 0.4 of a core current (doc/notes/limiter-loop-rectifier.md). The model agrees with the transistors within 0.54, 1.39 and 0.67% in vout and 0.75, 1.11 and 1.45 points in PCE (tt, slow_cold, fast_hot), with the extracted limiter and monitor in its transistor run.

### Against the schematic limiter and monitor

The tables above are from a later run. Between the CI run of d0538e6 (schematic limiter and monitor, same cascade) and that of d51ccba (drawn limiter and monitor), drawing the two blocks moved these figures by more than 5 mV or 1 point:

- Start-up to 1.1 V, 0.4 to 1.4 us later (slow_cold 18.27 to 19.67 us). At slow_cold the coarse path's xmc pulls the shunt gate up near 1.0 V before ng has its drop, and the drawn Rg takes longer to charge ng (doc/notes/limiter-layout.md).
- Peak vout at a 2.0 Vpp start-up, 7 to 52 mV higher (fast_hot 1.4997 to 1.552 V), and limstart's peaks up to 43 mV higher, from the same node ng: drawn as 24 units Rg lost the lumped end capacitance that the model of one long resistor puts on ng, and xcng gives back only part of it, because more costs start-up time.
- Settling at 2.0 Vpp, 4.4 to 14.1 us sooner (slow_cold 33.7 to 19.6 us). The drawn tap carries about 64 fF more to other nets, and xctap was made 28.5 um instead of 26 um to keep the tap's capacitive ratio at the divider's; the schematic's slower tail was vref's own approach (doc/notes/limiter-layout.md). With xctap at 26 um the drawn limiter had settled in 36.4 us.
- vout at 1.2 Vpp at tt, 1.4114 to 1.4056 V, and the top level's vout at slow_cold, 1.444 to 1.4505 V. Not traced.
- The fine path's handover up to 1.4 us later at 1.2 Vpp and up to 1.0 us earlier at 2.0 Vpp, and settling at 1.2 Vpp 0.5 to 1.2 us later, from the wiring on vb and the coarse path's start-up.
- limstart_settle at slow_cold and 1.2 Vpp, 19.4 to 3.0 mV, and limstart_coarse_overshoot at 1.22 Vpp, 3.1 and 2.9 points higher (tt 33.3%, slow_cold 36.0%).
- The monitor's rising threshold 9 to 15 mV higher and its hysteresis 13 to 27 mV larger on the 2 ms triangle that pgth read then, from the wiring capacitance on det, pgb and pg (doc/notes/pgood-layout.md); on the static ramp that pgth reads now, the hysteresis of the schematic and of the extracted monitor differ by less than 0.01 mV (doc/notes/pgood-static-hysteresis.md). pg during a start-up up to 43 mV (0.1 V allowed) from coupling to vout.
- The mismatch rows of the limiter and monitor (limiter_knee_*_mc, limiter_floor_margin_mc, pg_rise_mc, pg_hyst_mc) moved sample by sample by up to 113 mV, because the extracted netlist draws its samples on other device instances. Their spreads and limits are in the tables.
- limloop's phase margin at fast_hot, 90.2 to 91.4 deg.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vout at 1.2 Vpp into 10 kOhm \|\| 1 nF, whole circuit, typical | at least 1.2 | 1.4064 | V | tt rload=10000.0 vin_pp=1.2 | 1.4064 | 1.4064 | met |
| Vout at 1.2 Vpp into 10 kOhm \|\| 1 nF, extracted cascade | at least 1.2 | 1.2713 | V | slow_cold rload=10000.0 vin_pp=1.2 | 1.2713 | 1.4064 | met |
| PCE at 1.2 Vpp into 10 kOhm, P_out,DC over P_in,AC over the last 20 cycles | at least 45 | 61.843 | % | fast_hot rload=10000.0 vin_pp=1.2 | 61.843 | 74.846 | met |
| Vout at 2.0 Vpp into 10 kOhm \|\| 1 nF, limiter active | at most 1.5 | 1.4634 | V | fast_hot rload=10000.0 vin_pp=2.0 | 1.4427 | 1.4634 | met |
| Start-up from 0 V to 1.1 V at 1.2 Vpp into 10 kOhm \|\| 1 nF | at most 20 | 19.12 | us | slow_cold rload=10000.0 vin_pp=1.2 | 8.1293 | 19.12 | met |
| Power-good rising threshold | at least 0.9, at most 1.15 | 1.0009 | V | fast_hot | 1.0009 | 1.0405 | met |
| Power-good rising threshold, mismatch | at least 0.9, at most 1.15 | 1.0012 | V | tt sample 4 | 1.0012 | 1.0318 | met |
| Power-good hysteresis | at least 50 | 84 | mV | slow_cold | 84 | 110.58 | met |
| Power-good hysteresis, mismatch | at least 50 | 93.652 | mV | tt sample 25 | 93.652 | 101.41 | met |
| Monitor self-bias start-up: PG level over Vout after a 1 ms ramp of the output from 0 V to vdd | at least 0.9 | 1 |  | fast_hot | 1 | 1 | met |
| Limiter clamp loop phase margin, clamping, with the 1 nF hold capacitor | at least 45 | 79.811 | deg | fast_hot | 79.811 | 129.96 | met |
| Limiter and monitor supply current at a 1.2 V output, from a transient | at most 1.5 | 1.0687 | uA | tt | 1.0687 | 1.0687 | met |
| Model Vout against the transistors at 1.2 Vpp into 10 kOhm | at most 4 | 1.3914 | % | slow_cold | 0.53679 | 1.3914 | met |
| Vout at 1.0 Vpp into 10 kOhm, extracted, typical | at least 1.2 | 1.0502 | V | tt rload=10000.0 vin_pp=1.0 | 1.0502 | 1.0502 | missed (stretch) |
| PCE at 1.2 Vpp into 10 kOhm, extracted, typical | at least 60 | 74.846 | % | tt rload=10000.0 vin_pp=1.2 | 74.846 | 74.846 | met (stretch) |
| Highest pg while vout is below 0.85 V, real start-up at 1.2 Vpp | at most 0.1 | 0.04297 | V | slow_cold rload=10000.0 vin_pp=1.2 | 0.029178 | 0.04297 | met |
| pg over vout at the end of a start-up at 1.2 Vpp | at least 0.9 | 0.99993 |  | slow_cold rload=10000.0 vin_pp=1.2 | 0.99993 | 0.99999 | met |
| Limiter current at the 1.2 Vpp operating point | at most 12 | 1.7151 | uA | fast_hot rload=10000.0 vin_pp=1.2 | 0.54631 | 1.7151 | met |
| Largest excess of a pMOS terminal over its well, 1.2 Vpp | at most 300 | 277.73 | mV | slow_cold rload=10000.0 vin_pp=1.2 | 178.51 | 277.73 | met |
| Stage-3 input amplitude over the terminal amplitude, 1.2 Vpp | at least 0.95 | 0.95129 |  | fast_hot rload=10000.0 vin_pp=1.2 | 0.95129 | 0.96905 | met |
| Peak vout during a 2.0 Vpp start-up | at most 1.55 | 1.5313 | V | fast_hot rload=10000.0 vin_pp=2.0 | 1.4491 | 1.5313 | met |
| Largest gate-source or gate-drain voltage of any LV device, 2.0 Vpp | at most 1.5 | 1.1589 | V | fast_hot rload=10000.0 vin_pp=2.0 | 1.073 | 1.1589 | met |
| Largest excess of a pMOS terminal over its well, 2.0 Vpp | at most 300 | 295.59 | mV | slow_cold rload=10000.0 vin_pp=2.0 | 228.84 | 295.59 | met |
| Limiter output at 12 uA sink current | at least 1.4 | 1.4409 | V | slow_cold | 1.4409 | 1.4626 | met |
| Limiter output at 2 mA sink current | at most 1.48 | 1.4636 | V | fast_hot | 1.4401 | 1.4636 | met |
| Limiter output at 12 uA sink current, mismatch | at least 1.4 | 1.4198 | V | tt sample 17 | 1.4198 | 1.4742 | met |
| Limiter output at 2 mA sink current, mismatch | at most 1.5 | 1.4744 | V | tt sample 24 | 1.4194 | 1.4744 | met |
| Peak vout under a slow current-limited ramp (reference start-up) | at most 1.5 | 1.4975 | V | slow_cold t_ramp=0.001 | 1.4405 | 1.4975 | met |
| Limiter clamp loop phase margin with the rectifier's own output resistance as its source, 5 to 50 kOhm, 5 uA to 1 mA | at least 45 | 55.191 | deg | slow_cold | 55.191 | 125.1 | met |
| Peak vout from 0 V, source of the rectifier's strength, limiter and monitor | at most 1.55 | 1.504 | V | fast_hot vin_pp=2.0 | 1.2884 | 1.504 | met |
| Time from 0 V until the fine path holds the shunt gate | at most 35 | 29.279 | us | slow_cold vin_pp=1.2 | 8.6431 | 29.279 | met |
| vout at 40 us less its mean over the last 100 us of 1 ms, magnitude | at most 5 | 34.208 | mV | slow_cold vin_pp=1.22 | 0.076 | 34.208 | missed |
| Shunt current overshoot on a 10% load step, coarse path with the fine reference held dead | at most 25 | 34.655 | % | slow_cold vin_pp=1.22 | 0 | 34.655 | missed |
| Settled vref less the vref at which valid rises, mismatch | at least 50 | 75.808 | mV | tt sample 15 | 75.808 | 146.74 | met |
| pg over vout after a 5 us ramp of the output from 0 V to vdd | at least 0.9 | 1 |  | fast_hot | 1 | 1 | met |
| Lowest pg over vout from the rising threshold up to a 1.6 V output | at least 0.9 | 0.99999 |  | slow_cold | 0.99999 | 0.99999 | met |
| Fine path valid, from the start of a 1.2 Vpp run | at most 35 | 32.65 | us | slow_cold rload=10000.0 vin_pp=1.2 | 13.847 | 32.65 | met |
| Fine path valid, from the start of a 2.0 Vpp run | at most 35 | 12.141 | us | slow_cold rload=10000.0 vin_pp=2.0 | 8.3813 | 12.141 | met |
| Every later cycle mean of vout within 5 mV of the measured vout, from the start of a 1.2 Vpp run | at most 35 | 43.453 | us | slow_cold rload=10000.0 vin_pp=1.2 | 19.772 | 43.453 | missed |
| Every later cycle mean of vout within 5 mV of the measured vout, from the start of a 2.0 Vpp run | at most 35 | 28.128 | us | slow_cold rload=10000.0 vin_pp=2.0 | 18.101 | 28.128 | met |
| Vout of the shipped top level at a fixed coil drive of 1.8 mA into 10 kOhm \|\| 1 nF | at least 1.2 | 1.3804 | V | fast_hot drive_fixed=0.0018 t_run=5e-05 | 1.3804 | 1.4514 | met |
| pg over vout of the shipped top level at a fixed coil drive of 1.8 mA | at least 0.9 | 0.99998 |  | tt drive_fixed=0.0018 t_run=5e-05 | 0.99998 | 0.99999 | met |
| Model Vout at 1.2 Vpp into 10 kOhm, from the per-stage characterisation | at least 1.2 | 1.2922 | V | slow_cold | 1.2922 | 1.4175 | met |
| Model PCE against the transistors' at 1.2 Vpp into 10 kOhm, both at the amplitude the transistor run measured | at most 3 | 1.4524 | points | fast_hot | 0.75274 | 1.4524 | met |

The cascade alone (casc):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vout of the extracted cascade alone at 1.2 Vpp into 10 kOhm \|\| 1 nF | at least 1.2 | 1.2746 | V | slow_cold rload=10000.0 vin_pp=1.2 | 1.2746 | 1.4109 | met |

The limiter alone (limdc) and the monitor alone (pgth):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output of the extracted limiter alone at 2 mA sink current | at most 1.5 | 1.4636 | V | fast_hot | 1.4401 | 1.4636 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rising threshold of the extracted monitor alone | at least 0.9, at most 1.15 | 1.0009 | V | fast_hot | 1.0009 | 1.0405 | met |

Every drawn block passes DRC, MIM.gR included, and LVS. The cascade covers 196747 um2, the limiter 53052 um2 and the monitor 15656 um2 (CELL.area_um2), and `make rules` found LU.b within 5.44 um at worst and no wide-metal spacing violation on any of them.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Magic, netgen, KLayout, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the design machines. signoff runs every bench at every corner and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | builds the netlists and runs the whole circuit at the typical corner (conv at 1.2 Vpp into 10 kOhm) |
| `make layout` | draws the cascade, the limiter and the monitor with layout/*.tcl into build/layout/*.gds, adds the resistor layers and sums the core's MIM |
| `make extracted` | extracts each drawn block with Magic and merges the fingers of each device (layout/merge_fingers.py) into the netlists that every row simulates |
| `make rules` | measures LU.b and the wide-metal spacing rules on every drawn block with layout/rules.py |
| `make test` | runs the measurement tests (pytest), `make rules`, and `signoff run` on each configuration in `signoff/` |
| `make steady` | holds the drive of the last `make signoff` at each corner for 400 us and compares vout, PCE and limiter current with the signed-off run (outside CI) |
| `make crossings` | runs the whole circuit's benches at the crossings listed in crossings/runs with crossings/hazir.toml, lists every failed case and then exits non-zero (outside CI) |
| `make crossings-monitor` | runs pgth and pgstart at the eight crossings of crossings/hazir.toml (outside CI) |
| `make layout-png` | draws doc/hazir_cascade_layout.png, hazir_limiter_layout.png and hazir_pgood_layout.png from the GDS |
| `make source-resistance` | holds vout of the extracted cascade 10 mV either side of 1.455 V at seven coil drives and prints its output resistance, the table that limloop takes as the rectifier's source (outside CI) |
| `make sweeps` | runs the model bench at every corner, conv at six points off the CI grid, the model over 0.6 to 2.0 Vpp and 5 to 50 kOhm with the input from which it holds at each corner and load, and writes build/sweeps/sweeps.csv, xtor.csv and sweeps.md (outside CI) |
| `make plots` | runs the datasheet's transistor curves and draws the doc/*.png curves with doc/plots.py, the sweep curves from `make sweeps` (outside CI) |

CI runs `.ci/run`, which installs what the project uses, calls `make test`, prints the open items and records the wall and CPU time of the run.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| conv | drives the coil tank (benches/tank.inc), searches the drive in at most six runs, bracketing once two runs straddle the target, until the terminal amplitude is within 0.25% of vin_pp (benches/drive_search.inc), and measures the last run from 0 V with `model/conv_post.py` | vin_pp_meas, vout, pce_pct, t_start_us, ripple_mv, vout_peak, vout_drift_mv, pg_low_max_v, pg_ratio, i_lim_ua, well_fwd_mv, stage3_amp_ratio, lv_gate_max_v, t_valid_us, t_settle_us |
| top | the shipped top level `hazir` in the same tank at a fixed coil drive, measured by `model/top_post.py` | the supply figures of conv |
| casc | the drawn cascade alone in conv's tank with 10 kOhm and 1 nF, the same drive search (signoff/cascade.toml) | vout and the cascade's conv figures |
| pgth | monitor alone: a 2 ms triangle of vout (0 to 1.6 V and back) bounds the thresholds, then a second run ramps vout at 1 mV/s across each of them for the static thresholds (also the drawn monitor's own row in signoff/pgood.toml) | rise_v, fall_v, hyst_mv, pg_ratio_high |
| pgstart | monitor alone, vout ramped to vdd in 1 ms and in 5 us, and collapsed from 1.2 V to 0 V in 20 us | pg_ratio, pg_ratio_fast, pg_fall_collapse_v |
| idle | limiter and monitor at vdd through 1 kOhm, mean current of the last 50 us of 200 us | i_ua |
| limloop | limiter clamping on its fine path with 1 nF, fed from 0.5 to 5 kOhm into 10 kOhm and from the extracted cascade's own output resistance near the knee into 5, 10 and 50 kOhm, loop gain at its vout pin | pm_deg, pm_rect_deg |
| limdc | limiter alone, vout stepped from 1.0 to 2.0 V (also the drawn limiter's own row in signoff/limiter.toml) | v_at_12ua, v_at_2ma, i_1v2_ua |
| limramp | limiter under a current-limited ramp of 1 ms and 100 ms | vout_max |
| limstart | limiter and monitor behind a source of the rectifier's strength at 1.2 and 2.0 Vpp, and at 1.22 Vpp with the source that limstart had before the pump was resized, for 1 ms, and a copy held in its coarse phase with a 10% load step (doc/notes/limstart-source.md) | vout_peak, t_valid_us, settle_mv, coarse_overshoot_pct |
| limfloor | limiter alone ramped to 1.45 V, settled vref less the vref at the handover | floor_margin_mv |
| model | command `python3 -m model.bench`: characterises the stages, the limiter and the monitor, runs conv's circuit at a fixed drive and solves the model | vout_err_pct, model_pce_err, model_vout, model_pce, model_ripple_mv, model_ilim_ua, model_third_mv, model_vout_at_xtor, model_pce_at_xtor, xtor_vin_pp, xtor_vout, xtor_pce |
| modelonly | command `python3 -m model.bench --model-only`: the characterisation and the model at 1.2 Vpp into 10 kOhm | model_vout, model_pce, model_ripple_mv, model_ilim_ua, model_third_mv |

PCE is P_out,DC = mean(vout) mean(i_load) over P_in = mean(v(rfp) i(rfp) + v(rfn) i(rfn)), both over the last 20 carrier cycles, with currents into the rectifier. The corners are tt (37 C), slow_cold (ss, 0 C, res wcs, cap bcs, hbt wcs) and fast_hot (ff, 70 C, res bcs, cap wcs, hbt bcs). The MIM corners run against the kit's speed naming, because less capacitance weakens the pump.

Design notes on failures met on the way are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
