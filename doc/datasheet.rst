Spikel datasheet
================

Spikel is a clock generator for SKY130 (sky130A). It multiplies a 50 MHz reference by an even N from 12
to 20 and delivers the 600 MHz to 1 GHz forwarded clock of a die-to-die link, in 100 MHz steps, from one
1.8 V supply (±5%) over -40 to 125 °C. It is an integer-N charge-pump PLL with a three-stage ring
oscillator whose range is split into eight bands. A drift tracker in the control logic steps the band by
one when the control voltage leaves its window, and each band step is slowed to 4 to 6 µs, so the clock
stays locked while the package heats and cools.

The IP has two parts. ``spikel_pll`` is the analog macro (transistor-level SPICE in ``spice/``, with the
detector and pump drawn as ``pfd_cp``). ``spikel_ctrl`` is the control logic (synthesisable
SystemVerilog in ``rtl/``) with an APB register block. The two are joined as in the block diagram. A C
routine in ``sw/`` brings the IP up through the registers.

Block diagram
-------------

.. code-block:: text

   spikel_pll
             +--------+ up/dn +--------+ cpout +--------+ vctrl +-------------+ ring +--------+
    ref ---->| PFD,   |------>| pump,  |------>| loop   |------>| VCO, eight  |----->| output |--> clk_out
             | reset  |       | dummy  |       | filter |       | bands       |      | buffer |   (0.5 pF)
         +-->| delay  |       | buffer |       +--------+       +-------------+      +--------+
         |   +--------+       +--------+                           ^ bt[6:0]           | tap
         |     pfd_cp           | vbuf                             | band_fast         v
         |              +-------------------+                      |             +-----------+
         |              | window_comparator |                      |             | prescaler |
         |              +-------------------+                      |             | /2        |
         |                  | above, below                         |             +-----------+
         |                  |                                      |             | counter   |
         +------------------)--------------------------------------)-------------| /6 to /10 |<-- m[3:0]
         |                  |                                      |             +-----------+
         |                  |     bias: currents, window ladder, vmid              cp[3:0], cal, pd
         | fb               v                                      |
   +-------------------------------------------------------------------------------------------+
   | spikel_ctrl: APB registers, sequencer, band search, lock detector, drift tracker          |
   | clocks pclk, ref_clk and fb; outputs m, cp_code, band_t, band_fast, cal, pd               |<--> APB
   +-------------------------------------------------------------------------------------------+

Connect ``spikel_ctrl``'s ``m``, ``cp_code``, ``band_t``, ``band_fast``, ``cal`` and ``pd`` to the ports of
the same function on ``spikel_pll`` (``band_t`` to ``bt``, ``cp_code`` to ``cp``), ``fb``, ``above`` and
``below`` back to the logic, and the same 50 MHz reference to ``ref`` and ``ref_clk``.

Ports
-----

``spikel_pll``:

============================= ========= ===========================================================================
Port                          Direction Function
============================= ========= ===========================================================================
``vdd``, ``vss``              supply    1.8 V ±5% and ground
``ref``                       in        50 MHz reference
``clk_out``                   out       output clock, for a load of 0.5 pF
``fb``                        out       divider output, to the logic
``m0`` ... ``m3``             in        counter modulus M = N/2, 6 to 10
``cp0`` ... ``cp3``           in        pump units, equal to M
``bt0`` ... ``bt6``           in        thermometer band code, ``bt[i]`` set for every i below the band (band 0
                                        slowest)
``band_fast``                 in        fast band switching, during calibration
``cal``                       in        holds the PFD in reset and presets the filter to ``vmid``
``pd``                        in        power down
``above``, ``below``          out       control voltage above or below the drift window, valid after the falling
                                        edge of ``ref``
============================= ========= ===========================================================================

``spikel_ctrl``:

======================= ========= ============================================================
Port                    Direction Function
======================= ========= ============================================================
``rst_n``               in        asynchronous reset, active low
``pclk``                in        APB clock, up to 100 MHz
``psel``                in        APB select
``penable``             in        APB enable
``pwrite``              in        APB write
``paddr[4:0]``          in        byte address
``pwdata[31:0]``        in        write data
``prdata[31:0]``        out       read data
``pready``              out       always 1
``pslverr``             out       illegal N, unmapped address or an address off a word boundary
``ref_clk``             in        50 MHz reference
``fb``                  in        divider output
``above``, ``below``    in        window comparator outputs
``m[3:0]``              out       counter modulus, N/2
``cp_code[3:0]``        out       pump units, N/2
``band_t[6:0]``         out       thermometer band code
``band_fast``           out       fast band switching
``cal``                 out       filter preset and PFD reset
``pd``                  out       power down
======================= ========= ============================================================

Registers
---------

Reserved bits read as zero and are ignored on writes.

======== ====== ======================================================================================
Register Offset Fields
======== ====== ======================================================================================
CTRL     0x00   ``enable`` [0], ``start`` [1] (reads 0), ``track_en`` [2], ``soft_reset`` [3] (reads 0)
CONFIG   0x04   ``n`` [4:0], reset value 20. A write of anything but 12, 14, 16, 18 or 20 is refused with
                PSLVERR and not stored.
BAND     0x08   ``band`` [2:0], ``override`` [3]. A write sets the override band, and a read returns the band
                in use.
STATUS   0x0C   ``locked`` [0], ``lost`` [1] (sticky, write 1 to clear), ``cal_done`` [2], ``cal_fail``
                [3], ``band_limit`` [4], ``state`` [10:8]
COUNT    0x10   ``count`` [7:0], feedback edges in the last 32 reference cycles
======== ====== ======================================================================================

Settings reach the ``ref`` domain about 100 to 200 ns after the write, and STATUS and COUNT lag it by the
same time. The document Control logic gives the sequencer's states and each rule in full.

Operating modes
---------------

Power-down
   After reset, or with ``enable`` clear, the sequencer sits in ``OFF`` with ``pd`` set. The bias, the
   oscillator, the pump and the comparators draw only leakage (see the table below).

Calibration
   ``start`` with ``enable`` clears ``pd`` and raises ``cal``, which holds the filter at ``vmid`` for 50
   reference cycles while the bias settles. A binary search over the eight bands then counts ``fb`` over 32
   reference cycles for each trial, with ``band_fast`` set, and keeps the band whose count is nearest
   32, the count at the target. The search takes 196 reference cycles (3.9 µs). If the band kept is an end
   band and still misses the target by more than 3 counts, ``cal_fail`` is set and the sequencer parks
   with the pump off.

Tracking
   After the search the loop acquires with ``cal`` clear. ``locked`` is set when the reference and
   feedback edge counts have kept their difference for 64 cycles. With ``track_en`` set, the window
   comparator's ``above`` or ``below`` held for 16 cycles steps the band by one, slowly, and the loop
   follows the step. A lost lock is flagged in ``lost``, and the sequencer recovers by itself, by a band
   step and, if that fails, a new calibration.

Band override
   ``override`` with a band written to BAND skips the search and holds that band in every state. Neither
   recovery nor the tracker moves it.

Start-up sequence
-----------------

The IP comes out of ``rst_n`` in ``OFF``, powered down, with N = 20. To start it:

#. write ``soft_reset`` to CTRL, if the IP may have been running, and allow 640 ns (STATUS lags the
   ``ref`` domain by up to 200 ns each way);
#. write N to CONFIG, which sets the counter's modulus and the pump current together, and read it back;
#. write ``enable``, ``start`` and ``track_en`` to CTRL;
#. poll STATUS until ``locked`` or ``cal_fail`` is set.

From ``pd`` falling, the bias starts and the filter is preset to ``vmid`` while ``cal`` is held for 50
reference cycles, the band search takes 196 cycles and the loop then acquires. Lock is declared 5.2 to
6.4 µs after ``pd`` falls (table below). Keep ``ref`` running from before ``start``, because every
step of the sequence counts its cycles.

The C routine ``spikel_bringup`` in ``sw/`` runs these steps through a register-access callback that
you supply, and returns ``SPIKEL_OK`` (0) on lock. It returns a negative code for a bus error, a refused
N, a soft reset that STATUS never showed, a calibration failure, or a time-out after a given number of
STATUS reads (``SPIKEL_LOCK_POLLS``, 4096, suits a bus at full speed). The document Control logic
describes its call and codes. Against the RTL around the loop model at tt_1v80_25C, it locked at N = 12,
16 and 20 after 213 polls each, and returned the calibration-failure code on a held end band (logic
bench).

To power the IP down, clear ``enable``. Stop ``ref`` as well for the least current, because the window
comparator and the detector's flip-flops are clocked by ``ref`` in power-down too.

Electrical characteristics
--------------------------

Min and max are taken over the corners that the row's run covers, and name the corner that gives them.
"CI" is the clean clone's CI run of 2026-12-22 at five corners: tt_1v80_25C, ss_1v71_125C (high R and
C), ff_1v89_m40C (low R and C), ss_1v71_125C_rlow and ff_1v89_m40C_rhigh (the passives against the
process), with the loop bench at the first three alone and the pump's mismatch samples at the three
process corners. Typ is the typical corner, with both temperature ends where the bench runs them.
"characteristics" is the run of ``make characteristics`` of 2026-12-22 at the first three corners (the
document Electrical characteristics), made before the oscillator's base current was mended to hold
over the resistor corner and not run since, and "band-step runs" ``make band-step`` at the three
process corners after that mend, with signoff's start-up settings, on 2026-12-22. "Schematic" figures are ngspice runs of the
blocks' schematics with junction areas and estimated wire loads, "extracted pump" has ``pfd_cp`` from its
layout, and "model" is the loop model fitted to those block runs at the corner. Jitter and phase noise
are estimates from simulated sensitivities and device noise, not measurements. The limits are the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 20 26 9 9 9 7 10 20

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Kind and run
   * - Supply voltage
     -
     - 1.71
     - 1.80
     - 1.89
     - V
     -
     - specification
   * - Junction temperature
     -
     - -40
     - 25
     - 125
     - °C
     -
     - specification
   * - Reference frequency
     -
     -
     - 50
     -
     - MHz
     -
     - specification
   * - Output frequency
     - N × 50 MHz, N = 12, 14, 16, 18, 20
     - 600
     -
     - 1000
     - MHz
     -
     - specification
   * - Band 0 at the window's lower edge
     - both temperature ends
     - 303.6 (ss)
     - 406.3, 424.8
     - 522.6 (ff)
     - MHz
     - at most 600
     - schematic, oscillator bench, CI
   * - Band 7 at the window's upper edge
     - both temperature ends
     - 1066.8 (ss)
     - 1229.4, 1500.5
     - 1701.8 (ff)
     - MHz
     - at least 1000
     - schematic, oscillator bench, CI
   * - Band overlap
     - least of adjacent bands
     - 34.3 (ss)
     - 51.4
     - 71.9 (ff)
     - %
     - at least 10
     - schematic, oscillator bench, CI
   * - Oscillator gain Kv
     - where the loop can sit
     - 183 (ss_rlow)
     - 222 to 423
     - 493 (ff)
     - MHz/V
     -
     - schematic, oscillator bench, CI
   * - Band step, 10% to 90%
     - band 4 to 5, tracking mode
     - 4.37 (ff)
     - 5.44
     - 5.28 (ss)
     - µs
     -
     - schematic, band-step runs
   * - Loop bandwidth
     - every N, window edges and centre, -40 to 125 °C
     - 1.03 (ss)
     - 1.16 to 2.87
     - 3.91 (ff)
     - MHz
     - 1 to 4
     - model, gain bench, CI
   * - Phase margin
     - as the bandwidth
     - 54.1 (ss_rlow)
     - 60.9
     - 63.6 (ff_rhigh)
     - deg
     - at least 50
     - model, gain bench, CI
   * - Lock time from reset
     - band search included, N = 12 and 20, -40 and 125 °C
     - 6.54 (ss_rlow)
     - 6.62
     - 6.66 (ss)
     - µs
     - at most 15
     - model and RTL, model bench, CI
   * - Start-up time
     - ``pd`` falling to ``locked``, N = 12 and 20, -40 and 125 °C
     - 5.24 (ss)
     - 6.33
     - 6.36
     - µs
     -
     - model and RTL, characteristics
   * - Bias settling
     - ``vmid`` within 1%, from ``pd`` falling
     - 0.39 (ff)
     - 0.52
     - 0.70 (ss)
     - µs
     -
     - extracted pump, characteristics
   * - Peak phase error, 5 ms ramp
     - -40 to 125 °C and back, band steps included
     - 1.37 (ff_rhigh)
     - 2.09
     - 2.67 (ss)
     - ns
     - at most 15
     - model and RTL, model bench, CI
   * - Cycle slips and lock drops, 5 ms ramp
     -
     -
     - 0
     - 0
     -
     - 0
     - model and RTL, model bench, CI
   * - Reference spur
     - 1 GHz, locked
     - -58.4 (ss)
     - -49.1
     - -49.1
     - dBc
     - at most -32
     - extracted pump, loop bench transistor runs, CI
   * - Static phase offset
     - nominal, -40 and 125 °C
     - 7.11 (ss_rlow)
     - 16.75, 29.78
     - 41.43 (ss, -40 °C)
     - ps
     - at most 120
     - extracted pump, pump bench, CI
   * - Static phase offset
     - worst of 20 mismatch samples, -40 and 125 °C
     - 51.76 (ff)
     - 93.47, 74.99
     - 172.2 (ss, -40 °C)
     - ps
     - at most 120 (not met)
     - extracted pump, pump bench, CI
   * - Settled phase error
     - 1 ns step, last 40 cycles
     - 4.7 (ff)
     - 6.8
     - 23.5 (ss)
     - ps
     - at most 200
     - extracted pump, loop bench settling run, CI
   * - Random jitter
     - 10 kHz to 25 MHz, 1 GHz
     - 8.76 (ff)
     - 9.98
     - 11.29 (ff_rhigh)
     - ps rms
     - at most 12
     - estimate, model bench, CI
   * - Phase noise
     - 1 MHz offset, 1 GHz
     - -93.9 (ff)
     - -92.7
     - -91.3 (ss)
     - dBc/Hz
     -
     - estimate, model bench, CI
   * - Frequency error when locked
     - mean over 50,000 reference cycles, N = 12 and 20
     - 0
     - 0
     - 0
     - ppm of N × f_ref
     -
     - model, characteristics
   * - Output duty cycle
     - ``clk_out`` at VDD/2 into 0.5 pF, 1 GHz
     - 49.4 (ss)
     - 51.9
     - 54.5 (ff)
     - %
     -
     - schematic, characteristics
   * - Output duty cycle
     - as above, 600 MHz
     - 49.1 (ss)
     - 51.6
     - 53.9 (ff)
     - %
     -
     - schematic, characteristics
   * - Output rise time
     - 20% to 80%, 0.5 pF
     - 64.9 (ff)
     - 76.7
     - 89.5 (ss)
     - ps
     -
     - schematic, characteristics
   * - Output fall time
     - 80% to 20%, 0.5 pF
     - 54.0 (ff)
     - 70.6
     - 93.1 (ss)
     - ps
     -
     - schematic, characteristics
   * - Power
     - locked at 1 GHz
     - 4.08 (ss)
     - 4.54
     - 5.34 (ff)
     - mW
     - at most 16 (typical)
     - extracted pump, loop bench transistor runs, CI
   * - Supply current in power-down
     - ``pd`` high, ``ref`` stopped
     - 0.008 (ff)
     - 0.018
     - 18.8 (ff, 125 °C)
     - µA
     -
     - extracted pump, characteristics
   * - Supply current in power-down
     - ``pd`` high, ``ref`` at 50 MHz
     - 17.8 (ff)
     - 17.9
     - 41.0 (ff, 125 °C)
     - µA
     -
     - extracted pump, characteristics
   * - Logic setup slack
     - slow and fast Liberty, 5% derate
     - 0.757
     -
     -
     - ns
     - at least 0
     - routed, flow bench, CI
   * - Logic hold slack
     - as above
     - 0.121
     -
     -
     - ns
     - at least 0
     - routed, flow bench, CI

The output frequency is exactly N times the reference when locked, so its accuracy is the reference's.
The ten-cycle transistor runs of the loop bench read 1000.54 to 1000.92 MHz at N = 20, because their
pump bias is still settling after its code turns on (see the failure note on the pump's code turn-on).
In power-down the window comparator and the detector still switch with ``ref``, which costs about 18
µA: stop ``ref`` for the least current.

Plots
-----

.. figure:: plots/tuning.png

   Tuning curves of every band at ss_1v71_125C, at tt_1v80_25C's process and supply at -40 and 125 °C,
   and at ff_1v89_m40C, with 600 to 1000 MHz shaded (oscillator bench, schematic, clean-clone CI run of
   2026-12-21, ``make plots``). That run was made before the oscillator's base current was mended to
   hold over the resistor corner, which moved the ends of the bands by up to 25 MHz at these corners
   (band 7 at 1.30 V at ss_1v71_125C and -40 °C, from 1343.9 to 1318.8 MHz, oscillator bench in CI).

.. figure:: plots/lock_from_reset.png

   Lock from reset at tt_1v80_25C: the RTL of ``spikel_ctrl`` in cocotb around the loop model fitted at
   the corner (model, ``make plots`` after ``make model``, 2026-12-21).

.. figure:: plots/band_step.png

   One band step, band 4 to 5 in tracking mode at tt_1v80_25C (``make band-step``, schematic, with
   signoff's start-up settings, 2026-12-22).

.. figure:: plots/phase_noise.png

   Phase noise at 1 GHz by source at tt_1v80_25C, an estimate from ``.noise`` of each block and the
   ring's impulse sensitivity function carried through the model's loop (``make plots`` from the model
   bench, 2026-12-21).

.. figure:: plots/pfd_cp_layout.png

   The drawn ``pfd_cp``, 144.3 µm by 122.7 µm (``make layout``, KLayout).

.. figure:: plots/spikel_ctrl_layout.png

   ``spikel_ctrl`` placed and routed by the kit's OpenROAD flow, met1 to met5 (``make flow``, then
   ``make plots``).

Rows not met
------------

One row of the specification is not met, and it stands in ``signoff/pending``:

* Static phase error over the pump bench's mismatch samples (``phase_offset_mismatch``), now held at
  -40 and 125 °C: at ss_1v71_125C, 2 of 20 fixed-seed samples exceed 120 ps at -40 °C (172.2 ps,
  sample 8, and 120.7 ps, sample 3) and 1 of 20 at 125 °C (126.7 ps, sample 8). The worst samples are
  93.47 and 74.99 ps at tt_1v80_25C and 51.76 and 60.54 ps at ff_1v89_m40C (extracted pump, CI). The mismatch of the kit
  flip-flops' clock-to-output delays sets most of the spread of the UP and DN pulse widths. Three
  attempts are recorded in the failure note on the offset spread of the extracted block.

Two stretch rows are missed. They gate nothing:

* Random jitter at most 9 ps: 9.98 ps at tt_1v80_25C, 9.84 ps at ss_1v71_125C and 11.29 ps at
  ff_1v89_m40C_rhigh (estimate, CI).
* The model's spur within 3 dB of the transistor loop's: 24.7 to 57.5 dB apart (CI), because the
  ten-cycle transistor runs still carry the pump's bias settling.

The passives corners are now in CI, and every row above that CI runs is met there. At the crossings
outside CI's corners (the document Crossing corners, runs of 2026-12-22 with the oscillator's base
current that holds over the resistor corner), every block works and every row that those runs judge is
met, stretch rows aside.

Release status
--------------

``signoff run --release`` was run once on each configuration on 2026-12-22, in a clean clone after its
CI run, at three corners, before the passives corners and the base-current mend. It has not been run on
the present design. Then:

* ``signoff/pfd_cp.toml`` ended SIGNOFF PASS. DRC, LVS, extraction, the pump offset on the extraction
  at the three corners and the planted layout fault all passed.
* ``signoff/spikel.toml`` ended SIGNOFF FAIL, because a release admits no open row and
  ``phase_offset_mismatch`` was open (127.2 ps against 120 ps). That row is still open, so a release
  run would fail on it again.

The clone sat outside the project's shared folder, so both runs reported the lock check as not
applicable. ``signoff lock`` in the project's own tree found the copies of the locked limits equal to
the originals. What stands between the IP and a release is therefore the offset spread of the drawn
detector and pump over mismatch at the slow corner. Beyond the specification, a user should also weigh
the loop rows missed at the crossings above.
