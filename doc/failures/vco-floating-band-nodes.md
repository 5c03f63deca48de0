# VCO band units: floating plate node while a unit is off

## Symptom

Started from its operating point in the oscillator deck (bias, filter, out_buffer and
prescaler as loads), the VCO at tt_1v80_25C, band 6 and 0.7585 V reads 993.8 MHz over
10 to 20 ns, 1008.1 MHz over 50 to 100 ns and 1015.2 MHz over 250 to 300 ns, and it is still
rising. The loop bench presets the control voltage from short runs, so it starts about 1.5%
off target.

| Window (ns) | 10-20 | 20-30 | 50-100 | 150-200 | 250-300 |
|---|---|---|---|---|---|
| f (MHz) | 993.8 | 999.7 | 1008.1 | 1013.0 | 1015.2 |
| off plate `xvco.xc00.p0` (V) | -0.57 .. 1.13 | | -0.33 .. 1.22 | -0.31 .. 1.24 | -0.29 .. 1.27 |

## Cause

Each part of a band unit is a MIM from the ring node to a plate node, and a switch from the
plate node to `vss`. While the switch is off, nothing but the switch's own leakage holds the
plate, so the operating point leaves it at 0 V while the ring node sits at its trip point
(0.87 to 0.89 V). Once the ring swings, the plate follows the node with a coupling of about
0.86 and goes down to -0.57 V. Its drain junction and the `lvt` switch channel, reversed,
then conduct at the bottom of every cycle and pump the plate upward. The pumping slows as
the plate rises, so the level approaches its end point over microseconds, and the
conduction loss, and with it the frequency, moves all the while.

The plate of a unit that is on swings from -0.21 to 0.19 V (the switch's own drop). That
node is held by the switch, does not drift, and its junction stays below 0.25 V forward.

## Options tried

Every run below is the same deck at tt_1v80_25C, band 6, 0.7585 V, unless a corner is
named.

| Change | f at 10-20 ns (MHz) | drift to 250-300 ns | Other result |
|---|---|---|---|
| none (first cut) | 993.8 | +1.55% | |
| keeper `pfet_01v8` w 0.42 l 1 across each MIM, gate on the switch gate | 645 | -0.19% by 150 ns | |
| same keeper at l 0.15 | 812.7 | -0.01% by 100 ns | ss_1v71_125C band 7 at 1.30 V: 887 MHz |
| switch on the node side, MIM from the plate to `vss` (w 0.42 l 0.5, MIM 1.7 um) | 1032.6 | -0.07% | no oscillation from the operating point at ss_1v71_125C, band 0, 0.40 V |
| same, switch w 0.84 l 0.15 | 842.7 | -0.05% | starts after about 35 ns at that point |
| `nfet_01v8` switch in place of `lvt` | 971.2 | +1.8% by 200 ns | |

A keeper across the MIM holds the plate at the node's level, and the ring settles within
10 ns. Its channel is inverted over the top of every swing, though, and its gate and
junctions then load the node directly. That costs about 20% at the upper bands, and band 7
at 1.30 V falls to 887 MHz at ss_1v71_125C, below the 1080 MHz coverage limit. A keeper
that is weak over the whole swing cannot also win against the switch leakage at the
operating point, because the node then sits mid-rail.

Moving the switch to the node side removes the coupled swing from the off plate, and the
ring settles within 10 ns. The on switch then sits at its operating point with only about
0.24 V of overdrive, and at ss_1v71_125C, band 0 and 0.40 V the operating point is stable,
so the ring never starts in simulation. A small creep remains (-0.05 to -0.07% over 300
ns), because the switch's channel charge moves the slow ramp gate, which the 60 nA driver
restores over about 100 ns.

The switch must not be made regular-VT: its junction, not its channel, then carries the
pumping, and the drift grows.

## Fix

The gates of removed parts now sit at `vkeep` instead of `vss`. `vkeep` is the gate voltage of a
diode of ten switch widths that carries both slew currents (about 1.8 uA), so a removed part's
switch is a 0.18 uA sink on its plate. The plate settles where the switch's own channel,
conducting backwards at the bottom of each swing, returns that current. Near that point the plate
sees a small-signal resistance of about 0.2 Mohm, so it settles within a few ring cycles, with its
lowest point a few tens of mV below `vss`. In the old cut the same mechanism had only leakage to
balance, which is why it took microseconds.

The plate has no other DC path, so the sink's average is zero and it costs no supply current. The
on state is unchanged and draws nothing from `vkeep`. No device was added to the plate, so a
removed part's residual load is the switch alone. The limiters and the slew diodes moved onto
`vkeep` with the gates, so the slew currents are unchanged.

The sink was sized on three settings, each run 1 us at the window's centre in band 7 (schematic,
oscillator deck, 2026-12-21):

| Sink (diode widths) | Creep, 30 ns to 1 us | Other result |
|---|---|---|
| 45 nA (40) | -0.07% at ss_1v71_m40C, all of it before 100 ns | |
| 0.18 uA (10) | -0.035% at most over the six points (table below) | chosen |
| 0.6 uA (3) | -0.070% at ff_1v89_m40C | band 4 at 0.85 V 1.3% faster than at 0.18 uA |
| 1.8 uA (1) | -0.10% at ff_1v89_m40C, over about 300 ns | band 4 3.2 to 4.7% faster |

A res_high_po of about 1 Mohm to mid-supply was not used, because its model puts about 20 fF of
poly capacitance at each end, several times the 3.7 fF part it would hold. A long device that
conducts while the part is removed has the same problem in strong inversion, because its channel
then couples the plate to its gate.

The oscillator bench's creep figures (schematic, `signoff sim` at each corner and temperature end,
2026-12-21):

| Corner | Temperature | Band 7 at the window's centre | Band 0 at the window's centre |
|---|---|---|---|
| tt_1v80_25C | -40 C | -0.013% | -0.016% |
| tt_1v80_25C | 125 C | -0.019% | -0.011% |
| ss_1v71_125C | -40 C | -0.006% | +0.015% |
| ss_1v71_125C | 125 C | +0.005% | +0.008% |
| ff_1v89_m40C | -40 C | -0.028% | -0.003% |
| ff_1v89_m40C | 125 C | -0.035% | +0.004% |

## Status

Fixed. The oscillator bench prints `creep_pct` at both temperature ends of every corner, and the
project row `creep` holds it to 0.1%.
