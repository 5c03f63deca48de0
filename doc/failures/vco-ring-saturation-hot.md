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

## Status

Open. A fix belongs in the ring stage, for example wider starvers with a lower overdrive
at the top current, so that they stay in saturation at 1.71 V and 125 C. The 40 ns runs of
the oscillator bench also read the top points before the band units have settled (see the
note "VCO band units: floating plate node while a unit is off"), which lowers the quoted figures further.
