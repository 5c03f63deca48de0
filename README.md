# Spikel

Spikel is a clock-generation IP for SKY130 (sky130A): an integer-N charge-pump PLL that multiplies a
50 MHz reference by N = 12, 14, ... 20 to make the 600 MHz to 1 GHz forwarded clock of a die-to-die
link. It runs from one 1.8 V supply (±5%) over −40 to 125 °C. A banded three-stage ring oscillator
covers the range, and a drift tracker in the control logic moves the band by one step when the control
voltage leaves its window, so the clock stays locked while the package heats and cools. Band steps are
made slow for the loop to follow: each band unit's switch is split into staggered parts with
slow-slewing gate drivers, so one band step moves the frequency over about 3 us.

```
          +--------+ up/dn +--------+ cpout +--------+ vctrl +-------------+ ring +------------+
 ref ---->| PFD,   |------>| pump,  |------>| loop   |------>| VCO: V-to-I,|----->| out_buffer |--> clk_out
 50 MHz   | reset  |       | dummy  |       | filter |       | 3 stages,   |      +------------+   (0.5 pF)
      +-->| delay  |       | buffer |--+    +--------+       | band bank   |        | tap
      |   +--------+       +--------+  | vbuf                +-------------+        v
      |          pfd_cp                v                         ^ bt[6:0]    +-----------+ +-----------+
      |                    +-------------------+  above, below   |            | prescaler | | counter   |
      |                    | window_comparator |---------------> logic        | TSPC /2   |>| /6 ... /10|--+
      |                    +-------------------+                              +-----------+ +-----------+  |
      +-------------------------------------------------------------------------------------------------+ fb
```

The bias block (beta multiplier with start-up, PTAT and CTAT currents, the pump's unit current, the
window ladder and the `vmid` preset buffer) feeds every block and is left out of the drawing.

The analog blocks exist as schematics, and the control logic `spikel_ctrl` (sequencer, band search,
drift tracker, lock detector and APB registers) as SystemVerilog in `rtl/`. A C bring-up routine in
`sw/` (`make sw`) takes the IP from a soft reset to lock through register callbacks that you supply.
The loop's model is fitted from the schematics at each corner, and the logic is simulated around it.
`pfd_cp` is drawn (`make layout`), and every bench simulates its extracted netlist. The logic is placed
and routed by the kit's OpenROAD flow (`make flow`). The document Spikel datasheet describes the IP for
its users: ports, registers, modes, start-up and its electrical characteristics over the corners.

## Results

Figures are from ngspice with junction areas, or from the loop model fitted to such runs. `pfd_cp`
is simulated from its extraction (capacitance only) in every bench of the models configuration, and
the other blocks from their schematics with estimated wire loads. Each table names the run that made
it and says which it is. The limits are the specification's. Rows not met, and parts not built yet,
are listed with their reasons in `signoff/pending`.

### Oscillator (oscillator bench)

From the clean clone's CI run of 2026-12-22 at five corners (`.ci/run`, schematic), with the base current that holds over the resistor corner. "In
window" is band 0 at the drift window's lower edge and band 7 at its upper edge. Kv and Kv/f are over
the points where the loop can sit (600 to 1000 MHz, inside the window). Creep is the free-running
frequency change from 30 ns to 1 us at the window's centre, bands 7 and 0.

| Corner | Temp (°C) | Band 0 at 0.40 V (MHz) | Band 7 at 1.30 V (MHz) | Band 0 in window (MHz) | Band 7 in window (MHz) | Least overlap (%) | Creep (%) | Kv (MHz/V) | Kv/f (per V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_25C | -40 | 389.4 | 1546.9 | 406.3 | 1500.5 | 51.4 | 0.007 | 249 to 423 | 0.388 to 0.478 |
| tt_1v80_25C | 125 | 410.4 | 1259.8 | 424.8 | 1229.4 | 63.5 | 0.013 | 222 to 356 | 0.294 to 0.430 |
| ss_1v71_125C | -40 | 295.6 | 1318.8 | 303.6 | 1268.8 | 34.3 | 0.003 | 210 to 368 | 0.338 to 0.442 |
| ss_1v71_125C | 125 | 330.2 | 1102.4 | 339.3 | 1066.8 | 56.1 | 0.004 | 211 to 278 | 0.247 to 0.387 |
| ff_1v89_m40C | -40 | 487.9 | 1727.3 | 519.0 | 1701.8 | 67.8 | 0.023 | 324 to 493 | 0.434 to 0.522 |
| ff_1v89_m40C | 125 | 499.3 | 1437.1 | 522.6 | 1420.4 | 71.9 | 0.035 | 256 to 418 | 0.369 to 0.475 |
| ss_1v71_125C_rlow | -40 | 437.0 | 1426.3 | 450.0 | 1374.3 | 55.9 | 0.005 | 203 to 387 | 0.315 to 0.450 |
| ss_1v71_125C_rlow | 125 | 448.7 | 1164.0 | 462.0 | 1127.2 | 65.3 | 0.007 | 183 to 303 | 0.250 to 0.386 |
| ff_1v89_m40C_rhigh | -40 | 336.2 | 1566.7 | 354.7 | 1544.0 | 48.7 | 0.013 | 282 to 433 | 0.440 to 0.502 |
| ff_1v89_m40C_rhigh | 125 | 363.1 | 1330.9 | 378.0 | 1315.4 | 63.1 | 0.032 | 249 to 415 | 0.345 to 0.495 |

Every range, window range, overlap and creep row is met at the five corners. Kv over all of them is
183 to 493 MHz/V. Before the base current was mended it was 121 to 209 MHz/V at ss_1v71_125C_rlow and
350 to 543 MHz/V at ff_1v89_m40C_rhigh (see the failure note on the VCO gain against the resistor
corner). Kv/f still leaves the plan's 0.32 to 0.45 per volt at the slow hot and fast cold ends (see the
failure note on the gain spread). The creep of one run scatters by about 0.01 percentage points, so
expect it to move by that much between runs.

One band step, band 4 to 5 in tracking mode (`make band-step CORNER=NAME`, schematic, with the base
current that holds over the resistor corner and signoff's start-up settings, runs of 2026-12-22, 30.0,
30.7 and 39.6 CPU minutes with other simulations on the machine):

| Corner | Control (V) | Before, after (MHz) | Step (%) | 10% to 90% (us) |
|---|---|---|---|---|
| tt_1v80_25C | 0.850 | 767.3, 890.8 | 16.1 | 5.44 |
| ss_1v71_125C | 0.8075 | 670.3, 778.7 | 16.2 | 5.28 |
| ff_1v89_m40C | 0.8925 | 958.8, 1090 | 13.6 | 4.37 |

Every step takes longer than the plan's 3 us. Earlier runs of the same command read no start-up file,
so ngspice read `nf` on the VCO's reference devices differently. They gave 3.12 us at tt_1v80_25C and
2.05 us at ff_1v89_m40C, at frequencies a few percent lower.

### Detector and pump (pump bench)

From the clean clone's CI run of 2026-12-22 at five corners, on the extracted `pfd_cp`. signoff runs the nominal deck at each corner's own temperature
and at -40 and 125 °C, and 20 fixed-seed mismatch samples at each temperature end at the three process
corners. The overlap is the least UP or DN pulse at zero skew, and the dead-zone ratio is the slope of
charge against skew within 10 ps of zero over the slope at 100 ps, both at the corner's temperature.

| Corner | Offset, nominal, -40 °C / 125 °C (ps) | Largest of 20 samples, -40 °C / 125 °C (ps) | Overlap (ps) | Dead-zone ratio |
|---|---|---|---|---|
| tt_1v80_25C | 16.75 / 29.78 | 93.47 / 74.99 | 334.4 | 0.915 |
| ss_1v71_125C | 41.43 / 22.82 | 172.2 (2 of 20 over the limit) / 126.7 (1 of 20) | 442.3 | 0.946 |
| ff_1v89_m40C | 21.21 / 29.11 | 51.76 / 60.54 | 262.9 | 0.930 |
| ss_1v71_125C_rlow | 23.53 / 7.11 | not run (the samples run at the process corners) | 443.8 | 0.972 |
| ff_1v89_m40C_rhigh | 26.91 / 36.10 | not run | 262.0 | 0.914 |

The limits are 120 ps for the offsets and 0.8 for the ratio, so `phase_offset_mismatch` is still open
at ss, at both temperature ends (samples 8 and 3 at -40 °C, sample 8 at 125 °C; see the failure note
on the extracted offset spread). The overlap is more than twice the slower switch's turn-on (87.3 ps
at ss, DN switch at 1.30 V, extracted, from a copy of the turn-on deck in `benches/blocks/`).

### Drawn pfd_cp (analog configuration)

`layout/pfd_cp.tcl` draws the pump, the dummy-node buffer and their capacitors, and places the
detector, reset path and switch drivers that `layout/pfd_cp_logic.tcl` draws from the kit's cells
(`make layout`). The block is 144.3 um by 122.7 um. `signoff run signoff/pfd_cp.toml` checks it with
the kit's KLayout deck and Magic's full rules, matches it to its schematic in netgen, extracts it and
runs the pump bench on the extraction at the three corners (row `pump_offset`). The planted fault
`layout_leftover_trunk` leaves an old trunk on `qup` that DRC and LVS pass, and the pump offset
catches it (130.6 ps at ss_1v71_125C, extracted, in the clean clone's CI run of 2026-12-22 at five corners). The document Layout of pfd_cp has the
floorplan, the matching and the extracted figures.

![pfd_cp layout](doc/plots/pfd_cp_layout.png)

### Transistor loop at N = 20 (loop bench, two runs)

From the clean clone's CI run of 2026-12-22 at five corners, with the extracted `pfd_cp` and the rest on schematics. signoff runs
this bench at the three corners that the specification names for the transistor loop. The settling run (detector, pump, filter, bias and window comparator on transistors, the oscillator and
dividers as stand-ins fitted at the corner) settles a 1 ns phase step and gives the settled error and
the agreement with the model. Three ten-cycle runs with every block on transistors then start from its
final state and give the output count, spur, power and the sign of the correction.

| Corner | Band, preset (V) | Settled error (ps), settling run | Output (MHz), transistor run | Spur (dBc), transistor run | Power (mW), transistor run | Wrong-sign runs | Agreement with the model (%) |
|---|---|---|---|---|---|---|---|
| tt_1v80_25C | 6, 0.77218 | 6.8 | 1000.85 | -49.1 | 4.54 | 0 | 6.1 |
| ss_1v71_125C | 7, 0.87900 | 23.5 | 1000.68 | -58.4 | 4.08 | 0 | 9.6 |
| ff_1v89_m40C | 4, 0.97229 | 4.7 | 1000.50 | -50.7 | 5.34 | 0 | 3.5 |

The limits are 200 ps, 999 to 1001 MHz, -32 dBc, 16 mW (at the typical corner), no wrong-sign run
and 20%, so every row is met. The spur comes from the extracted pump at every corner, and the bench
fails if its netlist holds a schematic `pfd_cp`. The pump's bias lines take about 150 ns to settle
after its code turns on, so the settling run keeps the clock in step with `fb` for seven cycles
before the step. The control voltage moves by 0.024% to 0.121% in frequency over that lead-in, and
the model starts from the voltage and phase error that the run reached at the step (see the failure
note on the lead-in drift). The ten-cycle transistor runs do not wait for the pump's settling. Their
output frequency rises over the eight cycles, which leaves tt within 0.15 MHz of the 1001 MHz limit,
and their spur lies 24.7 to 57.5 dB above the model's, so the stretch row on the
model's spur prediction is not met on them (see the failure note on the pump's code turn-on).

### Loop model and logic (model and gain benches)

From the clean clone's CI run of 2026-12-22 at five corners. The bandwidth and margin are the gain bench's, and the spur, lock and ramp figures the
model bench's. Both fit the model to their own block runs at the corner (schematic blocks, extracted
`pfd_cp`); the bandwidth and margin are over every N, both window edges and the centre, and -40, 25
and 125 °C, and the two benches gave the same figures for them at every corner. The lock and ramp
figures are from the RTL of `spikel_ctrl` in cocotb (Verilator) closed around the model.

| Corner | Bandwidth (MHz) | Least margin (deg) | Spur (dBc) | Lock from reset, worst (us) | Ramp slips, lock drops | Ramp peak error (ns) | Band steps in the ramps |
|---|---|---|---|---|---|---|---|
| tt_1v80_25C | 1.16 to 2.87 | 60.9 | -79.0 | 6.62 | 0, 0 | 2.09 | 2 |
| ss_1v71_125C | 1.03 to 2.18 | 62.2 | -83.1 | 6.66 | 0, 0 | 2.67 | 5 |
| ff_1v89_m40C | 1.36 to 3.91 | 58.9 | -108.2 | 6.60 | 0, 0 | 2.01 | 2 |
| ss_1v71_125C_rlow | 1.09 to 2.56 | 54.1 | -80.2 | 6.54 | 0, 0 | 1.74 | 3 |
| ff_1v89_m40C_rhigh | 1.13 to 3.32 | 63.6 | -83.2 | 6.66 | 0, 0 | 1.37 | 1 |

The limits are 1 to 4 MHz, 50 deg, 15 us, no slip or drop and 15 ns, so every row is met at the five
corners. The oscillator's base current now holds over the resistor corner, so the passives corners fall
inside the spread of the CI corners (see the failure note on the VCO gain against the resistor corner).
C2 has 18 units and R2 two 19 um segments, which keeps the least crossover 1.65 times above the
filter's zero. The least bandwidth, 1.03 MHz at ss_1v71_125C, and the greatest, 3.91 MHz at
ff_1v89_m40C, lie outside the plan's 1.1 to 3.6 MHz: the oscillator's gain over process alone spans
more than that. The model's spur is the analytical ripple model's.

The ramps made every band step predicted for them. At four corners they stepped both ways and made
the largest step in use there. At ff_1v89_m40C_rhigh no start band at a legal N is predicted to step
down, and band 7 locks inside the window only at N = 20 between about 76 and 86 °C, where band 6 never
leaves the window, so no ramp can step into it; the bench printed both as unreachable and judged the
step between bands 5 and 6, which the ramp at N = 20 made (see the document Benches and the failure
note on the step into band 7 with high R and C at the fast corner).

![Lock from reset](doc/plots/lock_from_reset.png)

The plot is `make plots` after `make model` at tt_1v80_25C (model and RTL, 2026-12-21, before the
tuning runs measured band 6).

### Random jitter (model bench)

The model bench estimates the random jitter at 1 GHz from `.noise` of each block at the loop's
operating point and the ring's impulse sensitivity function from a kicked transient, carried through
the model's loop transfer functions. These are estimates, not measurements, from the model bench in
the clean clone's CI run of 2026-12-22 at five corners (model with `.noise` of the schematic blocks and the extracted pump).
The limit is 12 ps rms from 10 kHz to 25 MHz, and it is met at every corner. The stretch row's 9 ps
is met at ff_1v89_m40C and ss_1v71_125C_rlow.

| Corner | Jitter (ps) | V-to-I and references (ps) | Ring devices (ps) | Filter (ps) | Pump (ps) | Reference buffer (ps) | L at 1 MHz (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| tt_1v80_25C | 9.98 | 8.21 | 5.52 | 1.17 | 0.49 | 0.03 | -92.7 |
| ss_1v71_125C | 9.84 | 8.10 | 5.44 | 1.15 | 0.54 | 0.04 | -91.3 |
| ff_1v89_m40C | 8.76 | 6.99 | 5.18 | 0.96 | 0.39 | 0.03 | -93.9 |
| ss_1v71_125C_rlow | 8.87 | 7.45 | 4.66 | 1.15 | 0.55 | 0.04 | -92.2 |
| ff_1v89_m40C_rhigh | 11.29 | 8.81 | 6.96 | 1.12 | 0.44 | 0.03 | -92.2 |

The base current's input drops raised the bias block's share of the V-to-I and reference noise, and
its filter resistance was doubled to hold it (see the failure note on the VCO gain against the
resistor corner). At ff_1v89_m40C_rhigh the estimate is 0.29 ps above the plan's 11 ps.

The VCO's V-to-I and reference were redesigned for low flicker noise: the base current's gate line
is filtered, the reference diodes are long 30-finger devices at four times the old current, and the
V-to-I runs at twice its old current (see the failure note on the flicker noise of the VCO's V-to-I
and references, which also gives the old figures of 51 to 64 ps). The sources, the ISF run and the
equations are in the document Loop model.

![Phase noise by source](doc/plots/phase_noise.png)

The plot is `make plots` from the model bench's run at tt_1v80_25C (estimate, 2026-12-21).

### Control logic (logic bench)

In the clean clone's CI run of 2026-12-22 at five corners, the Icarus reset test left no output unknown
(`unknown_outputs` 0), and the fifteen self-checking cases around the model fitted at tt_1v80_25C all
passed (`failures` 0), so both rows are met. Three of the cases (`cal_cannot_succeed`,
`end_band_beyond`, `drift_past_last_band`) hold band units of the model switched in or out, so that an
inner band acts as the end band, because no fitted end band misses its target in the way the case needs
at a legal N. Two (`band_boundary` and `relock_off_frequency`) need the target at an exact place between
the bands. When the fitted oscillator gives no such point at a legal N and temperature, they scale it
by a process shift of at most 5%, as the document Control logic describes. In that run
`band_boundary` found its point on the fitted oscillator and `relock_off_frequency` took +0.5%.

Five of the cases run the C bring-up routine through ctypes against the RTL, in the same Icarus run. It
locked from reset at N = 12, 16 and 20 after 213, 213 and 216 polls of STATUS (7.48 to 7.56 us from its
first access), and after 215 at N = 12 on a loop already locked at N = 20. On the end band of
`cal_cannot_succeed` it returned its calibration-failure code after 138 polls. The document Control
logic describes the routine and its return codes.

### Dividers (dividers bench)

The output buffer, prescaler and counter are clocked at 550, 1000 and 1600 MHz with M stepped through
6 to 10, loaded as in the loop, and every `fb` period must be exactly 2M input cycles. The top input is
10% above the fastest band at `vmid`, where the band search counts `fb` (1448 MHz, band 7 at
ff_1v89_m40C and -40 °C, from the oscillator runs of the table above). The figures are from the clean
clone's CI run of 2026-12-22 at five corners (schematic), with the prescaler's and counter's power-down holds.

| Corner | Wrong periods | Periods judged | Largest departure from 2M (input cycles) |
|---|---|---|---|
| tt_1v80_25C | 0 | 15 | 0.0025 |
| ss_1v71_125C | 0 | 15 | 0.0006 |
| ff_1v89_m40C | 0 | 15 | 0.0048 |
| ss_1v71_125C_rlow | 0 | 15 | 0.0006 |
| ff_1v89_m40C_rhigh | 0 | 15 | 0.0048 |

The row `divide_ratio` allows no wrong period, so it is met at every corner.

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and the row
named must then fail.

| Fault | Slip | Row that catches it |
|---|---|---|
| `circuit_model` | C2 of the loop filter keeps 5 of its 18 MIM units | `phase_margin` (gain bench) |
| `counter_feedback_stage` | the counter's q5.m1.m3 feedback term is fed from the fourth flip-flop, so M = 10 divides by 9 | `divide_ratio` (dividers bench) |
| `relock_rule` | the relock rule's window condition is written with the wrong logic | `logic_bench` (logic bench) |
| `layout_leftover_trunk` | an old metal1 trunk of `qup` is left across `pfd_cp_logic` | `pump_offset` (`signoff/pfd_cp.toml`) |

With `counter_feedback_stage` applied, 4 of 16 periods were wrong at each corner, every M = 10 period
reading 18 input cycles at all three inputs (dividers bench in signoff's patched copy, schematic, in
the clean clone's CI run of 2026-12-22 at five corners). In the same run `circuit_model` took the gain bench's least margin to 27.0 to 37.0 deg
at the five corners, `relock_rule` failed one logic case, and `layout_leftover_trunk` gave a pump offset
of 99.5 to 130.6 ps, over the limit at ss_1v71_125C.

### Control logic flow (flow bench)

`make flow` takes `spikel_ctrl` through the kit's OpenROAD flow for sky130hd, repaired and timed at the
slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners with a 5% derate. In the clean
clone's CI run of 2026-12-22 (routed, with extracted parasitics) the worst setup slack was 0.757 ns
(slow corner), the worst hold slack 0.121 ns (fast corner), and the detailed router and the flow's
KLayout DRC left no violation, so the rows `setup_slack`, `hold_slack` and `route_clean` are met. The
block has 1716 cells with 442 taps, 15,525 um² of cells in a 32,701 um² core, and the run of
the clean clone's CI run of 2026-12-22 at five corners took 6.0 CPU minutes. The clocks and the crossing constraints are in the document Control logic.

![spikel_ctrl layout](doc/plots/spikel_ctrl_layout.png)

The plot shows met1 to met5, drawn by `scripts/plot_layout.py` in KLayout from the flow's final GDS
(`make plots`).

### The whole transistor loop (make loop-full)

`make loop-full CORNER=NAME` runs the loop of the plan's first form: every block on transistors at
N = 20, a 1 ns step from a preset within 0.05%, 1 us of settling and 40 held cycles. It is not a CI
bench. Runs of 2026-12-21, schematic, before the drawn pump and the low-noise reference, one corner a run with up to eight other simulations on the
machine. The agreement and the spur error compare the model, fitted at the corner and started from
the same preset and first error, over the run's first 90 reference cycles (1.8 us); they were computed
afterwards from the runs' waveforms with the function that `loop-full` now calls itself, cut to the
90 cycles that these runs hold (the target now settles 1.2 us, so that 100 cycles are compared).

| Corner | Band, preset (V) | Settled error (ps) | Output (MHz) | Spur (dBc) | Power (mW) | Agreement with the model (%) | Model's spur against it (dB) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_25C | 5, 1.05001 | 2.8 | 999.998 | -75.9 | 4.20 | 2.2 | 7.2 | 51.5 |
| ss_1v71_125C | 7, 0.77901 | 12.2 | 1000.01 | -77.4 | 3.70 | 6.3 | 2.9 | 44.1 |
| ff_1v89_m40C | 4, 0.98917 | 11.1 | 999.999 | -80.5 | 4.75 | 9.9 | 4.6 | 54.0 |

Every limit is met at every corner. At ff the first attempt failed when no solver setting kept the
filter's preset through the operating point; with the node shunt added to the probe order (see the
failure note on the operating point's fallback) the second attempt ran, and its CPU is given.

### Plots

![Tuning curves](doc/plots/tuning.png)

![Lock transient](doc/plots/lock.png)

`make plots` draws the tuning curves from the oscillator runs at four corners and the lock transient
from `make loop-full` at tt_1v80_25C. The tuning curves shown are from the oscillator bench's runs
above, copied to `build/oscillator/`, and the lock transient is from the reference before the
low-noise one. `scripts/band_step.py` draws `doc/plots/band_step.png`.

### Release status

`signoff run --release` was last run on 2026-12-22 in a clean clone at three corners, before the
passives corners, the gain bench and the oscillator's base-current mend, and it has not been run on
the present design. It then ended SIGNOFF PASS for `signoff/pfd_cp.toml` and SIGNOFF FAIL for
`signoff/spikel.toml`, with the open row `phase_offset_mismatch` as the one item that failed, which a
release does not admit. That row is still open (172.2 ps at ss_1v71_125C and -40 °C against 120 ps, in
the clean clone's CI run of 2026-12-22 at five corners), so a release run would fail on it again.
`signoff lock` in the project's own tree passes. The document Spikel datasheet lists the rows not met.

### CPU time

CI may run on a machine with 2 cores and has 120 minutes, so the plan gives every bench a CPU budget,
about 210 minutes in all at five corners. The tables give each bench's CPU minutes as it printed them
in two clean-clone CI runs of 2026-12-22 at five corners (`.ci/run` with an empty HOME on this
machine's 8 cores), the morning's and the last.

The morning's run, on the design before the two cuts described below, took 241.6 CPU minutes in all
and 35.6 minutes of wall time (load average up to 14), of which the build and the unit tests took about
2.6 CPU minutes.

| Bench | tt_1v80_25C | ss_1v71_125C | ff_1v89_m40C | ss_1v71_125C_rlow | ff_1v89_m40C_rhigh | All | Budget |
|---|---|---|---|---|---|---|---|
| oscillator, -40 °C + 125 °C | 5.0 + 4.4 | 4.5 + 4.0 | 5.9 + 4.9 | 4.9 + 4.4 | 5.4 + 4.3 | 47.6 | 6 a corner (30) |
| pump, nominal, corner + -40 °C + 125 °C | 0.9 + 0.3 + 0.3 | 0.9 + 0.3 + 0.9 | 0.9 + 0.9 + 0.3 | 0.9 + 0.3 + 0.8 | 0.9 + 0.8 + 0.3 | 9.6 | 1.5 a corner (7.5) |
| pump, 20 samples at -40 °C and 20 at 125 °C | 12.1 | 11.9 | 11.8 | | | 35.8 | 10 a process corner (30) |
| loop | 10.1 | 9.9 | 15.1 | | | 35.1 | 10 a corner (30) |
| model, with its noise and logic runs | 8.2 | 8.3 | 8.8 | 8.0 | 8.5 | 41.7 | 8 a corner (40) |
| gain | 4.3 | 4.0 | 4.5 | 4.0 | 4.5 | 21.3 | 3 a corner (15) |
| dividers | 1.2 | 1.1 | 1.2 | 1.0 | 1.2 | 5.6 | 1 a corner (5) |
| logic (once) | 4.7 | | | | | 4.7 | 13 with the flow |
| flow (once) | 6.0 | | | | | 6.0 | |
| fault `circuit_model` (gain) | 3.5 | 3.4 | 3.6 | 3.3 | 3.6 | 17.3 | 30 for the faults |
| fault `counter_feedback_stage` (dividers) | 1.0 | 1.0 | 1.1 | 1.0 | 1.1 | 5.3 | |
| fault `relock_rule` (logic) | 4.0 | | | | | 4.0 | |
| `signoff/pfd_cp.toml`, pump | 0.8 | 0.8 | 0.8 | | | 2.5 | 10 with `signoff/vco.toml` |
| fault `layout_leftover_trunk` (pump of `signoff/pfd_cp.toml`) | 0.8 | 0.8 | 0.8 | | | 2.4 | |
| all of CI | | | | | | 241.6 | 210 |

The benches took 238.9 CPU minutes against the plan's 210, 29 over. The oscillator is 17.6 over its
budget (its 1 us creep runs hold it above 6 minutes a corner, see the failure note on the oscillator
bench's CPU), the gain bench 6.3 (see the failure note on the gain bench's CPU), the pump's samples
5.8 and its nominal runs 2.1 (see the failure note on the pump bench's CPU), and the loop 5.1, almost
all at ff_1v89_m40C. The logic and flow, the faults and `signoff/pfd_cp.toml` sit 10.8 under their
budgets together.

Two cuts followed, each measured in paired runs with every figure unchanged to the last digit. The loop
bench stops a run as soon as its operating point falls back and runs its three ten-cycle runs in one
ngspice session, which took its transistor part at ff_1v89_m40C from 19.3 to 15.9 CPU minutes and the
whole bench there from 31.0 to 27.6, on a machine that ran about twice as slowly as in the morning. The
model fit skips ngspice's failing first solve of the ring, pump and filter operating points and one
operating point a temperature in the filter run, about 4% of the gain bench in Newton iterations.
Scaled to the morning's machine, the two cuts save about 4 CPU minutes, so CI is still about 237 CPU
minutes, 13% over the plan (see the failure note on CI's CPU at five corners).

A bench now runs one simulation at a time under `signoff`, which holds one of its cores for each bench
run: the model and gain benches and their fault used to run two at once, so that CI could put up to 16
simulations on 8 cores. Eight copies of one pump mismatch deck (extracted `pfd_cp`, run by hand on this
machine's 8 cores, 2026-12-22) took 61.6 CPU s each on average, and sixteen took 74.1 s, so a simulation
takes about a fifth more CPU when the machine holds twice as many as it has cores.

The last clean-clone CI run, on the current design (`.ci/run` with an empty HOME, 2026-12-22 from 22:07
UTC), passed and took 652.9 CPU minutes and 102.0 minutes of wall time, of which the build and the unit
tests took about 5. This machine again ran ngspice as slowly as in the afternoon: the oscillator bench,
whose code has not changed, took 164.9 CPU minutes against 163.8 in the afternoon's run and 47.6 in the
morning's. The other benches that had always run one simulation at a time took 29% less (the fault
`relock_rule`) to 12% more (the pump's samples and the loop) than in the afternoon, and those that ran
two at once took 9% to 23% less (model 93.3 against 102.1, gain 49.1 against 55.2, the fault
`circuit_model` 33.6 against 43.5), so the run cannot tell the change's saving from the scatter. In all
the benches took 647.9 CPU minutes against 658.2 in the afternoon. The afternoon's design came to about
237 CPU minutes at the morning's speed, so this run scales to about 233, 11% over the plan's 210, with
the run-to-run scatter above on that estimate (see the failure note on CI's CPU at five corners). With
the model and gain benches' runs one after another, the wall time grew from 92.4 to 102.0 minutes on
this slow machine.

| Bench | tt_1v80_25C | ss_1v71_125C | ff_1v89_m40C | ss_1v71_125C_rlow | ff_1v89_m40C_rhigh | All | Budget |
|---|---|---|---|---|---|---|---|
| oscillator, -40 °C + 125 °C | 16.2 + 14.3 | 15.0 + 14.4 | 18.4 + 14.5 | 19.6 + 14.7 | 20.7 + 17.2 | 164.9 | 6 a corner (30) |
| pump, nominal, corner + -40 °C + 125 °C | 2.4 + 1.1 + 1.0 | 2.2 + 1.0 + 3.2 | 2.4 + 2.6 + 1.3 | 2.3 + 1.4 + 3.2 | 2.1 + 2.3 + 1.2 | 29.7 | 1.5 a corner (7.5) |
| pump, 20 samples at -40 °C and 20 at 125 °C | 42.5 | 39.1 | 39.9 |  |  | 121.5 | 10 a process corner (30) |
| loop | 31.0 | 26.6 | 36.7 |  |  | 94.2 | 10 a corner (30) |
| model, with its noise and logic runs | 18.8 | 18.7 | 21.4 | 17.1 | 17.4 | 93.3 | 8 a corner (40) |
| gain | 9.0 | 9.0 | 12.9 | 9.1 | 9.2 | 49.1 | 3 a corner (15) |
| dividers | 2.1 | 2.4 | 2.1 | 2.2 | 1.9 | 10.7 | 1 a corner (5) |
| logic (once) | 10.6 |  |  |  |  | 10.6 | 13 with the flow |
| flow (once) | 12.8 |  |  |  |  | 12.8 |  |
| fault `circuit_model` (gain) | 7.1 | 6.6 | 7.0 | 6.2 | 6.7 | 33.6 | 30 for the faults |
| fault `counter_feedback_stage` (dividers) | 1.7 | 1.7 | 1.9 | 1.6 | 1.8 | 8.7 |  |
| fault `relock_rule` (logic) | 8.1 |  |  |  |  | 8.1 |  |
| `signoff/pfd_cp.toml`, pump | 1.8 | 1.8 | 1.7 |  |  | 5.3 | 10 with `signoff/vco.toml` |
| fault `layout_leftover_trunk` (pump of `signoff/pfd_cp.toml`) | 1.8 | 1.7 | 1.8 |  |  | 5.3 |  |
| all benches | | | | | | 647.9 | 210 |

signoff runs the pump's nominal deck three times at every corner: at the corner's own temperature for
the dead-zone row, and at each temperature end for the offset row. A run at an end other than the
corner's own temperature measures the offset alone; at ss and ff one end is the corner's own
temperature, and that run cannot be told from the corner's own run, so it measures everything.

## Using it

You need the sky130A PDK, ngspice 45, Python 3.11 with its C headers, gcc, Magic, Icarus Verilog, Verilator, Yosys with
`read_slang`, the OpenROAD flow scripts with OpenROAD and KLayout, plus `signoff`, the project's
sign-off tool, which judges the figures against the specification's limits. Only a last line of
SIGNOFF PASS from `signoff run` is signed off.

Two variables tell the project where the kit and the flow are. Nothing falls back to a default folder,
so you must set both before you run anything:

| Variable | Folder |
|---|---|
| `PDK_ROOT` | the folder that holds `sky130A` |
| `FLOW_HOME` | the OpenROAD flow scripts' `flow` folder, the one with its `Makefile` |

A make target, script or `.ci/run` that needs one of them stops with an error that names the variable
when it is not set (for example `PDK_ROOT is not set: export PDK_ROOT as the folder that holds sky130A`).

With both set, two commands do everything on a fresh machine, including the Python set-up:

| Command | What it does |
|---|---|
| `make loop` | Draws `pfd_cp` and extracts it (`make extract`), then runs the loop bench at the typical corner (the settling run on fitted stand-ins, then three ten-cycle runs with every block on transistors) and prints its figures (9 to 21 minutes of CPU, with the speed and load of the machine). |
| `make test` | Lints the logic, builds the bring-up routine and the loop model's compiled filter step, then runs the unit tests of the measurement code, the scripts, the logic (cocotb in Icarus) and the routine. |

`make extract` runs `make layout` and `signoff extract signoff/pfd_cp.toml pfd_cp`, which write
`build/layout/pfd_cp.gds` and `build/extracted/pfd_cp.spice` in a few seconds. It runs again only when
a layout script, the schematic of `pfd_cp` or `signoff/pfd_cp.toml` is newer than the extraction. The
targets whose bench simulates the pump (`make loop`, `make loop-full`, `make model`, `make noise`,
`make pump`, `make logic`, `make characteristics` and `make crossings`) run it first.

Other targets run one bench at one corner, for example `make oscillator CORNER=ss_1v71_125C`,
`make pump`, `make dividers`, `make model`, `make gain` (the loop's bandwidth and phase margin alone, from the
model fitted to its own tuning, pump, filter, divider and start-up runs, about 5 minutes of CPU), `make flow` (`spikel_ctrl` through the OpenROAD flow with its DRC, about 6
minutes of CPU), `make noise` (the jitter estimate alone, from the last `make model`), `make loop-full` (the whole transistor loop, 40 to 70 minutes of CPU), `make check-fit`, `make band-step`, `make preset`, `make characteristics` (the clock user's figures at the three corners, written to the document Electrical characteristics, about 19 minutes of CPU), `make block BLOCK=vco`, `make behavioural` (the loop on
behavioural stand-ins, with chosen blocks on transistors), and `make tables`, which
regenerates the gm/ID and inverter-delay tables in `tables/` that the blocks were sized from. `make lint`
lints the logic alone, `make kernel` builds the loop model's compiled filter step (the targets that run
the model build it first), and `make logic` runs the logic bench (about 5 minutes of CPU). `.ci/run`
sets up the environment, runs `make test` and then `signoff run` on every configuration in `signoff/`.

`make crossings` runs each block's shortest bench once at the four crossing corners that CI does not
run (slow and cold, fast and hot at low supply, and each process against the other extreme of R and C),
three ngspice runs at a time, and writes the figures against their limits to `doc/crossings.rst`.
In the runs of 2026-12-21 the block decks, the oscillator bench and the pump bench pass at every
crossing. The model misses three loop rows where the passives sit against the process: 0.937 MHz of
least bandwidth and 43.0 deg of margin at `ss_1v71_125C_rlow`, and 4.10 MHz of greatest bandwidth
at `ff_1v89_m40C_rhigh` (model, schematic blocks, extracted `pfd_cp`). At `ff_1v89_m40C_rhigh` no
ramp is predicted to step up. The model bench then failed its own check that the ramps step both
ways, and it now records that direction as unreachable and gives its ramp and lock figures (see the
document Benches). The document Crossing corners lists these as open items. Those runs were made
before the prescaler and counter got their power-down holds.
The crossing runs simulate `pfd_cp` from its extraction (`scripts/run_deck.py --extracted`), where `make block`
takes its schematic.

## Blocks

Each block is one subcircuit in `spice/`, with the reason for every size beside the device. The top
level `spice/spikel_pll.spice` only connects them.

| Block | Function |
|---|---|
| `pfd_cp` | Tri-state PFD of two kit flip-flops with a reset delay, a current-steering pump of M binary-weighted 8 µA units held against a dummy branch by a rail-to-rail buffer, and the `cal` preset gate |
| `loop_filter` | Third-order passive filter of high-resistance poly and MIM, about 24 pF in all |
| `vco` | Complementary V-to-I with PTAT and CTAT base current, three current-starved stages, a seven-unit band bank per stage with split, slew-limited switches, and a level restorer |
| `out_buffer` | Tapered inverter chain into 0.5 pF; its second stage clocks the prescaler |
| `prescaler` | TSPC divide-by-2. In power-down its one undriven node is held low, so it draws only leakage |
| `counter` | Divide-by-M (M = 6 to 10): five TSPC flip-flops in a shift register with one feedback gate, fb from a flip-flop. Every state joins the M cycle within five clocks, so no reset is needed. A new M changes the cycle within five clocks, not at the next reload as a down counter would. In power-down the dynamic nodes of every flip-flop are held low, so it draws only leakage |
| `bias` | Beta multiplier, PTAT and CTAT references, the pump unit current as a fraction of VDD across the filter's resistor segment, window ladder and `vmid` buffer |
| `window_comparator` | Two StrongARM comparators with SR latches, strobed on the falling edge of `ref` |

## Ports of `spikel_pll`

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ±5% and ground |
| `ref` | in | 50 MHz reference |
| `clk_out` | out | output clock, 0.5 pF load |
| `fb` | out | divider output, to the logic |
| `m[3:0]` | in | counter modulus, 6 to 10 |
| `cp[3:0]` | in | pump units, equal to M |
| `bt[6:0]`, `band_fast` | in | thermometer band code (bt[i] set below the band, band 0 slowest), fast switching during search |
| `cal` | in | hold the PFD in reset and preset `cpout` to `vmid` |
| `pd` | in | power down |
| `above`, `below` | out | window comparator outputs, valid after the falling edge of `ref` |

## Documents

The documents are in `doc/`:

| Document | Contents |
|---|---|
| Spikel datasheet | the IP for its users: block diagram, ports, registers, modes, start-up, electrical characteristics, plots and the rows not met |
| Benches | what each bench runs and prints |
| Control logic | the logic's ports, registers, sequences, bring-up routine, benches and flow |
| Crossing corners | each block's shortest bench at the corners that CI does not run, generated by `make crossings` |
| Design review | the review of the plan and the tests that cover each finding |
| Electrical characteristics | the output clock's duty cycle and edges, power-down current, start-up time and locked frequency error at each corner, generated by `make characteristics` |
| Layout of pfd_cp | the drawn `pfd_cp`: floorplan, matching, guard rings, checks and extracted figures |
| Failure notes (`doc/failures/`) | design failures met, with cause and fix |
