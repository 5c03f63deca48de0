Loop model
==========

The loop model (``spikel/model.py``) follows the PLL from one ``ref`` rising edge to the next. Between
edges it advances the filter, the pump currents and the oscillator's phase in closed form, so no time
step is involved. Every value it uses is fitted by ``spikel/fit.py`` from block runs that the same command
makes at the same corner, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` under ``signoff`` or from
``scripts/header.py`` by hand. Nothing is cached between runs and no value is typed in.

Equations
---------

The filter state is the voltage on C1 (``cpout``, v1), on C2 (v2) and on C3 (``vctrl``, v3):

.. code-block:: text

   C1 dv1/dt = i_up - i_dn + i_leak + i_preset - (v1 - v2)/R2 - (v1 - v3)/R3
   C2 dv2/dt = (v1 - v2)/R2
   C3 dv3/dt = (v1 - v3)/R3

Each pump current moves towards its target (cp_code units of the fitted unit current at v1, or zero)
with the fitted rise or fall time constant, ``di/dt = (target - i)/tau``. With the leakage held over a
piece of the cycle, the state after time t is a sum of the filter's modes driven by a constant and two
decaying exponentials, which the model evaluates exactly, together with the integral of v3.

The oscillator's phase in ring cycles grows as ``dphi/dt = f(v3, u, T)``, where u is the number of band
units switched in. Over one piece, f is taken as linear in v3 and in time, and a piece is split until v3
moves less than 20 mV and v1 less than 100 mV, so the phase is the closed-form integral of v3. The
divider raises ``fb`` when the phase reaches 2M ring cycles (plus the divider's delay) and lowers it after
the fitted high time. A new M is taken at the next ``fb`` rising edge.

The detector sets UP on ``ref`` and DN on ``fb``. The UP current starts its rise the fitted UP delay after
``ref`` and the DN current the DN delay after ``fb``, so the UP switch's inverter appears as the difference
of the two delays. Both stop their own off delay after the later edge. The timing difference that holds
lock with unequal currents, the reset overlap and the leakage follow from these values. ``cal`` holds the
detector in reset and connects ``cpout`` to ``vmid`` through the preset path, a fitted resistance with a
fitted current limit. The bias start-up delays the pump, the oscillator and the comparators after ``pd``
falls. The window comparators decide on ``vbuf`` (v1 plus the buffer's offset) against the ladder taps
plus each comparator's threshold, at the falling ``ref`` edge.

Tuning curves are the measured frequencies of bands 0, 4, 6 and 7 at five control voltages (0.40 V, both
window edges, the centre and 1.30 V), joined by monotone piecewise cubics, at -40, 25 and 125 C. The
period is linear in the number of units switched in between measured bands, and between temperatures
the curves are interpolated through the three. Kv is the slope of the curve, and outside 0.40 to 1.30 V
the curve is held flat. During a band step, the unit's share of its load follows its gates' ramps
(measured with the ring off) through the share against gate voltage (measured in short ring runs with
the gates held), so the frequency changes quasi-statically over the step.

Block runs
----------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Run
     - Circuit and stimulus
     - Parameters
   * - ``tuning_m40C``, ``tuning_25C``, ``tuning_125C``
     - VCO with bias, filter as source, output chain into 0.5 pF, prescaler and counter clock load; bands
       0, 4, 6 and 7 at five voltages, 17 ns each with one ring node held low at the operating point so that
       the ring starts at once; frequency fitted through the rising and falling edges from 6 to 17 ns.
     - ``tuning_hz`` at ``tuning_voltages``, ``tuning_bands``, ``tuning_temperatures``
   * - ``band_step_ring``
     - The same deck at band 3 and the window centre, with the gates of unit 3's switch parts held at seven
       levels.
     - ``switch_gate``, ``switch_share``
   * - ``band_step_drivers``
     - The VCO powered down (ring off) with the bias running; bit 3 stepped out and in, in tracking mode
       (15 us windows) and in fast mode (200 ns windows).
     - ``unit_*_tracking``, ``unit_*_fast``
   * - ``pump_currents``
     - ``pfd_cp`` with bias, UP then DN held on, ``cpout`` forced through 0.40 V, the window centre and
       1.30 V, at the three temperatures.
     - ``pump_up``, ``pump_down`` (per unit, from cp_code 10)
   * - ``pump_timing``
     - The same, ``cpout`` at the window centre, one aligned cycle, one with ``fb`` 2 ns late and one 2 ns
       early. Switch channel currents are read from the two output switches.
     - UP and DN on and off delays, rise and fall time constants, ``pump_feedthrough``
   * - ``filter_ac``
     - Idle ``pfd_cp`` with bias, ``loop_filter`` and the VCO's input stage; ``cpout`` held by a source
       behind 1 MH; operating point at three voltages and AC from 10 kHz to 1 GHz at each temperature.
     - C1, R2, C2, R3, C3 (C3 includes the VCO input), ``leakage``, ``buffer_offset``
   * - ``dividers``
     - A 1 GHz kit clock buffer into the output chain, prescaler and counter, with ``fb`` loaded by a
       detector flip-flop, a logic input and 10 fF; M stepped through 10, 6, 7, 8 and 9.
     - divider rise and fall delays from the ring output, ``fb`` high time for each M
   * - ``window_taps``, ``window``
     - Bias operating point for the ladder taps; then the comparators with the taps behind 20 kohm and
       ``vbuf`` behind 5 kohm at 0.5, 1.5 and 2.5 mV either side of each tap, one strobe each.
     - ``window_high``, ``window_low`` and each threshold's offset, to 1 mV
   * - ``startup``
     - Bias, ``pfd_cp`` with ``cal`` held, filter and the powered-down VCO from 0 V; ``pd`` falls at
       0.2 us.
     - ``bias_startup`` (the preset current reaches half its limit), ``vmid``, ``preset_resistance``,
       ``preset_current``

The ring runs use KLU. A run whose operating point falls back to a transient fails, as does any ngspice
error.

The header that every run includes sets the corner's temperature with ``.temp``. The runs at other
temperatures set theirs with ``option temp=`` in the control section before each analysis, which
overrides the header's (a test compares it with a deck whose later ``.temp`` line sets the same
temperature). Note that ``.options temp=`` in the netlist does not override a ``.temp`` line.

Figures
-------

The bench ``model`` (``scripts/characterise.py model``) prints each parameter with its run, the CPU time
of each run, and these figures. The bench ``gain`` (``scripts/characterise.py gain``) prints the same
bandwidth, margin and Kv figures from its own tuning, pump, filter, divider and start-up runs, and the
rows on bandwidth and margin are judged there.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - ``bw_min_mhz``, ``bw_max_mhz``
     - Least and greatest open-loop unity-gain frequency over the operating points below.
   * - ``pm_min_deg``
     - Least phase margin of the continuous-time open loop ``Icp Kv Z(s) exp(-s d) / (N s)``, where Z is
       the filter's transimpedance to ``vctrl`` and d the divider delay plus the mean pump on delay.
   * - ``pm_sampled_min_deg``
     - The same with the reference's aliases summed, as the sampled loop sees it. It is printed only.
   * - ``spur_dbc``
     - Reference spur at N = 20 and the corner's temperature, ``20 log10(Kv dV / (2 f_ref))`` (Section
       II, equation 13, of "An Accurate Analytical Spur Model for an Integer-N Phase-Locked Loop" by
       Kamal, Al-Sarawi and Abbott), with dV the peak of the ripple's fundamental from the ripple model
       of Section III of that paper.
   * - ``spur_feedthrough_dbc``
     - The same with the current at ``cpout`` that no switch channel carries in the aligned pump cycle
       added. Section III of "An Accurate Analytical Spur Model for an Integer-N Phase-Locked Loop"
       leaves clock feedthrough out. It is printed only.

The operating points cover N = 12 to 20 at -40, 25 and 125 C. At each, the points are every band that
reaches the target inside the drift window, at its lock voltage; at both window edges and the centre,
the two bands whose frequencies there bracket the target, because the tracker lets the control voltage
sit anywhere in the window before it steps; and the band that the search picks at ``vmid``, at its lock
voltage. The pump current is taken at the operating voltage and the filter at the temperature. The bench
prints every point and where the extremes fall.

The ripple follows the procedure of Section III-F of "An Accurate Analytical Spur Model for an
Integer-N Phase-Locked Loop" with the fitted pump: the skew that balances the charge (Section III-A),
the UP inverter's delay as the difference of the fitted delays (Section III-B), exponential rise and
fall (Section III-C) and the leakage (Section III-D). The net current's fundamental is then carried to
``vctrl`` through the whole third-order filter. Section III-E of the same paper keeps only C1, and R3
with C3, in that path.

Checks
------

These checks were run by hand once on the schematic fit at tt_1v80_25C (``make model`` and
``make check-fit``, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Model
     - Transistors
   * - Tuning curves from bands 0, 4 and 7, every band at nine voltages at 25 C and band 3 at -40 and 125 C
     - worst frequency error 1.5% (bands 5 and 6), worst Kv error 5.9%
     - dense ring runs of the same deck
   * - Bands 0 and 7 alone, before band 4 was added
     - worst frequency error 3.9% (band 5), worst Kv error 10.3%
     - the same runs
   * - Preset from 0 V with ``cal`` held: ``cpout`` within 10 mV of ``vmid``
     - 1.38 us after ``pd`` falls
     - 1.32 us (the ``startup`` run)
   * - Band 4 to 5 at 0.85 V in tracking mode
     - 827.3 to 931.3 MHz, 10 to 90% in 3.32 us
     - 825.1 to 942.9 MHz, 3.18 us (``make band-step``, 2026-12-20)
   * - Phase step of 200 ps in a loop made nearly second-order
     - within 5% of the step of the closed form at every edge (unit test)
     - (closed form)

The middle bands run up to 1.5% faster than the period's straight line between the measured bands, so
the model's frequency is low there. At ``ss_1v71_m40C`` bands 5 and 6 ran 2.0 to 3.9% faster than the
line between bands 4 and 7, so band 6 is now measured as well (see the failure note on the band
interpolation). The check has not been repeated with band 6. The pump's fitted pulses carry 179 and 183 fC against 184 and 185 fC
simulated for the 2 ns pulses at tt, because the exponential leaves out the current's overshoot at turn-on.

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the bench does not
measure random jitter. It estimates it from simulated sensitivities and device noise: ``.noise`` of
each block at the loop's operating point, and the ring's impulse sensitivity function (ISF) from a
kicked transient. Every jitter and phase noise figure below is such an estimate, made with the model's
loop transfer functions and the schematic's device noise. A noiseless transient's jitter is never
quoted as random jitter.

The operating point is the one the spur uses: N = 20 at the corner's temperature, the search's band
and its lock voltage from the fitted tuning curves. The sources, their runs and the way each reaches
the output are:

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Source
     - Run
     - To the output phase
   * - Ring devices (``jitter_ring_ps``)
     - ``noise_stage``: one ``vco_stage`` with its input and output held at 12 points of an undisturbed
       cycle of the ISF run and the bias lines at their mean, short-circuit noise current into the output
       node for each device, split into white and flicker parts.
     - Through the ISF of the node into the free-running phase, for all three stages, then high-passed
       by ``1/(1+G)``.
   * - V-to-I and references (``jitter_vco_control_ps``)
     - ``noise_control``: ``vco_control`` and the bias block, the three stages on the bias lines, and
       one replica of each starver whose currents, each as a share of its own, sum at the output; the
       noise is referred to ``vctrl``.
     - ``Kv^2 S_v / f^2`` with the model's local Kv, then ``1/(1+G)``.
   * - Pump and dummy-node buffer (``jitter_pump_ps``)
     - ``noise_pump``: ``pfd_cp`` at N = 20 with both steering switches forced on to ``cpout``, which is
       held at the operating voltage.
     - Gated by the UP and DN on-time (from the fitted delays) over the 20 ns cycle, then through the
       filter's transimpedance and the VCO, and ``1/(1+G)``.
   * - Filter (``jitter_filter_ps``)
     - ``noise_filter``: the filter between the idle pump and the VCO's input, ``cpout`` held at DC
       through 1 MH, noise at ``vctrl``.
     - ``Kv^2 S_v / f^2``, then ``1/(1+G)``.
   * - Reference buffer (``jitter_reference_ps``)
     - ``noise_reference``: the kit clock buffer that drives ``ref`` in the benches, at the input
       level where its output crosses mid-supply, with the detector's flip-flop and the window
       comparators as load; noise referred to its input.
     - As timing noise through the source's edge rate (supply over 150 ps), white part over one edge's
       bandwidth ``1/(2 x 150 ps)``, then ``N^2 G/(1+G)``.

G is the model's open loop ``Icp Kv Z(s) exp(-s d) / (N s)`` at the operating point. The total is the
sum of the five densities, and ``jitter_ps`` is the rms jitter of its phase noise from 10 kHz to
25 MHz at 1 GHz, ``sqrt(integral of S_phi df) / (2 pi f0)``, integrated with a power law between
121 points. Each ``jitter_*_ps`` line is its own source's integral alone.

The gated pump noise folds every band ``k f_ref`` onto f with weight ``d^2 sinc^2(k d)``, where d is the
on-time share. White noise then scales with d and slow noise with d^2, so the units' flicker noise is
much smaller at the output than their white noise suggests.

ISF run
~~~~~~~

The ring runs in the oscillator deck of the tuning runs, at the operating point's band and control
voltage, with ``method=trap`` and a step of 5 ps (200 steps a cycle). A 12 ns run first gives the
period. The second run holds 25 kicks into ``xvco.n0``, 20 ps current pulses five cycles apart. The
first 20 carry 1 fC each and fall at 20 evenly spaced phases of the cycle. The last five carry 2 fC
and fall at the phases of every fourth single kick, so the bench can check that doubling the charge
doubles the phase shift. It fails when the ratio is outside 2 +/- 15%.

The rising crossings of ``xvco.n0`` at mid-supply set the phase (zero at the crossing). Around each
kick, the edges from two cycles after the previous kick up to the kick, and from two cycles after it
up to the next one, are fitted with one period and a step. The step gives the phase shift, and
``Gamma(x) / q_max`` is the phase shift over the charge. ``isf_gamma_rms`` and ``isf_gamma_dc`` are its
rms and mean over the cycle (trapezoidal over the sorted phases), times ``q_max``. Note that ``q_max``
is taken as the charge that the kicked stage's top starver delivers in one cycle (``isf_qmax_fc``),
which includes the stage's crowbar current. The phase noise does not depend on that choice, because
it uses ``Gamma / q_max`` directly.

Following "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee), with the
noise of each device d at each cycle point modulated by the cycle, the free-running density is

.. code-block:: text

   S_phi(f) = 3 sum_d [ mean_x( g(x)^2 W_d(x) ) + mean_x( g(x) sqrt(F_d(x, f)) )^2 ] / (2 pi f)^2

with ``g = Gamma / q_max``, ``W_d`` the white and ``F_d`` the flicker density of the device's noise
current into the node. The flicker part up-converts through the mean of ``g`` weighted by each
device's own flicker, so a device whose flicker acts over only part of the cycle is not cancelled by
the rest. L(f) is ``S_phi / 2``.

Figures
~~~~~~~

These are estimates from the model bench in the last clean-clone CI run of 2026-12-22 (model, with
``.noise`` of the schematic blocks and the extracted pump, and the schematic ring's ISF). The limit is 12 ps, and it is met at every
corner. The stretch row's 9 ps is met at ff_1v89_m40C alone.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_1v80_25C
     - ss_1v71_125C
     - ff_1v89_m40C
   * - Operating point (band, ``vctrl``, Kv)
     - 6, 0.737 V, 463 MHz/V
     - 7, 0.895 V, 271 MHz/V
     - 4, 0.985 V, 506 MHz/V
   * - ``jitter_ps``
     - 9.71
     - 9.60
     - 8.40
   * - ``jitter_vco_control_ps``
     - 7.98
     - 7.91
     - 6.70
   * - ``jitter_ring_ps``
     - 5.38
     - 5.28
     - 4.95
   * - ``jitter_filter_ps``
     - 1.16
     - 1.15
     - 0.96
   * - ``jitter_pump_ps``
     - 0.51
     - 0.57
     - 0.41
   * - ``jitter_reference_ps``
     - 0.034
     - 0.039
     - 0.027
   * - ``free_running_1mhz_dbc``, ``phase_noise_1mhz_dbc``
     - -83.9, -93.2
     - -88.1, -91.2
     - -83.6, -94.9
   * - ``isf_gamma_rms``, ``isf_gamma_dc``, ``isf_qmax_fc``
     - 2.00, -0.011, 87.6
     - 1.56, 0.110, 73.2
     - 2.01, -0.187, 119.1
   * - ``isf_doubled_shift_ratio``
     - 2.022
     - 2.074
     - 2.047
   * - CPU of the noise runs (s)
     - 72
     - 71
     - 95

The V-to-I and references still give the largest part, and the ring's own devices most of the
rest. The bench prints the instances with the largest share of the control source's noise at 1 MHz,
each with every device inside it and the replica starvers left out. There the reference diode ``Xnb``
gives 35 to 37% of that source's noise, and the filtered base output ``Xsum_base``, the top
reference's copy ``Xpb_m`` and its PMOS diode ``Xpb`` 6 to 13% each. At ff_1v89_m40C the CTAT diode
``Xdctat`` still gives 7%, because at 1 MHz the base filter is only about 20 dB down. The reference's
design and its earlier forms are in the failure note on the flicker noise of the VCO's V-to-I and
references. The pump's units are on for 98 to 229 ps of each 20 ns cycle, and the dummy-node buffer
gives under 0.001% of the pump's noise while they are on. The filter's own resistors give all the
open-loop noise at ``vctrl`` at 1 MHz.

In the ISF runs the ring ran at 1001.3 MHz at tt_1v80_25C (period 998.74 ps), 1001.3 MHz at
ss_1v71_125C and 1001.9 MHz at ff_1v89_m40C. Since the tuning runs measure band 6 as well, the
operating point at tt no longer lies between measured bands, and the ISF run there is within 0.13% of
1 GHz (before, it was taken 2.3% above).

Note that ``isf_gamma_dc`` rests on the difference of large parts of the ISF and is poorly resolved by
20 kicks. At tt_1v80_25C, with the earlier reference, a run with 24 kicks gave -0.074 against -0.027
with 20, and the ring's jitter 5.95 ps against 5.88 ps.

.. image:: plots/phase_noise.png

The plot is ``make plots`` drawn from the phase noise table of the model bench under ``signoff sim`` at
tt_1v80_25C (estimate, model and schematic ``.noise``, 2026-12-21), copied to
``build/model/tt_1v80_25C/noise/``. ``make noise CORNER=...`` reruns the noise runs alone from the last
``make model`` at that corner.

CPU
---

The block runs take about 3.7 to 4.6 CPU minutes a corner with other simulations sharing the
machine, and the noise runs 1.2 to 1.8 more (``signoff sim`` on 2026-12-22, of which the ISF run is
56 to 69 s). At tt_1v80_25C (``signoff sim``, schematic, 2026-12-22) they took, with ring points of
22 ns and of 17 ns:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Run
     - CPU (s), 22 ns points
     - CPU (s), 17 ns points
   * - ``tuning_m40C``, ``tuning_25C``, ``tuning_125C``
     - 71, 67, 65
     - 57, 51, 52
   * - ``band_step_ring``, ``band_step_drivers``
     - 23, 4
     - 21, 5
   * - ``pump_currents``, ``pump_timing``
     - 8, 14
     - 8, 12
   * - ``filter_ac``
     - 12
     - 14
   * - ``dividers``
     - 22
     - 21
   * - ``window_taps``, ``window``
     - 1, 7
     - 1, 8
   * - ``startup``
     - 12
     - 8
   * - the whole bench
     - 563
     - 502

With the shorter points the bench's figures at tt_1v80_25C moved within the scatter of the ring
readings: the least bandwidth from 1.2667 to 1.2691 MHz, the least phase margin from 56.01 to
56.04 degrees, the jitter estimate from 9.709 to 9.716 ps and the ramp error from 1.752 to 1.752 ns.
The lock time stayed at 6.6 us and the ramps' band steps, slips and lock drops were the same.

The ring runs' CPU depends on the machine's load. Run side by side on 2026-12-21, the ISF deck at
tt_1v80_25C took 87 s with the low-noise reference against 79 s with the old one. In another pair it
took 92 s against 61 s when the two references were drawn as 60 separate finger instances, which is
why each is one device of 30 fingers.

The noise runs and the Verilator build of the logic runs cannot be shortened without changing what they
measure (see the failure note on the model bench's noise runs and build).

Logic runs
~~~~~~~~~~

Most of the lock and ramp runs' CPU is ``Loop.cycle``, which the harness calls once a reference cycle,
250,000 times in each ramp. The closed-form filter step (``propagate``), taken about eight times in a
locked cycle, is compiled from ``spikel/propagate.c`` by ``make kernel``, which ``make test`` and the
targets that run the model build first. It takes the same operations in the same order as the Python
step ``python_propagate``, so the two agree in every bit (unit test). When the compiled step is not
built, the model runs on the Python one, and the bench prints which one ran. The two measured bands
either side of the units switched in share one Hermite basis, the pump's two tables share one segment,
and the units switched in are summed once per band change, each with its products and sums taken in
the same order as before.

A locked reference period of ``Loop.cycle`` takes about 58 us of CPU, against 93 us before these
changes (30,000 cycles of the N = 20 ramp from the lower edge at tt_1v80_25C, replayed through the model
alone, 2026-12-22). In the lock and ramp runs at tt_1v80_25C and ss_1v71_125C and in the logic bench's
cases, the model's outputs were the same in every bit of every cycle, so every figure of the bench is
unchanged. The bench under ``signoff sim`` (model, schematic blocks with the extracted ``pfd_cp``,
2026-12-22) took:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - CPU (s)
     - tt, before
     - tt, after
     - ss, before
     - ss, after
   * - block runs, fit and loop figures
     - 315.4
     - 340.7
     - 288.9
     - 309.2
   * - noise runs
     - 77.7
     - 83.1
     - 78.3
     - 93.3
   * - logic runs
     - 167.2
     - 148.2
     - 168.0
     - 134.9
   * - whole bench (min)
     - 9.34
     - 9.53
     - 8.92
     - 8.96

The runs after the change met more load on the machine, so their unchanged block and noise runs took
7% to 19% more CPU. The logic runs alone, run in turn from the old and the new code on the same
fitted parameters, took 175 to 186 s against 131 to 142 s at tt_1v80_25C, and 177 to 181 s against
119 to 131 s at ss_1v71_125C, about 27% less. Of a ramp, the model now takes about 15 s, cocotb and
the testbench about 7 s. The ramp plans, which ask for the same lock voltages again on their way
back, now keep each solved voltage and take about 1 s in place of 5 s.

Running it
----------

You can run the bench at one corner with ``make model CORNER=ss_1v71_125C``, or under ``signoff`` with
``signoff sim signoff/spikel.toml model --corner ss_1v71_125C``. ``make gain CORNER=ss_1v71_125C`` gives
the bandwidth and margin alone. Another bench that needs only part of the
model calls ``spikel.fit.fit(corner, parts=..., bands=..., temperatures=...)``. ``Loop`` needs the parts
``tuning``, ``pump``, ``filter`` and ``dividers``. A band change needs ``band_step``, ``cal`` and power-up
need ``startup``, and without ``window`` the comparators' decisions are returned as None.

Runs by hand (``make model`` and the other make targets) read the same start-up settings as the
benches under signoff, ``ngbehavior=hsa`` among them, from ``build/spice/.spiceinit``. Without it
ngspice reads ``nf`` on the VCO's two 30-finger reference devices differently, and the tuning curves
lie a few percent away. Figures from make targets before 2026-12-22 were made without it.

``make check-fit CORNER=...`` checks the tuning curves of the last bench run at that corner against a
dense grid: every band at nine voltages at the corner's temperature, and band 3 at the other two.
