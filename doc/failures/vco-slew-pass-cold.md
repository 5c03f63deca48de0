# VCO: band drivers stalled at slow and cold

## Symptom

The model bench at the crossing `ss_1v71_m40C` stopped in its fit with "the unit's out ramp in
tracking mode has not ended within 1.5e-05 s (share 0.997)". In the fit's driver run
(`band_step_drivers`, schematic, 2026-12-21) the gates `g3a` and `g3b` fell only from 1.710 V to
1.695 V and 1.701 V in the 15 us after `bt3` rose. In fast mode the same gates fell in about 50 ns.
No CI corner showed it, because the band-step runs are made at the corner's own temperature and CI
has no slow corner at -40 C.

## Cause

In tracking mode the NMOS limiters of the ramps take their gate voltage `ns` from the `islew` diode
through `Xns_pass`, an NMOS pass device. At ss, 1.71 V and -40 C the diode sits at 1.273 V, while
the NMOS alone passes only up to 1.114 V. The limiters then see about 0.16 V less than the diode's
gate-source voltage, so in weak inversion they carry a small fraction of their 60 nA.

The same node was loosely held at the CI corners too. At `ss_1v71_125C` the NMOS was barely on,
and `ns` sat 21 to 27 mV above `islew` during a ramp because the limiters' drain steps pumped it.
That made the out ramp faster than its sizing intends.

## Fix

`Xns_passp`, a minimum PMOS with its gate on `band_fast`, now sits beside `Xns_pass`, so the slow
mode passes `islew` through a full transmission gate. In fast mode `band_fast` is high and the
PMOS is off, and `Xns_fast` still drives `ns` to the rail. The top limiters' path (`Xps_pass`)
passes `pslew` near 1.04 V with 1.7 V of gate drive and was left as it was.

These are the fit's band-step runs at each corner before and after the change (schematic,
2026-12-21, tracking mode, bits of band 3, 10 to 90% of the unit's switched load).

| Corner | Out, before | Out, after | In, before | In, after |
|---|---|---|---|---|
| `tt_1v80_25C` | 3.45 us | 3.50 us | 1.43 us | 1.43 us |
| `ss_1v71_125C` | 2.40 us | 3.68 us | 2.74 us | 2.74 us |
| `ff_1v89_m40C` | 2.33 us | 2.30 us | 0.60 us | 0.60 us |
| `ss_1v71_m40C` | did not end | 6.46 us | not reached | 3.15 us |

After the change `ns` equals `islew` within 1 mV at the three CI corners. The fast-mode ramps did
not move. The out ramp at `ss_1v71_125C` is now slower, because the pumped `ns` no longer speeds it.

The model bench at the three CI corners after this change and the next one (band 6 in the tuning
runs) is recorded in "Model: the period is not linear in the band units". Every row is still met,
and the ramps' peak phase error fell at tt and ss. The VCO block deck, measured from 1 us, gave
747.5 MHz at `tt_1v80_25C`, 676.8 MHz at `ss_1v71_125C` and 852.3 MHz at `ff_1v89_m40C` (band 4,
0.85 V, schematic, 2026-12-21, 2.7 to 3.2 CPU minutes each).
