# Limiter with a coarse and a fine path

The limiter drives one shunt (400u/0.5u sg13_hv_nmos) from two paths. Its gate is the dominant pole of both loops, with 1.5 pF of Miller capacitance from vout.

- The coarse path needs no reference. An nMOS beta multiplier (about 55 nA) puts a PTAT drop on 24 rhigh units (ng), and xmc, a pMOS in weak inversion with its source at vout and its gate at ng, sources current into the shunt gate once vout exceeds ng plus its own VSG. A sink of one bias current opposes it. The knee is one HV VSG plus a resistor-ratio PTAT term. xcen cuts xmc off while the bias is dead.
- The fine path keeps the divider of six like pMOS diodes and compares the 5/6 tap with vref = VBE + (R2/R1) VT ln 8 in a 1:4 OTA. The core runs at 100 nA a branch and its amplifier takes its tail from the coarse bias, so the core approaches its final current from below. R2 is eleven units like R1.
- The floor test compares vref with one nMOS VGS plus a PTAT drop (about 1.03 V typical, with about 50 mV of hysteresis). valid enables the OTA tail and opens the coarse source and sink. With the reference dead or starved valid stays low and the coarse path clamps.
- During the first microsecond of a fast rise, the Miller capacitor couples vout into the gate and holds vout near 1.3 V until the coarse bias is up.

## Results

Schematic, commit of this note, `signoff sim` with `--samples 0` unless noted.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| limdc v_at_12ua (V) | 1.4641 | 1.4526 | 1.4762 |
| limdc v_at_2ma (V) | 1.4643 | 1.4528 | 1.4767 |
| limdc i_1v2_ua (uA) | 0.98 | 0.62 | 1.69 |
| limramp 1 ms (V) | 1.4959 | 1.4923 | 1.4990 |
| limramp 100 ms (V) | time-step failure at 33 ms | 1.4553 | 1.4772 |
| limloop pm_deg, 0.5 to 5 kOhm, 1 mA (deg) | 93.8 to 106.4 | 93.0 to 104.6 | 95.1 to 109.3 |
| idle i_ua, with the monitor (uA) | 1.206 | | |

The coarse knee was read by hand from a limiter with its vref held at 0 V by a source, fed by a current ramp from 5 uA to 2.5 mA over 2 ms into 1 nF. It stays flat from 10 uA to 2 mA: 1.302 V at tt, 1.290 V at slow_cold and 1.329 V at fast_hot, against at least 1.15 V at fast_hot and at most 1.55 V at slow_cold. Its temperature coefficient is positive (1.49 V at tt and 0 C, 1.65 V at tt and 70 C before the threshold device was widened), which the slow_cold and fast_hot pairing partly cancels. The crossings ss at 70 C and ff at 0 C were not run.

`signoff sim` of limstart at tt gave a peak of 1.486 V (1.2 Vpp strength) and 1.483 V (2.0 Vpp), the handover at 22.4 and 12.6 us, and a coarse-phase overshoot of 0.2% at 2.0 Vpp. The settling figure missed, with vout at 40 us 19.5 mV (1.2 Vpp) and 8.0 mV (2.0 Vpp) above its final value, while the divider tap was still recovering from the handover. At 1.2 Vpp strength the settled limiter took 7.9 uA.

## Failures met

- **Beta-multiplier start-up overshoot.** With the monitor's start-up and its 100 um2 cs capacitor, the coarse bias ran at twice its current for about 20 us after a 1.2 Vpp start (ng 0.99 V against 0.47 V at tt), which raised the coarse knee. With 10u/5u core devices it also started only near vout = 1.2 V. Devices of 2u/2u and a start-up charge of twice the bias current bring it up by about 0.85 V without overshoot.
- **Gate floating before the bias is up.** A gate hold released by cs stopped the Miller capacitor from clamping at 2.0 Vpp, and vout reached 2.47 V. Without the hold the coupling clamps near 1.3 V, and the coarse sink takes over once the bias runs.
- **vref from above.** With the core amplifier's tail on nb and 4u/20u loads, vref overshot to 1.34 V and came back over 30 us. Its tail follows the core current, so the slew grew with the error, and the load mirror node oa needed about 6 us to follow. The tail now comes from the coarse bias, the loads are 2u/8u, and xcpb (about 1 pF) lets pb follow a fast rise of vout.
- **Divider ratio after the handover.** With a 10u/5u gain-stage pair, the tap carried less load than xctap was sized for, and at slow_cold vout sat 30 to 70 mV below the knee for more than 100 us while the diodes corrected the tap. 18u/9u restores the ratio within a few mV at the three corners.
- **Handover chatter.** A floor test without hysteresis stopped limdc-style ramps with a time-step failure at the crossing. Four units of the floor resistor are shorted while valid is high.
- **Phase margin at fast_hot.** With 1 pF of Miller capacitance limloop gave 31 to 47 deg at fast_hot. 2 pF gave 94 deg but the 100 ms ramp stopped with a time-step failure at every corner. 1.5 pF gives 95 deg at fast_hot.

## Open

- limramp at 100 ms stops with a time-step failure at tt (vout near 1.0 V, at xq1), with 1.5 pF of Miller capacitance. slow_cold and fast_hot finish.
- The fine knee at tt is 1.464 V, below the 1.47 V aimed at, because the fine path's positive temperature coefficient (1.453 V at slow_cold, 1.477 V at fast_hot) leaves no room at fast_hot under the 1.48 V row. A flatter reference needs a lower vref and so another tap ratio.
- limstart_settle misses at tt (19.5 mV at 1.2 Vpp, 8.0 mV at 2.0 Vpp) and at slow_cold (5.4 mV and 8.5 mV). At slow_cold the peak was 1.538 V and 1.503 V, the handover 30.5 and 13.7 us, and the overshoot 0.2%. limstart was not run at fast_hot.
- limstart needs about 5 CPU-minutes a run with the ripple, and the mismatch row on the handover floor is not written yet.

## Second pass: settling after the handover

Hand decks of limstart cut to 200 us (the same circuit and source, limiter and monitor, tran 5n) were run on the cell of commit 934a2b4, which this pass leaves unchanged, and the waveforms were read before the 40 us point.

| Case | valid rises | vout at 40 us, point | mean of the carrier cycle before 40 us | vout at 200 us | lowest gate after the handover |
|---|---|---|---|---|---|
| tt, 1.2 Vpp | 22.4 us | 1.4836 V | 1.4831 V | 1.4641 V | 0.165 V |
| tt, 2.0 Vpp | 12.6 us | 1.4723 V | 1.4660 V | 1.4644 V | 0.811 V |
| slow_cold, 1.2 Vpp | 30.8 us | 1.4471 V | 1.4458 V | 1.4526 V | 0.184 V |

- **The divider is not the cause at tt.** The tap stays at 0.8334 of vout through the handover at both strengths. At slow_cold it reads 0.8352 at 40 us and 0.8333 at 200 us, which puts vout about 3 mV low at 40 us. A compensated divider can only remove that part, so it was not tried.
- **Gate windup after the handover.** The coarse path leaves vout near 1.19 V, well under the fine knee, so the gain stage pulls the shunt gate down to about 0.17 V while vout climbs to the knee behind a vref that is still rising (1.03 V at the handover, 1.210 V at 35 us at tt). Once vout passes the knee, the gate has to climb about 0.33 V with only a few mV of input, and the stage's output current is then tens of nA into about 2 pF. The gate needs about 10 us, and vout overshoots to 1.486 V at tt. At slow_cold the same recovery rings, with a peak of 1.538 V, a dip to 1.389 V, 10 mV above the final value at 80 us and 3 mV at 100 us. The 5.4 mV figure at slow_cold only reflects where 40 us falls on that swing.
- **Carrier ripple in the 2.0 Vpp figure.** The source's 30% ripple gives about 7.7 mV of 13.56 MHz ripple at the pin with 2 mA of shunt current. limstart samples that ripple at 40 us but takes the final value after the ripple has stopped. At tt 6.3 mV of the 8.0 mV is ripple, and the loop has settled by about 30 us.
- **A gate floor from the rail costs idle current.** A clamp that holds the gate up has to carry the gain stage's whole 400 nA sink whenever vout is below the knee, and that includes the 1.2 V operating point, where the budget leaves about 20 nA.

The cell now has a gate floor (xwfc) that follows a replica of the shunt (xwr1, 1/9 of its width, with a follower copy xwr2), and both branches take their current from copies of xmc. Below the coarse threshold they draw a few nA, and above it xwfc can source about 0.2 uA. The gate then stops near 0.38 V at tt instead of 0.17 V. The floor leaks a few nA into the gate at regulation, which lowers the 12 uA point by 2 to 13 mV. The sizings below were tried on hand decks at 1.2 Vpp strength.

| xwf1, xwf2, xwfe2 | limdc i_1v2_ua, tt | limdc v_at_12ua, tt | 40 us cycle mean less final, tt | same, slow_cold |
|---|---|---|---|---|
| none (first pass) | 0.9818 | 1.4641 V | 19.0 mV | -6.8 mV |
| 10u/2u, 10u/2u, 8u/0.5u | 0.9931 | 1.4589 V | -1.4 mV | 0.1 mV |
| 2u/2u, 10u/2u, 8u/0.5u | 0.9890 | 1.4608 V | -2.8 mV | |
| 2u/2u, 4u/2u, 8u/0.5u | 0.9855 | 1.4608 V | -4.0 mV | -5.8 mV |
| 10u/2u, 10u/2u, 2u/0.5u (kept) | 0.9931 | 1.4589 V | -0.9 mV | 2.8 mV |

`signoff sim` of limstart on commit e5818e2, with the 40 us reading taken as the mean of the carrier cycle that ends there, gave the following.

| Figure | tt, 1.2 Vpp | tt, 2.0 Vpp | slow_cold, 1.2 Vpp | slow_cold, 2.0 Vpp |
|---|---|---|---|---|
| settle_mv | 1.355 | 1.112 | 0.015 | 0.849 |
| vout_peak (V) | 1.4578 | 1.4845 | 1.4804 | 1.5114 |
| t_valid_us | 22.16 | 11.72 | 30.27 | 11.15 |
| floor_margin_mv | 197.1 | 163.3 | 146.5 | 136.9 |
| coarse_overshoot_pct | 13.98 | 0.89 | 14.22 | 0.79 |

- **Time-step failure in idle.** With the floor's supply at 8u/0.5u (about 0.9 uA, commit e5818e2), idle stopped at tt with 'timestep too small' at xq1 at 21.5 us, on the edge where valid rises, and the waveforms up to there matched those of the first-pass cell. 40 fF on wf and wd did not help. A 2u/0.5u supply (about 0.2 uA, commit d0b75dc) runs through. On hand decks it gave a 40 us cycle mean of -0.9 mV at tt and 2.8 mV at slow_cold, both at 1.2 Vpp strength, and `signoff sim` of limstart at tt on that commit gave settle_mv 0.891 (1.2 Vpp) and 1.208 mV (2.0 Vpp), with peaks of 1.458 and 1.485 V. limstart at slow_cold was not rerun through signoff with it.

At fast_hot only the 200 us hand decks were run, on the cell of commit e5818e2. The 1.2 Vpp source reaches only 1.32 V there, under the knee, so the shunt stays off and the figure is 0.1 mV. At 2.0 Vpp the cycle mean at 40 us is 0.6 mV from the value at 200 us.

At slow_cold the handover comes at 31 us, and vout is still climbing at 40 us. It then rings with about 25 mV at 50 to 60 us, with vref moving by a few mV, and is settled by 80 us. The slow_cold figure therefore depends on where 40 us falls, and conv's 35 us handover row cannot be met at slow_cold with a handover that late.

## Second pass: the 100 ms ramp

A hand deck of limramp at 100 ms, tt, with the core nodes saved, stops at 33.39 ms with vout at 0.910 V, like the sign-off run. The oscillation is real. The core cannot reach its current at that supply (vref 0.845 V), so the start-up detector releases and fires again, and fdead swings fully between 0 and 0.8 V about every 33 us. Each kick moves pb by 30 mV and e1 by 10 mV, and the time step collapses at xq1 on one of these edges. The floor test has also raised valid at this supply (vb at 0.19 V with vref at 0.845 V), which suggests that its current source starves at a low vout. The 1 ms ramp crosses this supply range a hundred times faster and finishes. Why the 100 ms ramp finishes at slow_cold and fast_hot was not looked at.

A mend needs hysteresis in the start-up detector, or a kick that is held off until vout can carry the core. It was not made in this pass.

## Second pass: limdc above 1.6 V and the floor margin

limdc now continues with 20 steps of 20 mV up to 2.0 V. On commit 4be99c1 at tt the clean cell gave the same figures as before (i_1v2_ua 0.9818, v_at_12ua 1.4641 V, v_at_2ma 1.4643 V). With the tap fault applied to a copy, the same run gave v_at_2ma = 1.8315 V and v_at_12ua = 1.8245 V, where the stair used to end at 1.6 V.

limfloor ramps the limiter alone to 1.45 V in 10 us through 1 kOhm and prints the settled vref less the vref at which valid rose. One run takes about 9 s. 30 samples at tt on commit 2729c96 gave 119.1 to 231.4 mV (sigma 25.2 mV).

## Second pass: loop gain over the shunt current

limloop now sweeps the shunt current over 10 uA, 100 uA, 1 mA and 2 mA at each source resistance and starts its band at 1 Hz. Commit 2729c96 gave these phase margins (deg), for 0.5, 1, 2 and 5 kOhm.

| Shunt current | tt | slow_cold | fast_hot |
|---|---|---|---|
| 10 uA | no crossover, 131.9, 90.1, 63.2 | no crossover, 63.0, 46.3, 30.8 | no crossover at 0.5 to 2 kOhm, 136.4 |
| 100 uA | 60.1, 42.0, 28.6, 18.9 | 64.3, 49.8, 37.1, 26.7 | 60.2, 36.4, 21.8, 12.6 |
| 1 mA | 106.4, 99.4, 95.9, 93.9 | 104.7, 98.2, 95.0, 93.0 | 109.4, 101.2, 97.3, 95.1 |
| 2 mA | 100.0, 95.6, 93.4, 92.1 | 99.3, 95.1, 93.0, 91.7 | 101.0, 96.4, 94.1, 92.7 |

- **Low phase margin at light clamping.** Between 10 and 100 uA the margin falls to 12.6 deg (fast_hot, 5 kOhm), against the specification's 45 deg. The cell of commit 2311679, without the gate floor, gave nearly the same figures at 100 uA and tt (59.2 to 18.3 deg) and lower ones at 10 uA (74.9 to 22.0 deg), so the floor does not cause it. A likely cause is the shunt's transconductance, which falls with its current and takes the pole at vout down towards the crossover, but this was not checked, and no compensation change was tried.
- **No crossover at 10 uA and 500 Ohm.** There the loop gain is 0.75 at 1 Hz at tt, so the clamp hardly regulates at that point. The bench prints no figure for a run without a crossover.

## Second pass: mismatch of the knee

limdc with 30 samples at tt on commit 2311679, before the gate floor, gave v_at_12ua from 1.4278 to 1.5059 V and v_at_2ma from 1.4279 to 1.5061 V (sigma 21.7 mV), and i_1v2_ua from 0.913 to 1.082 uA. Three samples lie above the 1.50 V row at 2 mA, so limiter_knee_high_mc misses. The divider (about 1 mV of VT sigma an element) and the gain stage (its offset reaches vout 1.2 times) are too small to give that, which points at vref, where the core amplifier's offset reaches vout about 13 times. The spread was not split by device, and no larger core pair was tried.

## Second pass: what is open

- limiter_pm misses between 10 and 100 uA of shunt current (12.6 deg at fast_hot, 100 uA, 5 kOhm).
- limiter_knee_high_mc misses, with 3 of 30 samples above 1.50 V.
- limramp at 100 ms still stops at tt. With the cell of commit d0b75dc it stops at 17.74 ms, with vout at 0.48 V, on the edge where the floor test raises valid (vb falling from 0.46 V, vref at 0.40 V), before the start-up detector's relaxation is reached. The floor test should not trip at that supply, and it was not mended.
- limstart at slow_cold passes only because vout is mid-climb at 40 us, and conv's handover row cannot be met at slow_cold while the handover comes at 31 us.
- The limiter current at 1.2 V grew by 11 nA with the floor (i_1v2_ua 0.9931 at tt).

## The gate floor taken out again

The gate floor of the second pass was merged beside the four-current coarse gate sink (doc/notes/limiter-startup-slew.md), and the two did not work together. On the extracted cascade with the merged cell, idle at tt stopped at 20.6 us with 'timestep too small' at xq1, limloop at tt found no crossover at 10 uA, and conv at 2.0 Vpp and slow_cold (fixed drive 9.30 mA) peaked at 1.9455 V against 1.7126 V without the floor. conv at 1.2 Vpp and tt (fixed drive 1.73 mA) gave 1.4586 V with 9.8 uA in the limiter and settled only at 39.9 us. The floor devices (xwr1, xwr2, xwfe, xwf1, xwfe2, xwf2, xwfc) are therefore not in the cell, which is the first-pass cell with the four-current sink. The windup after the handover, the 5 mV settling row at slow_cold and the light-current phase margin stay open.

## Third pass: the loop at light current

- **Case.** limloop gave 11.1 deg at fast_hot with 100 uA in the shunt and 5 kOhm of source, against the 45 deg row. Its 10 uA cases landed at 2 to 5 uA, because the source was set for a 1.46 V pin.
- **Cause.** Above the output pole vout reaches the shunt gate along two paths. The Miller capacitor puts about half of a fast step of vout onto the gate (Cc against Cc plus the gate's own capacitance), so the shunt acts as a conductance of about gm/2 with no phase shift. The gain stage integrates the error onto the gate, and this path takes over below (5/6) gm_stage / (2 pi Cc). With 1:4 output mirrors on a 100 nA tail that corner sat near 500 kHz. The crossover at 100 uA is near 250 kHz (gm/2 of the shunt against 1 nF), so the integrating path set the phase there, and the mirror poles near 200 kHz added to it. At 1 mA the crossover moves above 1 MHz, where the capacitive path dominates, which is why the margin was 90 deg or more there.
- **Fix.** 1:1 output mirrors move the corner to about 120 kHz. limloop now reads the pin voltage from the operating point and sets its source again, five times, so each case lands within 1% of its shunt current.

limloop on commit add0c44, lowest margin over 0.5 to 5 kOhm (deg):

| Shunt current | tt | slow_cold | fast_hot |
|---|---|---|---|
| 10 uA | 66.3 | 71.1 | 62.5 |
| 100 uA | 82.1 | 87.5 | 75.5 |
| 1 mA | 92.4 | 92.3 | 92.3 |
| 2 mA | 91.7 | 91.5 | 91.9 |

1:2 mirrors gave 41.3 deg at fast_hot (100 uA, 5 kOhm). A 1.5 and a 2 times larger tail with 1:1 mirrors gave 55.4 and 56.2 deg.

## Third pass: the knee's spread

- **Case.** limdc with 30 samples at tt put 3 samples above the 1.50 V row (1.5061 V at 2 mA).
- **Cause.** An operating point at 1 mA into the pin, 30 seeds at tt, split the spread by mismatch library: 16.5 mV of sigma with every library, 20.3 mV with the MOS library alone, 4.5 mV with the resistors alone, and none from the HBT library. Making one group of devices four times wider and longer, with MOS mismatch only, gave 16.6 mV for the core amplifier's pair, 13.3 mV for its loads, 19.8 mV for the core mirror and no change for the gain stage or the divider. The core amplifier's pair and loads therefore give about 12 and 15 mV, the core mirror about 5 mV, and their offset reaches vout about 13 times.
- **Attempts.** Each was read with the same 30 operating points (every library) and on hand decks of limstart cut to 80 or 150 us.

| Core pair, loads, tail | Sigma | Highest of 30 | Highest vref, slow_cold, 2.0 Vpp | idle at tt |
|---|---|---|---|---|
| 20u/5u, 2u/8u, one bias current (before) | 16.5 mV | 1.5079 V | 1.275 V | 1.127 uA |
| 40u/10u, 4u/16u, one | 11.6 mV | 1.4862 V | 1.531 V | not run |
| 20u/5u, 1u/16u, one | 16.1 mV | 1.5029 V | not run | not run |
| 40u/5u, 1u/16u, one | 13.7 mV | 1.4938 V | 1.305 V | 1.129 uA |
| 40u/5u, 1u/16u, two | 13.6 mV | 1.4930 V | 1.208 V | time-step failure at 20.2 us |
| 60u/5u, 1.5u/24u, two | 12.3 mV | 1.4870 V | 1.287 V | 1.185 uA |
| 40u/5u, 1u/16u, one and a half (kept) | 13.6 mV | 1.4932 V | 1.231 V | 1.156 uA |

- **Fix.** The kept core uses a 40u/5u pair, 1u/16u loads and a tail of one and a half coarse bias currents. A larger pair or larger loads slow the core loop, and vref then overshoots further after a fast rise at slow_cold. The faster tail brings it back, but with two bias currents idle stopped with a time-step failure. The settled vref is 1.207 V at slow_cold, so the kept core overshoots by 24 mV (2%) after the 2.0 Vpp rise there. vout stays below 1.47 V during it and is settled by 40 us.

## Third pass: the gate after a slow approach to the knee

- **Case.** With the 1:1 output mirrors, limramp at 1 ms peaked at 1.5183 V at fast_hot (1.4990 V with 1:4), against the 1.50 V row. With the 1 pF Miller capacitor it missed at every corner (1.5148 V at tt, 1.5174 V at slow_cold, 1.5126 V at fast_hot).
- **Cause.** Below the fine knee the gain stage holds the shunt gate near 0 V. When vout reaches the knee at 2.7 mV/us, the gate has to climb about 0.45 V, and the stage gives at most 100 nA, or a few tens of nA at 20 mV of error. On a hand deck of limramp at fast_hot the gate read 0.03 V at 500 us and 0.40 V at 560 us, while vout passed the knee by 45 mV. At slow_cold it read 0.01 V at 500 us and 0.64 V at 560 us.
- **Attempts.** Each was a hand deck of limramp (1 ms) at fast_hot, or at all three corners where three figures are given, with idle at tt, limloop and the first 900 us of the limdc stair at tt where noted. The first six rows were tried on the cell of 7831b2a and the diode rows on that of the 1 pF Miller capacitor (doc/notes/limiter-startup-slew.md).

| Attempt | limramp, 1 ms | What else it did |
|---|---|---|
| 1:2 output mirrors, fast_hot | 1.5087 V | limloop 41.3 deg at 100 uA and 5 kOhm |
| 1:1 mirrors on a 1.5 or 2 times larger tail | 1.5107 V, 1.5083 V | limloop 55.4 and 56.2 deg |
| sink mirror standing on a diode of twice the shunt's size, a gate floor at the VGS of about half the stage's sink current | 1.4929 V | idle 1.293 uA, and limloop needed new operating-point hints. In the limdc stair at tt the limiter latched near 0.91 V with 3.5 to 6.3 mA in the shunt, because the diode took the headroom of the sink mirror and the source side won once valid rose at about 1.0 V. With 8u/2u mirror devices it still latched from 300 to 460 us |
| follower from the coarse detector's drain, lifting the gate to the VGS of about 0.1 uA of shunt current while vout is above the coarse knee | 1.4794 V | limloop found no crossover at 10 uA with 0.5 to 2 kOhm, because the follower loads the gate and the loop gain at 1 Hz fell to 0.24 to 0.94 |
| slew boost, 0.4 uA into the gate once the tap is about 15 mV above vref | 1.5043 V | with 1 uA, 1.5039 V and a dip to 1.31 V. A 1.25:1 threshold latched vout at 0.83 V |
| the same floor on a diode as large as the shunt | 1.4890 V | idle 1.426 uA |
| a diode between the gate and the sink (30u/0.5u), 2u/10u mirrors | 1.4741, 1.4564, 1.4659 V | idle 2.464 uA. At 1.2 V the pair had no headroom under its 2u/10u loads, so both outputs carried about half the tail, and the sink could hold the gate only one diode drop up |
| the same diode with 8u/2u mirrors | 1.4769, 1.4583, 1.4684 V | no crossover at 10 uA with 0.5 and 1 kOhm at fast_hot (loop gain 0.32 and 0.66 at 1 Hz), because the sink had too little drain voltage left at 10 uA, and idle stopped with a time-step failure |
| 60u/0.5u diode, 4u/4u mirrors | 1.4802, 1.4624, 1.4723 V | no crossover at 10 uA and 0.5 kOhm at fast_hot (0.47 at 1 Hz) |
| 200u/0.5u diode, 4u/4u mirrors (kept) | 1.4874, 1.4699, 1.4797 V | limloop at least 60.2 deg, idle 1.202 uA, and the limdc stair ran through without latching |
| 400u/0.5u diode, 4u/4u mirrors | 1.4922, 1.4752, 1.4847 V | limloop at least 57.8 deg, idle 1.193 uA |

The three limramp figures of the diode rows are fast_hot, slow_cold and tt. The kept cell takes the sink to the gate through a diode-connected HV nMOS of half the shunt's width. Below the knee the sink then stops one diode drop above its own drain, where the shunt carries about twice the stage's leftover sink current, so the gate starts its climb a few hundred mV higher. The diode leaves the loop alone at 10 uA and above, because it only carries the sink current. The square mirror devices give the pair about 0.3 V of drain voltage at 1.2 V.

## Third pass: the handover

A handover latch was tried on hand decks of limstart (cell of add0c44, 150 us, tt and slow_cold). valid was set only once the floor test passed and the gain stage no longer asked for more shunt current than the coarse path gave (a replica output with a 1.5:1 sink, about 15 mV at the tap), and cleared when the floor test failed. At 2.0 Vpp strength and tt vout then settled within 5 mV by 35 us, but the handover moved from 11.3 to about 17 us. At 1.2 Vpp strength it moved from 20.5 to about 23.5 us and vout at 40 us was still 18 mV above its final value, the same as without it, because the dip before the handover came from the coarse path. The latch was not kept. The first try of it reused the node name fok of the core's start-up detector, which held fdead high and let vref run to 1.64 V, a reminder that the cell's node names are flat.

With the cell of this pass the handover comes at 17.7 us at tt, 31.1 us at slow_cold and 12.8 us at fast_hot in conv at 1.2 Vpp (CI run of 0350be6), and limstart settles within 2.3 mV at tt. At slow_cold and 1.2 Vpp strength limstart still reads 7.5 mV at 40 us, 14 us after its handover, because the coarse copy overshoots on its way to the knee (doc/notes/limiter-startup-slew.md).

The coarse knee of the kept cell, read on a hand deck of the limiter alone with vref held at 0 V and a current ramp from 5 uA to 2.5 mA over 2 ms into 1 nF with 1 MOhm, is 1.377 V at tt, 1.354 V at slow_cold and 1.417 V at fast_hot at 1 mA, inside the 1.15 to 1.55 V window. At fast_hot the same deck rose to 1.513 V at 25 us, before the ramp current reached 10 uA.

## Third pass: time-step failures at the floor test's edge

- **Case.** With the core tail at two bias currents, idle stopped at tt at 20.2 us with 'timestep too small' at xq1, on the edge where valid rises. In the CI run of a639e48 limramp at 100 ms stopped the same way at tt at 32.05 ms, with vout at 0.873 V, where the floor test raises valid early.
- **Cause.** The floor test's hysteresis (xfh shorting four units of its resistor) closes a regenerative loop through vb, valid, fh and fs. None of those nodes had a capacitance to slow it, so the edge had no time constant, and the step collapsed on it. 37 fF on fh, fs or valid let idle run through on a hand deck, and so did a step bound of 0.1 us.
- **Fix.** 40 fF of MIM on fh (xcfh). For the 100 ms ramp this was not enough, and 40 fF on vb or valid did not help either. The bench's step bound is now t_ramp/40000, which ran through at all three corners on hand decks (about 30 s a run), where t_ramp/20000 still stopped at fast_hot. The early trip of the floor test near 0.87 V is itself left open.
