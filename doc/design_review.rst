Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. A second reading of the plan added R1 and R2. Each
finding below is kept with the test or run that covers it. Rows in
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
     - Cc is 150 pF, at least 20 times the stage input, and the divider has
       its own line in the budget.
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
     - A locked ``cascade.limits.toml`` is added before layout starts.
     - Open until the layout exists (``cascade_configuration`` in
       ``signoff/pending``).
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
