Benches
=======

Every bench runs under ``signoff`` at the three corners of the limits file, or by hand with
``--corner NAME`` (for example ``.venv/bin/python scripts/oscillator.py --corner ss_1v71_125C``).
Clocks and codes reach the blocks through kit buffer cells with real edges, and every block is loaded
by its next stage. The decks are written by ``spikel/decks.py`` and run one ngspice process at a time
with one thread.

Built
-----

``oscillator`` (``scripts/oscillator.py``)
   The VCO with the bias block, the loop filter as its source impedance, the output chain into 0.5 pF,
   the prescaler and the counter. Every band is run at 0.40 V, both edges of the drift window, its
   centre and 1.30 V (the window edges follow the supply). It prints ``f_low_mhz`` (band 0 at 0.40 V),
   ``f_high_mhz`` (band 7 at 1.30 V), ``overlap_pct`` (the least overlap of adjacent bands over
   0.40 to 1.30 V, as a share of the lower band's span), and the least Kv over the bands at each window
   edge and the centre. The range and overlap rows run at -40 and 125 C at every corner. Each point
   runs for 90 ns and the frequency is taken over the last 40 ns, after the ring has left its
   operating point.

``pump`` (``scripts/pump.py``)
   ``pfd_cp`` driving the loop filter and the powered-down VCO's input, with the bias block and the
   window comparators on ``vbuf``. The filter is preset to 0.40 V, the window centre and 1.30 V. At each
   voltage two skews of -40 and +40 ps between ``ref`` and ``fb`` are run, the net charge into the
   filter is integrated over one reference cycle after three cycles of settling, and the zero crossing
   of charge against skew is the static phase offset. ``phase_offset_ps`` is the largest magnitude of
   the three. The mismatch row runs 20 fixed-seed samples at each corner.

``loop`` (``scripts/characterise.py loop``)
   The whole transistor loop at N = 20. The script first runs the oscillator deck at every band at
   0.47 VDD, picks the band nearest 1000 MHz, refines the control voltage along the secant until the
   oscillator gives 1000 MHz within 0.05%, and takes Kv from runs 20 mV either side. The loop filter is
   then preset to that voltage with ``.ic``. Because ngspice drops ``.ic`` when its operating point falls
   back to a transient, the script first tries solver settings in a fixed order until one converges,
   and fails if none does.

   The loop starts with ``cal`` held for 0.3 ns, so the detector leaves the operating point in reset.
   Until the switch, the reference is the divider's own output passed back through a kit mux, so the
   detector sees matched edges while the oscillator and the counter start. A short start run (80 ns)
   gives the output frequency just before the switch, and the preset is corrected on Kv until that
   frequency is within 0.05% of 1000 MHz. The switch is made 1 ns after an ``fb`` falling edge past
   40 ns, and the mux then selects an independent 50 MHz clock whose first edge arrives 1 ns ahead of
   the next ``fb`` edge.

   After 1 us of settling, the last 40 reference cycles give ``settled_error_ps`` (the largest phase
   error at the detector), ``vco_mhz`` (from ``clk_out``), ``spur_dbc`` (the fundamental of the control
   voltage's ripple at 50 MHz with the oscillator's Kv at the preset) and ``power_mw`` (the IP's supply
   alone, since the drivers are on their own supply). The bench also prints ``first_error_ps`` (the
   step the loop actually started from), the preset and ``cpu_minutes``.

Not built yet
-------------

``model``
   The edge-by-edge model with the analytical ripple model and the cocotb bench of the logic around it.
   The 5 ms temperature ramp starts with the control voltage near a window edge, at N = 12 and 20, in
   both directions, so that band steps occur both ways, including the 17% step from band 6 to band 7 at
   the lowest bandwidth. The bench fails if the steps it was set up to cause did not occur.

``loop`` with the drawn pump
   Once ``pfd_cp`` is drawn, the ``loop`` run that gives ``spur_dbc`` uses the netlist extracted from its
   layout at every corner, and the bench fails if that netlist is missing. The schematic pump can hide a
   layout asymmetry, for example the UP gate coupling to ``cpout`` more strongly than the DN gate.

``logic`` and ``flow``
   The cocotb self-checking bench of ``spikel_ctrl`` around the model, its Icarus reset test, and the
   kit's stock OpenROAD flow at the slow and fast corners with a 5% derate. The logic bench includes lock
   from reset at both temperature ends of each process corner, an end band that the control voltage can
   still pull onto the target, and a clock held off frequency by a saturated control voltage after a
   loss of lock.
