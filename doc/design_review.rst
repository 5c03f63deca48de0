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
     - covered by the model bench, with the filter from its AC run at each temperature, and met on the
       schematic fit with the low-noise VCO reference (``signoff sim``, 2026-12-21): 53.8 deg and 1.13 to
       2.22 MHz at ss, 54.0 deg and 1.40 to 3.02 MHz at tt, 53.1 deg and 1.77 to 3.59 MHz at ff
   * - 2
     - Fast corner at -40 C, N = 12, control voltage at the lower window edge: an nfet_01v8 V-to-I input
       sits at threshold, so Kv collapses while a two-point tuning curve hides it.
     - critical
     - The V-to-I input stays 0.15 V above threshold down to 0.40 V. The oscillator bench measures five
       voltages a band and prints Kv at the window edges and centre.
     - ``oscillator`` Kv figures; ``bandwidth_low`` (model)
     - covered by the oscillator bench and by the model bench, which takes Kv as the local slope at both
       window edges and the centre
   * - 3
     - N = 20 with the target just above a band boundary: the binary search ends a whole step plus a
       count away, beyond the control voltage's reach from ``vmid``, and a new search repeats it.
     - critical
     - A last trial counts the neighbouring band and keeps the nearer count. Acquisition timeout steps
       the band toward the side the comparators report.
     - ``logic`` case with the target on a band boundary; ``lock_time``
     - ``logic`` case ``band_boundary`` (model fitted at tt_1v80_25C, logic bench of 2026-12-21): at N = 12
       and -33.4 C bands 1 and 2 count 30.45 and 33.55 at ``vmid``, the fourth trial runs and the loop
       locks at band 2; ``lock_time`` from the model bench (schematic fit, 2026-12-21) is 6.66, 8.56 and
       6.60 us at tt, ss and ff, against 15
   * - 4
     - First enable with C2 at 0 V: ``cal`` rose only at ``SEARCH`` and the ladder tap charges 32 pF too
       slowly, so the first count is slow and the search picks a band that is too fast.
     - major
     - ``cal`` rises at ``BIAS``. ``vmid`` comes from a preset buffer that settles ``cpout`` within 10 mV
       in under 1 us.
     - ``lock_time`` (model with the measured preset); preset run of the bias block
     - preset run at tt (``make preset``, schematic): ``cpout`` within 10 mV 1.34 us after ``pd`` falls, 0.83 us after ``vmid``
       settles; the model's preset path, fitted at the same corner, gives 1.38 us
   * - 5
     - N rewritten from 16 to 20 while locked: the control voltage rails, a per-cycle edge rule never
       sees a loss, and ``locked`` stays high.
     - major
     - The detector accumulates the ref and fb count difference, with lock and loss rules on it.
     - ``logic`` cases; ``ramp_lock``
     - ``logic`` case ``n_rewritten`` (model fitted at tt_1v80_25C, logic bench of 2026-12-21): N = 20 to 12
       while locked is flagged as a loss and locks again at 600 MHz after 829 cycles; ``ramp_lock`` is 0
       drops at every corner in the model bench (schematic fit, 2026-12-21)
   * - 6
     - The 5 ms ramp at the slow corner starts at -40 C, where no bench ran, and the ring drifts by 1.5 to
       2.2 times over temperature, beyond the band bank.
     - critical
     - PTAT plus CTAT reference and minimum currents. The bank spans 2.2 and each band 35%. Range and
       overlap rows run at -40 and 125 C at every corner.
     - ``range_low``, ``range_high``, ``band_overlap`` at both temperatures; ramp rows (model)
     - covered: range, overlap and window range rows met at both temperature ends at every corner
       (oscillator bench, schematic, 2026-12-21); the model bench's ramps gave 0 slips and 0 lock drops
       at every corner
   * - 7
     - A 12% band step at 1 MHz bandwidth: a switch changes the load only while its gate crosses a fifth
       of the swing, so a 1 us gate ramp moves the frequency in 0.2 us and gives 14 ns of phase error.
     - major
     - Split, staggered switches with slew-limited gate drivers make the frequency change over at least
       3 us. The tracker waits 256 cycles after a step.
     - band-step run of the VCO (``make band-step``); ``ramp_error`` (model)
     - the band-step run (``make band-step``, schematic, with signoff's start-up settings, 2026-12-22)
       moves band 4 to 5 over 5.44 us at tt, 5.28 us at ss and 4.37 us at ff (10% to 90%). Without
       those settings it had read 2.07 us at ff on 2026-12-21. The model's ramps, built
       from each corner's fitted step, give a peak phase error of 2.07, 2.47 and 1.97 ns at tt, ss and ff
       (``ramp_error``, limit 15)
   * - 8
     - Every ``loop`` run repeated the whole model with two 5 ms ramps before a 30-minute transistor run,
       well past the time allowed.
     - major
     - ``loop`` runs only the step comparison's needs, its ``minutes`` is set from a measured run, and it
       moves to the two-run form past 30 minutes a corner. Planted faults never aim at ``loop``.
     - CPU time printed by ``loop`` (``cpu_minutes``)
     - the two-run form is the CI bench, at 12 to 14 CPU minutes a corner (``signoff sim``,
       2026-12-21); the whole transistor loop is ``make loop-full``
   * - 9
     - The transistor loop preset from a two-point tuning curve is 2.1% off frequency, so the agreement
       figure measures the preset and not the loop.
     - major
     - The ``loop`` script measures the oscillator at the preset band near the expected voltage and
       presets to N × 50 MHz within 0.1%.
     - ``loop`` (preset within 0.05%, printed)
     - covered: ``agreement_pct`` 6.8, 6.1 and 3.3% at tt, ss and ff (loop bench, extracted pump, last
       clean-clone CI run of 2026-12-21), and 2.2 to 9.9% against the whole transistor loop
       (``make loop-full``, schematic, before the drawn pump)

Findings after the first loop
-----------------------------

The first loop's own figures (schematic, 2026-12-20) were read against the plan, and the revised plan
was read again for faults in ordinary operation, at limits and mode changes, and against the budgets.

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
     - ss_1v71_125C, band 7: an off band unit's plate floats, so the free-running frequency rises 2.1% over
       400 ns, and the loop's phase error is still 436 ps when the hold window opens.
     - critical
     - Every off plate is held at a defined level (the removed parts' gates rest at ``vkeep``).
     - project row ``creep`` (oscillator bench); ``lock`` at every corner
     - covered: creep at most 0.035% from 30 ns to 1 us at every corner and temperature end (oscillator
       bench, schematic, 2026-12-21); ``lock`` is met at every corner, 4.5, 6.9 and 11.6 ps at tt, ss and ff (loop bench's settling run,
       schematic, 2026-12-21), and 2.8 to 12.2 ps in the whole transistor loop (``make loop-full``)
   * - 11
     - Kv from about 106 MHz/V (ss, 125 C, window top) to 855 MHz/V (ff, -40 C), so the bandwidth spread
       is several times what the rows allow.
     - critical
     - Starvers saturated at the window top at 1.71 V and 125 C, Kv/f 0.32 to 0.45 per volt, filter
       re-sized from the measured Kv.
     - ``bandwidth_low``, ``bandwidth_high``, ``phase_margin`` (model)
     - rows met at every corner (model bench, schematic fit, 2026-12-21): 1.00 to 3.39 MHz and at least
       51.3 deg. Kv where the loop can sit is 186 to 471 MHz/V and Kv/f 0.214 to 0.501 per volt, outside
       the plan's 0.32 to 0.45 at the slow hot and fast cold ends (failure note on the gain spread), and
       the least bandwidth at ss is 1.00 MHz against the plan's 1.2
   * - 12
     - The whole transistor loop takes 56 to 97 CPU minutes a corner, so CI cannot fit a 2-core machine.
     - critical
     - The two-run form in CI, the whole loop as a make target.
     - CPU table in the README, CI time
     - covered: the ``loop`` bench took 10.3 to 14.9 CPU minutes a corner in a clean clone's CI run of
       2026-12-21, whose whole run took 180.7 CPU minutes
   * - 13
     - The detector's reset path gives whatever overlap the flip-flops' reset time gives, so at ss a switch
       that has not fully turned on leaves a dead zone.
     - major
     - A reset delay of at least twice the slower switch's turn-on at ss.
     - project row ``deadzone`` (pump bench)
     - covered: overlap 264 ps at ss against a 58.7 ps turn-on, slope ratio 1.09 to 1.11 at every corner
       (pump bench, schematic, 2026-12-21)
   * - 14
     - At the slowest corner and temperature end, N = 20 makes band 7 count 29 or 30 at ``vmid``, and
       ``cal_fail`` is set although the loop would lock.
     - critical
     - ``cal_fail`` only when the end band is more than 3 counts from 32.
     - ``logic`` cases ``end_band_beyond`` and ``cal_cannot_succeed``; ``lock_time`` at both temperature ends
     - covered: both cases pass (logic bench, schematic fit at tt, 2026-12-21), and ``lock_time`` runs at
       -40 and 125 C at every corner (model bench)
   * - 15
     - Band 7 reaching 1000 MHz only outside the window passes ``range_high``, but N = 20 then locks
       with ``band_limit`` set where Kv has collapsed.
     - major
     - The range is reached inside the window at both temperature ends.
     - rows ``range_low_window``, ``range_high_window``
     - covered: band 0 at the window's lower edge gives at most 522.9 MHz and band 7 at its upper edge at
       least 1085.6 MHz (oscillator bench, schematic, 2026-12-21)
   * - 16
     - The oscillator and model benches cost about 20 and 31 CPU minutes a corner, so CI reaches about
       260 CPU minutes.
     - major
     - Quasi-static band step in the model, creep at two points, shared ngspice runs, CI under 200 CPU
       minutes with the faults.
     - CPU table in the README
     - the model bench takes 9.1 to 9.8 CPU minutes a corner with its logic runs; the oscillator bench
       takes 16.6 to 20.1 a corner, over its 8 (failure note on the oscillator bench's CPU); CI's total
       is in the README
   * - 17
     - The ten-cycle transistor run started in lock has no defined disturbance, so an inverted Kv can pass.
     - major
     - Three ten-cycle runs from the settled state: undisturbed, and the reference 300 ps early and late.
     - project row ``correction_sign``; ``frequency``, ``spur``, ``power``
     - covered: no wrong-sign run at any corner; the control voltage moved by 4.6 to 8.1 mV against each
       300 ps move (loop bench, schematic, 2026-12-21). The three runs start 8 to 10 ns after the pump's
       code turns on, while its bias lines still settle, so their spur is not yet a figure the model can
       be judged against
   * - 18
     - Kv/f of 0.30 to 0.45 per volt spreads the crossover 3.06 to 1, more than the 2.92 to 1 of the
       1.2 to 3.5 MHz target.
     - minor
     - Kv/f 0.32 to 0.45 per volt.
     - ``bandwidth_low``, ``bandwidth_high`` (model)
     - not met as planned: Kv/f is 0.214 to 0.501 per volt. The model's crossover spans 1.00 to 3.39 MHz
       over the corners, inside the rows' 1 to 4 MHz but not the plan's 1.2 to 3.5 MHz

Cases from a second reading of the plan
---------------------------------------

These cases are numbered S1 to S4 to keep them apart from the findings after the first loop.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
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
   * - S2
     - The temperature ramp starts wherever the search leaves the control voltage, so it can finish
       without a single band step, and a band switch that slips would still pass.
     - major
     - Ramp runs start near the window edges so that steps occur in both directions, including the 17%
       step at the lowest bandwidth, and the bench fails if the required steps did not occur.
     - ramp rows (model)
     - covered by the model bench (schematic fit, ``signoff sim``, 2026-12-21): every ramp made the steps
       predicted for it, up and down, with band 7 to 6 at tt and both ways between 6 and 7 at ss. At ff
       band 7 never locks inside the window at a legal N, so the largest step in use there is 5 to 6,
       which the ramps made
   * - S3
     - The spur row can pass on the schematic pump although the drawn pump couples the UP gate to
       ``cpout`` more strongly than the DN gate.
     - major
     - CI extracts ``pfd_cp`` from its layout and the ``loop`` run that gives ``spur_dbc`` uses that
       netlist at every corner, failing if it is missing.
     - ``spur`` with the extracted pump
     - covered: ``pfd_cp`` is drawn, and every bench of the models configuration simulates its
       extraction. The loop bench, and ``make loop-full``, fail before any run unless ``pfd_cp`` in
       their netlist is a flat extraction with wiring capacitance, so ``spur_dbc`` comes from the
       extracted pump at every corner
   * - S4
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

Findings after the specification was built
-------------------------------------------

The specification's figures from the clean clone's CI run of 2026-12-22 and the crossing runs of
2026-12-21 were read against the plan, together with the netlists and the benches. The locked limits
gained the two passives corners (``ss_1v71_125C_rlow`` and ``ff_1v89_m40C_rhigh``), both temperature
ends on the offset rows, the bench ``gain`` for the bandwidth and margin rows, and the drawn
oscillator's own limits. The figures below are from the clean clone's CI run of 2026-12-22 at five corners unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 19
     - Benches shared simulations that another command had made. The logic bench at tt took
       the model bench's fits, the loop bench took the model bench's pump, filter and divider runs,
       ``signoff/spikel.toml`` took the pump runs of ``signoff/pfd_cp.toml``, and a release run in a
       clone after CI read CI's runs instead of simulating them.
     - critical
     - No shared runs. Every bench, configuration and make target makes its own simulations.
     - CPU per bench and corner in CI; no shared runs in the tree
     - the sharing code and its tests are gone from the tree, and every bench, configuration, planted fault
       and make target simulates what it reports (the document Benches, under "Runs of each bench's
       own"). CPU of each bench at five corners, each making its own runs: the clean clone's CI run of 2026-12-22 at five corners, 241.6
       CPU minutes in all (the README's CPU table)
   * - 20
     - ``ss_1v71_125C`` at 125 C: band 7 at the window's upper edge gives 1062.9 MHz on a schematic with
       2 fF of wire on each ring node against a stage load of about 40 fF. An extracted ring at 0.8 of
       its schematic frequency gives 850 MHz, so N = 18 and 20 never lock hot. Raising the current
       alone by 1.29 puts band 0 at the window's lower edge at 600.3 MHz at ``ff_1v89_m40C`` and
       -40 C, over ``range_low_window``.
     - critical
     - The VCO is drawn and every bench simulates its extraction. The band units are scaled with the
       extracted node capacitance so that the bank spans 2.3 or more, and then the V-to-I, the base
       current and the starvers are scaled together. The aims are 1100 MHz at the top and 570 MHz at
       the bottom (coverage line 2.94).
     - ``vco_range_high`` (``signoff/vco.toml``, extracted); ``range_*_window`` on the extraction
     - open: the oscillator is still a schematic with estimated wire loads. The row waits for the drawn
       oscillator and its configuration ``signoff/vco.toml``
   * - 21
     - ``ss_1v71_125C_rlow`` gives 0.937 MHz and 43.0 deg, and ``ff_1v89_m40C_rhigh`` gives 4.10 MHz.
       The spread of 4.38 to 1 exceeds the 4 to 1 between the rows, because Kv at ss falls from 212 to
       122 MHz/V with low R. Holding Kv alone is not enough, because the zero rises to 0.87 MHz with
       low R and C, where 1.1 MHz leaves about 47 deg.
     - critical
     - Kv is made independent of the resistor corner once its cause is traced. C2 grows so that the
       crossover is at least 1.65 times the highest zero. Both passives corners are added to CI.
     - ``bandwidth_low``, ``bandwidth_high``, ``phase_margin`` at five corners (bench ``gain``)
     - covered by the bench ``gain`` at the five corners of the clean clone's CI run of 2026-12-22 at five corners: least
       bandwidth 1.034 MHz (ss_1v71_125C), greatest bandwidth 3.909 MHz (ff_1v89_m40C) and least
       margin 54.12 deg (ss_1v71_125C_rlow) over the corners, all met. The cause is in the failure note
       on the VCO gain against the resistor corner. The loop bandwidth and margin of the model are held against the package
       ``fracpll`` at three operating points in ``make test``
   * - 22
     - Static phase error over mismatch is 127.2 ps in 1 of 20 samples at ``ss_1v71_125C`` against
       120 ps. The kit flip-flops' clock-to-output mismatch alone has a sigma of 21.6 ps, and no kit
       cell can be enlarged. Slow and cold, the nominal is already 41.4 ps, and no mismatch run was
       ever made there.
     - critical
     - The UP and DN timing path is drawn from the project's own transistors at about four times the
       device area, as a mirrored pair. Both offset rows hold at -40 and 125 C.
     - ``phase_offset_mismatch`` and ``phase_offset`` at both temperature ends
     - open: the detector's timing path is still built from the kit's flip-flops. At both temperature
       ends the row misses at ``ss_1v71_125C``: 172.2 ps at -40 C (2 of 20 samples over 120 ps) and
       126.7 ps at 125 C (1 of 20), in the clean clone's CI run of 2026-12-22 at five corners. It waits
       for the drawn detector timing path
   * - 23
     - The ten-cycle transistor runs switch the pump code on at their start, and its bias takes about
       150 ns of the eight measured cycles to settle. ``vco_mhz`` reads 1000.92 MHz at tt (0.08 MHz
       from its limit), and ``spur_dbc`` reads -48.8 dBc, 27 dB above the whole loop's locked
       -75.9 dBc. The ripple's fundamental is taken without removing the drift.
     - major
     - The start run keeps eight cycles of lead-in before its state is saved, the ripple is detrended,
       and ``vco_mhz`` is taken from the output's own edges.
     - ``frequency``, ``spur``, ``spur_prediction`` (stretch)
     - open: the ten-cycle runs still start as the pump code turns on. The fix waits for the locked
       transistor runs of the loop bench
   * - 24
     - The README's main command (``make loop``) fails on a fresh machine, because the loop bench needs
       the extracted ``pfd_cp``, which the target does not build.
     - major
     - The main command builds what it needs, or names the command that must run first.
     - a fresh clone with an empty HOME, recorded at the landing
     - ``make loop``, and every other make target whose bench simulates the pump, runs ``make
       extract`` first, which draws ``pfd_cp`` and extracts it. A fresh clone with an empty HOME ran
       ``make loop`` and then ``make test`` on 2026-12-22, on the design of the CI run above: both
       exited 0, in 9.4 and 0.5 CPU minutes and 9.1 and 0.3 minutes of wall time. After runs by hand
       took signoff's start-up settings, a fresh clone of that later design ran both again with an empty
       HOME on 2026-12-22: both exited 0, in 21.3 and 0.9 CPU minutes, on a machine that then ran
       ngspice about twice as slowly, and ``make loop`` printed the figures that ``signoff sim`` gave at
       tt_1v80_25C that day (1000.85 MHz, -49.09 dBc, 4.54 mW, agreement 6.07%)
   * - 25
     - The planted fault ``circuit_model`` reruns the whole model bench (8 to 9 CPU minutes) at every
       corner, 40 to 45 CPU minutes at five corners.
     - major
     - The bandwidth and margin rows come from a short bench ``gain`` with its own block runs, and the
       fault aims at it.
     - CPU per bench in CI; ``circuit_model`` caught by ``phase_margin``
     - covered by the clean clone's CI run of 2026-12-22 at five corners: ``circuit_model`` reruns the bench ``gain`` alone
       and is caught by ``phase_margin`` (least margin 27.0 to 37.0 deg), in 17.3 CPU minutes at five
       corners
   * - 26
     - Five corners on the benches of 2026-12-22, each making its own runs and with the new duties, add up to
       about 285 CPU minutes, about 145 minutes on a 2-core machine against CI's 120.
     - critical
     - The loop bench runs at the three corners that the specification names. The oscillator bench is
       cut to 6 CPU minutes a corner, ``gain`` fits only the bands that the model uses, and
       ``signoff/vco.toml`` runs only its row's points. The budgets add up to about 210 CPU minutes.
     - CPU table in the README
     - open: the README's CPU table from the clean clone's CI run of 2026-12-22 at five corners gives 241.6 CPU minutes
       and 35.6 minutes of wall time in all, against the budget of about 210. The oscillator, gain,
       pump and loop benches are over their budgets (failure note on CI's CPU at five corners). The
       loop bench's start at ff and the fit's operating points were cut later, about 4 CPU minutes on
       that machine; a second clean-clone run in the afternoon passed on a machine that ran ngspice
       2.1 to 3.4 times as slowly (663.7 CPU minutes, 92.4 of wall time), so it gives no figure at the
       morning's speed. A bench now runs one simulation at a time under ``signoff``; the last clean-clone
       run (652.9 CPU minutes, 102.0 of wall time, on a machine as slow as the afternoon's) scales to
       about 233 CPU minutes at the morning's speed, 11% over
   * - 27
     - The model bench exits with an error at ``ff_1v89_m40C_rhigh``. No ramp plan at a legal N
       predicts an upward band step there, so the check that the ramps step both ways fails, and
       ``ramp_slips``, ``ramp_lock``, ``ramp_error`` and ``lock_time`` get no value although its runs
       met them. With that corner in CI, every landing would fail.
     - major
     - The missing direction starts from the band override, on the slower of two bands that reach the
       target, cold and near the window's upper edge. Where none can, the direction is recorded as
       unreachable, and the bench never exits for it.
     - ``ramp_*`` and ``lock_time`` at ``ff_1v89_m40C_rhigh``
     - covered by the model bench at ``ff_1v89_m40C_rhigh`` in the clean clone's CI run of 2026-12-22 at five corners:
       0 slips, 0 lock drops, a peak error of 1.37 ns and a lock time of 6.66 us, with one step up
       (band 5 to 6 at N = 20); the downward direction and the step into band 7 are recorded as
       unreachable (the document Benches, and the failure note on the step into band 7 with high R and
       C at the fast corner)
   * - 28
     - A whole count of output cycles over eight reference cycles resolves 6.25 MHz against a 2 MHz
       row. With the lead-in's drift of 0.03% to 0.13%, an output edge near a window end reads
       1006.25 MHz for some divider delays.
     - major
     - ``vco_mhz`` is taken from the whole output periods between the first and last edge in the
       window, over their time.
     - ``frequency``
     - open: ``vco_mhz`` is still a whole count of output cycles. It changes with the locked transistor
       runs of the loop bench (finding 23)
