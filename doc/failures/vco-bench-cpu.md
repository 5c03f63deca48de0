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

## Status

Open. The bench's `minutes` stays at 25 for each run. The runs of bands 7 and 0 now take about three
quarters of the bench's CPU. Within the creep row's span and with this deck's cost per step, the two
creep runs set a floor of about 5.6 CPU minutes for one temperature end at `ff_1v89_m40C`, so the
budget of 8 minutes a corner cannot be held.

In the last clean-clone CI run of 2026-12-21 the six temperature ends took 5.5 and 4.7 (tt), 5.1 and
4.5 (ss) and 6.0 and 5.2 (ff) CPU minutes, and 6.4 to 8.2 in a run two hours earlier on a busier
machine. The bench stays over its budget of 8 a corner, and it is the largest share of CI. CI as a
whole took 120.6 and 169.9 CPU minutes in those two runs, inside its 200, after other benches stopped
repeating runs (see the document Benches, under Stored runs).
