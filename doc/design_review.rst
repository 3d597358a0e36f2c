Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. A second reading of the plan added R1 and R2. The
review of the first cut added C1 to C6, the review of the revised plan E1
to E5, the review of the cascade on the kit's MIM limits G1 to G3, and with it the review of the model G4 and G5. Drawing the limiter and monitor added L1 to L4, found in CI runs of the extracted core. Running the limiter's loop from the rectifier's own output resistance added P1, reading the monitor's thresholds on a static ramp P2, and reading the documents against the runs P3. Each finding below is kept with the test or run that covers it. Rows in
``signoff/hazir.toml`` named in the last column are judged by ``signoff run`` in
every CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A bare diode-string clamp moves 0.3 to 0.5 V between slow_cold and
       fast_hot. Set for 1.45 V at slow_cold it holds vout near 1.0 V at
       fast_hot; set for fast_hot it clamps near 1.75 V at slow_cold.
     - blocks the specification
     - The string is kept as a divider of like devices. A current-starved
       gain stage compares its tap with a pnpMPA VBE plus PTAT reference and
       drives a wide HV shunt.
     - limdc (``limiter_knee_low``, ``limiter_knee_high``), conv
       (``vout_clamp``, ``vout_peak_clamped``, ``limiter_leak_1v2``, ``pce``),
       idle, limloop
   * - D2
     - A trip point built from like HV devices scales with the threshold and
       lands at 1.18 to 1.24 V at slow_cold and 0.82 to 0.87 V at fast_hot.
     - blocks the specification
     - The trip point is one HV gate-source voltage plus a PTAT term set by a
       resistor ratio, so only one threshold's spread remains.
     - pgth at every corner and 30 mismatch samples (``pg_rise``,
       ``pg_rise_mc``, ``pg_hyst``, ``pg_hyst_mc``), pgstart
   * - D3
     - The input of a stage swings 0.3 V about its centre at 1.2 Vpp, less
       than a pMOS threshold, so a selector gated from its own input barely
       conducts and a swapped selector moves vout by millivolts.
     - blocks the fault requirement
     - The input-side selector device is gated from the opposite input
       (port ``xb`` of ``hazir_bodysel``). The circuit fault F1 is a switch
       gate wired to its own input instead.
     - conv ``well_fwd_mv`` at 1.2 and 2.0 Vpp (``well_forward``,
       ``well_forward_2v0``). F1 waits for the model and is listed as open.
   * - D4
     - The headroom table left out the divider of Cc against the stage input
       and counted 123 mV of droop as 100 mV.
     - loses margin
     - Cc is about 60 pF, at least 20 times the stage input, and the divider
       has its own line in the budget.
     - conv ``stage3_amp_ratio`` at every corner (``stage3_amplitude``),
       ``vout_min``
   * - D5
     - pg was never checked during a real start-up, where no monitor device
       conducts below about 0.75 V.
     - loses margin
     - conv reports the highest pg while vout is below 0.85 V and the pg
       level at the end of the run. pgstart adds a 5 us ramp.
     - conv (``pg_low_during_startup``, ``pg_level_good``), pgstart
       (``pg_startup``, ``pg_startup_fast``)
   * - D6
     - The CI time estimate left out half of the simulation.
     - loses margin
     - The plan was recounted. Early drive-search runs may be shorter.
     - ``.ci/run`` prints the wall and CPU time of every full run.
   * - D7
     - At 2.0 Vpp the stage-3 inputs reach about 1.7 V above the substrate.
     - partly accepted
     - That is a junction bias, limited by the 12 V breakdown. The LV gate
       limit applies to gate-source and gate-drain voltages, held at 1.5 V.
       Substrate bodies stay.
     - conv at 2.0 Vpp at every corner, ``lv_gate_max_v``
       (``lv_gate_stress``)
   * - D8
     - The drawn cascade's configuration had no locked limits, so its row
       could drift from the specification.
     - accepted, scheduled
     - A locked ``cascade.limits.toml`` is copied unchanged and included by
       ``signoff/cascade.toml``.
     - ``signoff run signoff/cascade.toml`` (lock check, ``cascade_vout`` at
       every corner)
   * - R1
     - The limiter reference is self-biased. Under a slow rise of vout
       (slow_cold, coil brought close over 100 ms) nothing starts it, and at
       2.0 Vpp the output heads for 3.0 V. conv and limdc have fast edges that
       can start the core by coupling, so every other row can pass with this
       fault present.
     - blocks the specification
     - The limiter reference has its own start-up path.
     - limramp at every corner with ramps of 1 ms and 100 ms
       (``limiter_slow_ramp``). The 1 ms ramp at slow_cold still peaks at
       1.573 V and is listed as open.
   * - R2
     - About 0.6 V of the reference is PTAT, so each millivolt of core offset
       moves the clamp by about 13 mV. A 2 mV offset takes the 2 mA point to
       1.506 V. Only the monitor had a mismatch run.
     - loses margin
     - The reference core and gain stage are sized against mismatch rows on
       limdc.
     - limdc with 30 fixed-seed samples (``limiter_knee_low_mc``,
       ``limiter_knee_high_mc``)
   * - C1
     - The limiter held its shunt off until a slow reference had settled. At
       4.5 mA of coil drive vout peaked at 2.16 V (tt) and 2.40 V
       (slow_cold) and was clamped only after about 200 us.
     - blocks the specification
     - Two paths into one shunt. A coarse path with its own bias and a
       compensated trip point holds the gate whenever the fine path is not
       valid, and a floor test on vref hands over in both directions.
     - conv at 2.0 Vpp at every corner (``vout_clamp``,
       ``vout_peak_clamped``, ``lv_gate_stress``, ``well_forward_2v0``),
       limstart (``limstart_peak``, ``limstart_handover``), limramp
       (``limiter_slow_ramp``)
   * - C2
     - conv's 1.2 Vpp figures were read at 50 us, before the reference had
       settled. A 400 us run at tt gave 1.4435 V and 14.3 uA against 1.492 V
       and 0.37 uA.
     - loses margin
     - The reference approaches from below and hands over within 35 us. conv
       prints the handover and settling times. At tt and fast_hot a 400 us run
       now agrees with conv's 50 us figures within 0.04 mV. At slow_cold the
       limiter does not act at 1.2 Vpp and the pump's output time constant of
       about 9 us leaves settle_1v2 at 44.7 us and the 50 us vout 6.9 mV low;
       both stay pending (doc/notes/conv-settle-slow-cold.md).
     - conv (``handover_1v2``, ``settle_1v2``), limstart
       (``limstart_settle``), ``make steady`` (400 us at the signed-off drive,
       recorded in doc/notes/conv-steady-state.md)
   * - C3
     - pg fell to 0 V while vout stood at 2.4 V, and pgth ramped only to
       1.5 V.
     - loses margin
     - pg is held at least 0.9 vout from the rising threshold up to 1.6 V.
     - pgth ramps to 1.6 V (``pg_level_high``) at every corner
   * - C4
     - One MIM device may cover at most 5625 um2 (MIM.g), and the 316 um
       plates could not be drawn.
     - blocks the layout
     - Every capacitor is built of equal units of 70.62 um (Cc 8 units, Cs
       one unit), repeated in the schematic as in the layout.
     - drc and lvs in ``signoff/cascade.toml``
   * - C5
     - Start-up at slow_cold took 17.1 us against 20 us with estimated wire
       loads only.
     - loses margin
     - Stage 3 with its Cc arrays was drawn and extracted first. The
       extracted cascade is simulated by every conv row.
     - ``startup`` at every corner on the extracted cascade,
       doc/notes/cascade-stage-trial.md
   * - C6
     - The shipped top level ``cells/hazir.spice`` was never simulated.
     - minor
     - The top bench instantiates ``hazir`` in the coil tank.
     - top at every corner (``top_vout``, ``top_pg``)
   * - E1
     - A settled limiter takes whatever the rectifier gives beyond the load.
       With the 12 uA point at 1.40 V the shunt would take 38 uA at fast_hot
       and PCE would fall to 44.4%.
     - blocks the specification
     - Fine knee at least 1.45 V at fast_hot and near 1.47 V at tt, limiter
       at most 1.0 uA and monitor at most 0.4 uA at 1.2 V. Once the limiter
       settles within conv's run, the drive search holding 1.2 Vpp at tt
       feeds about 49 uA into the 1.46 V knee. The 12 uA row would need the
       knee near 1.48 V at tt, against the 2 mA and mismatch rows, so it is
       open (doc/notes/limiter-current-at-1v2.md).
     - conv (``pce``, ``limiter_leak_1v2``), limdc (``limiter_knee_low``,
       ``limiter_knee_high``), idle (``idle_current``)
   * - E2
     - The headroom floor of 1.29 V gave a slow_cold start-up of 19.2 to
       21.6 us.
     - loses margin, may block
     - Floor raised to 1.32 V with Cc at least 30 times C_in, and one stage
       drawn early.
     - ``startup`` at slow_cold on the extracted cascade,
       doc/notes/cascade-stage-trial.md
   * - E3
     - A bare string cannot hold the coarse window of 1.15 V (fast_hot,
       10 uA) to 1.55 V (slow_cold, 1 mA).
     - blocks the specification
     - The coarse trip point is one HV gate-source voltage plus a
       resistor-ratio PTAT drop, with gain into the shunt gate.
     - limstart and conv at 2.0 Vpp (peaks), limramp, conv ``startup`` at
       fast_hot, hand runs of the coarse knee in
       doc/notes/limiter-startup-slew.md
   * - E4
     - A reference that settles from above cannot be told from a settled one,
       so a floor test would hand over too early.
     - blocks the specification
     - The core's amplifier takes its tail from the coarse bias, so vref
       approaches from below. The handover is counted from the start of
       conv's run. Larger core devices for the knee's spread slowed the
       core until vref overshot after a fast rise at slow_cold, which a tail
       of two bias currents mends (doc/notes/limiter-two-paths.md).
     - conv ``t_valid_us`` (``handover_1v2``, ``handover_2v0``), limstart,
       limfloor with 30 samples
   * - E5
     - A current-starved driver cannot make the hold capacitor the dominant
       pole.
     - blocks the specification
     - A Miller capacitor of about 1 pF from vout makes the shunt gate the
       dominant pole of both loops. The gain stage has 1:1 output mirrors, so
       its integrating corner (about 180 kHz) stays below the crossover at
       100 uA of shunt current. With 1:4 mirrors limloop gave 11 deg at
       fast_hot. The coarse loop's overshoot stays open, with four attempts
       in doc/notes/limiter-startup-slew.md.
     - limloop over 0.5 to 5 kOhm at every corner (``limiter_pm``), limstart
       coarse-phase load step (``limstart_coarse_overshoot``)
   * - G1
     - With Cc of 20 units (150 pF) the pump's surplus at the strong corners
       went into the limiter: 49.2 uA at tt and 106.8 uA at ff_cold at 1.2 Vpp,
       PCE 56.5% and 42.6%.
     - blocks the specification
     - The pump is sized to its job at slow_cold and no further: Cc of 8 units
       and pMOS switches of 0.2 um. With the limiter removed its settled vout
       stays at least 30 mV under the limiter's 12 uA point at tt, fast_hot
       and ff_cold (doc/notes/pump-window.md).
     - conv at every corner on the extracted cascade (``limiter_leak_1v2``,
       ``pce``, ``pce_60``); ff_cold in ``make crossings``
       (doc/notes/crossings.md); the hand runs with the limiter removed in
       doc/notes/pump-window.md
   * - G2
     - The cascade drew 88 MIM units, 425,397 um2 against the kit's 174,800
       um2 for a whole chip (MIM.gR).
     - blocks the specification
     - 34 units: Cc of 8 units for each coupling capacitor, Cs of 1 unit for
       each storage capacitor, 169,564 um2, and 171,838 um2 with the drawn
       limiter and monitor (doc/notes/cascade-mim-area.md; ``make layout``).
     - ``signoff run signoff/cascade.toml`` (drc with MIM.gR, lvs, pex); the
       MIM total printed by layout/hazir_cascade.tcl in ``make layout``
   * - G3
     - With Cc cut to 8 units and the pMOS switches left at 0.13 um,
       slow_cold gave 1.2022 V and a 23.4 us start-up.
     - blocks the specification
     - pMOS switches at 0.2 um, where the LV pMOS is stronger at ss and 0 C
       and weaker at tt; the nMOS and the isolated p-well were left as they
       were. Every trial is recorded with its figures in
       doc/notes/pump-window.md. On the drawn cascade the wells then lagged
       by 307 mV at 2.0 Vpp, and two body selectors a well in stages 1 and 2
       and six in stage 3 bring that under 300 mV
       (doc/notes/well-forward-2v0.md).
     - conv at slow_cold on the extracted cascade (``vout_min``,
       ``startup``, ``well_forward``, ``well_forward_2v0``), and
       ``stage3_amplitude`` at fast_hot
   * - G4
     - The model charged 2 C_bp A^2 f of bottom-plate charge as loss, though
       that current returns to the tank each cycle, and read PCE 3.8 to 4.4
       points and vout 1.8 to 2.4% under the transistors at 1.2 Vpp (CI run
       of 262b297).
     - loses margin
     - Input power is the real part only (equation E2 of model/rectifier.py).
       Hand runs found the larger cause: the model held v1 and v2 as DC
       levels (they ripple by 132 and 70 mV), tied the terminals to one DC
       level (it floats) and drove a pure sine (the tank's third harmonic is
       29 mV). The model now solves the whole cascade over one cycle on the
       coil tank (doc/notes/model-whole-cycle.md). A solve that does not
       settle stops with a message naming its input and load. Model bench of
       bf711fc's code: vout 0.55 / 1.37 / 0.68% and PCE 0.81 / 1.04 / 1.47
       points from the transistors at tt / slow_cold / fast_hot.
     - the model bench at every corner (``model_agreement``, and the project
       row ``model_pce_err``, at most 3 points); tests/test_model.py
       (bottom plates take no power, input power equals switch loss and
       output, unsettled solve names its case)
   * - G5
     - Off the characterisation grid the model missed the low-input cliff:
       nine times the transistors' 13.5 mV at 0.6 Vpp, slow_cold, and 0.034 V
       at 0.8 Vpp into 20 kOhm.
     - loses margin
     - The switch tables already span the drives of 0.6 Vpp; the whole-cycle
       solve holds there. The model prints, for each corner and load, the
       input from which it holds: above it a 1% change of input moves vout
       by less than 4% or 20 mV (equation E8). The off-grid comparison at 0.6
       and 0.8 Vpp into 10 and 20 kOhm is in doc/model-sweeps.md, and its
       misses are rows of signoff/pending.
     - ``make sweeps`` (outside CI, doc/model-sweeps.md): eight more conv
       searches in CI, at about 2.4 CPU-minutes each (doc/notes/ci-time.md),
       would take it from 126 to about 146 of its 150 CPU-minutes
   * - L1
     - On the drawn limiter Rg is 24 units, and ng lost the lumped end
       capacitance of the schematic's one long rhigh. ng took its PTAT drop
       within the first microsecond of a 2.0 Vpp start-up, and the peak rose
       to 1.555 V at fast_hot (limit 1.55 V). The same enable lets xmc act
       before ng is up at a slow start-up, which dips vout and costs start-up
       time at slow_cold.
     - loses margin
     - xcng, a 4 by 4 um MIM from ng to gnd, keeps the locked start-up row
       (19.67 us at slow_cold) and leaves the peak 2 mV over, in
       signoff/pending. Five sizes are recorded in
       doc/notes/limiter-layout.md. A start-up path that holds xmc off until
       ng has risen was not tried.
     - conv (``startup``, ``vout_peak_clamped``), limstart
   * - L2
     - Magic writes the extracted capacitors in an order that changes from
       run to run, so CI and a local run of one commit took different time
       steps, and one mismatch sample of limdc stopped with a time step too
       small in CI only.
     - blocks CI
     - layout/merge_fingers.py sorts and renames the capacitors before it
       folds the resistor bodies, so every extraction gives the same netlist
       (doc/notes/extraction-order.md).
     - tests/test_casc.py (two orders give one netlist)
   * - L3
     - With the order fixed, idle and limramp stopped instead. Rerun with
       the limiter's lines in 32 orders, idle stopped in 13 to 14 and limramp
       in 7 to 10, schematic or extracted, each time on the edge where the
       floor test raises valid. With the R2 chain's rhigh units as plain
       resistors idle stopped in none.
     - blocks CI
     - First-order Gear in idle, limdc, limiv and limramp, which ran 0 of 32
       orders into it; conv runs about five times slower at first order and
       keeps the second (doc/notes/extraction-order.md).
     - idle (``idle_current``), limdc's 30 samples (``limiter_knee_low_mc``,
       ``limiter_knee_high_mc``), limramp (``limiter_slow_ramp``)
   * - L4
     - The drawn tap carries about 64 fF more to nets other than vout, so
       after a fast rise it sat 1.5% under the divider's ratio, and vout
       came down 16 mV over 40 us at slow_cold, 2.0 Vpp: settle_2v0 36.4 us
       against 35.
     - loses margin
     - xctap 28.5 by 28.5 um, five times the added load more
       (doc/notes/limiter-layout.md).
     - conv at slow_cold, 2.0 Vpp (``settle_2v0``)
   * - P1
     - Rectifier's 14 kOhm as source, 50 kOhm load, 5 uA: 36.7 deg at
       slow_cold.
     - loses margin
     - Gain-stage tail 0.4 core current, floor diode 80u, 0.15 pF on the
       gate, twelve VBE units (doc/notes/limiter-loop-rectifier.md).
     - limloop (``limiter_pm_rectifier``)
   * - P2
     - Static hysteresis 49.8 mV at slow_cold; the 2 ms triangle added the
       detector's delay.
     - blocks the specification
     - Static thresholds in pgth; five of 17 Rs units switched, 84 mV at
       slow_cold (doc/notes/pgood-static-hysteresis.md).
     - pgth (``pg_hyst``, ``pg_hyst_mc``)
   * - P3
     - Documents had the limiter hold start-ups below 1.5 V and pg at gnd
       whenever power failed.
     - misleads the regulator
     - Settled output named, and the start-up peaks, pg's delay and
       undriven pg after a fast collapse stated.
     - conv (``vout_peak_clamped``), limstart, pgstart
