# Pump bench: CPU of a mismatch sample on the extracted block

## Symptom

With `pfd_cp` simulated from its extraction, a mismatch sample of the pump bench takes about 41 CPU s
under `signoff sim signoff/spikel.toml pump --samples 20 -j 1`, against about 25 s on the schematic.
The 60 samples of the row `phase_offset_mismatch` then cost about 41 CPU minutes, which puts CI
over its budget.

## Profile

Sample 1 at `tt_1v80_25C`, rerun by hand with the signoff run's start-up file (extracted, 2026-12-21).
Each of the three control voltages is one transient of 58 ns on 2886 equations.

| Item | Each control voltage |
|---|---|
| Time points, accepted and rejected | 1376 and 77 |
| Newton iterations, transient and operating point | 4614 and 547 (dynamic gmin stepping) |
| Analysis time | 7.4 s, of which device load 5.0 s, factor 1.3 s, solve 0.5 s |
| Parse, expansion and setup after `reset` | about 1.8 s |

| Part of the run | Time points |
|---|---|
| Marked spans, -0.3 to +1.6 ns around the two measured edges | about 900 |
| Settling cycle's edges at 2 and 12 ns | about 130 |
| Falling edges of the measured cycles | about 80 |
| Quiet time at the 200 ps ceiling | about 230 |

Each mark is a breakpoint, and ngspice restarts with a step of a tenth of the mark spacing after
every breakpoint, so the marked spans run at about 4 ps a step. A run saving every node with a 5 ps
ceiling shows where the extracted nets switch. Nothing moves from -0.3 to -0.1 ns in the offset
cycles. From the source edge to +0.5 ns the clock buffers, the window comparators and the detector's
flip-flops switch, the pump current flows from +0.6 to +1.2 ns, and the reset path settles by +1.6 ns.

## Changes tried

Offsets of sample 1 at the three control voltages, against the bench as it stood (44.30, 18.83 and
4.14 ps at `tt_1v80_25C`) and against a 5 ps ceiling without marks (43.70, 18.79 and 4.52 ps).

| Change | Iterations | Result |
|---|---|---|
| KLU | 4574 | 44.22, 18.83, 4.14 ps. Kept |
| marks from 50 ps before the earlier source edge | 4423 | 44.03, 18.87, 4.64 ps. In the nominal run at `tt_1v80_25C` with KLU, the offset at 0.40 V moved 1.1 ps and the dead-zone ratio at 1.30 V 0.058 |
| the same, with a 1 ns ceiling between edges | 3914 | 44.09, 18.88, 4.60 ps. At `ss_1v71_125C` the ratio at 0.807 V moved 0.023 |
| the same, without `trtol=1` | 3434 | at `ss_1v71_125C` the offset at 1.30 V moved 2 ps |
| marks every 50 ps | 3406 | 45.80, 20.18, 1.71 ps |
| marks from +0.4 ns | 4024 | 46.91, 19.63, 4.20 ps |
| no marks | 2813 | 46.24, 20.26, 1.09 ps |
| no marks, `chgtol` of 1e-15, 3e-16, 1e-16 and 1e-17 | 4504 to 9470 | 1e-17 agrees with the 5 ps ceiling to 0.06 ps but costs twice the bench |
| no settling cycle | | the first cycle after the operating point moves 0.55 fC less than the next at 0.40 V, so the settling cycle stays |
| `itl1=500` | | the operating point still falls back to gmin stepping, after 500 more iterations |

## Changes kept

KLU is in the bench. The figures moved by 0.3 ps of offset at most, with the same overlap and
dead-zone ratio, at `tt_1v80_25C` and `ss_1v71_125C` (nominal run and samples 1 and 2, `signoff sim`,
2026-12-21). A sample then took 23 to 30 CPU s at `tt_1v80_25C` and 27 to 31 s at `ss_1v71_125C`,
against 31 to 33 s and 34 to 49 s before, with other simulations on the machine. The figures are
sensitive to the steps over the whole span from the source edge to +1.2 ns, and the dead-zone ratio
the most. The nominal run at `tt_1v80_25C` itself reads 0.022 to 0.027 of ratio away from the 5 ps
ceiling.

Later on 2026-12-21 the mismatch samples, which measure the offset alone, took the third row's
scheme: breakpoints from 50 ps before the earlier source edge and a 1 ns cap between edges. Rerun by
hand with the CI run's header and netlist, sample 1 at tt_1v80_25C read 54.0, 34.4 and 22.3 ps against
54.1, 34.2 and 22.3 ps, in 23.1 CPU s against 28.4. Sample 8 at ss_1v71_125C read 105.9, 110.2 and
127.2 ps against 105.9, 110.4 and 127.5 ps, in 25.8 CPU s against 28.3 (extracted). The nominal run
keeps the wider marks for its dead-zone ratio.

In the last clean-clone CI run of 2026-12-21 the bench took 5.3, 5.5 and 6.4 CPU minutes at tt, ss and
ff for the nominal run and 20 samples (7.4 to 8.3 in a run two hours earlier on a busier machine),
within its budget of 12 at the time. Its nominal runs came from the run store, because
`signoff/pfd_cp.toml` had made the same decks.

## Both temperature ends

With five corners the offset rows hold at -40 and 125 C, and the plan's budget became 1.5 CPU minutes
a corner for the nominal runs and 10 a process corner for 20 samples at each end. signoff now runs
three nominal runs at every corner (the corner's own temperature for the dead-zone row, and each end
for the offset row, one of which has the corner's own temperature at ss and ff) and 40 samples at tt,
ss and ff.

A nominal run at a temperature other than the one in the corner's name feeds the offset row alone,
so it now runs the two offset cycles with the samples' breakpoints and ceiling. At `tt_1v80_25C` the
offset read 16.46 ps at -40 C and 29.82 ps at 125 C, against 16.47 and 29.81 ps from the full
nominal run, in 23.5 and 20.3 CPU s against 66.9 and 66.3 s (`signoff sim`, extracted, 2026-12-22).
At ss and ff the end at the corner's own temperature cannot be told from the corner's own run, so it
stays a full nominal run.

Ending an offset run's breakpoints at 1.2 ns in place of 1.6 ns took 8% fewer iterations and left
the offsets of eight samples at `tt_1v80_25C` within 0.21 ps. At `ss_1v71_125C` it moved them by up to
55 ps (sample 20 at -40 C and 1.30 V, 167.4 against 112.0 ps), because the pump current there still
flows after 1.2 ns and the step then grows towards the 1 ns ceiling. It was not kept. With the marks
to 1.6 ns, samples 20 and 8 there read within 2.2 ps of marks to 2.0 ns and within 2.9 ps of a 5 ps
ceiling (173.4 against 170.5 ps for the worst offset).

## Status

Open. The samples take 19 to 23 CPU s each, 14.4 to 14.8 CPU minutes a process corner for 40
samples (`signoff sim ... --samples 20`, extracted, 2026-12-22, with other simulations on the
machine), against the budget of 10. The README's section on CPU time shows where the difference is
taken from.
