# VCO gain over frequency wider than planned

## Symptom

Over the points where the loop can sit (600 to 1000 MHz, control voltage inside the drift window),
Kv/f runs from 0.214 per volt (`ss_1v71_125C` at 125 C) to 0.501 per volt (`ff_1v89_m40C` at
-40 C) against the plan's 0.32 to 0.45. Kv runs from 186 to 471 MHz/V (schematic, oscillator
bench, all three corners at -40 and 125 C, 2026-12-21).

## Cause

Kv/f is the ring's own gain, d(ln f)/d(ln I), times the relative slope of the V-to-I, (dI/dV)/I.
The second factor is set by resistors and mirror ratios, and it holds within about 10% over process
and temperature. The first does not. Driven from an ideal reference current, the ring's gain near
1000 MHz in band 7 is about 0.65 at `ss_1v71_125C` and 0.95 at `ff_1v89_m40C`, because at the slow
corner the inverters, not the starvers, set the edge rate that close to the ring's speed limit.
Within the window the ring's gain also falls as its current rises.

## Attempts

Every run below is a schematic run of the oscillator deck at the six corner and temperature points.

| Change | Kv/f where the loop can sit (per volt) | Kv (MHz/V) |
|---|---|---|
| first cut with the floating plates fixed | 0.22 to 1.19 | |
| narrower starvers at 8 times the reference, V-to-I slope halved, base 2 PTAT + 1.25 CTAT | 0.23 to 0.54 | |
| base held flat over temperature, wider PMOS diode for the NMOS half, square-law device added for a rising slope | 0.214 to 0.501 | 186 to 471 |

Rings tried with an ideal reference current (inverter p 5 to 12 um, starvers from 3/6 to 12/24 um,
starver ratio 4 to 16) all kept the slow corner's ring gain at 0.5 to 0.75 near 1000 MHz in band 7,
against 0.9 to 1.0 at the fast corner.

## Status

Open against the plan's range. The loop's bandwidth follows Kv in Hz/V, and over the measured Kv
the filter's hand calculation keeps the crossover within 1.20 to 3.09 MHz with at least 53.5 deg of
margin (see the filter's comments). A narrower spread needs a V-to-I whose relative slope rises at
the slow corner, or a ring with more speed margin there.
