# VCO gain collapse at the top of the window when hot

## Symptom

At 125 C the oscillator bench finds the least gain over the bands at the upper window edge
to be 59 MHz/V at tt_1v80_125C and 47 MHz/V at ss_1v71_125C, against 182 and 156 MHz/V at
the centre.

## Cause

The V-to-I converter is not the limit. Operating points at ss_1v71_125C, band 4, give the
ring reference current below (the current in the reference diode `xvco.xnb`).

| vctrl (V) | 0.40 | 0.50 | 0.85 | 1.14 | 1.20 | 1.30 |
|---|---|---|---|---|---|---|
| reference (uA) | 25.3 | 27.3 | 35.2 | 41.6 | 42.8 | 44.6 |

Its slope is 18.8 uA/V from 1.14 to 1.30 V, against 22.4 uA/V from 0.50 to 1.14 V. The NMOS
half has only 0.15 V across it at 1.30 V, because the PMOS diode `xpn` needs 0.9 V at 49 uA,
but its resistor degeneration keeps its current rising. Doubling `xpn` and `xsum_p` raised
its drain by 0.15 V and changed its current by under 1%.

The ring is the limit. The bottom starvers mirror 16 times the reference, about 710 uA, and
their gate (`nbias`) reaches 1.24 V. At the operating point the bottom starver's drain sits
at 0.065 V and the top starver's at 1.60 V (0.11 V from `vdd`), so both are in triode and
the inverters, not the starvers, set the current. More reference current then moves the
frequency little.

## Fix

The stage was resized so that the starvers, not the inverters, limit the edges where the loop
sits. The starvers are half as wide as before (top `pfet_01v8_lvt` 8/0.35, bottom `nfet_01v8`
4/0.3) and mirror 8 times the reference, not 16, so they run at a higher current density and
stay saturated while the stage switches. The inverters are `pfet_01v8_lvt` 8/0.35 and
`nfet_01v8_lvt` 3/0.15, which halves the stage's own load. Each band unit is two parts of 3.7 fF.
The V-to-I's PMOS diode `xpn` was widened to W 40, so the NMOS half keeps about 0.3 V across it
at 1.71 V.

At `ss_1v71_125C` and 125 C, Kv/f in band 7 is now 0.19 per volt at the window's upper edge against
0.25 at its lower edge, where the first cut (with its plates held) fell from 0.36 to 0.17. Kv at the
upper edge is 208 MHz/V in band 7 and at least 126 MHz/V in every band, against 106 and 47 MHz/V
before. The least Kv over the points where the loop can sit is 189 MHz/V there (schematic,
oscillator bench, 2026-12-21).

## Status

Fixed for the collapse. The remaining spread of Kv/f over process is recorded in "VCO gain over
frequency wider than planned".
