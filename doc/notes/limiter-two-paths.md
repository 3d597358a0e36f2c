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
