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
