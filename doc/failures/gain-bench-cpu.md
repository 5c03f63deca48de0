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

## Profile of a tuning run

Two tuning runs were profiled on 2026-12-22: `tuning_25C` at `tt_1v80_25C` and `tuning_m40C` at
`ff_1v89_m40C`. Each deck is the one that the bench wrote into its `signoff sim` run folder, run by
hand with `ngspice -b` and the run folder's start-up file, with `rusage` after every point (schematic
blocks, two runs at a time, load average 4 to 6). Each band's row sums its five points.

| Corner, temperature | Band | Time points | Rejected | Newton iterations | Iterations a time point | Operating point iterations | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_1v80_25C, 25 C | 0 | 4430 | 95 | 15 547 | 3.51 | 1650 | 30.3 |
| | 4 | 4511 | 152 | 17 463 | 3.87 | 1662 | 37.5 |
| | 6 | 4635 | 242 | 19 006 | 4.10 | 1750 | 39.3 |
| | 7 | 4695 | 284 | 19 809 | 4.22 | 1638 | 40.1 |
| ff_1v89_m40C, -40 C | 0 | 4528 | 132 | 17 574 | 3.88 | 3649 | 38.6 |
| | 4 | 4615 | 170 | 20 052 | 4.34 | 3669 | 50.4 |
| | 6 | 4725 | 235 | 21 492 | 4.55 | 3674 | 43.4 |
| | 7 | 4820 | 289 | 22 527 | 4.67 | 3679 | 46.9 |

The whole runs took 148 and 180 s. Every point runs at the 20 ps cap for nearly all of its 17 ns
(850 steps at least), and reading the deck takes about 2 s. Each point's operating point took 320 to
353 iterations at 25 C and 729 to 738 at -40 C, which is 8% and 15% of the analysis time. Every one
of them began with ngspice's direct Newton attempt, which failed after its 100 iterations, and then
converged by dynamic gmin stepping. The CPU of a band scatters by up to a quarter between runs of
the same deck on this machine, so the iteration counts are the measure to compare.

## Options tried

| Change | Result | Kept |
|---|---|---|
| Step cap of 30 ps for bands 0 and 4 (tt_1v80_25C, 25 C) | About a quarter fewer iterations in those bands, but band 0 reads 0.011% to 0.080% low and band 4 0.045% to 0.132% low | No |
| Step cap of 40 ps for bands 0 and 4 (same run) | About a third fewer iterations, band 0 0.041% to 0.148% low, band 4 0.119% to 0.344% low | No |
| `noopiter`, so that the operating point starts with gmin stepping | 100 fewer iterations each operating point, and the same solution to the bit in the ring decks | Yes |
| `noopiter` with `itl2=100` (ff_1v89_m40C, -40 C) | 624 to 635 iterations each operating point against 628 to 637 with `noopiter` alone, node voltages within 0.6 uV | No |
| `noopiter` with `gminfactor=100` (same run) | 569 to 580 iterations each operating point, node voltages within 0.5 uV. About 1% of the run, and no longer the same solution | No |
| KLU for `filter_ac` (tt_1v80_25C) | 32 805 iterations against 8461, because the operating points converge worse | No |
| KLU for `dividers` (tt_1v80_25C) | the same 57 564 iterations and no less factor time | No |
| `filter_ac` reads the centre voltage's operating point from the plot that `keepopinfo` keeps ahead of the AC, in place of a separate `op` | 9 operating points at a corner in place of 12 | Yes |

At `tt_1v80_25C` the step for 50 steps a cycle lies between 34 and 40 ps in band 0 and between 21 and
33 ps in band 4, so the per-band step of the oscillator bench falls inside the two caps tried. The
trapezoidal rule's phase error grows about with the square of the step, and at 30 ps band 0 already
moved by 0.011% at 381 MHz (87 steps a cycle). By that rule a 25 ps cap would still move band 0's
upper points by about 0.035% (not run), more than the 0.02% scatter of a point, so no step was
changed.

The pump runs and `filter_ac` also fail the direct attempt at every operating point at the three
corners run, so they take `noopiter` as well. The `dividers` operating point converges directly at
`tt_1v80_25C` and `ss_1v71_125C_rlow`, so that run keeps the default. The other parts showed no
waste that can go without moving what they measure.

## Changes made

Hand runs of one deck before and after its change, side by side on 2026-12-22 (schematic blocks):

| Run | Corner | Newton iterations | CPU (s) | Results |
|---|---|---|---|---|
| `tuning_m40C` | ff_1v89_m40C | 96 316 to 94 296 | 165.5 to 156.6 | every point the same |
| `filter_ac` | ss_1v71_125C_rlow | 8438 to 6008 | 23.0 to 17.1 | each leakage within 0.006%, the filter values the same to the printed digit |
| `pump_currents` | ss_1v71_125C_rlow | 5651 to 5348 | 19.0 to 18.5 | the same to the printed digit |

The gain bench before and after the change (`signoff sim signoff/spikel.toml gain --corner NAME -j 1`,
model fitted from schematic blocks with the extracted `pfd_cp`, 2026-12-22, one bench at a time with
other simulations on the machine, load average 4 to 6):

| Corner | CPU before (min) | CPU after (min) | `filter_ac` before and after (s) | bw_min_mhz | bw_max_mhz | pm_min_deg |
|---|---|---|---|---|---|---|
| tt_1v80_25C | 8.75 | 9.57 | 27.0, 18.7 | 1.1644 | 2.8725 | 60.933 |
| ff_1v89_m40C | 9.02 | 8.82 | 24.9, 13.7 | 1.361 | 3.9092 | 58.916 |
| ss_1v71_125C_rlow | 9.48 | 8.39 | 21.5, 26.8 | 1.0903 | 2.5592 | 54.12 |

All 60 tuning points at each of the three corners came out the same to the last bit, so the three
figures did not move at all. Of the other parts' values only the filter's moved, its leakages by
0.013% at most (at `ff_1v89_m40C`) and its other values by less than 0.001%. The bench CPU figures
differ by more than the change saves, because the unchanged `dividers` run alone took 34.7 s before
and 67.0 s after at `tt_1v80_25C`. From the iteration counts the change saves about 2% of each
tuning run and about 30% of `filter_ac`, so about 4% of the bench. The fault `circuit_model` and the
model bench make the same runs and save about the same.

The model bench after the change (`signoff sim signoff/spikel.toml model --corner tt_1v80_25C -j 1`,
the same day) gave the gain bench's `bw_min_mhz`, `bw_max_mhz` and `pm_min_deg` above and the jitter
figures of the last CI run at that corner (9.98 ps). It took 15.8 CPU minutes with the same load.

## Status

Open. The tuning runs cannot be made cheaper by a coarser step without moving their points by more
than their scatter, and their operating points, the only other cost outside the 20 ps steps, are now
found without the failed first attempt. In the last clean-clone CI run the bench took 4.0 to 4.5 CPU
minutes a corner against the plan's 3, and the change takes about 4% off that. Its `minutes` is
30, with room for a machine that runs ngspice up to 3.4 times as slowly. A fault on the loop's gain now reruns about 5 CPU minutes a corner in place of the model
bench's 11 to 12.
