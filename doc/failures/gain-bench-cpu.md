# Gain bench: CPU over its budget

## Symptom

The gain bench took 4.9 to 5.9 CPU minutes a corner under `signoff sim` on 2026-12-22 (model,
schematic blocks with the extracted `pfd_cp`, other simulations on the machine), against the plan's
3 minutes a corner.

## Cause

The bench must give exactly the model bench's `bw_min_mhz`, `bw_max_mhz` and `pm_min_deg`, so it
makes the model bench's runs for every value that those figures read, from the same decks. The three
tuning runs take most of the time. At `tt_1v80_25C` the runs took:

| Run | CPU (s) |
|---|---|
| `tuning_m40C`, `tuning_25C`, `tuning_125C` | 94.6, 92.3, 80.2 |
| `pump_currents`, `pump_timing` | 13.7, 20.1 |
| `filter_ac` | 13.6 |
| `dividers` | 24.2 |
| `startup` | 13.2 |

None of the tuning runs' 60 points can be left out without moving the figures. Every operating point
at a temperature reads that temperature's own curves. Bands 1 to 3 and 5 are interpolated from bands
0, 4 and 6. The points at 0.40 and 1.30 V lie outside the window, but the monotone cubic's slope at
each window edge is taken from the neighbouring point outside it, so Kv and the lock voltages near the
edges depend on them. The divider's rise delay and `vmid` cost 37 s between them and are read by the
margin and by the choice of the search's band.

## Status

Open. The bench is kept exact, and its `minutes` is 15. A fault on the loop's gain now reruns about
5 CPU minutes a corner in place of the model bench's 11 to 12 (`signoff sim`, the same day). Cutting
the tuning runs' span or step would move the model bench's curves as well, and was not done.
