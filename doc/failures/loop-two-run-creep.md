# Loop bench: the ring runs away from the settled state in the transistor runs

## Symptom

The transistor runs of the `loop` bench start from the settling run's final state, but their
output count misses 999 to 1001 MHz at every corner, and their start runs find the ring faster
than the oscillator runs at the same control voltage (`signoff sim`, schematic, 2026-12-21):

| Corner | `preset_shift_pct` | `vco_mhz` | Phase error after eight cycles (ps) |
|---|---|---|---|
| tt_1v80_25C | 0.24 | 1003.97 | -633 |
| ss_1v71_125C | 0.79 | 1008.78 | -1397 |
| ff_1v89_m40C | 0.05 | 1001.18 | -187 |

The start runs moved the filter by the shift at tt and ss before the three runs. The error then
grows during the eight cycles in every run, with `fb` ahead of `ref`.

## Cause

The band units' floating plates (see the VCO note on floating band nodes). With the pump held off
and the control voltage held within 0.1 mV at 0.7623 V, the whole loop at tt_1v80_25C, band 6
read 987.5 MHz over 5 to 10 ns, 1001.6 MHz over 20 to 25 ns and 1008.0 MHz over 50 to 55 ns
(schematic, one run of 2026-12-21). The fit runs take the frequency over 10 to 30 ns and the start
runs over the 10 ns before the switch (about 20 to 30 ns), and the ring then keeps speeding up
through the ten cycles, faster than the loop can follow.

## Fix

The fix was made in the VCO's band bank, whose off plates are now held (see the VCO note on
floating band nodes). With it, the same bench gave `preset_shift_pct` of -0.034, 0.003 and -0.009
and `vco_mhz` of 1000.10, 1000.38 and 999.95 at tt, ss and ff (schematic, `signoff sim`, 2026-12-21),
so no start needed a second try and the output count is met at every corner.
