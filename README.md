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
drift tracker, lock detector and APB registers) as SystemVerilog in `rtl/`. The drawn `pfd_cp` and the
datasheet are not built yet.

## Results

Figures are from schematic simulation in ngspice with junction areas and estimated wire loads. No
layout exists yet, so no figure is extracted. Each names the run that made it.

Runs of 2026-12-20, each by the bench named at one corner (`make oscillator CORNER=...`, `make pump
CORNER=...`, `make loop CORNER=...`, and `signoff sim signoff/spikel.toml pump --corner ...` for the
mismatch samples). All figures are schematic.

### Oscillator range (oscillator bench)

| Corner | Temperature | Lowest, band 0 at 0.40 V (MHz) | Highest, band 7 at 1.30 V (MHz) | Least band overlap (%) | Least Kv at window low, centre, high (MHz/V) |
|---|---|---|---|---|---|
| tt 1.80 V | -40 °C | 340.6 | 1556 | 75.8 | 348, 391, 283 |
| tt 1.80 V | 125 °C | 443.3 | 1272 | 65.3 | 252, 219, 155 |
| ss 1.71 V | -40 °C | 296.8 | 1372 | 61.6 | 228, 266, 176 |
| ss 1.71 V | 125 °C | 373.1 | 1132 | 53.2 | 179, 154, 106 |
| ff 1.89 V | -40 °C | 379.9 | 1691 | 85.7 | 485, 531, 428 |
| ff 1.89 V | 125 °C | 524.4 | 1410 | 75.1 | 327, 296, 207 |

The limits are at most 600 MHz, at least 1000 MHz and at least 10%, so every range row is met.

### Static phase offset (pump bench)

| Corner | Offset, nominal (ps) | Largest of 20 mismatch samples (ps) | Limit (ps) |
|---|---|---|---|
| tt_1v80_25C | 17.6 | 46.4 | 120 |
| ss_1v71_125C | 22.7 | 71.4 | 120 |
| ff_1v89_m40C | 17.4 | 36.8 | 120 |

### Transistor loop at N = 20 (loop bench)

| Corner | Preset band, control (V) | Largest error over the last 40 cycles (ps) | Output (MHz) | Spur (dBc) | Power (mW) | CPU (min) |
|---|---|---|---|---|---|---|
| tt_1v80_25C | 6, 0.76235 | 75.2 | 999.927 | -52.2 | 4.44 | 39.4 |
| ss_1v71_125C | 7, 0.73175 | 435.8 (not met) | 999.590 | -49.3 | 3.97 | 38.0 |
| ff_1v89_m40C | 5, 0.86683 | 6.8 | 999.983 | -58.9 | 5.05 | 40.9 |

Under `signoff run` in CI, with eight runs sharing the machine, the same benches gave these figures
to within 0.7 ps and 0.1 dB, in 56 to 68 CPU minutes a corner.

The limits are 200 ps, 999 to 1001 MHz, -32 dBc and 16 mW (power at the typical corner only). The
slow, hot corner does not settle within the hold window; its cause is recorded under
`doc/failures/` and the row is listed in `signoff/pending`. The spur is computed from the control
voltage's ripple at 50 MHz and the oscillator's Kv at the preset, and it is an estimate from the
schematic pump, not from a drawn one.

### Other runs at tt_1v80_25C

| Run | Figure |
|---|---|
| One band step, band 4 to 5 at 0.85 V in tracking mode (`make band-step`) | 825.1 to 942.9 MHz (14.3%), 10% to 90% in 3.18 us |
| Preset path from 0 V (`make preset`) | `vmid` settles 0.51 us after `pd` falls, `cpout` within 10 mV of it 1.34 us after, C2 1.98 us after |

The plots in `doc/plots/` are made by `scripts/plots.py` (`make plots`) from the oscillator runs at
four corners and the tt loop run above, and by `scripts/band_step.py` for the band step.

![Tuning curves](doc/plots/tuning.png)

![Lock transient](doc/plots/lock.png)

### Control logic around the model (logic bench and the model's logic runs)

These figures come from the RTL of `spikel_ctrl` in cocotb, closed around the loop model fitted from the
schematic block runs at tt_1v80_25C, on 2026-12-21. The logic bench ran under `signoff sim
signoff/spikel.toml logic`, and its two rows are met.

| Figure | Value | Limit |
|---|---|---|
| `logic.unknown_outputs` (Icarus reset test) | 0 | 0 |
| `logic.failures` (ten cases, listed in the document Control logic) | 0 | 0 |
| Lock from reset, N = 12 and 20 at -40 and 125 °C, worst | 6.64 us (6.68 us in Icarus) | 15 us |
| 5 ms ramps (N = 12 and 20, each from both window edges): slips, lock drops | 0, 0 | 0, 0 |
| 5 ms ramps: peak phase error at the detector | 1.56 ns | 15 ns |
| 5 ms ramps: band steps made, of those predicted | 4 of 4 (one up, three down, one of them band 7 to 6) | |

The lock and ramp runs were made by hand with `spikel.cocotb_runs.model_bench_runs`, on parameters that
`spikel.fit.fit` made from block runs at tt_1v80_25C. The model bench does not call them yet, so `lock_time` and the ramp rows stay pending. The logic
bench took 6.8 and 5.4 CPU minutes in two runs, all but about 10 s of it in the block runs. The four lock runs and four ramps took 6.2 CPU
minutes in Verilator with one shared build, and one ramp alone took 95 s in Verilator and 114 s in
Icarus, about 80% of it in the model.

Rows of the specification that are not met, and parts not built yet, are listed with their reasons in
`signoff/pending`.

## Using it

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45, Python 3.11, Icarus Verilog, Verilator and
Yosys with `read_slang`, plus `signoff`, the
project's sign-off tool, which judges the figures against the specification's limits. Only a last line
of SIGNOFF PASS from `signoff run` is signed off.

Two commands do everything on a fresh machine, including the Python set-up:

| Command | What it does |
|---|---|
| `make loop` | Runs the whole transistor loop at the typical corner and prints its figures (40 to 70 minutes of CPU). |
| `make test` | Lints the logic, then runs the unit tests of the measurement code, the scripts and the logic (cocotb in Icarus). |

Other targets run one bench at one corner, for example `make oscillator CORNER=ss_1v71_125C`,
`make pump`, `make band-step`, `make preset`, `make block BLOCK=vco`, `make behavioural` (the loop on
behavioural stand-ins, with chosen blocks on transistors), and `make tables`, which
regenerates the gm/ID and inverter-delay tables in `tables/` that the blocks were sized from. `make lint`
lints the logic alone, and `make logic` runs the logic bench (about 7 minutes of CPU). `.ci/run`
sets up the environment, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Blocks

Each block is one subcircuit in `spice/`, with the reason for every size beside the device. The top
level `spice/spikel_pll.spice` only connects them.

| Block | Function |
|---|---|
| `pfd_cp` | Tri-state PFD of two kit flip-flops with a reset delay, a current-steering pump of M binary-weighted 8 µA units held against a dummy branch by a rail-to-rail buffer, and the `cal` preset gate |
| `loop_filter` | Third-order passive filter of high-resistance poly and MIM, 34 pF in all |
| `vco` | Complementary V-to-I with PTAT and CTAT base current, three current-starved stages, a seven-unit band bank per stage with split, slew-limited switches, and a level restorer |
| `out_buffer` | Tapered inverter chain into 0.5 pF; its second stage clocks the prescaler |
| `prescaler` | TSPC divide-by-2 |
| `counter` | Divide-by-M (M = 6 to 10): five TSPC flip-flops in a shift register with one feedback gate, fb from a flip-flop. Every state joins the M cycle within five clocks, so no reset is needed. A new M changes the cycle within five clocks, not at the next reload as a down counter would |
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
| Benches | what each bench runs and prints |
| Control logic | the logic's ports, registers, sequences and benches |
| Design review | the review of the plan and the tests that cover each finding |
| Failure notes (`doc/failures/`) | design failures met, with cause and fix |
