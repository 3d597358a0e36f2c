# HAZIR

HAZIR is the 13.56 MHz wireless-power front end of an implanted vascular-graft blood-flow monitor, designed in IHP SG13G2. The receive coil's parallel tank drives a three-stage gate cross-coupled CMOS rectifier, which charges a 1 nF hold capacitor and the LDO that follows it (10 kOhm). A shunt limiter holds the output below 1.5 V when the coil comes close, and a power-good monitor tells the LDO when the output can be used. Nothing is trimmed.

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

Each stage has two LV nMOS switches to its low side and two LV pMOS switches to its high side, with every gate driven from the opposite input, so each switch sees the whole differential swing as gate drive. A dynamic body selector ties each pMOS well to the higher of its input and the stage output. The input-side selector device takes its gate from the opposite input, because the input swings less than a threshold about the stage centre at 1.2 Vpp. Stages 2 and 3 are coupled through 150 pF MIM capacitors whose bottom plates face the coil terminals.

The limiter drives one wide HV nMOS shunt from two paths, with a 1 pF Miller capacitor from vout that makes the shunt gate the dominant pole of both loops. The coarse path needs no settled reference. It has its own small bias with a start-up path, trips at one HV gate-source voltage plus a PTAT drop set by a resistor ratio (about 1.38 V at 1 mA at tt), and holds the gate whenever the fine path is not valid, so the output is clamped from the first microseconds of a start-up and stays clamped if the fine reference is dead. The fine path sets the DC knee (about 1.46 V at tt). A divider of six like diode-connected HV pMOS gives 5/6 of vout, and a current-starved gain stage with 1:1 output mirrors compares that tap with a VBE plus PTAT reference made with the kit's pnpMPA. Its sink reaches the gate through a diode, so below the knee the gate waits one diode drop up instead of at 0 V. The reference approaches its final value from below, so an unsettled reference can only lower the knee, and a floor test on vref hands the gate from the coarse path to the fine one and back (node `valid` of the cell).

The monitor trips at one HV gate-source voltage plus a PTAT drop set by a resistor ratio, with hysteresis from its own output and a start-up path of its own.

## Blocks

| Cell | Source | Ports |
|---|---|---|
| hazir_bodysel | cells/hazir_bodysel.sch (xschem) | x xb hi well |
| hazir_stage | cells/hazir_stage.sch (xschem) | inp inn lo hi sub |
| hazir_cascade | cells/hazir_cascade.spice, drawn by layout/hazir_cascade.tcl (Magic) | rfp rfn v1 v2 vout gnd |
| hazir_limiter | cells/hazir_limiter.spice | vout gnd |
| hazir_pgood | cells/hazir_pgood.spice | vout pg gnd |
| hazir | cells/hazir.spice (top level) | rfp rfn vout pg gnd |

v1 and v2 are ports of the cascade for per-stage characterisation only and connect to nothing else in `hazir`. The conv testbench places the three blocks as `hazir` does, with an ammeter in the limiter branch.

## Layout

The cascade is drawn by one Magic Tcl script, layout/hazir_cascade.tcl, with the kit's device generators and plain paint and box commands. The three stages sit in a column between the two coupling arrays, with the rfp and rfn halves mirrored. Each coupling capacitor is an array of 20 units of 70.62 um and each storage capacitor of 4 units of 57.47 um, because one MIM device may cover at most 5625 um2 (MIM.g). The bottom plates of the coupling units lie on Metal5 sheets tied to rfp and rfn, where the tank absorbs their parasitic capacitance. Substrate ties keep every N+ area within 20 um of a tie (LU.b). The conv, top and casc rows simulate the extracted netlist, in which `make extracted` merges the fingers of each switch into one device, with their junctions and every wiring capacitor kept.

![Cascade layout](doc/hazir_cascade_layout.png)

## Results

The tables below are spec/table.md from `signoff run signoff/hazir.toml` and `signoff run signoff/cascade.toml`, as run by `.ci/run` in a fresh clone on commit 1b2b423 (1366 s wall, 115.5 CPU-minutes on 8 cores). A second fresh-clone run on commit d174888, which changed only how the post scripts share code, gave the same verdicts in 1356 s wall and 115.2 CPU-minutes. The verdict of both runs was SIGNOFF OPEN, with every miss listed in `signoff/pending`. The conv, top and casc figures come from the drawn and extracted cascade, with the limiter and monitor as schematics. signoff's status column reads "on the schematic" for every row that also simulates those two blocks. The limiter, monitor and their benches are schematic figures.

| Corner | vout, 1.2 Vpp | PCE | Start-up to 1.1 V | vout, 2.0 Vpp | Peak, 2.0 Vpp | Handover, 1.2 / 2.0 Vpp | Limiter at 1.2 Vpp |
|---|---|---|---|---|---|---|---|
| tt | 1.4869 V | 72.8% | 11.1 us | 1.4645 V | 1.5001 V | 20.3 / 10.7 us | 2.64 uA |
| slow_cold | 1.3440 V | 75.2% | 19.5 us | 1.4527 V | 1.7126 V | 32.4 / 11.8 us | 0.62 uA |
| fast_hot | 1.4696 V | 54.9% | 7.2 us | 1.4766 V | 1.5042 V | 13.1 / 8.4 us | 2.08 uA |

Limiter and monitor draw 1.206 uA at 1.2 V at tt (idle). The open rows are the slow_cold peak at 2.0 Vpp, settling after the handover at 1.2 Vpp, the fine loop's phase margin at light shunt current, the 2 mA knee in three of 30 mismatch samples, the kit's recommended chip MIM area, and the model. The 1.2 Vpp figures at tt were still moving at 50 us (doc/notes/conv-steady-state.md).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vout at 1.2 Vpp into 10 kOhm \|\| 1 nF, whole circuit, typical | at least 1.2 | 1.4869 | V | tt rload=10000.0 vin_pp=1.2 | 1.4869 | 1.4869 | met on the schematic |
| Vout at 1.2 Vpp into 10 kOhm \|\| 1 nF, extracted cascade | at least 1.2 | 1.344 | V | slow_cold rload=10000.0 vin_pp=1.2 | 1.344 | 1.4869 | met on the schematic |
| PCE at 1.2 Vpp into 10 kOhm, P_out,DC over P_in,AC over the last 20 cycles | at least 45 | 54.901 | % | fast_hot rload=10000.0 vin_pp=1.2 | 54.901 | 75.187 | met on the schematic |
| Vout at 2.0 Vpp into 10 kOhm \|\| 1 nF, limiter active | at most 1.5 | 1.4766 | V | fast_hot rload=10000.0 vin_pp=2.0 | 1.4527 | 1.4766 | met on the schematic |
| Start-up from 0 V to 1.1 V at 1.2 Vpp into 10 kOhm \|\| 1 nF | at most 20 | 19.526 | us | slow_cold rload=10000.0 vin_pp=1.2 | 7.1703 | 19.526 | met on the schematic |
| Power-good rising threshold | at least 0.9, at most 1.15 | 1.0692 | V | slow_cold | 1.0174 | 1.0692 | met on the schematic |
| Power-good rising threshold, mismatch | at least 0.9, at most 1.15 | 1.0444 | V | tt sample 25 | 1.0229 | 1.0444 | met on the schematic |
| Power-good hysteresis | at least 50 | 89.894 | mV | fast_hot | 89.894 | 99.091 | met on the schematic |
| Power-good hysteresis, mismatch | at least 50 | 90.811 | mV | tt sample 6 | 90.811 | 93.774 | met on the schematic |
| Monitor self-bias start-up: PG level over Vout after a 1 ms ramp of the output from 0 V to vdd | at least 0.9 | 1 |  | fast_hot | 1 | 1 | met on the schematic |
| Limiter clamp loop phase margin, clamping, with the 1 nF hold capacitor | at least 45 |  | deg |  |  |  | not measured |
| Limiter and monitor supply current at a 1.2 V output, from a transient | at most 1.5 | 1.2057 | uA | tt | 1.2057 | 1.2057 | met on the schematic |
| Model Vout against the transistors at 1.2 Vpp into 10 kOhm | at most 4 |  | % |  |  |  | not measured |
| Vout at 1.0 Vpp into 10 kOhm, extracted, typical | at least 1.2 | 1.1182 | V | tt rload=10000.0 vin_pp=1.0 | 1.1182 | 1.1182 | missed on the schematic (stretch) |
| PCE at 1.2 Vpp into 10 kOhm, extracted, typical | at least 60 | 72.761 | % | tt rload=10000.0 vin_pp=1.2 | 72.761 | 72.761 | met on the schematic (stretch) |
| Highest pg while vout is below 0.85 V, real start-up at 1.2 Vpp | at most 0.1 | 0.0098007 | V | slow_cold rload=10000.0 vin_pp=1.2 | 0.0068123 | 0.0098007 | met on the schematic |
| pg over vout at the end of a start-up at 1.2 Vpp | at least 0.9 | 0.99989 |  | slow_cold rload=10000.0 vin_pp=1.2 | 0.99989 | 1 | met on the schematic |
| Limiter current at the 1.2 Vpp operating point | at most 12 | 2.6359 | uA | tt rload=10000.0 vin_pp=1.2 | 0.61553 | 2.6359 | met on the schematic |
| Largest excess of a pMOS terminal over its well, 1.2 Vpp | at most 300 | 261.45 | mV | slow_cold rload=10000.0 vin_pp=1.2 | 148.91 | 261.45 | met on the schematic |
| Stage-3 input amplitude over the terminal amplitude, 1.2 Vpp | at least 0.95 | 0.99035 |  | fast_hot rload=10000.0 vin_pp=1.2 | 0.99035 | 0.99917 | met on the schematic |
| Peak vout during a 2.0 Vpp start-up | at most 1.55 | 1.7126 | V | slow_cold rload=10000.0 vin_pp=2.0 | 1.5001 | 1.7126 | missed on the schematic |
| Largest gate-source or gate-drain voltage of any LV device, 2.0 Vpp | at most 1.5 | 1.1694 | V | tt rload=10000.0 vin_pp=2.0 | 1.1304 | 1.1694 | met on the schematic |
| Largest excess of a pMOS terminal over its well, 2.0 Vpp | at most 300 | 286.55 | mV | slow_cold rload=10000.0 vin_pp=2.0 | 191.8 | 286.55 | met on the schematic |
| Limiter output at 12 uA sink current | at least 1.4 | 1.4535 | V | slow_cold | 1.4535 | 1.4762 | met on the schematic |
| Limiter output at 2 mA sink current | at most 1.48 | 1.4767 | V | fast_hot | 1.4528 | 1.4767 | met on the schematic |
| Limiter output at 12 uA sink current, mismatch | at least 1.4 | 1.4278 | V | tt sample 27 | 1.4278 | 1.5059 | met on the schematic |
| Limiter output at 2 mA sink current, mismatch | at most 1.5 | 1.5061 | V | tt sample 1 | 1.4279 | 1.5061 | missed on the schematic |
| Peak vout under a slow current-limited ramp (reference start-up) | at most 1.5 | 1.499 | V | fast_hot t_ramp=0.001 | 1.4554 | 1.499 | met on the schematic |
| Peak vout from 0 V, source of the rectifier's strength, limiter and monitor | at most 1.55 | 1.8036 | V | slow_cold vin_pp=2.0 | 1.3232 | 1.8036 | missed on the schematic |
| Time from 0 V until the fine path holds the shunt gate | at most 35 | 28.488 | us | slow_cold vin_pp=1.2 | 8.1076 | 28.488 | met on the schematic |
| vout at 40 us less its mean over the last 100 us of 1 ms, magnitude | at most 5 | 27.985 | mV | slow_cold vin_pp=1.2 | 0.04 | 27.985 | missed on the schematic |
| Shunt current overshoot on a 10% load step, coarse path with the fine reference held dead | at most 25 | 32.553 | % | slow_cold vin_pp=1.2 | 0 | 32.553 | missed on the schematic |
| Settled vref less the vref at which valid rises, mismatch | at least 50 | 100.98 | mV | tt sample 8 | 100.98 | 216.43 | met on the schematic |
| pg over vout after a 5 us ramp of the output from 0 V to vdd | at least 0.9 | 1 |  | fast_hot | 1 | 1 | met on the schematic |
| Lowest pg over vout from the rising threshold up to a 1.6 V output | at least 0.9 | 0.99981 |  | slow_cold | 0.99981 | 0.99988 | met on the schematic |
| Fine path valid, from the start of a 1.2 Vpp run | at most 35 | 32.376 | us | slow_cold rload=10000.0 vin_pp=1.2 | 13.091 | 32.376 | met on the schematic |
| Fine path valid, from the start of a 2.0 Vpp run | at most 35 | 11.809 | us | slow_cold rload=10000.0 vin_pp=2.0 | 8.4499 | 11.809 | met on the schematic |
| Every later cycle mean of vout within 5 mV of the measured vout, from the start of a 1.2 Vpp run | at most 35 | 45.46 | us | slow_cold rload=10000.0 vin_pp=1.2 | 24.947 | 45.46 | missed on the schematic |
| Every later cycle mean of vout within 5 mV of the measured vout, from the start of a 2.0 Vpp run | at most 35 | 31.007 | us | tt rload=10000.0 vin_pp=2.0 | 25.103 | 31.007 | met on the schematic |
| Vout of the shipped top level at a fixed coil drive of 1.8 mA into 10 kOhm \|\| 1 nF | at least 1.2 | 1.3507 | V | fast_hot drive_fixed=0.0018 t_run=5e-05 | 1.3507 | 1.4898 | met on the schematic |
| pg over vout of the shipped top level at a fixed coil drive of 1.8 mA | at least 0.9 | 0.99998 |  | fast_hot drive_fixed=0.0018 t_run=5e-05 | 0.99998 | 1.0022 | met on the schematic |

The cascade alone (casc):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vout of the extracted cascade alone at 1.2 Vpp into 10 kOhm \|\| 1 nF | at least 1.2 | 1.3501 | V | slow_cold rload=10000.0 vin_pp=1.2 | 1.3501 | 1.493 | met |

The drawn cascade passed LVS and extraction and covers 523110 um2 (hazir_cascade.area_um2). Its DRC has one open rule, MIM.gR, the kit's recommended total MIM area for a chip. `make rules` measured LU.b at 2.94 um at worst and found no wide-metal spacing violation.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Magic, netgen, KLayout, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the design machines. signoff runs every bench at every corner and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | builds the netlists and runs the whole circuit at the typical corner (conv at 1.2 Vpp into 10 kOhm) |
| `make layout` | draws the cascade with layout/hazir_cascade.tcl into build/layout/hazir_cascade.gds |
| `make extracted` | extracts the drawn cascade with Magic and merges the fingers of each switch (layout/merge_fingers.py) into the netlist that the conv rows simulate |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn cascade with layout/rules.py |
| `make test` | runs the measurement tests (pytest), `make rules`, and `signoff run` on each configuration in `signoff/` |
| `make steady` | holds the drive of the last `make signoff` at each corner for 400 us and compares vout, PCE and limiter current with the signed-off run (outside CI) |
| `make crossings` | runs the whole circuit's benches at the crossings listed in crossings/runs with crossings/hazir.toml, lists every failed case and then exits non-zero (outside CI) |
| `make crossings-monitor` | runs pgth and pgstart at the eight crossings of crossings/hazir.toml (outside CI) |
| `make layout-png` | draws doc/hazir_cascade_layout.png from the GDS |

CI runs `.ci/run`, which installs what the project uses, calls `make test`, prints the open items and records the wall and CPU time of the run.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| conv | drives the coil tank (benches/tank.inc), searches the drive in at most six runs, bracketing once two runs straddle the target, until the terminal amplitude is within 0.25% of vin_pp (benches/drive_search.inc), and measures the last run from 0 V with `model/conv_post.py` | vin_pp_meas, vout, pce_pct, t_start_us, ripple_mv, vout_peak, vout_drift_mv, pg_low_max_v, pg_ratio, i_lim_ua, well_fwd_mv, stage3_amp_ratio, lv_gate_max_v, t_valid_us, t_settle_us |
| top | the shipped top level `hazir` in the same tank at a fixed coil drive, measured by `model/top_post.py` | the supply figures of conv |
| casc | the drawn cascade alone in conv's tank with 10 kOhm and 1 nF, the same drive search (signoff/cascade.toml) | vout and the cascade's conv figures |
| pgth | monitor alone, vout ramped 0 to 1.6 to 0 V over 2 ms through 1 kOhm | rise_v, fall_v, hyst_mv, pg_ratio_high |
| pgstart | monitor alone, vout ramped to vdd in 1 ms and in 5 us, and collapsed from 1.2 V to 0 V in 20 us | pg_ratio, pg_ratio_fast, pg_fall_collapse_v |
| idle | limiter and monitor at vdd through 1 kOhm, mean current of the last 50 us of 200 us | i_ua |
| limloop | limiter clamping on its fine path from 0.5 to 5 kOhm with 1 nF and 10 kOhm, loop gain at its vout pin | pm_deg |
| limdc | limiter alone, vout stepped from 1.0 to 2.0 V | v_at_12ua, v_at_2ma, i_1v2_ua |
| limramp | limiter under a current-limited ramp of 1 ms and 100 ms | vout_max |
| limstart | limiter and monitor behind a source of the rectifier's strength at 1.2 and 2.0 Vpp for 1 ms, and a copy held in its coarse phase with a 10% load step | vout_peak, t_valid_us, settle_mv, coarse_overshoot_pct |
| limfloor | limiter alone ramped to 1.45 V, settled vref less the vref at the handover | floor_margin_mv |

PCE is P_out,DC = mean(vout) mean(i_load) over P_in = mean(v(rfp) i(rfp) + v(rfn) i(rfn)), both over the last 20 carrier cycles, with currents into the rectifier. The corners are tt (37 C), slow_cold (ss, 0 C, res wcs, cap bcs, hbt wcs) and fast_hot (ff, 70 C, res bcs, cap wcs, hbt bcs). The MIM corners run against the kit's speed naming, because less capacitance weakens the pump.

Design notes on failures met on the way are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
