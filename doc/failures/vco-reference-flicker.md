# Flicker noise of the VCO's V-to-I and references sets the jitter

## Symptom

The model bench's random jitter estimate at 1 GHz, integrated from 10 kHz to 25 MHz, was about
63 ps rms at every corner against the specification's 12 ps (estimate, model with schematic
`.noise` and the ring's impulse sensitivity function, model bench, 2026-12-21). Nearly all of it
came from one source:

| Corner | Total (ps) | V-to-I and references (ps) | Ring devices (ps) | Filter (ps) | Pump (ps) | Reference buffer (ps) |
|---|---|---|---|---|---|---|
| tt_1v80_25C | 63.4 | 63.1 | 5.88 | 1.08 | 0.38 | 0.03 |
| ss_1v71_125C | 63.5 | 63.2 | 5.52 | 1.09 | 0.44 | 0.04 |
| ff_1v89_m40C | 50.6 | 50.4 | 5.09 | 0.94 | 0.29 | 0.03 |

## Cause

The ring's six starvers copied the current of two small reference devices in `vco_control`: `Xnb`
(nfet_01v8, 0.5/0.3 um, one eighth of a bottom starver) and `Xpb_m` (the same size, for the top
reference). Their flicker noise, and that of the PTAT and CTAT mirrors and the bias block behind
them, reached every starver at once with the mirror's gain of 8, so it moved every edge of the cycle
the same way and acted as a noise voltage at `vctrl`. Referred there, it was about 2e-12 V^2/Hz at
1 MHz at tt_1v80_25C, which with Kv of 402 MHz/V gave -68 dBc/Hz of free-running phase noise at
1 MHz. The loop suppresses it only below its bandwidth (1.0 to 2.8 MHz over the corners), so the band
from about 2 to 25 MHz carried most of the integral.

At 3 MHz the noise of the starver currents, relative to their own size, was -126 dB/Hz at
tt_1v80_25C (`.noise` of the control deck, schematic). `Xnb` gave 30% of it, the bias block about
30% (mostly the white noise of its PTAT core), the PTAT and CTAT diodes and mirrors 24%, and `Xpb_m`
7%. The reference needed about 16 dB less from 2 to 25 MHz.

## Fix

The ring's stage is unchanged. `vco_control` now works as follows.

- The base current (PTAT and CTAT) is collected in its own PMOS diode `Xpbase` and reaches the
  reference through `Xsum_base`, whose gate is filtered at about 80 kHz (370 kohm of `res_high_po`
  and 5 pF of `cap_mim_m3_1`). The bias block's, the diodes' and the base mirrors' noise stops there.
  A switch across the filter resistor stays on for about 0.4 us after the base current appears,
  because the filter's 2 us time constant would otherwise still be settling when band search starts
  1 us after `pd` falls. In a transient from `pd` with the bias block, both starver currents are within
  0.5% of their final value 0.5 to 0.8 us after `pd` falls at the three corners.
- The reference diode `Xnb` and its copy `Xpb_m` are nfet_01v8 15/2.85 in 30 fingers of 0.5 um
  (`nf=30`), at about 130 uA, four times the old reference current. The narrow fingers keep most of
  the old 0.5/0.3 diode's ratio to the starvers over the corners, and the long channel gives about
  70 times its area per unit current. Each is one device: drawn as 30 separate instances, the two
  made every ring transient about 50% slower.
- The V-to-I carries twice its old current (Rp 57 kohm, Rn 38 kohm, `Xip` 48/1, `Xin` 24/1, `Xsq`
  0.84/18), and its mirrors copy it twice into the reference. The NMOS mirror of the PMOS half is
  nfet_01v8_lvt over `res_high_po` (14 kohm for the 6/1 diode), which cuts its own noise by about
  10 dB and leaves `np` where it was.
- The long diode's ratio to the short starvers rises when hot. The base is now 1.125 times PTAT and
  2.125 times CTAT, so it falls about 5% from -40 to 125 C. At a fixed `vctrl` the ring then loses
  10% from -40 to 125 C (tt_1v80_25C, band 6), where the old design lost 12%.

At 3 MHz the relative noise of the starver currents is now -144.2 dB/Hz at tt_1v80_25C, -143.7 at
ss_1v71_125C and -145.8 at ff_1v89_m40C. `Xnb` gives 41% of it, `Xsum_base` 19% and `Xpb_m` 9%.
The changes raise the VCO's supply current by 0.19 to 0.28 mA over the corners (0.21 mA at
tt_1v80_25C), and its input capacitance at `vctrl` from 69 to 146 fF. The V-to-I's own pole is at or
above 100 MHz at every corner. These figures are from the schematic's `.noise`, AC and operating point
runs of the control deck on 2026-12-21, with signoff's simulator settings.

The ring's frequency moves little against the old design (schematic, 12 ns runs of the oscillator
deck with signoff's settings, 2026-12-21):

| Corner, temperature | Band, `vctrl` | Old (MHz) | New (MHz) |
|---|---|---|---|
| ff_1v89_m40C, -40 C | 0, 0.8925 V (`vmid`) | 634.6 | 634.3 |
| ss_1v71_125C, 125 C | 7, 1.14 V (window top) | 1088.0 | 1064.9 |
| tt_1v80_25C, -40 C | 6, 0.716 V | 1087.1 | 1037.9 |
| tt_1v80_25C, 25 C | 6, 0.716 V | 1023.5 | 991.8 |
| tt_1v80_25C, 125 C | 6, 0.716 V | 954.6 | 930.1 |

Band 0 at `vmid` at ff_1v89_m40C and -40 C sets a hard limit: band search parks with `cal_fail`
when the slowest band there runs more than 3 counts in 32 (about 656 MHz) above 600 MHz.

ngspice reads `nf` differently without signoff's `ngbehavior=hsa`. Without it the 30-finger diode is
5 to 9% stronger at a fixed gate voltage, so the tuning curves move a few percent. Runs by hand
(`make model`, `make noise` and the other make targets) made before 2026-12-22 read no start-up
file. They now read the same settings as the benches under signoff.

## Attempts

Each jitter figure is an estimate from the model bench (schematic block runs, 2026-12-21) at the
corner given, run by `signoff sim` unless `make model` is named.

| Attempt | Change | Jitter (ps) | Cost |
|---|---|---|---|
| 0 | the old design | 63.4, 63.5, 50.6 at tt, ss, ff | |
| 1 | the base filter, a reference of 30 separate 0.5/3 fingers at four times the current, the V-to-I doubled, the degenerated mirror, a flat base | 9.02 at tt (`make model`) | Kv 199 to 469 MHz/V against 186 to 435. The model bench failed, because the long diode's ratio rose with heat and no temperature ramp made the band step 5 to 6, the largest in use. |
| 2 | attempt 1 with the base tilted (0.9 PTAT, 2.35 CTAT) and fingers of 0.5/2.9 | 9.94 at tt (`make model`), 9.67 at ss | Every model row at tt and ss and every oscillator row at ss met, but the 60 finger instances made every ring transient about 50% slower (the ISF run 92 s against 61 s side by side, and the oscillator bench 12.7 and 11.3 CPU minutes at ss). |
| 3 | each reference one 30-finger device, one leg for each mirror, one square-law device, base 0.8 PTAT and 2.45 CTAT, L 3.1, trimmed in runs outside signoff | 9.90 at tt (`make model`), 9.45 at ss, 8.37 at ff | The lock from reset failed at ff (N = 12, -40 C): under signoff's settings the diode was weaker than trimmed, band 0 ran at 703 MHz at `vmid`, and band search parked. |
| 3, retrimmed | L 2.85, base 1.125 PTAT and 2.125 CTAT, `Xpb` 4.05 um, trimmed with signoff's settings | 9.63, 9.62, 8.35 at tt, ss, ff | Every model and oscillator row met at the three corners. Kv where the loop can sit is 207 to 495 MHz/V against 186 to 471, and the window's top at ss_1v71_125C and 125 C is 1062.7 MHz against 1085.6 (oscillator bench). The ring transients cost about 10% more than the old design's (the ISF run side by side). |

## Status

Fixed. The row `jitter` is met at every corner, and the stretch row (9 ps) at ff_1v89_m40C alone.
