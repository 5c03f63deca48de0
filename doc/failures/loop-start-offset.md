# Loop bench: the preset from the oscillator deck was off in the loop

## Symptom

The control voltage found with the oscillator deck (VCO, bias, filter, output chain and prescaler
as loads) gave 1000 MHz within 0.05%, but the same voltage in the whole loop read, just before the
reference was switched in (schematic):

| Corner | Preset (V) | Oscillator deck (MHz) | Loop start run (MHz) |
|---|---|---|---|
| tt_1v80_25C | 0.75849 | 1000.034 | 997.545 |
| ss_1v71_125C | 0.75095 | 1000.164 | 1005.601 |
| ff_1v89_m40C | 0.85979 | 1000.213 | 993.998 |

so the loop started up to 0.6% off, against a preset tolerance of 0.1%. In an earlier form the
detector also saw the independent reference at the first edge after the operating point, before
the counter had started, and gave a large DN pulse that moved the control voltage.

## Cause

The loop's start differs from the oscillator deck's: the counter and detector load the output
chain, the pump's dummy branch and buffer settle with the filter, and the band units' off plates
creep after the ring starts (see the VCO note on floating band nodes), so the frequency 50 ns
into the run is not the one that the oscillator deck measured. The first edge of the
independent reference also came before the counter's first `fb` edge.

## Fix

The loop deck holds `cal` for 0.3 ns, so the detector leaves its operating point in reset, and
until a switch time feeds the divider's own output back as the reference through a kit mux, so the
detector sees matched edges while the oscillator and counter start. A short start run (80 ns) of
the same deck measures the output frequency just before the switch, and the preset is corrected on
Kv until that frequency is within 0.05% (tt: 0.76231 V, 1000.003 MHz; ss: 0.73218 V, 999.859 MHz;
ff: 0.86680 V, 1000.080 MHz). The independent clock's first edge is then placed 1 ns ahead of the
next `fb` edge.
