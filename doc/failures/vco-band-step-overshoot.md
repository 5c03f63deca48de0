# VCO band step overshoots its final frequency

## Symptom

In tracking mode a step from band 4 to band 5 rises past its final frequency and falls back by
about 0.5% over the last microsecond of the slower part's ramp (schematic, `make band-step`,
2026-12-21). At `tt_1v80_25C` it peaks near 931 MHz at 6.2 us and reads 927 MHz at 7 us. At
`ss_1v71_125C` and `ff_1v89_m40C` the same shape appears, and at `ff_1v89_m40C` the faster part
leaves a small dip near 3.2 us.

## Cause

A removed part loads its node least while its switch gate passes about 0.7 V on the way down, not
at the gate's resting level `vkeep` (0.47 to 0.52 V). Holding one part's gate at fixed levels at
`tt_1v80_25C`, band 4 and 0.85 V, the frequency reads 925.3 MHz with the gate at 0.52 V, 929.7 MHz
at 0.70 V and 926.9 MHz at 0.80 V. The switch sinks a few microamps at 0.70 V and 0.18 uA at
`vkeep`. Why the part loads its node least at a few microamps has not been traced.

## Options tried

Resting the gates at a replica of one switch width (1.8 uA, `vkeep` 0.65 to 0.68 V) puts the rest
near the peak and made band 4 3.2 to 4.7% faster, but band 7 at `ff_1v89_m40C` then crept -0.10%
from 30 ns to 1 us. Three switch widths (0.6 uA) crept -0.07% there. Both were judged too close to
the creep row's 0.1%, so the ten-width replica was kept (see "VCO band units: floating plate node
while a unit is off").

## Status

Open. The step is smooth, but it is not strictly monotonic as the plan asks. Its effect on the
phase error is for the model's ramp runs, which include band steps, to show.
