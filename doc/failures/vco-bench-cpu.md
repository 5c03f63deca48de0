# Oscillator bench: CPU over its budget

## Symptom

In the clean clone's `.ci/run` of 2026-12-21 (schematic, every bench at once on 8 cores), the
oscillator bench took 7.1 to 9.9 CPU minutes for one temperature end, so 14.8 to 18.1 minutes a
corner with both ends, against the plan's 8 minutes a corner.

## Cause

Each temperature end simulates 2 us of creep (bands 7 and 0 at the window's centre) and 38 tuning
points. The deck has 1684 equations (about 250 transistors with the bias block, the output chain and
the prescaler, and 106 poly resistors), and the transistor models take about three quarters of
each Newton iteration. The runs of the bench as it stood, at `ff_1v89_m40C` and -40 C (schematic,
the CI run's decks rerun by hand, without signoff's start-up file, three at a time, 2026-12-21):

| Run | Simulated | Step cap (ps) | Time points | Newton iterations | CPU (s) |
|---|---|---|---|---|---|
| band 7, creep | 1 us | 20 | 57 710 | 268 547 | 201 |
| band 7, four points | 128 ns | 20 | 7 330 | 34 243 | 33 |
| band 0, creep | 1 us | 25 | 42 625 | 180 557 | 135 |
| band 0, four points | 128 ns | 25 | 5 489 | 23 212 | 21 |
| band 3, five points | 160 ns | 24 | 7 311 | 32 865 | 26 |

The two creep runs alone take 5.6 CPU minutes there, more than the 4 minutes that the budget leaves
for one temperature end. Their span is part of the creep row, so they cannot be shortened. At this
corner the step caps already sit where the Newton iterations per microsecond are fewest (see below).
Larger steps need more iterations each (8.2 a step at a 40 ps cap against 4.7 at 20 ps), which
outweighs the time points they save.

## Changes made

| Change | Effect |
|---|---|
| Each tuning point runs 22 ns instead of 32 ns, and its frequency is a least-squares period through the rising and the falling edges of `clk_out` over 8 to 22 ns, with one offset for each edge kind, in place of the first and last rising edges over 12 to 32 ns | 31% less simulated time in the points. Over the 228 points of the CI run, the new reading lies within 0.0095% rms (0.036% at most) of a fit over 8 to 32 ns, and the old one within 0.0104% rms (0.034% at most) |
| KLU in place of Sparse 1.3 | the matrix factor and solve take about a quarter less time, and the figures move only within their own scatter |

The bench before and after these changes, run side by side with other simulations on the machine
(`signoff sim`, schematic, 2026-12-21), took 12.1 and 9.8 CPU minutes at `ff_1v89_m40C` and -40 C
(19% less), and 9.2 and 7.6 at `ss_1v71_125C` and 125 C (18% less). After the changes, the six
temperature ends took 8.5 and 7.1 (tt), 8.1 and 6.7 (ss) and 9.8 and 8.1 (ff) CPU minutes, with other
simulations on the machine (load average 4 to 13).

Against the CI run, over all six ends, the frequencies moved by 0.04% at most, the overlap by 0.07
percentage points, Kv and Kv/f by 0.6% at most (the Kv at the window's upper edge leans on points
only 40 mV apart), and the creep by 0.009 percentage points at most (band 7 at
`tt_1v80_25C` and -40 C, -0.013% before and -0.022% after). The creep runs themselves did not change
except for KLU, so that last change is the scatter of one creep run: each edge is interpolated to
about 1 ps rms, and the early window is 20 ns long.

## Options tried

The first six rows are from the earlier round. The rest were run on the first 300 ns of band 7's
creep run at `ff_1v89_m40C` and -40 C, against 79 832 iterations and 1444.90 MHz over 30 to 50 ns for
the bench's setting (20 ps cap, trap, Sparse 1.3), unless the row names band 0.

| Change | Result |
|---|---|
| `.options bypass=1` | 20% faster, but the operating point at `ss_1v71_m40C` came out wrong (kit buffer outputs at 0.8 V), so it was dropped. On band 7 at `ff_1v89_m40C`, without signoff's start-up file, the ring then read 1665 MHz against 1449 MHz |
| a 60 ps step cap, step set by the truncation error | 38% faster per microsecond, but the frequency reads 0.8% low and a settled ring shows 0.09% of creep |
| 40 ps steps for the creep runs | 20% faster; edges scatter by 3 to 7 ps rms, so a 20 ns window reads up to 0.06% off |
| the bank cut from four to two parts a unit | about 160 transistors fewer in the deck than the first cut (about 420) |
| the creep run split in three: the middle 50 to 930 ns, which no window reads, at about 25 steps a cycle, then the late 70 ns restarted from its node voltages at the band's step | 8.2 to 7.1 CPU minutes at ss_1v71_125C and 125 C, but 10.3 to 11.4 at ff_1v89_m40C and -40 C, where band 7 at about 1.45 GHz gains nothing from coarser steps (7.9 iterations a step at 40 ps against 4.7 at 20 ps); every figure within 0.01% of creep and 0.2% of Kv. Not kept, because it saves nothing at the corner that costs most |
| `.options sparse`, looser `abstol` and `vntol`, step caps of 60 and 80 ps | 0 to 5% fewer iterations; above 40 ps the truncation error still holds band 7's step near 37 ps |
| step caps of 40 and 60 ps | 122 205 and 124 047 iterations, 23% and 26% of steps rejected; 0.76% and 1.27% low |
| step caps of 14 and 10 ps | 101 412 and 117 513 iterations |
| band 0 with caps of 18, 25 and 40 ps | 66 355, 54 370 and 57 051 iterations |
| `reltol` of 2e-3 and 5e-3 (without signoff's start-up file) | the same 4.7 iterations a step; no saving |
| `itl4=20` | the same run to the last iteration: every rejected step came from the truncation error, none from Newton |
| `trtol` of 25 and 100 | 5% and 8% fewer iterations (band 0: 4% at 100), frequency within 0.01%. Not kept: with the truncation error out of the step control, a fixed step sits close to the point where the iterations jump (next row) |
| fixed steps of 30 and 40 ps (`trtol=1000`) | 59 821 and 111 291 iterations; 0.47% and 1.13% low |
| `method=gear` with caps of 20, 40 and 60 ps | 101 320 to 107 743 iterations; 0.6% to 1.2% low |

At `ss_1v71_125C` and 125 C, band 0 (408 MHz) took 14 508, 12 057 and 10 276 iterations for 100 ns
with caps of 25, 32 and 40 ps, so a coarser creep step would help there. The creep runs keep 25 ps,
because at `ff_1v89_m40C` the 40 ps cap costs more and the early window's edges scatter more.

## Five corners

With five corners in CI the plan's budget became 6 CPU minutes a corner, both temperature ends
together. The bench as it stood took 10.3 at `ss_1v71_125C` and 13.7 at `ff_1v89_m40C` under
`signoff sim` on 2026-12-22 (schematic, other simulations on the machine). Two changes were made:

| Change | Effect |
|---|---|
| The creep windows are read like a tuning point, by one least-squares period through the rising and the falling edges, in place of the first and last rising edges | On band 7's creep run at `ss_1v71_125C` and -40 C the first and last edges read the 30 to 50 ns window 0.008% to 0.010% above the rising-edge and the falling-edge fits, which agree within 0.002%, so the old reading gave +0.003% of creep where the fit gives +0.014%. On synthetic edges with 3 ps of scatter the fit scatters less than half as much |
| Band 0's points run at 25 ps as before, and its creep run then runs alone at 50 steps a cycle of its centre point in place of 25 ps | At `ss_1v71_125C`, where that is 40 ps, band 0's two runs took 74 and 84 s against 94 and 101 s (-40 C and 125 C). A 1 us run there at 38 ps read the creep within 0.004 percentage points of one at 25 ps. At `ff_1v89_m40C` and -40 C, where it is 31.6 ps, the creep run took 175 211 iterations against 181 525 at 25 ps, about the same CPU |

Every range, window and overlap figure at `ss_1v71_125C` and `ff_1v89_m40C` stayed the same to the
printed digit, and the Kv figures moved by 0.15% at most (the least Kv at ss and 125 C, 212.3 to
212.6 MHz/V), because band 0's centre point now comes from a 22 ns point and no longer from the
creep run's late window. The creep moved by up to 0.011 percentage points, the scatter of the old
reading.

After the changes the bench took these CPU minutes (`signoff sim signoff/spikel.toml oscillator
--corner NAME -j 1`, schematic, 2026-12-22, load average 2 to 5):

| Corner | -40 C | 125 C | Both |
|---|---|---|---|
| tt_1v80_25C | 5.1 | 4.6 | 9.7 |
| ss_1v71_125C | 5.1 | 4.9 | 10.0 |
| ff_1v89_m40C | 7.3 | 5.5 | 12.7 |
| ss_1v71_125C_rlow | 5.7 | 4.9 | 10.6 |
| ff_1v89_m40C_rhigh | 5.3 | 4.6 | 9.9 |

Band 7's run, its 1 us creep run at 20 ps and four points, takes 131 to 182 s of it, 42% to 55%. At
`ff_1v89_m40C` and -40 C band 7 runs at about 1.45 GHz, where 20 ps is already coarser than 50 steps a
cycle and where larger steps cost more iterations (see the options above). That run and band 0's
creep run alone take 5 minutes there, against the 3 that the budget leaves for one temperature end.

Two more options were tried and not kept:

| Change | Result |
|---|---|
| the prescaler and the counter's clock input left out of the creep runs | 13% less CPU on 150 ns of band 7 at `ff_1v89_m40C` and -40 C, but the output buffer then loses its next stage, which every bench must keep |
| tuning points of 16 ns, read over 6 to 16 ns | 27% less simulated time in the points, and the readings lie within 0.008% rms of the 8 to 22 ns ones at `ff_1v89_m40C`. The window is 10 ns in place of 14 ns, so each point would scatter about 1.7 times as much, which would put about 1.5% of scatter on the Kv at the window's upper edge from points 40 mV apart |

## Status

Open. The bench's `minutes` is 45 for each run (25 until the afternoon of 2026-12-22, when this machine ran ngspice up to 3.4 times as slowly). Within the creep row's span and with this
deck's cost per step, the two creep runs set a floor of about 5 CPU minutes for one temperature end at
`ff_1v89_m40C`, and the bench takes 9.7 to 12.7 CPU minutes a corner against a budget of 6, 52.9 at
five corners against 30. The last clean-clone CI run read 0.76 to 0.86 of this bench's CPU as it was
measured here, so CI will spend about 42 minutes on it. The README's section on CPU time shows where the
difference is taken from.
