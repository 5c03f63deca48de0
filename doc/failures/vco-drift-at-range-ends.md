# VCO temperature drift at the ends of the control range

## Symptom

With the base current set for zero drift at band 4 and 0.85 V, the first cut
drifted by about +39% from -40 to 125 C at 0.40 V and by about -14% at 1.30 V
(tt, band 4).

## Cause

The ring needs more current when hot, and the more so the faster it runs: at a
fixed current its frequency falls 13% from -40 to 125 C when lightly loaded and
22% near its top, where the starvers leave the inverters little headroom. The
V-to-I halves are resistor-degenerated, so their currents carry almost no
temperature slope, and all of the slope comes from the PTAT-heavy base current.
At the low end the PMOS half is subtracted from that base, which magnifies the
base's slope. At the high end the NMOS half is added, which dilutes it. The
pattern is the reverse of what the ring needs.

## Fix

The V-to-I gain was cut to about 28 uA/V at the reference, so the
voltage-dependent part is a smaller share of the total (this also brought Kv/f
to 0.5 to 0.6 per volt at mid-range). The base mix was moved to 2.75 parts PTAT and 0.5 parts
CTAT, for a 30% rise over temperature. This leaves about +/-9% at 0.40 V,
+/-1.5% at 0.85 V and +/-5% at 1.30 V. Removing the rest needs a
voltage-dependent part whose gain itself rises with temperature, for example a
V-to-I steered from a PTAT tail.

## Second cut

With the resized ring, the V-to-I's slope was halved and the base mix moved to 1.375 parts PTAT and
1.875 parts CTAT, which holds the base within 1% from -40 to 125 C at every corner. A base that
rises with temperature lowers the V-to-I's relative slope, and with it Kv/f, when hot (see "VCO gain
over frequency wider than planned").

The frequency change at a fixed code from -40 to 125 C is now as below (schematic, oscillator
bench, 2026-12-21).

| Bands | tt_1v80_25C | ss_1v71_125C | ff_1v89_m40C |
|---|---|---|---|
| 0 to 4 | -7.6 to -0.1% | -0.3 to +4.8% | -9.5 to -0.8% |
| 5 | -11.1 to -6.3% | -5.7 to -1.7% | -11.8 to -5.5% |
| 6 | -15.9 to -11.1% | -13.0 to -8.9% | -14.9 to -8.3% |
| 7 | -21.3 to -17.3% | -20.0 to -17.4% | -18.8 to -12.4% |

Bands 0 to 6 change by at most 16% over the range, which is the plan's +/-8%. Band 7 changes by up
to 21%. With all of its units removed, its load is the inverters' own gates, and the ring then
slows with the devices' mobility rather than with the starved current. At `tt_1v80_25C` band 0
and band 7 drift 17% apart, and at `ss_1v71_125C` 22% apart, more than the 16% that +/-8% allows,
so no base mix brings every band inside it. The flat base was kept because it also holds Kv/f
when hot, and the range rows are met at both temperature ends.

## Status

Open against the plan's +/-8% for band 7.
