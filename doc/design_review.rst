Design review
=============

The plan was reviewed before any circuit was drawn, by reading and calculation, against the requirements
alone. Each finding below is a failing case that the reviewers could show, with its fix in the plan and
the test or run that covers it. "Covered" means the named run exists and judges the case now; "not yet"
means the run is a pending part of the project.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - N = 20 at the slow corner, hot: the high-resistance poly is 21% high, the MIM 11.5% high, a third
       capacitor of C1/3 loads C1 and the pump current rises when hot. Phase margin falls to 40 to 48 deg.
     - critical
     - The pump unit is a fraction of VDD across the filter's own resistor segment, so Icp·R2 holds. C3
       is at most C1/5. The poles are placed for 53 deg at every N, corner and window edge.
     - ``phase_margin``, ``bandwidth_low``, ``bandwidth_high`` (model)
     - not yet (hand calculation in the loop filter's source only)
   * - 2
     - Fast corner at -40 C, N = 12, control voltage at the lower window edge: an nfet_01v8 V-to-I input
       sits at threshold, so Kv collapses while a two-point tuning curve hides it.
     - critical
     - The V-to-I input stays 0.15 V above threshold down to 0.40 V. The oscillator bench measures five
       voltages a band and prints Kv at the window edges and centre.
     - ``oscillator`` Kv figures; ``bandwidth_low`` (model)
     - covered by the oscillator bench; the model is not yet built
   * - 3
     - N = 20 with the target just above a band boundary: the binary search ends a whole step plus a
       count away, beyond the control voltage's reach from ``vmid``, and a new search repeats it.
     - critical
     - A last trial counts the neighbouring band and keeps the nearer count. Acquisition timeout steps
       the band toward the side the comparators report.
     - ``logic`` case with the target on a band boundary; ``lock_time``
     - ``logic`` case ``band_boundary`` (model fitted at tt_1v80_25C, logic bench of 2026-12-21): at N = 12
       and -33.4 C bands 1 and 2 count 30.45 and 33.55 at ``vmid``, the fourth trial runs and the loop
       locks at band 2; ``lock_time`` not yet in the model bench
   * - 4
     - First enable with C2 at 0 V: ``cal`` rose only at ``SEARCH`` and the ladder tap charges 32 pF too
       slowly, so the first count is slow and the search picks a band that is too fast.
     - major
     - ``cal`` rises at ``BIAS``. ``vmid`` comes from a preset buffer that settles ``cpout`` within 10 mV
       in under 1 us.
     - ``lock_time`` (model with the measured preset); preset run of the bias block
     - preset run at tt (``make preset``, schematic): ``cpout`` within 10 mV 1.34 us after ``pd`` falls, 0.83 us after ``vmid``
       settles; not yet for the model
   * - 5
     - N rewritten from 16 to 20 while locked: the control voltage rails, a per-cycle edge rule never
       sees a loss, and ``locked`` stays high.
     - major
     - The detector accumulates the ref and fb count difference, with lock and loss rules on it.
     - ``logic`` cases; ``ramp_lock``
     - ``logic`` case ``n_rewritten`` (model fitted at tt_1v80_25C, logic bench of 2026-12-21): N = 20 to 12
       while locked is flagged as a loss and locks again at 600 MHz after 829 cycles; ``ramp_lock`` not
       yet in the model bench
   * - 6
     - The 5 ms ramp at the slow corner starts at -40 C, where no bench ran, and the ring drifts by 1.5 to
       2.2 times over temperature, beyond the band bank.
     - critical
     - PTAT plus CTAT reference and minimum currents. The bank spans 2.2 and each band 35%. Range and
       overlap rows run at -40 and 125 C at every corner.
     - ``range_low``, ``range_high``, ``band_overlap`` at both temperatures; ramp rows (model)
     - covered for the range rows; the ramp is not yet built
   * - 7
     - A 12% band step at 1 MHz bandwidth: a switch changes the load only while its gate crosses a fifth
       of the swing, so a 1 us gate ramp moves the frequency in 0.2 us and gives 14 ns of phase error.
     - major
     - Split, staggered switches with slew-limited gate drivers make the frequency change over at least
       3 us. The tracker waits 256 cycles after a step.
     - band-step run of the VCO (``make band-step``); ``ramp_error`` (model)
     - covered by the band-step run (``make band-step``, schematic: band 4 to 5 at tt moves over 3.18 us, 10% to 90%); the ramp is
       not yet built
   * - 8
     - Every ``loop`` run repeated the whole model with two 5 ms ramps before a 30-minute transistor run,
       well past the time allowed.
     - major
     - ``loop`` runs only the step comparison's needs, its ``minutes`` is set from a measured run, and it
       moves to the two-run form past 30 minutes a corner. Planted faults never aim at ``loop``.
     - CPU time printed by ``loop`` (``cpu_minutes``)
     - recorded: 38 to 68 minutes a corner, over 30, so the two-run form is pending
   * - 9
     - The transistor loop preset from a two-point tuning curve is 2.1% off frequency, so the agreement
       figure measures the preset and not the loop.
     - major
     - The ``loop`` script measures the oscillator at the preset band near the expected voltage and
       presets to N × 50 MHz within 0.1%.
     - ``loop`` (preset within 0.05%, printed)
     - covered

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 10
     - Slow part at its slower temperature, N = 20: the fastest band gives about 935 MHz at ``vmid``, and
       the rule "the end band still counts wrong in the same direction" sets ``cal_fail``, although
       another 0.17 V of control voltage would reach 1000 MHz.
     - major
     - ``cal_fail`` only when the end band's count is off by more than the control voltage can correct
       (3 counts, the reach from ``vmid`` at 1.71 V and the least Kv/f). Lock from reset runs at both
       temperature ends.
     - ``logic`` case of an end band within reach; ``lock_time`` at both temperature ends
     - ``logic`` cases ``end_band_beyond`` and ``cal_cannot_succeed`` (model fitted at tt_1v80_25C, logic
       bench of 2026-12-21): an end band counting 29.63 at ``vmid`` enters ``ACQUIRE`` and locks, and one
       counting 25.65 sets ``cal_fail``. Both hold band units of the model so that an inner band is the
       end band, because no fitted end band misses the target at a legal N in range. Lock from reset at
       both temperature ends runs in the case ``lock_at_temperature_ends``; ``lock_time`` not yet in the
       model bench
   * - 11
     - The temperature ramp starts wherever the search leaves the control voltage, so it can finish
       without a single band step, and a band switch that slips would still pass.
     - major
     - Ramp runs start near the window edges so that steps occur in both directions, including the 17%
       step at the lowest bandwidth, and the bench fails if the required steps did not occur.
     - ramp rows (model)
     - the ramp runs are built (``spikel.cocotb_runs.model_bench_runs``) but the model bench does not call
       them yet. Run by hand on the model fitted at tt_1v80_25C (2026-12-21), they made the four predicted
       steps, up and down, including band 7 to 6 at N = 20
   * - 12
     - The spur row can pass on the schematic pump although the drawn pump couples the UP gate to
       ``cpout`` more strongly than the DN gate.
     - major
     - CI extracts ``pfd_cp`` from its layout and the ``loop`` run that gives ``spur_dbc`` uses that
       netlist at every corner, failing if it is missing.
     - ``spur`` with the extracted pump
     - not yet (the pump is not drawn)
   * - 13
     - Locked with tracking off, the die warms until the control voltage saturates at 995 MHz. Loss is
       flagged, but lock is declared again after 64 quiet cycles, over and over, so the 256-cycle
       recovery never steps the band.
     - major
     - After a loss, lock is declared again only when ``above`` and ``below`` are both clear, except in an
       end band.
     - ``logic`` case of a clock held off frequency after a loss
     - ``logic`` case ``relock_off_frequency`` (model fitted at tt_1v80_25C, logic bench of 2026-12-21):
       with band 4 saturated 0.5% short at N = 20, the loop stays unlocked until recovery steps to band 5,
       then locks. The planted fault ``relock_rule`` fails this case
