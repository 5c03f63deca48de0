Control logic
=============

``spikel_ctrl`` is the synthesisable SystemVerilog in ``rtl/`` that starts, calibrates and tracks the loop.
It runs in three clock domains: ``pclk`` for the APB registers (up to 100 MHz), ``ref`` for every control
function (50 MHz), and ``fb`` for one free-running Gray counter of feedback edges. The ``fb`` count crosses
into ``ref`` through two-stage synchronisers clocked on the falling edge of ``ref``, so a locked ``fb``
edge never lies near the sample and the count is exact once the loop is locked. Every output towards the
analog blocks comes straight from a flip-flop clocked by ``ref``, so none of them can glitch.

Ports
-----

================ ========= ===================================================================================
Port             Direction Function
================ ========= ===================================================================================
``rst_n``        in        asynchronous reset, active low, released in each domain by its own synchroniser
``pclk``         in        APB clock, up to 100 MHz
``psel``         in        APB select
``penable``      in        APB enable
``pwrite``       in        APB write
``paddr[4:0]``   in        byte address
``pwdata[31:0]`` in        write data
``prdata[31:0]`` out       read data, zero unless a read is selected
``pready``       out       always 1 (no wait states)
``pslverr``      out       error on an illegal N, an unmapped address or an address off a word boundary
``ref_clk``      in        50 MHz reference, the ``ref`` domain
``fb``           in        divider output
``above``        in        window comparator, control voltage above the window, valid after the falling edge
                           of ``ref`` and registered on its next rising edge
``below``        in        window comparator, control voltage below the window, timed as ``above``
``m[3:0]``       out       counter modulus, N/2
``cp_code[3:0]`` out       pump units, N/2
``band_t[6:0]``  out       thermometer band code, ``band_t[i]`` set for every i below the band (band 0 slowest)
``band_fast``    out       fast band switching, set in ``BIAS`` and ``SEARCH``
``cal``          out       hold the PFD in reset and preset ``cpout`` to ``vmid``
``pd``           out       power down, set in ``OFF``
================ ========= ===================================================================================

Registers
---------

Reserved bits read as zero and are ignored on writes.

======== ====== ======================================================================================
Register Offset Fields
======== ====== ======================================================================================
CTRL     0x00   ``enable`` [0], ``start`` [1] (reads 0), ``track_en`` [2], ``soft_reset`` [3] (reads 0)
CONFIG   0x04   ``n`` [4:0], reset value 20
BAND     0x08   ``band`` [2:0], ``override`` [3]. A write sets the override band, and a read returns the band
                in use.
STATUS   0x0C   ``locked`` [0], ``lost`` [1] (sticky, write 1 to clear), ``cal_done`` [2], ``cal_fail``
                [3], ``band_limit`` [4], ``state`` [10:8]
COUNT    0x10   ``count`` [7:0], feedback edges in the last 32 reference cycles
======== ====== ======================================================================================

A write to CONFIG is refused with PSLVERR, and not stored, unless the whole value written is 12, 14, 16,
18 or 20. ``m`` and ``cp_code`` follow the stored N at once. Settings reach the ``ref`` domain as one word,
about 100 to 200 ns after the write, so a CONFIG write followed by a CTRL write is always seen in that
order. Two settings written closer together than that may be merged, but ``start`` and ``soft_reset`` are
never lost. STATUS, COUNT and the band read back through BAND lag the ``ref`` domain by the same time.

Starting the loop
-----------------

You write N to CONFIG, then ``enable`` and ``start`` together to CTRL, with ``track_en`` if the loop is to
follow temperature. ``start`` has no effect while ``enable`` is clear. You then poll STATUS until
``locked`` or ``cal_fail`` is set. Clearing ``enable`` powers the loop down from any state.

=== =========== ==== ===== ============= =========================================================
No. State       pd   cal   band_fast     Leaves for
=== =========== ==== ===== ============= =========================================================
0   ``OFF``     1    0     0             ``BIAS`` on ``start``
1   ``BIAS``    0    1     1             ``SEARCH`` after 50 cycles (``ACQUIRE`` with ``override``)
2   ``SEARCH``  0    1     1             ``ACQUIRE``, or ``PARK`` if calibration fails
3   ``ACQUIRE`` 0    0     0             ``LOCKED``, or ``BIAS`` after a second recovery failure
4   ``LOCKED``  0    0     0             ``ACQUIRE`` on loss of lock
5   ``PARK``    0    1     0             ``BIAS`` on ``start``, ``OFF`` when disabled
=== =========== ==== ===== ============= =========================================================

``cal`` rises on entry to ``BIAS`` and holds the filter at ``vmid`` for 50 reference cycles while the bias
settles, so the first count starts from the preset. A ``start`` in any state runs calibration again from
``BIAS`` and clears ``cal_done``, ``cal_fail``, ``band_limit`` and the relock rule below.

Band search
-----------

In ``SEARCH`` a binary search runs over the 3-bit band from band 4. Each trial band is held for 16 cycles
and ``fb`` is then counted over 32 reference cycles, so a trial takes 49 cycles with the count's own
latency. A trial that counts 32 or less keeps its bit, because the target is then at or above that band.
After the third trial, one more trial counts the neighbouring band on the other side of the target (the
band above if the last trial counted 32 or less, the band below otherwise), and the band whose count is
nearer 32 is kept. On a tie the last binary trial is kept. If the last binary trial was band 7 and counted
32 or less, no band lies above it and the search ends there. The search takes 196 cycles (3.9 µs).

Calibration fails only at an end band. If the band kept is band 0 or band 7 and its count is further than
3 from 32, the sequencer sets ``cal_fail``, parks in ``PARK`` with ``cal`` asserted (PFD in reset, so the
pump is off, and ``cpout`` held at ``vmid``) and leaves the oscillator running, so COUNT keeps showing the
end band's count. An end band within 3 counts enters ``ACQUIRE`` as any other band does, because the
control voltage can pull it that far from ``vmid`` at the lowest supply and the least Kv/f. The search
restarts if N changes while it runs.

Lock detector
-------------

The detector subtracts the synchronised ``fb`` edge count from a count of ``ref`` edges, modulo 256. Lock
is declared when the difference has stayed unchanged for 64 consecutive cycles. Loss of lock is flagged
when the difference departs from its value at lock by two, or by one for 64 consecutive cycles. A slip or
a small frequency error is then caught, while a band step that briefly carries an ``fb`` edge past the
sample is not. On a loss, ``lost`` is set and the sequencer returns to ``ACQUIRE``.

Note that the detector counts edges, so it can declare lock while the frequency is still settling, as long
as no edge slips for 64 cycles. Around the model fitted at tt_1v80_25C (lock runs of 2026-12-21), the flag
rose at N = 12 and -40 C with the output still 0.37% low, and 300 cycles later the error was 1 ppm with the
flag held.

After a loss, lock is declared again only when the difference has stayed unchanged for 64 cycles with
neither ``above`` nor ``below`` set in any of them. In band 0 or band 7 the window condition is not
applied, because no further band can be reached there. Without this rule a clock held a fraction of a
percent off frequency by a saturated control voltage would be declared locked again before recovery could
step the band. The rule stays in force until lock is declared or calibration is started again.

Recovery
--------

``ACQUIRE`` has a 256-cycle timer, after a search as well as after a loss. If lock is not declared in that
time, the band steps by one toward the side that the comparators report (``above`` to the next faster band,
``below`` to the next slower one, nothing if neither is set or the end band is reached) and the timer
restarts. A second failure returns the sequencer to ``BIAS``, so the filter is precharged to ``vmid``
again before a new search.

Drift tracking
--------------

In ``LOCKED`` with ``track_en`` set and no override, ``above`` held for 16 consecutive cycles steps to the
next faster band and ``below`` held for 16 cycles steps to the next slower one. ``band_fast`` stays clear,
so the band transition is slow and the loop follows it. The tracker then ignores the comparators for 256
cycles, longer than a band transition. At band 7 with ``above``, or band 0 with ``below``, it sets
``band_limit`` instead of stepping. ``band_limit`` clears on the next step or a new calibration.

Changing N
----------

A write to ``n`` drives the counter's ``m[3:0]`` and the pump's ``cp_code`` at once. The counter is a
shift register with a feedback gate and no reload, so the new modulus changes the cycle within five
``fb`` clocks, wherever the count stands, and the ``fb`` period in which the write lands can be shorter or
longer than either modulus. The lock detector sees the change as a loss, and the sequencer recovers as it
does from any loss, with a band step and then a new search if the new target is out of the band's reach.

Band override and soft reset
----------------------------

With ``override`` set, the band written to BAND is used in every state, the search is skipped (``BIAS``
goes straight to ``ACQUIRE``), and neither recovery nor the tracker moves the band. When ``override`` is
cleared the band in use stays where it was and tracking resumes.

``soft_reset`` returns the ``ref`` domain to its reset state (``OFF``, status bits and the relock rule
cleared) and clears ``enable``, ``track_en`` and ``lost``. CONFIG and BAND keep their contents, so a new
``start`` with ``enable`` runs the same set-up again.

Bring-up routine
----------------

``sw/spikel_bringup.c`` is a C11 routine that takes the IP from any state to lock at a chosen N. ``make
sw`` builds it with gcc into ``build/libspikel_bringup.so`` (``-O2 -Wall -Wextra -Werror -std=c11 -fPIC
-shared``). The routine reaches the registers only through a bus that you supply:

.. code-block:: c

   struct spikel_bus {
       int (*read)(void *context, uint32_t offset, uint32_t *value);
       int (*write)(void *context, uint32_t offset, uint32_t value);
       void *context;
   };

   int spikel_bringup(const struct spikel_bus *bus, uint32_t n, uint32_t max_polls, uint32_t *polls);

Each callback returns 0 after a good transfer and nonzero on a bus error (PSLVERR). ``context`` is passed
to them unchanged. ``n`` is the value written to CONFIG, ``max_polls`` the number of STATUS reads allowed
while waiting for lock (``SPIKEL_LOCK_POLLS`` is the value to use on a bus at full speed), and ``polls``,
if not NULL, receives the number of those reads that were made. ``spikel_result_name`` turns a result
into a short text for a log.

The routine runs these steps:

==== ====================================================================== ===========================
Step Access                                                                 Result on failure
==== ====================================================================== ===========================
1    write ``soft_reset`` to CTRL                                           bus error
2    read STATUS 32 times (``SPIKEL_RESET_POLLS``); the last read must show bus error, reset not seen
     ``OFF`` with ``locked``, ``cal_done`` and ``cal_fail`` clear
3    write N to CONFIG                                                      N refused
4    read CONFIG back, which must equal N                                   bus error, N refused
5    write ``enable``, ``start`` and ``track_en`` to CTRL                   bus error
6    read STATUS until ``cal_fail`` or ``locked`` is set, at most           bus error, calibration
     ``max_polls`` times                                                    failed, time-out
==== ====================================================================== ===========================

========================== ====== ===============================================================
Result                     Value  Meaning
========================== ====== ===============================================================
``SPIKEL_OK``              0      ``locked`` set
``SPIKEL_ERROR_ARGUMENT``  -1     no bus, or a callback missing
``SPIKEL_ERROR_BUS``       -2     a callback reported a bus error, other than on the CONFIG write
``SPIKEL_ERROR_N_REFUSED`` -3     PSLVERR on the CONFIG write, or CONFIG read back differs from N
``SPIKEL_ERROR_RESET``     -4     STATUS did not show the soft reset
``SPIKEL_ERROR_CAL_FAIL``  -5     ``cal_fail`` set
``SPIKEL_ERROR_TIMEOUT``   -6     ``max_polls`` reads of STATUS without ``locked`` or ``cal_fail``
========================== ====== ===============================================================

The pump code has no register of its own, because ``cp_code`` follows the stored N, so step 3 programs
both. Nothing is undone on an error. After a calibration failure the IP stays in ``PARK``, so you can read
COUNT and BAND to see how far the end band missed. After a refused N it stays in ``OFF`` with the N
that was stored before.

The routine has no timer, so both waits count STATUS reads. A read takes at least two ``pclk`` cycles
(20 ns at 100 MHz), so a count gives a least time, and a slower bus only makes the wait longer. The wait
after the soft reset is needed because STATUS lags the ``ref`` domain. When a trial build with only 4
reads in that wait (30 ns each in the testbench) was run again on a locked loop, STATUS still showed the
old lock, and 8 reads were enough (case ``bringup_rerun``, RTL in Icarus, 2026-12-21). The 32 reads span at
least 640 ns. The wait also keeps the soft reset and the start apart in the crossing. If both toggles
reach ``ref`` in one word, the soft reset takes precedence and the start is ignored.

``SPIKEL_LOCK_POLLS`` is 4096 reads, at least 82 us at full bus speed. A lock after one whole recovery
round (a search, two failed ``ACQUIRE`` timers, a second search and the detector's 64 cycles) takes
about 1070 reference cycles (21 us), and the specification's lock time from reset is 15 us. The limit
covers the recovery round about four times over, so a time-out means that the loop has failed to lock
after repeated recovery.

Clock-domain crossings
----------------------

============================== ==================================================================================
Crossing                       Scheme
============================== ==================================================================================
``rst_n`` into each domain     asynchronous assertion, release through two flip-flops of that domain's clock
CTRL, CONFIG, BAND to ``ref``  one 13-bit word held in ``pclk`` flip-flops and taken by a toggle handshake
                               through two-stage synchronisers, with ``start`` and ``soft_reset`` as toggles in it
Status and COUNT to ``pclk``   one 19-bit word by the same handshake, with a loss as a toggle in it, and ``lost``
                               kept in the ``pclk`` domain
``fb`` count to ``ref``        8-bit Gray code from ``fb`` flip-flops, two stages on the falling edge of ``ref``
``above``, ``below``           already synchronous to ``ref`` (latched on its falling edge), one rising-edge register
============================== ==================================================================================

Flow
----

``make flow`` (``scripts/flow.py``) takes ``spikel_ctrl`` through the stock OpenROAD flow for sky130hd in
``$FLOW_HOME``, from ``read_slang`` synthesis to the routed and filled block, and then runs the flow's
KLayout DRC on its final GDS. The configuration and constraints are in ``flow/``. The flow works in
``build/flow`` (``$SIGNOFF_DIR`` under signoff), which the script empties first, and it runs OpenROAD on
two threads. One run took 5.4 to 6.1 CPU minutes on 2026-12-21.

The flow repairs and times two corners together: ``slow`` (``sky130_fd_sc_hd__ss_100C_1v60``) and
``fast`` (``sky130_fd_sc_hd__ff_n40C_1v95``). The kit has no Liberty at 1.71 V and 125 C, so both corners
lie outside the supply range of 1.71 to 1.89 V. Every cell and net delay is derated by 5%, late paths up
and early paths down, and the repair keeps 0.1 ns of setup and hold margin. The core is sized for 40% use
by the synthesised cells. After the flow's final report, ``flow/corner_slack.tcl`` writes each corner's
worst slack by path group to ``6_corner_slack.rpt``. The bench takes the least setup and hold slack over
both corners, and fails unless they agree with the flow's own ``finish__timing__setup__ws`` and
``finish__timing__hold__ws``.

=========== =========== =========== ===============================================================
Clock       Port        Period (ns) Budgets
=========== =========== =========== ===============================================================
``ref``     ``ref_clk`` 20          analog controls 2 ns output delay and 20 fF, ``above`` and
                                    ``below`` 0.5 to 3 ns after the falling edge
``pclk``    ``pclk``    10          APB inputs 1 to 3 ns, outputs 3 ns and 10 fF
``fb``      ``fb``      10          none
=========== =========== =========== ===============================================================

Each crossing is constrained at the first flip-flop of its receiving side, by a ``set_max_delay
-ignore_clock_latency`` of 10 ns from the sending clock and a ``set_false_path -hold``. No other path
between the clocks exists in the routed block. The clocks are not grouped, so a new crossing added to
the RTL is timed as a synchronous path and shows up in the slack.

=================================================== =========== ====================================================
Endpoint                                            From        Why 10 ns holds
=================================================== =========== ====================================================
``u_config_sync.u_request_sync.stage``              ``pclk``    a toggle into a two-stage synchroniser
``u_config_sync.target_word``                       ``pclk``    the word is loaded two ``ref`` periods (40 ns) or
                                                                more after it was held
``u_status_sync.u_acknowledge_sync.stage``          ``pclk``    a toggle into a two-stage synchroniser
``u_status_sync.u_request_sync.stage``              ``ref``     a toggle into a two-stage synchroniser
``u_status_sync.target_word``                       ``ref``     the word is loaded two ``pclk`` periods (20 ns) or
                                                                more after it was held
``u_config_sync.u_acknowledge_sync.stage``          ``ref``     a toggle into a two-stage synchroniser
``u_fb_sense.u_gray_sync.stage``                    ``fb``      the Gray count changes one bit per ``fb`` edge, so
                                                                its bits must arrive within one ``fb`` period
=================================================== =========== ====================================================

``rst_n`` is a false path, because it reaches only the asynchronous clears of the three reset
synchronisers, whose release is retimed by their own two flip-flops. Inside each domain the
synchronised reset is timed for recovery and removal.

The results below are from ``make flow`` and from ``signoff sim signoff/spikel.toml flow`` on 2026-12-21,
which gave the same figures. The slack is from the routed layout with the flow's extracted parasitics.

======================================= ======================= ===========
Figure                                  Value                   Limit
======================================= ======================= ===========
Setup slack, worst of slow and fast     0.757 ns (slow)         at least 0
Hold slack, worst of slow and fast      0.121 ns (fast)         at least 0
Route violations (router and DRC)       0                       at most 0
Cells, taps included, fill not counted  1716 (442 taps)
Cell area                               15,525 um^2
Core area                               32,701 um^2
======================================= ======================= ===========

The worst setup path runs combinationally from ``pwdata`` to ``pslverr`` within one ``pclk`` period
less the two 3 ns budgets. The worst hold check is the removal of ``fb_rst_n`` at the ``fb`` counter.
The detailed router ended with no violation after four iterations, and the KLayout DRC found none.

.. image:: plots/spikel_ctrl_layout.png

The plot shows met1 to met5 of the routed block. It is drawn by ``scripts/plot_layout.py`` in
KLayout from the flow's final GDS (``make plots``).

The flow's ``make lvs`` fails as installed and is not used.

Modules
-------

========================= ====================================================================
Module                    Contents
========================= ====================================================================
``spikel_ctrl``           top level
``spikel_apb_regs``       APB registers, in ``pclk``
``spikel_word_sync``      word transfer between domains by toggle handshake
``spikel_sync``           two-stage synchroniser, on either clock edge
``spikel_reset_sync``     reset synchroniser
``spikel_fb_counter``     Gray counter of ``fb`` rising edges
``spikel_fb_sense``       synchronised ``fb`` count in ``ref``, in binary
``spikel_freq_meter``     ``fb`` edges over 32 reference cycles
``spikel_lock_detect``    lock and loss detector with the relock rule
``spikel_tracker``        drift tracker
``spikel_sequencer``      states, band search, recovery and the registered analog controls
========================= ====================================================================

Verification
------------

``make lint`` runs Verilator (``--lint-only -Wall``) and a generic Yosys synthesis through ``read_slang``
that must finish with no warning, latch or combinational loop. ``make test`` runs the lint, builds the
bring-up routine and then runs the unit tests, which include two cocotb runs in Icarus: direct-stimulus
tests of the registers and sequences around an idealised loop (``tests/logic/``), and the reset test.

The testbench ``benches/logic/spikel_bench.sv`` makes ``ref`` (50 MHz) and ``pclk`` (100 MHz), and
``spikel/harness.py`` closes the loop around the model. At each rising edge of ``ref`` the harness reads the
logic's outputs, calls ``Loop.cycle`` once, and hands the testbench that cycle's ``fb`` edge times and the
comparators' decisions. The testbench then makes the ``fb`` edges with delays and sets ``above`` and
``below`` 0.5 ns after the falling edge of ``ref``, so Python runs once per reference cycle. Icarus hands
the harness the outputs as they stand just before the edge's own updates and Verilator just after them,
so the same run in the two simulators can differ by one reference cycle.

Logic bench
~~~~~~~~~~~

The ``logic`` bench (``scripts/logic.py``) runs the reset test, fits the model from block runs at the
typical corner through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and then runs the cases below in one
Icarus simulation. It prints each case by name with its verdict, then ``unknown_outputs`` (outputs with an
unknown bit during or after reset, or while any register is read) and ``failures`` (cases that failed). A
case that cannot run stops the bench with a non-zero exit. You can run chosen cases with ``--case NAME``.

Three cases need an end band that misses the target, which the fitted oscillator never does at a legal N
inside the temperature range. Those cases hold some band units of the model switched in (or out), so that
an inner band of the fitted bank is the end band that the logic sees. No fitted value is changed, and each
case prints what it holds.

Two cases need a target that falls at an exact place between the fitted bands: midway between two bands
(``band_boundary``) or half a percent beyond the end of a band's range (``relock_off_frequency``). With the
low-noise VCO reference the lower bands move by under 2% between -40 and 125 C at the typical corner, so
at the five legal N no temperature in range gives either point there (fit of 2026-12-21). These two cases
first look for their point on the fitted oscillator. If there is none, they scale all of its frequencies by
one factor, as on a slightly faster or slower die, trying 0.5% steps out to 5% either way and taking the
first that gives the point. The oscillator bench spans -21% to +24% from the typical to the slow and the
fast corner (band 0 at 0.40 V and -40 C, schematic), so each factor tried is a die inside that spread.
Nothing else in the fitted model changes, and the case prints the factor. In the bench of 2026-12-21 at
the typical corner, ``band_boundary`` took -1.0% and ``relock_off_frequency`` -0.5%.

============================== ========================================================== ========================================
Case                           Scenario                                                   Checks
============================== ========================================================== ========================================
``cal_cannot_succeed``         N = 20 at 25 C, the fastest band that counts 6 or more     ``cal_fail`` set, ``PARK``, ``cal``
                               short of 32 at ``vmid`` held as band 7                     asserted, never ``ACQUIRE``
``end_band_beyond``            N and temperature at which an end band at ``vmid`` misses  no ``cal_fail``, lock at the end band
                               the target by 8%                                           within 0.1%
``band_boundary``              N and temperature that put the target midway, in counts,   four trials, lock at either band within
                               between two bands at ``vmid``                              0.1%
``n_rewritten``                lock at N = 20 and 25 C, then N = 12 written               loss seen, lock at N = 12 within 0.1%
``relock_off_frequency``       a band locked near the top of its range, then the          after the loss, never locked at that
                               temperature stepped to where its range ends 0.5% short,    band or with a comparator set, lock at
                               tracking off                                               another band within 0.1%
``drift_past_last_band``       a band held as band 7, locked inside the window, then      ``band_limit`` set, band stays 7, lock
                               warmed until its lock voltage passes the window's top      held
``illegal_n``                  N = 13, 22, 10, 0 and 52 written while locked              PSLVERR each time, N and lock kept
``soft_reset_mid_search``      ``soft_reset`` written 60 cycles into ``SEARCH``           ``OFF``, ``pd`` set, CTRL and status
                                                                                          clear, a new start locks
``band_override``              a band other than the search's, written with ``override``  no ``SEARCH``, lock at that band, BAND
                               before ``start``                                           reads it back
``lock_at_temperature_ends``   N = 12 and 20, each at -40 and 125 C                       lock within 0.1%, no ``cal_fail``
``bringup_n12``, ``_n16``,     the C bring-up routine from reset at N = 12, 16 or 20,     ``SPIKEL_OK``, ``locked``, a search
``_n20``                       25 C                                                       ran, ``track_en`` set, lock within 0.1%
``bringup_rerun``              the routine at N = 20 from reset, then at N = 12 on the    ``SPIKEL_OK`` both times, ``OFF`` and a
                               locked loop                                                new search seen, lock within 0.1%
``bringup_cal_fail``           the routine at N = 20 with the end band of                 ``SPIKEL_ERROR_CAL_FAIL``, ``PARK``,
                               ``cal_cannot_succeed``                                     never ``ACQUIRE``
============================== ========================================================== ========================================

The bring-up cases run the routine through ctypes in a thread started with ``cocotb.task.bridge``. Its
callbacks wait for the testbench's APB transfers through ``cocotb.task.resume``, three ``pclk`` cycles
each, while the loop around the model runs on. ``scripts/logic.py`` builds the library with ``make sw``
before the cases and stops with exit 1 if it cannot. In the run of 2026-12-21 (``signoff sim``, RTL in
Icarus around the model fitted at tt_1v80_25C) every bring-up case passed:

======================== === ========================== ========== ============= ================ ===============
Case                     N   Result                     Lock polls APB transfers Reference cycles Frequency error
======================== === ========================== ========== ============= ================ ===============
``bringup_n12``          12  ``SPIKEL_OK``              213        249           374              2 ppm
``bringup_n16``          16  ``SPIKEL_OK``              213        249           374              2 ppm
``bringup_n20``          20  ``SPIKEL_OK``              213        249           374              3 ppm
``bringup_rerun``, first 20  ``SPIKEL_OK``              213        249           374
``bringup_rerun``, again 12  ``SPIKEL_OK``              215        251           376              2 ppm
``bringup_cal_fail``     20  ``SPIKEL_ERROR_CAL_FAIL``  138        174           261
======================== === ========================== ========== ============= ================ ===============

Reference cycles run from the routine's first access to its return, and the frequency error is the
model's output against N x 50 MHz 100 cycles later. The lock takes the same time at every N because the
search is a fixed 196 cycles and, at each N, the detector declared lock after its shortest 64 cycles.

``tests/test_bringup.py`` runs the routine against a register file in Python, with no simulator: lock,
a stale STATUS after the soft reset, a reset that never shows, refused N (PSLVERR and a value not read
back), calibration failure, a time-out after exactly 0, 1 and 57 reads, a lock on the last read
allowed, and a bus error at each kind of access.

The bench's rows are ``logic_bench`` (``failures``, at most 0) and ``logic_reset`` (``unknown_outputs``, at
most 0), judged once at the typical corner because the logic is simulated at register-transfer level.
The planted fault ``tests/faults/relock_rule.patch`` writes the relock rule's window condition with the
wrong logic, so one comparator alone no longer holds off lock. ``relock_off_frequency`` then stays locked
at the saturated band and fails.

Lock and ramp runs for the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``spikel.cocotb_runs.model_bench_runs`` gives the model bench its logic figures. It runs lock from reset
at N = 12 and 20 at -40 and 125 C, and the lock flag must then hold for 300 cycles. ``lock_time_us`` is the
worst time from the release of ``rst_n`` to the flag in the ``ref`` domain (STATUS shows it about 0.2 us
later). It then runs the 5 ms ramp from -40 to 125 C and back (250,000 reference cycles) at N = 12 and 20,
each started from the band whose lock voltage at -40 C lies nearest the upper edge of the drift window and
from the one nearest the lower edge. Bands that lock at least 10 mV inside the window are taken first,
because the tracker runs for 300 cycles before a ramp counts its steps. The start band is forced with
``override`` until lock, then released with ``track_en`` set. Where none of these ramps is predicted to step one way, the first ramp at N = 14,
16 or 18 that is predicted to step that way is added (``spikel.scenarios.covering_plans``). Where no start
band at any legal N is predicted to step one way, that direction is unreachable at the corner. The function
prints it with the lock voltage that came nearest the window's edge, returns ``ramp_up_unreachable`` or
``ramp_down_unreachable`` as 1, and goes on.

Before the runs, the band steps that each ramp should make are predicted from the fitted tuning curves.
The function fails if a ramp makes fewer steps in either direction than predicted, if no ramp steps in a
direction that is not unreachable, or if no ramp makes the largest band step in use at the corner. That is the 17% step
between bands 6 and 7 wherever band 7 locks inside the window at a legal N somewhere from -40 to 125 C;
where it does not (the fast corner, whose band 6 already reaches 1 GHz when hot), it is the step into the
fastest band that does, the largest step the loop can meet there. Where no start band at any legal N is
predicted to make that step over -40 to 125 C, the band search can still choose the fastest band, but no
ramp can step into it: the function prints the step as unreachable, returns
``ramp_largest_step_unreachable`` as 1, and judges the largest step below it that a ramp can make. Where
none of the ramps above is predicted to make the judged step, the first ramp at a legal N that is is
added (``spikel.scenarios.largest_ramp_step``). It prints ``ramp_band_steps`` and
returns ``ramp_slips`` and ``ramp_lock_drops`` (summed over the ramps) and ``ramp_error_ns`` (the largest
magnitude of the phase error at the detector). The temperature moves in steps of 0.1 C, because the
model's cost per cycle halves when it can reuse its curves. The runs share one build, in Verilator by
default, one at a time under ``signoff`` (which holds one core for the bench's run) and two at a time by
hand.
