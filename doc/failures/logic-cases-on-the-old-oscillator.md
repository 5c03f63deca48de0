# Logic bench: two cases failed on the oscillator before its repair

## Symptom

In a clean clone's CI run on the oscillator before the band bank repair, the logic bench reported
one failure and one case that could not run (schematic fit at tt_1v80_25C, `signoff sim
signoff/spikel.toml logic`, run again by hand on 2026-12-21 with the same result):

- `band_boundary`: N = 14 at 61.3 C, bands 2 and 3 counting 30.30 and 33.70 at `vmid`. The search
  made its neighbour trial and locked at band 3, but 100 cycles after `LOCKED` the model's output was
  still 2740 ppm from the target, outside the case's tolerance.
- `drift_past_last_band`: no band's lock voltage crossed the window's top within -40 to 125 C, so
  the operating point for the case could not be found. The bench counted it as a failure, not a pass.

Because the logic bench failed without the planted fault, the fault `relock_rule` could catch
nothing, and CI failed on both.

## Cause

Both follow the old oscillator's fit. Its Kv/f was 0.5 to 0.86 per volt against today's 0.21 to
0.50, which gave the model of that loop up to 5.1 MHz of bandwidth and 46 deg of margin at tt, so the
loop probably rang for longer after lock was declared. Its drift over temperature was too small at
every band for the window's top to be crossed. The 2740 ppm itself has not been traced further.

## Fix

The repaired oscillator and the re-sized filter were fitted, and the bench was run again (schematic
fit at tt_1v80_25C, `signoff sim`, 2026-12-21): all ten cases pass, `band_boundary` at N = 20 and
0.7 C ends 400 ppm from the target, and `drift_past_last_band` finds its point. Nothing in the cases
or their tolerances was changed.
