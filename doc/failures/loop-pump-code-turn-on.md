# Loop bench: the pump did not correct for two cycles after its code came on

## Symptom

The loop bench's settling run at ss_1v71_125C (schematic, stand-in oscillator and divider,
2026-12-21) gave an `agreement_pct` of 34.9% against the specification's 20%, and 50.9% at
tt_1v80_25C. At ss the phase error went from 981.4 ps at the step to 985.7 ps and 1014.1 ps over
the next two reference edges, where the model fell to 833.9 ps and 660.6 ps. From the third edge on
the run's error fell at about the model's rate, two cycles behind it.

## Cause

The pump's code came on at the mux switch, 8 to 10 ns before the first compared edge, and the
pump takes about 150 ns to come on fully after a code change.

While a unit is off, its cascode gate (`gn`, `gp`) is held at its rail. When the code comes on, the
select gates connect these gates to `vcn` and `vcp`, and their charge is shared with the two lines.
Each line is made by a 2 uA quarter leg into a weak diode, so it is pulled far off its value and
recovers slowly. The settling deck of the failing run, rerun to 160 ns with the pump's nodes saved,
gave these values at ss (the code came on at 31.7 ns):

| Time (ns) | `vcn` (V) | `vcp` (V) | `icp` (V) |
|-----------|-----------|-----------|-----------|
| 31.5      | 0.925     | 0.405     | 0.700     |
| 33        | 0.445     | 1.045     | 0.701     |
| 39        | 0.492     | 1.135     | 0.737     |
| 60        | 0.838     | 0.848     | 0.822     |
| 80        | 1.088     | 0.674     | 0.740     |
| 120       | 0.947     | 0.465     | 0.699     |
| 150       | 0.927     | 0.408     | 0.699     |

The charge through the output switches over each of the first reference edges was:

| Edge | Time (ns) | UP switch (fC) | DN switch (fC) |
|------|-----------|----------------|----------------|
| 0    | 39.7      | 0.3            | 1.6            |
| 1    | 59.7      | 15.3           | 27.2           |
| 2    | 79.7      | 109.5          | 26.8           |
| 3    | 99.7      | 129.8          | 23.8           |

With a 1 ns lead, the first edge should have sourced about 65 fC (ten units of 6.5 uA at 125 °C).
The pump gave almost nothing at the first edge and a net sink at the second, so the error grew.

The detector was not at fault. In the same rerun it opened the UP switch for 1.27 ns and the DN
switch for 0.27 ns at the first compared edge, as at the two edges after it. When the code was
instead on from the operating point, the pump delivered the first edge's charge, but the detector
started with UP set and moved `vctrl` from 0.764 V to 0.822 V in the first 3 ns, so that start
does not keep the preset.

## Fix

The settling run now keeps the reference in step with `fb` for seven cycles after the switch,
with the pump's code on, and steps the clock's phase by 1 ns at the eighth edge. The phase step
comes about 148 ns after the code, so the bias lines have settled. The run fails if `vctrl` at that
edge is 0.1% or more from the preset in frequency. The comparison with the model is unchanged.

In a trial of the failing ss deck with this lead-in (schematic, stand-ins, 2026-12-21), `vctrl`
swung between 0.7584 and 0.7682 V during the lead-in and was 0.7649 V at the step (preset
0.76423 V). The first error was 955.3 ps and the agreement with the model 6.9%.

The loop bench with the lead-in (`signoff sim signoff/spikel.toml loop --corner ...`, schematic,
2026-12-21) gave the figures below. The tt run was made while the clock source still repeated its
last period with a pwl `r=`. In that run one `ref` edge, 61 cycles after the step, came 43 ps
before the others, which alone set its `settled_error_ps`. The ss run is the final form, with every
edge listed.

| Figure                         | ss_1v71_125C before | ss_1v71_125C after | tt_1v80_25C before | tt_1v80_25C after (`r=`) |
|--------------------------------|---------------------|--------------------|--------------------|--------------------------|
| `agreement_pct` (model)        | 34.9                | 6.82               | 50.9               | 5.08                     |
| `first_error_ps` (stand-ins)   | 981.4               | 953.9              | 979.0              | 954.7                    |
| `settled_error_ps` (stand-ins) | 8.2                 | 6.87               | 4.3                | 45.4                     |
| `vco_mhz` (transistors)        | 1000.38             | 1000.37            | 1000.1             | 1000.08                  |
| `correction_sign`              | 0                   | 0                  | 0                  | 0                        |

`vctrl` at the first stepped edge was 0.76507 V at ss (preset 0.76423 V, +0.020% in frequency) and
1.04502 V at tt (preset 1.04520 V, -0.007%). The first error is below 1 ns because `ref` still
trailed `fb` at the end of the lead-in (by 42 ps in the trial), as the loop was still settling from
the code's turn-on. The model starts from the error that the run measured.

The lead-in adds 140 ns to the 2.04 us settling run, and 6% to its time points at ss (22411
against 21102). Over the same stretch of the ss deck, the run with the lead-in and the run without
it took 12.1 and 11.7 ms of CPU per time point. The ss bench took 13.7 CPU minutes (settling run
4.5), against 11.7 (settling run 3.1) before, on a machine with a load near 9 on 8 cores.

## Status

The slow turn-on is the circuit's own. The code follows N, which is written before band search,
so in normal use the pump has settled long before lock. A change of N while locked would leave the
pump nearly off for two reference cycles and unbalanced for about seven. This is recorded, and the
design is unchanged.

The transistor runs of the loop bench still turn the code on at the switch, so their eight cycles
fall while the bias lines settle. Their figures (`vco_mhz`, `spur_dbc`, `power_mw`,
`correction_sign`) are taken in that state.

On the extracted pump with C2 of 13 units (clean-clone CI run of 2026-12-21), the transistor start
read 999.82, 1000.015 and 999.89 MHz at tt, ss and ff, and the undisturbed run's eight cycles
then averaged 1000.92, 1000.64 and 1000.56 MHz. The pump's settling after its code comes on moves the
frequency up by 0.06% to 0.11% over those cycles, which leaves `vco_mhz` at tt within 0.08 MHz of the
row's 1001 MHz. A lead-in in the transistor runs would take that settling out of the figure, at about
4 to 5 CPU minutes a corner, which CI cannot spend today.
