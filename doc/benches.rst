Benches
=======

Every bench runs under ``signoff`` at the corners of the limits file where its rows hold, or by
hand with ``--corner NAME`` (for example ``.venv/bin/python scripts/oscillator.py --corner
ss_1v71_125C``).
Clocks and codes reach the blocks through kit buffer cells with real edges, and every block is loaded
by its next stage. The decks are written by ``spikel/decks.py``. Every ngspice process runs with one
thread. Under ``signoff`` a bench runs one simulation at a time, because ``signoff`` holds one of its
cores (``-j``) for each bench run and says so in ``OMP_NUM_THREADS``; by hand, the ``model`` and ``gain``
benches run two of their block runs at a time, and the ``model`` bench two of its logic runs.

Built
-----

``oscillator`` (``scripts/oscillator.py``)
   The VCO with the bias block, the loop filter as its source impedance, the output chain into 0.5 pF,
   the prescaler and the counter's clock input. Every band is run at 0.40 V, both edges of the drift
   window, its centre and 1.30 V (the window edges follow the supply). One ngspice run serves each band,
   and the control voltage is stepped with ``alter`` between transients. The operating point holds one
   ring node at 0 V, so the ring swings from the start instead of growing out of its metastable point.
   Each tuning point runs for 22 ns. Its frequency is the least-squares period through the rising and
   the falling edges of ``clk_out`` over 8 to 22 ns, with one offset for each edge kind, so that the
   duty cycle does not enter. Every deck is solved with KLU.

   Bands 7 and 0 also run for 1 us at the window's centre. The change of frequency from the 30 to
   50 ns window to the 950 to 1000 ns window, as a percentage, is that band's creep. Each window's
   frequency is fitted through both edge kinds, as for a tuning point. The time step is sized for
   about 50 steps a cycle and kept within 20 to 40 ps. Band 7 runs at 20 ps throughout, and its
   centre point is read from the creep run's late window. Band 0's points run at 25 ps, and its creep
   run then takes 50 steps a cycle at the frequency of its centre point.

   ================================ ===========================================================
   Figure                           Meaning
   ================================ ===========================================================
   ``f_low_mhz``                    band 0 at 0.40 V
   ``f_high_mhz``                   band 7 at 1.30 V
   ``f_low_window_mhz``             band 0 at the window's lower edge
   ``f_high_window_mhz``            band 7 at the window's upper edge
   ``overlap_pct``                  least overlap of adjacent bands over 0.40 to 1.30 V, as a share
                                    of the lower band's span
   ``creep_pct``                    larger magnitude of ``creep_b7_pct`` and ``creep_b0_pct``
   ``kv_min_mhz_per_v``             least local Kv over the points where the loop can sit (inside
                                    the window, output 600 to 1000 MHz)
   ``kv_max_mhz_per_v``             greatest local Kv over the same points
   ``kv_per_f_min``                 least Kv/f over the same points, per volt
   ``kv_per_f_max``                 greatest Kv/f over the same points, per volt
   ``kv_window_low_mhz_per_v``      least Kv over all bands at the window's lower edge
   ``kv_centre_mhz_per_v``          least Kv over all bands at the window's centre
   ``kv_window_high_mhz_per_v``     least Kv over all bands at the window's upper edge
   ``span_min_pct``                 least band span over 0.40 to 1.30 V
   ``cpu_minutes``                  CPU time of the bench's ngspice runs
   ================================ ===========================================================

   The local Kv at a point is the slope of the quadratic through it and its two neighbours. The range,
   overlap and creep rows run at -40 and 125 C at every corner's process and supply, for example
   ``signoff sim signoff/spikel.toml oscillator --corner ss_1v71_125C --at temp=-40``. By hand, name
   the temperature in the corner (``--corner ss_1v71_m40C``), and the passives follow the process.
   Each run writes ``tuning.csv`` (the frequency in MHz of every band at the five voltages) beside it.

   The figures below are schematic, from ``signoff sim`` at each corner and temperature end on
   2026-12-21, with other simulations on the machine (load average 4 to 13). The limits are at most
   600 MHz for both low figures, at least 1000 MHz for both high ones, at least 10% overlap and at
   most 0.1% creep.

   ============== ====== ====== ======= ======== ========= ======= ====== ========= =========== =====
   Corner         Temp   Low    High    Low in   High in   Overlap Creep  Kv        Kv/f        CPU
                  (C)    (MHz)  (MHz)   window   window    (%)     (%)    (MHz/V)   (per V)     (min)
   ============== ====== ====== ======= ======== ========= ======= ====== ========= =========== =====
   tt_1v80_25C    -40    418.0  1585.7  433.8    1542.8    46.7    0.022  238-402   0.358-0.435 8.5
   tt_1v80_25C    125    416.8  1247.5  433.5    1219.3    60.3    0.019  203-320   0.283-0.398 7.1
   ss_1v71_125C   -40    340.2  1397.9  347.7    1355.2    23.3    0.018  187-295   0.277-0.366 8.1
   ss_1v71_125C   125    353.6  1117.6  362.8    1085.8    49.6    0.008  189-240   0.214-0.344 6.7
   ff_1v89_m40C   -40    494.2  1709.8  522.9    1684.5    66.1    0.022  299-471   0.434-0.501 9.8
   ff_1v89_m40C   125    489.9  1387.8  515.9    1372.4    69.9    0.035  262-399   0.358-0.434 8.1
   ============== ====== ====== ======= ======== ========= ======= ====== ========= =========== =====

   Every range, overlap and creep row is met at all six points. Kv/f is outside the plan's 0.32 to
   0.45 per volt at the slow and hot end and the fast and cold end; the note "VCO gain over frequency
   wider than planned" in ``doc/failures/`` has the cause. These runs took 14.8 to 17.9 CPU minutes a
   corner. After the changes to the creep runs of 2026-12-22 the bench took 9.7 to 12.7 CPU minutes a
   corner at the five corners of CI, over the plan's 6 (see "Oscillator bench: CPU over its budget"),
   so its ``minutes`` is 45 for each run, which leaves room for a machine that runs ngspice up to 3.4 times as slowly, as this one did on the afternoon of 2026-12-22. Bands 7 and 0, whose runs hold the 1 us creep runs, take
   about three quarters of it. Each edge is interpolated to about 1 ps rms, and the first and last rising
   edges of the 20 ns early window read its frequency to about 0.01%. The fit through both edge kinds
   reads it about three times as steadily, so the creep figures in the table above, read the old way,
   can differ from the bench's by that much.

   A check of the time step, by hand on 2026-12-21 (schematic): band 7 at ``ss_1v71_125C`` and
   125 C run with a 10 ps step crept +0.009%, against 0.008% from the bench's 20 to 25 ps step. Band 0
   was not run at 10 ps.

``pump`` (``scripts/pump.py``)
   ``pfd_cp`` drives the loop filter and the VCO's input stage (``vco_control``, the V-to-I and ring
   reference of ``vco``, powered as in the loop; the ring behind it does not load ``vctrl``), with the
   bias block and the window comparators on ``vbuf``. The filter is preset with ``.ic`` to 0.40 V, the
   window centre and 1.30 V, one after the other in one ngspice run, so a mismatch sample keeps its
   draw. After one settling cycle, ``fb`` is moved against ``ref`` by a set skew in each cycle,
   positive when ``fb`` is late. The net charge into the filter over each cycle, from 5 ns before one
   ``ref`` edge to 5 ns before the next, is integrated from a probe in series with the filter.

   ====================== ============================ ==================================================
   Figure                 Skews (cycles in this order) Measured as
   ====================== ============================ ==================================================
   ``phase_offset_ps``    -30, +30 ps                  zero crossing of the line through the two charges,
                                                       largest magnitude of the three voltages
   ``overlap_ps``         0 ps                         narrower of the UP pulse (``upb`` below VDD/2) and
                                                       the DN pulse (``dn`` above VDD/2) at the output
                                                       switch gates, least of the three voltages
   ``deadzone_ratio``     -10, 0, +10, -100, +100 ps   least-squares slope of charge against skew over
                                                       the three inner cycles, divided by the slope over
                                                       the two outer ones, least of the three voltages
   ``cpu_seconds``                                     CPU time of the run's ngspice processes
   ====================== ============================ ==================================================

   A dead zone, where a switch has not turned fully on before the reset turns both off, flattens the
   charge near zero skew and pulls the ratio well under 1. The row ``deadzone`` asks for 0.8 or more.
   Note that the ratio reads above 1 on this pump. The current is highest just after a switch turns on,
   while the charge held on the common node flows out, so near zero skew each extra picosecond of
   pulse carries a little more charge than it does 100 ps further out.

   At the temperature ends only the offset rows hold, and only the row ``phase_offset_mismatch`` has
   samples. A mismatch sample, and a nominal run at a temperature other than the one in its corner's
   name, therefore run the -30 and +30 ps cycles alone and print only ``phase_offset_ps``. The other
   five cycles would more than double such a run. The script tells a sample by ``SIGNOFF_SEED``, which
   signoff sets to the sample number in a sample and leaves empty in a nominal run, and a temperature
   end by ``SIGNOFF_TEMP`` against the corner's name. A run by hand is a nominal run at its corner's
   own temperature. To repeat a
   signoff run by hand, set ``SPICE_USERINIT_DIR`` to the ``spice`` folder of that signoff run, because
   its start-up file changes the mismatch draws and, slightly, the nominal figures.

   The run uses ``trtol=1`` and a 200 ps step cap, with breakpoints every 20 ps from 0.3 ns before to
   1.6 ns after each measured edge. The net current is back under 2 uA by 1.20 ns after the edge in
   every cycle. To check this scheme, pass ``--step-cap 5`` for a 5 ps cap over the whole run (about 6
   CPU minutes). Against it, the bench read within 0.7 ps in offset, 0.5 ps in overlap and 0.06 in the
   ratio at each voltage at tt_1v80_25C and ss_1v71_125C (schematic, 2026-12-21).
   The deck is solved with KLU, which takes about a third less time than Sparse 1.3 to factor and
   solve its matrix. On the extracted ``pfd_cp`` the figures moved by 0.3 ps of offset at most, with
   the same overlap and dead-zone ratio, at tt_1v80_25C and ss_1v71_125C (2026-12-21). A run of the
   offset cycles alone starts its breakpoints 50 ps before the earlier source edge, and a 1 ns cap
   serves between edges. Against the nominal run's scheme, sample 1 at tt_1v80_25C and
   sample 8 at ss_1v71_125C read within 0.3 ps at each voltage in 9% to 19% less CPU (extracted,
   2026-12-21). The failure note on the pump bench's CPU gives the profile of a sample and the changes
   that were tried.

   These figures are from ``signoff sim signoff/spikel.toml pump --corner NAME -j 1`` on 2026-12-21
   (schematic), after the oscillator's input stage and the loop filter were re-sized, each a nominal run
   and 20 samples, with up to eight other runs on the machine. CPU time follows the load: two earlier
   runs of one netlist at ss_1v71_125C took 9.0 and 10.3 minutes.

   ============== ========= ============ ============== ============== ========= ============ =========
   Corner         Offset    Worst of 20  ``overlap_ps`` Dead-zone      CPU,      CPU, mean    CPU, all
                  (ps)      (ps)                        ratio          nominal   of a sample  21 runs
   ============== ========= ============ ============== ============== ========= ============ =========
   tt_1v80_25C    18.5      67.5         178.4          1.097          76 s      31.4 s       11.7 min
   ss_1v71_125C   20.6      94.6         263.7          1.085          72 s      32.0 s       11.9 min
   ff_1v89_m40C   18.7      51.3         120.7          1.120          70 s      33.8 s       12.4 min
   ============== ========= ============ ============== ============== ========= ============ =========

   The reset delay in ``pfd_cp`` was sized with ``benches/blocks/pfd_cp_turn_on.sp`` (run it with
   ``make block BLOCK=pfd_cp_turn_on CORNER=NAME``). The deck holds UP alone and then DN alone for 2 ns
   at each control voltage. A switch counts as fully on once its drain current reaches 90% of its value
   1.7 ns after its gate crosses VDD/2, and the turn-on time runs from that crossing. The current first
   overshoots by up to a third, so the 90% point falls on its first rise. The deck also prints the delay
   of the four reset inverters alone and the pulse widths at the gates at zero skew.

   These are schematic figures from runs of the deck on 2026-12-21. The slower switch is the UP
   (PMOS) switch at 0.40 V at every corner, and both the delay alone and the overlap stay above twice
   its turn-on.

   ============== ======= ============ ============ ========== ========== ===========
   Corner         Control UP turn-on   DN turn-on   UP width   DN width   Delay alone
                  (V)     (ps)         (ps)         (ps)       (ps)       (ps)
   ============== ======= ============ ============ ========== ========== ===========
   tt_1v80_25C    0.40    41.2         32.4         178.0      194.1      142.8
   tt_1v80_25C    0.85    37.4         29.8         184.3      192.7      142.8
   tt_1v80_25C    1.30    34.1         37.1         200.1      191.5      142.8
   ss_1v71_125C   0.40    58.7         43.9         264.7      280.0      190.1
   ss_1v71_125C   0.807   51.8         41.1         273.1      278.6      190.1
   ss_1v71_125C   1.30    51.4         48.7         287.5      277.2      190.1
   ff_1v89_m40C   0.40    32.9         22.8         116.6      128.7      110.6
   ff_1v89_m40C   0.892   30.4         20.7         122.4      127.5      110.6
   ff_1v89_m40C   1.30    27.2         27.0         134.3      126.5      110.6
   ============== ======= ============ ============ ========== ========== ===========

   The deck takes about 3 CPU minutes a corner.

``loop`` (``scripts/characterise.py loop``)
   The whole transistor loop takes longer than CI allows (see ``loop-full``), so this bench runs the
   loop at N = 20 in two runs. A settling run, with the oscillator and the divider stood in by
   behavioural blocks fitted at the corner, settles a 1 ns phase step and holds it. Three short runs
   with every block on transistors then start from the state where the settling run ended, and show
   the count and the sign of the correction. In the bench's output, a comment line names the run
   that made the figures below it.

   *Fit runs.* The ``oscillator`` bench's deck is run at the centre of the drift window (17/36 of
   VDD) for the bands needed to find the one nearest 1000 MHz, and then at that band at five
   voltages from 10/36 to 24/36 of VDD. A monotone piecewise-cubic curve through the points gives
   the preset for 1000 MHz, which is run and added to the curve until it gives 1000 MHz within
   0.05%. That run also gives the delay from ``ring`` to ``tap``. The prescaler and the counter are
   then run on their own, clocked at the preset frequency through a kit clock buffer, for their
   delays and the 20 to 80% time of ``fb``. The fit runs and the transistor runs share a 20 ps step,
   so the ring's numerical frequency error is the same in both.

   *Settling run.* ``pfd_cp``, ``loop_filter``, ``bias`` and ``window_comparator`` run from the
   corner's netlist, and the stand-ins in ``benches/loop/stand_ins.sp`` take the place of ``vco``,
   ``out_buffer``, ``prescaler`` and ``counter``, with the fitted curve and delays written ahead of
   them. The stand-in oscillator integrates the fitted frequency. Its ``ring`` output, and ``tap``,
   ``half`` and ``clk_out`` after it, carry the phase as a voltage rather than a clock, so that no
   gigahertz edge sets the time step, and the counter stand-in makes ``fb`` from that phase.

   The deck is the whole loop's, with the filter preset by ``.ic``. Until the switch, the reference
   is ``fb`` passed back through a kit mux, and the pump's code is held at zero with ``cal`` low, so
   the filter keeps its preset while the loop starts. A start run of 55 ns places the switch 1 ns
   after an ``fb`` falling edge past 20 ns, and it checks that the stand-ins run at the fitted
   frequency. The pump's code comes on at the switch through kit buffers, and the 50 MHz clock's
   first edge reaches the detector in step with ``fb``. The clock stays in step for seven cycles,
   because the pump's cascode bias lines take about 150 ns to settle after its code changes (see the
   failure note on the pump's code turn-on). Its eighth edge then comes 1 ns early, which is the
   phase step. Over the lead-in the pump's net charge moves the control voltage (0.13% in frequency at
   ss_1v71_125C on the extracted pump, see the failure note on the lead-in drift), so the model
   starts from the control voltage and phase error at that edge. ``lead_in_shift_pct`` is that
   voltage's frequency against the preset's, read from the tuning curve, and the run fails if the
   voltage lies outside the stand-in's tuning points. The run
   lasts 100 reference cycles (2 us) from the step and ends 1 ns before the next edge.
   ``settled_error_ps`` is the largest phase error over its last 40 cycles. The run uses
   ``trtol=1`` and a 200 ps step cap. Against a 25 ps cap, every phase error of the run read within
   4.3 ps (tt, schematic). The start and settling runs are solved with KLU. Against Sparse 1.3 on the
   same settling deck, KLU took the same number of iterations in 28% less CPU, and every phase error
   read within 6.7 ps (ss_1v71_125C, extracted pump, 2026-12-21).

   *Transistor runs.* Every block of ``spikel_pll`` runs on transistors from the settling run's
   final filter voltages, at its band, with the same start. A start run gives the switch, the ``fb``
   edge after it and the output frequency over the 10 ns before it. ``preset_shift_pct`` is that
   frequency against the tuning curve at the control voltage over the same 10 ns. If the frequency is 0.1% or more
   from 1000 MHz, the whole filter is moved by the error over Kv and the start is run again. Three
   runs follow, each ten reference cycles long with the start-up in the first two. In the undisturbed
   run the clock is placed so that ``ref`` leads ``fb`` by the settling run's final error, and the
   other two runs move it 300 ps early and 300 ps late. These runs have no lead-in, so the pump's
   code comes on 8 to 10 ns before their first compared edge and their cycles fall while its bias
   lines still settle.

   The start run writes the voltage of every node at 20 ns (ngspice's ``wrnodev``), before the
   switch, and the three runs go on from that state with ``uic``. They make no operating point and do
   not repeat the first 20 ns. In a test at tt, an undisturbed run resumed this way at 30 ns placed
   every ``ref``, ``fb`` and ``clk_out`` edge within 7 ps of the same run made whole. The three runs
   share one ngspice session, the clock's first edge moved with ``alter`` before each, so the netlist
   is read once. Their waveforms were byte for byte those of three separate sessions at tt and ff
   (extracted pump, 2026-12-22).

   The undisturbed run's eight cycles after the switch give:

   - ``vco_mhz``, the count of ``clk_out`` cycles in each reference cycle, with the edges
     interpolated, averaged and multiplied by 50 MHz;
   - ``spur_dbc``, from the fundamental of the ripple on ``vctrl`` at 50 MHz and Kv from the tuning
     curve at the settled control voltage;
   - ``power_mw``, the IP's supply alone.

   The moved runs give the mean of ``vctrl`` over the same eight cycles, less the undisturbed run's
   (``early_vctrl_mv`` and ``late_vctrl_mv``). A reference edge that comes early leaves ``fb``
   late, so the oscillator must speed up, and with a positive Kv the control voltage must rise.
   ``correction_sign`` counts the moved runs whose move, times the fitted Kv, does not oppose the
   offset. The mean over the eight cycles is used because the phase response overshoots within them.
   At tt the early run's control voltage over the last cycle alone was 0.9 mV below the undisturbed
   run's, while its mean over the eight cycles was 3.6 mV above.

   *Model.* The model is fitted by the same command at the corner for what the comparison needs: the
   tuning curve of the preset band, the pump, the filter and the dividers, all at the corner's
   temperature, the only one the comparison reads. The model starts from the settling run's control
   voltage, band and phase error at the first stepped edge and runs the same 100 reference cycles. ``agreement_pct`` is the largest difference between the two phase errors at each
   reference edge, each taken from its own final static error (the mean of its last eight), as a
   percentage of the 1 ns step. ``spur_error_db`` is the difference between the model's spur at its
   own lock point for 1000 MHz and the undisturbed run's ``spur_dbc``.

   These figures are from ``signoff sim signoff/spikel.toml loop --corner ...`` on 2026-12-21, all
   schematic, after the oscillator repair, the filter re-size and the settling run's lead-in. The
   settling run's figures come from the stand-ins, the others from the transistor runs.

   ================ =========== ==================== ================= ==================== =========== ============ ============ ============== ===================
   Corner           Band, V     ``settled_error_ps`` ``agreement_pct`` ``preset_shift_pct`` ``vco_mhz`` ``spur_dbc`` ``power_mw`` early, late mV ``correction_sign``
   ================ =========== ==================== ================= ==================== =========== ============ ============ ============== ===================
   tt_1v80_25C      5, 1.0452   4.5                  5.1               -0.026               1000.10     -56.9        4.21         6.19, -6.04    0
   ss_1v71_125C     7, 0.76423  6.9                  6.8               0.004                1000.37     -62.7        3.71         8.09, -8.33    0
   ff_1v89_m40C     4, 0.98898  11.6                 2.4               -0.008               999.96      -63.3        4.77         4.62, -4.42    0
   ================ =========== ==================== ================= ==================== =========== ============ ============ ============== ===================

   Every row is met. Without the lead-in, the same bench read 50.9, 34.9 and 55.3% of agreement,
   because the pump made no correction on the first two stepped edges. ``spur_error_db`` (17.7 to 26.2
   dB) misses its stretch row: the ten-cycle runs hold 140 to 390 uV of ripple, taken while the pump's
   bias still settles, against 19 to 55 uV in the whole loop after 1 us of settling, whose spur lies
   within 2.9 to 7.2 dB of the model's (see ``loop-full``).

   The bench took 11.6, 13.7 and 14.8 CPU minutes at tt, ss and ff in the same runs, with other runs
   on the machine. At ff the KLU and plain operating points of the transistor start fall back before
   the node shunt converges (see the failure note on the operating point's fallback). Each setting is
   tried in the whole run and stopped as soon as its operating point falls back, so no operating
   point is solved twice; with that and the shared session, the bench's transistor part at ff went
   from 19.3 to 15.9 CPU minutes with every figure unchanged (see the failure note on CI's CPU at
   five corners). The bench's ``minutes`` is 90, with room for a machine that runs ngspice up to 3.4 times as slowly.

``loop-full`` (``scripts/characterise.py loop-full``, ``make loop-full``)
   The whole transistor loop at N = 20, settled and held on transistors. The script first runs the
   oscillator deck at every band at 0.47 VDD, picks the band nearest 1000 MHz, refines the control
   voltage along the secant until the oscillator gives 1000 MHz within 0.05%, and takes Kv from runs
   20 mV either side. The loop filter is then preset to that voltage with ``.ic``. Because ngspice
   drops ``.ic`` when its operating point falls back to a transient, the script first tries solver
   settings in a fixed order until one converges, and fails if none does.

   The loop starts with ``cal`` held for 0.3 ns, so the detector leaves the operating point in reset.
   Until the switch, the reference is the divider's own output passed back through a kit mux, so the
   detector sees matched edges while the oscillator and the counter start. A short start run (80 ns)
   gives the output frequency just before the switch, and the preset is corrected on Kv until that
   frequency is within 0.05% of 1000 MHz. The switch is made 1 ns after an ``fb`` falling edge past
   40 ns, and the mux then selects an independent 50 MHz clock whose first edge arrives 1 ns ahead of
   the next ``fb`` edge.

   After 1.2 us of settling, the last 40 reference cycles give ``settled_error_ps``, ``vco_mhz`` (from
   ``clk_out``), ``spur_dbc`` (the fundamental of the control voltage's ripple at 50 MHz with the
   oscillator's Kv at the preset) and ``power_mw`` (the IP's supply alone, since the drivers are on
   their own supply). The script also prints ``first_error_ps`` (the step the loop actually started
   from), the preset and ``cpu_minutes``.

   The model is then fitted at the corner as in the ``loop`` bench and started from the same preset,
   band and first phase error. ``agreement_pct`` compares its phase errors with the loop's over the first
   100 reference cycles (2 us), and ``spur_error_db`` its spur with the loop's, as in the ``loop`` bench.
   The runs recorded below were made with 1 us of settling, so their 91 reference cycles were compared
   by hand with the same code cut to that length.

   A corner takes 44 to 54 minutes of CPU when run by hand with up to eight other runs on the machine
   (schematic runs of 2026-12-21, after the oscillator repair). It is not a CI bench, and its figures
   are recorded in the README with the date of the run.

``model`` (``scripts/characterise.py model``)
   The block runs that fit the loop model, the fit, and the model's loop figures at one corner:
   ``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg`` and ``spur_dbc``, with every fitted parameter and the run
   it came from. The runs, the equations and the operating points over which the figures are taken are
   described in the document Loop model. The runs are made one at a time under ``signoff`` and two at a
   time by hand, and the bench prints the CPU time of each. The rows on bandwidth and margin are judged
   on the ``gain`` bench, which gives the same three figures from its own runs, so here they are printed
   for the reader only. The rows on the spur, jitter, ramps and lock are judged here.

   The bench then estimates the random jitter at 1 GHz from ``.noise`` runs of each block and a kicked
   ring transient at the loop's operating point (``jitter_ps``, with one ``jitter_*_ps`` line for each
   source), as the section Random jitter of the document Loop model describes. It writes
   ``noise/phase_noise.csv`` in its run folder, from which ``make plots`` draws ``doc/plots/phase_noise.png``.

   The bench then closes the RTL of ``spikel_ctrl`` around the fitted model in cocotb (Verilator, one
   build for every run, one run at a time under ``signoff`` and two by hand): lock from reset at
   N = 12 and 20 at -40 and 125 C (``lock_time_us``, the worst), and the 5 ms ramp from one temperature end to the other and back at
   N = 12 and 20, each started with the control voltage near one window edge, in the order that moves
   the lock voltage towards that edge (``ramp_slips``, ``ramp_lock_drops``, ``ramp_error_ns``, the
   largest phase error at the detector, and ``ramp_band_steps``, the steps made). The band steps each
   ramp should make are predicted from the fitted curves first, and the bench fails if a ramp made fewer
   steps in either direction than predicted, or if none made the largest band step in use at the corner
   (the 17% step between bands 6 and 7 where band 7 locks inside the window at a legal N; see the
   document Control logic). Where no start band at a legal N is predicted to make that step, it is
   printed as unreachable (``ramp_largest_step_unreachable`` 1) and the largest step that a ramp can
   make is judged in its place, with a ramp added for it where the others do not predict it. The bench prints whether the model's filter step ran compiled (``make
   kernel``) or in Python. Both give the same model outputs, bit for bit.

   *Ramp plans.* Every ramp starts from the band override. The logic locks at the plan's band at the
   start temperature, and the override is then released to the tracker. For the upper edge the start
   band is the slowest band that locks inside the window at that temperature, at least 10 mV inside
   its upper edge where a band allows it, and for the lower edge the fastest band at least 10 mV inside
   its lower edge. Each plan runs cold to hot and back, or hot to cold and back, in the order whose
   first predicted step is towards its edge. The cold start on the slowest band near the upper edge therefore steps up
   wherever the oscillator slows with heat enough to carry its lock voltage across that edge.

   Where the ramps at N = 12 and 20 predict no band step in one direction, the bench adds the first
   plan at N = 14, 16 or 18 that predicts one. Where no start band at any legal N predicts a step in a
   direction, the bench prints a line that names the direction as unreachable, with the lock voltage
   that came nearest the edge, and it prints ``ramp_up_unreachable`` or ``ramp_down_unreachable`` as 1.
   An unreachable direction is recorded, not judged, and the bench still prints every ramp and lock
   figure. A direction that a plan predicts must be stepped.

   These are the directions and steps recorded as unreachable, from ``signoff sim signoff/spikel.toml
   model --corner NAME`` on 2026-12-22 (model, schematic blocks with the extracted ``pfd_cp``), with the
   oscillator's base current that holds over the resistor corner.

   ==================== ======================== ===================================================
   Corner               Unreachable              Nearest approach, or the step judged instead
   ==================== ======================== ===================================================
   ff_1v89_m40C_rhigh   down                     N = 18, band 6 at 0.5488 V at -40 C, against the
                                                 window's lower edge at 0.5236 V
   ff_1v89_m40C_rhigh   the step between bands   the step between bands 5 and 6, made at N = 20
                        6 and 7
   ==================== ======================== ===================================================

   The other four corners had none. At ``ff_1v89_m40C_rhigh`` band 7 locks inside the window only at
   N = 20 between about 76 and 86 C, at most 1.2 mV inside its lower edge, while band 6 at N = 20 stays
   at 0.758 to 0.873 V over the whole range, so no ramp leaves band 6 for band 7. Band 4 at N = 12
   locks 3.4 mV inside the lower edge at -40 C and crosses it on heating near 80 C, but a start that
   near an edge is not taken (see the failure note on the step into band 7 with high R and C at the
   fast corner).

``gain`` (``scripts/characterise.py gain``, ``make gain``)
   The loop's bandwidth and phase margin at one corner, from the model fitted to its own block runs.
   The rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` are judged here, so the planted
   fault ``circuit_model`` reruns this bench and not the whole model bench.

   The bench makes only the model bench's runs that the bandwidth and margin read, from the same decks:
   ``tuning_m40C``, ``tuning_25C`` and ``tuning_125C``, ``pump_currents``, ``pump_timing``,
   ``filter_ac``, ``dividers`` and ``startup``. It then takes the figures over the same operating points,
   with the same code, so at one corner and on one design the two benches give the same figures. Each
   run is needed for that:

   - the tuning points at 0.40 and 1.30 V set the curve's slope at the window's edges, and so Kv there;
   - the pump's turn-on delays and the divider's rise delay add to the loop's delay, which lowers the
     margin;
   - ``vmid`` from the start-up run picks the band that the search locks to, which is an operating point.

   The band step, the window comparators, the noise runs and the logic runs are left out.

   ======================== ===========================================================================
   Figure                   Meaning
   ======================== ===========================================================================
   ``bw_min_mhz``           least open-loop unity-gain frequency over the operating points
                            (row ``bandwidth_low``)
   ``bw_max_mhz``           greatest open-loop unity-gain frequency (row ``bandwidth_high``)
   ``pm_min_deg``           least phase margin (row ``phase_margin``)
   ``pm_sampled_min_deg``   least phase margin of the sampled loop
   ``kv_min_mhz_per_v``     least Kv over the operating points
   ``kv_max_mhz_per_v``     greatest Kv over the operating points
   ``operating_points``     number of operating points
   ``cpu_minutes``          CPU time of the bench, its ngspice runs included
   ======================== ===========================================================================

   The bench also prints the operating point at each extreme and the CPU time of each run. The
   figures below are from ``signoff sim signoff/spikel.toml gain --corner NAME`` on 2026-12-22 (model,
   schematic blocks with the extracted ``pfd_cp``), with other simulations on the machine.

   ==================== ============== ============== ============== ==================== =========
   Corner               ``bw_min_mhz`` ``bw_max_mhz`` ``pm_min_deg`` Kv (MHz/V)           CPU (min)
   ==================== ============== ============== ============== ==================== =========
   tt_1v80_25C          1.26671        2.99168        56.0052        206.9 to 480.1       5.89
   ss_1v71_125C         1.11364        2.21608        56.9781        178.3 to 377.3       4.62
   ff_1v89_m40C         1.47266        3.94401        53.6347        238.5 to 565.0       5.34
   ss_1v71_125C_rlow    0.936525       1.95412        42.9832        122.4 to 314.7       4.53
   ff_1v89_m40C_rhigh   1.5522         4.10585        58.2864        284.9 to 633.2       5.10
   ==================== ============== ============== ============== ==================== =========

   The rows ask for 1 to 4 MHz and at least 50 deg. ``ss_1v71_125C_rlow`` misses ``bandwidth_low`` and
   ``phase_margin``, and ``ff_1v89_m40C_rhigh`` misses ``bandwidth_high`` (see the failure note on the
   bandwidth and margin with the passives against the process).

   On the same design the model bench gave the same three figures at tt_1v80_25C and at
   ff_1v89_m40C_rhigh (``signoff sim``, 2026-12-22), and every parameter that both benches fitted was
   the same.

   With the planted fault ``circuit_model`` applied to a copy of the project, the bench at tt_1v80_25C
   gave a least margin of 34.6867 deg, at N = 12, 125 C and band 3 at the window's lower edge
   (``signoff sim``, 2026-12-22, 4.9 CPU minutes).

   The plan allows 3 CPU minutes a corner. The three tuning runs alone take 3.5 to 4.5, so the bench
   is over that budget (see the failure note on the gain bench's CPU), and its ``minutes`` is 30, with room for a machine that runs ngspice up to 3.4 times as slowly.

``behavioural`` (``scripts/behavioural.py``)
   The whole loop of ``loop-full`` on behavioural stand-ins, kept in ``benches/behavioural/blocks.sp``
   outside the IP. Each stand-in has its block's name and port order, so ``spice/spikel_pll.spice`` connects them
   as it connects the real blocks. The VCO integrates its frequency, which is 1 GHz at band 6 and
   0.762 V, rises by 0.64 of itself per volt and by 11.5% a band, and it shapes a square wave with 30 ps
   edges. The prescaler and the counter count clock edges in master-slave registers that hold the count
   as a voltage. The detector is tri-state with a 100 ps reset delay, and the pump gives one unit of the
   ``icp`` current (8 uA) for each unit of the ``cp`` code. The filter has the schematic's values. The
   bias stand-in pushes the nominal currents into the consumers' diodes and sets ``vmid``, ``vwin_hi``
   and ``vwin_lo`` at 17, 24 and 10 36ths of VDD. Every consumer stand-in loads its bias pins like the
   real diodes, so a real block placed among stand-ins sees the bias it expects. The stand-ins follow the
   supply but not process or temperature.

   The ``loop`` bench's settling run uses stand-ins of its own (``benches/loop/stand_ins.sp``), fitted
   at each corner, which carry the oscillator's phase in place of gigahertz clocks. The stand-ins
   here keep fixed nominal values and make real clocks, so that a block run on transistors among them
   sees the edges that it sees in the loop.

   To run chosen blocks from their transistor netlists, name them in ``TRANSISTORS``, for example
   ``make behavioural TRANSISTORS="loop_filter pfd_cp"`` (or pass ``--transistors`` to the script).
   The script then writes a block file with the real netlists of those blocks and the stand-ins of the
   others, and it refuses a name that is not a block.

   Unlike ``loop-full``, the codes and the reference come from ideal sources. The run otherwise follows
   ``loop-full`` at N = 20. ``cal`` is held for 0.3 ns, ``ref`` follows ``fb`` until the switch, and
   the preset (from 0.762 V at band 6) is corrected on start-up runs until the output is within 0.05%
   of 1000 MHz. The 50 MHz clock then arrives 1 ns ahead of ``fb``. After 1 us of settling, the last 40
   reference cycles give ``settled_error_ps`` and ``vco_mhz``. The script also prints
   ``first_error_ps``, ``preset_v`` and ``cpu_seconds`` (the CPU time of every ngspice run it made),
   and it exits non-zero when ngspice fails or a figure cannot be measured. Because the stand-ins'
   edges carry no breakpoints, the runs use ``trtol=1``.

   These figures are from runs of ``make behavioural`` at tt_1v80_25C on 2026-12-20, with behavioural
   stand-ins and the named blocks from their schematics. With stand-ins only, the settled error
   is still the tail of the step response, which falls from -5 ps to -1.3 ps over the hold window. With
   ``bias`` and ``pfd_cp`` on transistors, the error levels out at +16.5 ps instead, a static offset of
   the transistor detector and pump in this testbench. It has not been split between the pump's own
   offset and the difference between the 150 ps ``ref`` edge and the faster stand-in ``fb`` edge.

   ====================== ==================== =========== ===============
   Blocks on transistors  ``settled_error_ps`` ``vco_mhz`` ``cpu_seconds``
   ====================== ==================== =========== ===============
   none                   5.03                 999.995     51
   ``loop_filter``        4.66                 999.996     52
   ``bias``, ``pfd_cp``   16.5                 999.994     600
   ====================== ==================== =========== ===============

``logic`` (``scripts/logic.py``)
   The Icarus reset test of ``spikel_ctrl``, then the block runs that fit the model at the typical corner,
   then fifteen self-checking cocotb cases of the logic closed around the model, each printed with its
   verdict. Five of them run the C bring-up routine, which the bench builds with ``make sw`` first. It
   prints ``unknown_outputs`` and ``failures``. The cases and the harness are described in
   the document Control logic. The bench has ``no_corners``, because the logic is simulated at
   register-transfer level, and both rows are judged at the typical corner. Two runs under ``signoff sim``
   on 2026-12-21 took 6.8 and 5.4 CPU minutes, all but about 10 s of it in the block runs. With the
   bring-up cases, a run in a fresh clone under ``signoff sim`` took 3.82 CPU minutes on 2026-12-21, and
   a run before them 3.77, so the five cases add about 3 s. On 2026-12-22 under ``signoff sim`` it
   took 5.42 CPU minutes before the model's filter step was compiled, and 5.04 and 5.38 in two runs
   after, almost all of it in the block runs. The cases alone took 6.1 to 7.5 s before and 5.5 to 6.6 s
   after, run in turn on the same fitted parameters, most of it in Icarus.

``dividers`` (``scripts/dividers.py``, ``make dividers``)
   The output buffer, the prescaler and the counter, clocked through a kit clock buffer
   (``clkbuf_1``, in place of the oscillator's restorer) from a source with 30 ps edges. ``clk_out``
   drives 0.5 pF, and ``fb`` drives a detector flip-flop's clock pin, a logic input and 10 fF of route,
   as in the loop. The modulus bits come through kit buffers and step through M = 6 to 10 in one run.
   The blocks' ``pd`` inputs are held low through another kit buffer.
   One run is made at each input frequency: 550, 1000 and 1600 MHz.

   After each change of M the bench waits twelve input cycles and 1 ns, because the counter joins its
   new cycle within five of its own clocks. It then waits for the next ``fb`` rising edge and counts the
   input cycles in every ``fb`` period that ends before the next change, with both ends interpolated
   between input edges. A period more than a quarter cycle from 2M is wrong. A wrong divider is off
   by at least one whole cycle, so the ratio must be exact. At least one period is expected at each
   modulus and frequency, and a missing one counts as wrong, so a stuck ``fb`` fails the row. The
   bench fails if the input clock at the buffer's output is more than 0.1% off its set frequency.

   The top input covers the band search. The search counts ``fb`` with ``cpout`` held at ``vmid``,
   where band 7 runs at up to 1448 MHz (``ff_1v89_m40C`` at -40 C, oscillator bench, schematic,
   clean-clone CI run of 2026-12-21). That is the fastest of the six corner and temperature points,
   and 1600 MHz is 10% above it. A miscount there would pick the wrong band. Every corner runs the
   same three inputs. The time step is 1/50 of an input cycle and at most 40 ps (36.4, 20 and 12.5 ps).

   ======================= ======================================================================
   Figure                  Meaning
   ======================= ======================================================================
   ``wrong_ratios``        ``fb`` periods that are not 2M input cycles, with missing periods
                           (row ``divide_ratio``, at most 0)
   ``periods_judged``      ``fb`` periods counted over the three runs
   ``ratio_departure_max`` largest distance of a counted period from 2M, in input cycles
   ``top_input_mhz``       the highest input frequency
   ``cpu_seconds``         CPU time of the bench's ngspice runs
   ======================= ======================================================================

   These schematic figures are from ``signoff sim signoff/spikel.toml dividers --corner NAME`` on
   2026-12-21, with up to eight other simulations on the machine. The faulted runs were made the same
   way in a copy of the project with ``tests/faults/counter_feedback_stage.patch`` applied.

   ============== ================ ================ ================= ================
   Corner         Wrong, judged    Largest          Wrong, judged     CPU clean,
                  (clean)          departure        (with the fault)  with fault (s)
   ============== ================ ================ ================= ================
   tt_1v80_25C    0 of 15          0.0025           4 of 16           60.8, 69.3
   ss_1v71_125C   0 of 15          0.0006           4 of 16           57.6, 72.5
   ff_1v89_m40C   0 of 15          0.0048           4 of 16           70.4, 77.0
   ============== ================ ================ ================= ================

   The planted fault ``counter_feedback_stage`` feeds the feedback gate's q5.m1.m3 term from ``s4``,
   the fourth flip-flop, in place of ``q5``. Its pull-down and pull-up still mirror each other, so the
   gate stays static CMOS, but M = 10 then has a cycle of 9 counter clocks. At every corner each
   M = 10 period read 18.000 input cycles at all three inputs, and M = 6 to 9 read right. Only M = 10
   sets both ``m1`` and ``m3``, so a bench at any other modulus would miss the fault. Signoff's own
   fault check, run once on this fault alone in a scratch copy before the dividers had their
   power-down holds, also failed ``divide_ratio`` with 4 wrong periods at each corner (2026-12-21).

``flow`` (``scripts/flow.py``)
   The kit's stock OpenROAD flow on ``spikel_ctrl`` for sky130hd, repaired and timed at its slow and fast
   Liberty corners with a 5% derate, then the flow's KLayout DRC. It prints ``setup_slack_ns`` and
   ``hold_slack_ns`` (least over both corners, from the flow's routed and extracted timing) and
   ``route_violations`` (the detailed router's violations plus the DRC's). A missing or unreadable report
   fails the bench. The bench has ``no_corners``, because the flow has its own corners, and its rows are
   judged once at the typical corner. The document Control logic gives the clocks, the crossing
   constraints and the results.

``characteristics`` (``scripts/characteristics.py``, ``make characteristics``)
   The figures that a user of the clock looks for and that no bench above measures, at
   tt_1v80_25C, ss_1v71_125C and ff_1v89_m40C, written to ``doc/characteristics.rst``. It is not a CI
   bench, and it runs one ngspice process at a time. At each corner it first makes the model bench's
   block runs and fit, and then runs the following.

   =====================  ==============================================================================
   Run                    Figures
   =====================  ==============================================================================
   clock runs             The oscillator deck with its output buffer, 0.5 pF on ``clk_out`` and the
                          prescaler, at the band whose fitted control voltage for 600 MHz (then 1 GHz)
                          lies nearest the window's centre. 41 ns with a 2 ps step cap. Over 15 to 40 ns:
                          the frequency, the duty cycle at VDD/2 and the mean 20% to 80% rise and fall
                          times, from VDD. A run more than 3% off its target is rerun once with the
                          control voltage moved along the fitted gain.
   power-down run         The whole ``spikel_pll`` with ``pd`` high, N = 20 codes and band 4, and the
                          reference's first edge at 10 ns. The mean supply current over 2 to 9 ns (the
                          reference stopped) and over 30 to 70 ns (two reference cycles). Also run at
                          tt_1v80_125C and ff_1v89_125C, because leakage is worst hot. An operating
                          point from ngspice's transient ramp is accepted and named in the run's label,
                          and the figure fails unless the static current holds within 1% over its
                          window.
   preset run             ``benches/blocks/preset.sp``. From ``pd`` falling, the time until ``vmid`` stays
                          within 1% of its final value, and until ``cpout`` and C2 (``xfilter.zero``)
                          stay within 10 mV of ``vmid``.
   lock from reset        The model bench's lock runs (RTL in Icarus around the fitted model) at N = 12
                          and 20, at -40 and 125 C. The start-up time runs from the cycle on which the
                          sequencer enters BIAS (``pd`` falls) to the lock flag. The model carries the
                          fitted preset, so the preset run adds to it only where it settles after ``cal``
                          is released at the end of SEARCH.
   locked stretches       The fitted model alone at N = 12 and 20 at the corner's temperature, started at
                          the search's band with a 1 ns phase error, settled for 1000 reference cycles,
                          then run for 50 000. The mean output frequency is N times the mean rate of
                          ``fb`` over the stretch, against N x 50 MHz. A cycle slip fails the run.
   =====================  ==============================================================================

   A run that crashes or a measurement that fails is listed at the head of the document and shown as
   missing in its table, and the script then exits non-zero. The run of 2026-12-21, which simulated
   every run, took 19.0 CPU minutes (6.4 at tt, 6.0 at ss and 6.6 at ff), of which the fits took 3.5 to 3.7
   a corner.

Drawn pump in the loop
----------------------

Every bench of the models configuration simulates ``pfd_cp`` from its extraction, which signoff
makes from ``build/layout/pfd_cp.gds``. Runs by hand take ``build/extracted/pfd_cp.spice``, which
``make extract`` writes (``make layout``, then ``signoff extract signoff/pfd_cp.toml pfd_cp``) and which
every make target of a bench that simulates the pump builds first. A script started directly falls
back to the schematic, with a note, when the extraction is missing. The ``loop`` bench and ``make loop-full`` do not fall back: before any run they fail
unless ``pfd_cp`` in their netlist is flat, holds kit devices only and carries wiring capacitance, so
``spur_dbc`` always comes from the extracted pump. The schematic pump could hide a layout asymmetry,
for example the UP gate coupling to ``cpout`` more strongly than the DN gate.

Runs of each bench's own
------------------------

Every bench, configuration, planted fault and make target makes the ngspice runs that it reports, and
nothing is kept for another command. Where two benches need the same block runs at a corner (the logic
and model benches at the typical corner, or the loop bench's comparison model and the model bench),
each simulates them. The few scripts that read an earlier command's output from ``build/``
(``make noise``, ``make check-fit`` and ``make plots``) print the file that they read and when it was
written.
