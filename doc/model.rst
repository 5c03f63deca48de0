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

Tuning curves are the measured frequencies of bands 0 and 7 at five control voltages (0.40 V, both
window edges, the centre and 1.30 V), joined by monotone piecewise cubics, at -40, 25 and 125 C. The
period is linear in the number of units switched in between the two bands, and between temperatures
the curves are interpolated through the three. Kv is the slope of the curve, and outside 0.40 to 1.30 V
the curve is held flat. During a band step, the unit's share of its load follows its four gates' ramps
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
       0 and 7 at five voltages, 26 ns each with one ring node held low at the operating point so that the
       ring starts at once; frequency from 10 to 26 ns.
     - ``tuning_hz`` at ``tuning_voltages``, ``tuning_bands``, ``tuning_temperatures``
   * - ``band_step_ring``
     - The same deck at band 3 and the window centre, with the four gates of unit 3 held at seven levels.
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
     - ``bias_startup`` (``vmid`` within 1%), ``vmid``, ``preset_resistance``, ``preset_current``

The ring runs use KLU. A run whose operating point falls back to a transient fails, as does any ngspice
error.

Figures
-------

The bench ``model`` (``scripts/characterise.py model``) prints each parameter with its run, the CPU time
of each run, and these figures:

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
     - Reference spur at N = 20 and the corner's temperature, ``20 log10(Kv dV / (2 f_ref))``, with dV the
       peak of the ripple's fundamental from the analytical ripple model of "An Accurate Analytical Spur
       Model for an Integer-N Phase-Locked Loop" (Kamal, Al-Sarawi and Abbott), Sections II and III.
   * - ``spur_feedthrough_dbc``
     - The same with the current at ``cpout`` that no switch channel carries in the aligned pump cycle
       added, which that model leaves out. It is printed only.

The operating points cover N = 12 to 20 at -40, 25 and 125 C. At each, the points are every band that
reaches the target inside the drift window, at its lock voltage; at both window edges and the centre,
the two bands whose frequencies there bracket the target, because the tracker lets the control voltage
sit anywhere in the window before it steps; and the band that the search picks at ``vmid``, at its lock
voltage. The pump current is taken at the operating voltage and the filter at the temperature. The bench
prints every point and where the extremes fall.

The spur uses the paper's procedure with the fitted pump: the skew that balances the charge (Section
III-A), the UP inverter's delay as the difference of the fitted delays (III-B), exponential rise and
fall (III-C) and the leakage (III-D). The net current's fundamental is then carried to ``vctrl`` through
the whole third-order filter, where the paper keeps C1 and R3 with C3 alone (III-E).

Running it
----------

You can run the bench at one corner with ``make model CORNER=ss_1v71_125C``, or under ``signoff`` with
``signoff sim signoff/spikel.toml model --corner ss_1v71_125C``. Another bench that needs only part of the
model calls ``spikel.fit.fit(corner, parts=..., bands=..., temperatures=...)``. ``Loop`` needs the parts
``tuning``, ``pump``, ``filter`` and ``dividers``. A band change needs ``band_step``, ``cal`` and power-up
need ``startup``, and without ``window`` the comparators' decisions are returned as None.

``make check-fit CORNER=...`` checks the tuning curves of the last bench run at that corner against a
dense grid: every band at nine voltages at the corner's temperature, and band 3 at the other two.
