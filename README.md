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

The limiter senses vout with a divider of like diode-connected HV pMOS, compares the tap with a sub-uA VBE plus PTAT reference in a current-starved gain stage, and drives a wide HV nMOS shunt. Its reference has its own start-up path. The monitor trips at one HV gate-source voltage plus a PTAT drop set by a resistor ratio, with hysteresis from its own output and a start-up path of its own.

## Blocks

| Cell | Source | Ports |
|---|---|---|
| hazir_bodysel | cells/hazir_bodysel.sch (xschem) | x xb hi well |
| hazir_stage | cells/hazir_stage.sch (xschem) | inp inn lo hi sub |
| hazir_cascade | cells/hazir_cascade.spice | rfp rfn v1 v2 vout gnd |
| hazir_limiter | cells/hazir_limiter.spice | vout gnd |
| hazir_pgood | cells/hazir_pgood.spice | vout pg gnd |
| hazir | cells/hazir.spice (top level) | rfp rfn vout pg gnd |

v1 and v2 are ports of the cascade for per-stage characterisation only and connect to nothing else in `hazir`. The conv testbench places the three blocks as `hazir` does, with an ammeter in the limiter branch.

## Results

RESULTS_PLACEHOLDER

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the design machines. signoff runs every bench at every corner and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | builds the netlists and runs the whole circuit at the typical corner (conv at 1.2 Vpp into 10 kOhm) |
| `make test` | runs the measurement tests (pytest) and `signoff run` on each configuration in `signoff/` |

CI runs `.ci/run`, which installs what the project uses, calls `make test`, prints the open items and records the wall and CPU time of the run.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| conv | drives the coil tank, searches the drive in at most four runs until the terminal amplitude is within 0.25% of vin_pp, and measures the last run from 0 V with `model/conv_post.py` | vin_pp_meas, vout, pce_pct, t_start_us, ripple_mv, i_lim_ua, vout_peak, vout_drift_mv, pg_low_max_v, pg_ratio, well_fwd_mv, stage3_amp_ratio, lv_gate_max_v |
| pgth | monitor alone, vout ramped 0 to 1.5 to 0 V over 2 ms through 1 kOhm | rise_v, fall_v, hyst_mv |
| pgstart | monitor alone, vout ramped to vdd in 1 ms and in 5 us | pg_ratio, pg_ratio_fast |
| idle | limiter and monitor at vdd through 1 kOhm, mean current of the last 50 us of 200 us | i_ua |
| limloop | limiter clamping from 0.5 to 5 kOhm with 1 nF and 10 kOhm, loop gain at its vout pin | pm_deg |
| limdc | limiter alone, vout stepped from 1.0 to 1.6 V | v_at_12ua, v_at_2ma, i_1v2_ua |
| limramp | limiter under a current-limited ramp of 1 ms and 100 ms | vout_max |

PCE is P_out,DC = mean(vout) mean(i_load) over P_in = mean(v(rfp) i(rfp) + v(rfn) i(rfn)), both over the last 20 carrier cycles, with currents into the rectifier. The corners are tt (37 C), slow_cold (ss, 0 C, res wcs, cap bcs, hbt wcs) and fast_hot (ff, 70 C, res bcs, cap wcs, hbt bcs). The MIM corners run against the kit's speed naming, because less capacitance weakens the pump.

Design notes on failures met on the way are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
