# Model: the period is not linear in the band units

## Symptom

With tuning curves of bands 0 and 7 only, and the period taken as linear in the number of band units
switched in, the model's frequency was low by up to 3.9% at band 5 and by 2 to 3% at bands 3 to 6
against ring runs of every band at nine voltages (tt_1v80_25C, 25 C, schematic, `make check-fit`,
2026-12-21). Kv was off by up to 10%.

## Cause

The period does not grow by the same step for each unit switched in: the middle bands run faster than
a straight line between bands 0 and 7 gives. Why the steps differ was not traced.

## Fix

The tuning runs now measure band 4 as well, and the model interpolates the period linearly in the
units between bands 0, 4 and 7. The check is repeated after every change to the oscillator, and its
result is kept in the document Loop model.

## At slow and cold

At the crossing `ss_1v71_m40C` the model with bands 0, 4 and 7 ran 2.0 to 2.8% low at band 5 and
3.2 to 3.9% low at band 6 against the oscillator bench at the same corner (schematic, 2026-12-21,
both run without signoff's start-up file). At N = 20 and -40 C band 6 then reached only 993.8 MHz at
the window's top and band 7 needed 0.467 V, 6 mV below its bottom, so no band locked inside the
window. The oscillator bench itself gave band 6 1033.4 MHz at the window's top. The model bench's ramp
planning stepped between bands 6 and 7 for ever and the bench hung.

The tuning runs now measure band 6 as well, and a ramp plan that would step back to a band it has
just left fails with the two bands named instead of hanging. With band 6 measured, the straight line
between bands 4 and 6 gives band 5 within about 1.3% of the same oscillator bench run.

With band 6 measured and the band drivers' pass gate completed (see "VCO: band drivers stalled at
slow and cold"), `signoff sim signoff/spikel.toml model` at each CI corner on 2026-12-21 gave the
figures below, against the clean-clone CI run of the same day before both changes (model, schematic
blocks, extracted `pfd_cp`). Every row is still met.

| Corner | Bandwidth (MHz) | Least margin (deg) | Jitter, estimate (ps) | Lock (us) | Ramp peak error (ns) | Band steps | CPU (min) |
|---|---|---|---|---|---|---|---|
| `tt_1v80_25C`, before | 1.27 to 2.94 | 56.0 | 9.65 | 6.62 | 2.03 | 2 | |
| `tt_1v80_25C`, after | 1.27 to 2.99 | 56.0 | 9.71 | 6.60 | 1.75 | 2 | 9.1 |
| `ss_1v71_125C`, before | 1.11 to 2.22 | 57.0 | 9.60 | 6.84 | 2.61 | 4 | |
| `ss_1v71_125C`, after | 1.11 to 2.22 | 57.0 | 9.60 | 6.84 | 1.93 | 4 | 8.3 |
| `ff_1v89_m40C`, before | 1.47 to 3.95 | 53.6 | 8.41 | 6.52 | 1.63 | 2 | |
| `ff_1v89_m40C`, after | 1.47 to 3.94 | 53.6 | 8.41 | 6.54 | 1.63 | 2 | 9.0 |

The logic bench (`signoff sim signoff/spikel.toml logic`, 2026-12-21), whose cases close the logic
around the model fitted at tt, passed its ten cases with band 6 measured, with no unknown output
after reset.
