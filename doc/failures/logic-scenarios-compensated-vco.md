# Logic bench: two cases found no operating point on the low-noise VCO

## Symptom

In the clean-clone CI run on 2026-12-21, the logic bench exited with 1 at the typical corner. Two cases
could not run. They failed to build a scenario, and no logic check failed:

    band_boundary: could not run: ScenarioError: no N and temperature in range puts the target midway between two bands
    relock_off_frequency: could not run: ScenarioError: no band saturates 0.5% from the target in range

Because `relock_off_frequency` did not run, the planted fault `relock_rule` could catch nothing.

## Cause

Both scenarios use the die temperature to slide a band's frequency onto an exact point. One point is the
target midway, in counts, between two bands at `vmid`. The other is a range end 0.5% short of the
target. The low-noise VCO reference mixes PTAT and CTAT currents. With it, the bands at the typical
corner move by much less with temperature. Band 0 at `vmid` is 485.5, 488.0 and 491.1 MHz at -40, 25
and 125 C. Band 4 is 787.9, 779.5 and 768.3 MHz (fit of 2026-12-21, logic bench). At the five legal
N, no band pair and no range end crosses its target inside -40 to 125 C.

## Fix

When the fitted oscillator has no such point, the two cases scale all of its frequencies by one factor,
as on a slightly faster or slower die. They try 0.5% steps out to 5% either way and take the first
factor that gives the point (the logic's description, under Recovery). The oscillator bench spans -21%
to +24% between the corners, so each factor is a die inside that spread. The factors found were -1.0%
for `band_boundary` and -0.5% for `relock_off_frequency` (parameters of the logic bench at
tt_1v80_25C, 2026-12-21). Both cases pass on the RTL. With the `relock_rule` patch applied to a copy of
the RTL, `relock_off_frequency` fails ("lock at another band not reached in 1500 cycles (state
LOCKED)"). The scenario search has tests with a known answer.

## A third case: the end band's check under held units

With C2 at 13 units (CI run of 2026-12-21), `end_band_beyond` failed its check, `assert (1 == 0)`.
In that case band units 0 to 4 are held switched out, so the logic's bands 0 to 5 all give the
model's band 5. The search tried bands 4, 2, 1 and 0. Bands 1 and 0 counted alike, and on a tie the
search keeps its last binary trial, band 1, as the logic's description says. The loop locked there on
target. The check had asked for logic band 0 itself. It now asks that the band the logic kept gives
the model's end band, which is what the case is about. All ten cases pass on the fitted model of that
run. `relock_off_frequency` still fails with the `relock_rule` patch applied.
