# CI's CPU at five corners

## Symptom

The clean clone's CI run of 2026-12-22 at five corners (`.ci/run` with an empty HOME, on this machine's 8
cores, load average up to 14) passed, but took 241.6 CPU minutes and 35.6 minutes of wall time,
against the plan's budget of about 210 CPU minutes. On a 2-core machine that is close to the 120
minutes that CI has.

## Where the time went

From each bench's own CPU figure in that run (the README's CPU table):

| Part | CPU (min) | Budget (min) | Over |
|---|---|---|---|
| oscillator, 5 corners, both temperature ends | 47.6 | 30 | 17.6 |
| gain, 5 corners | 21.3 | 15 | 6.3 |
| pump, 20 samples at each temperature end, 3 process corners | 35.8 | 30 | 5.8 |
| loop, 3 corners | 35.1 | 30 | 5.1 |
| pump, nominal runs, 5 corners | 9.6 | 7.5 | 2.1 |
| model, 5 corners | 41.7 | 40 | 1.7 |
| dividers, 5 corners | 5.6 | 5 | 0.6 |
| logic and flow | 10.7 | 13 | -2.3 |
| planted faults | 29.0 | 30 | -1.0 |
| `signoff/pfd_cp.toml` (without its fault) | 2.5 | 10 | -7.5 |
| build and unit tests | 2.7 | | |

## Cause

The oscillator bench's 1 us creep runs hold it above 6 minutes a corner, and each band's creep
needs its 50 steps a cycle (failure note on the oscillator bench's CPU). The gain bench runs the same
block decks as the model bench's fit for tuning, pump, filter, dividers and start-up, at 4.0 to 4.5
minutes a corner (failure note on the gain bench's CPU). The pump's 40 samples take about 12 minutes
a process corner (failure note on the pump bench's CPU). The loop bench at `ff_1v89_m40C` took 15.1
minutes, because its ten-cycle transistor runs took 10.5 minutes there against 5.6 to 5.9 at the
other two corners. The CPU figures were taken with up to 14 processes on 8 cores, and the figures of
earlier runs with less load were 0.74 to 0.92 of those with more, so a 2-core machine may read less.

## Status

Open. No bench was shortened, because each figure needs its run length. The loop bench's transistor
part at the fast corner was cut (next section), and the model fit's operating points were made
cheaper, about 4% of the gain bench (failure note on the gain bench's CPU). A per-band step cap in the
fit's tuning runs moved their points by more than their scatter and was not kept. Scaled to the
morning's machine the two cuts save about 4 CPU minutes, so CI stays near 237, 13% over the plan. The
oscillator's creep runs, the pump's samples and the gain bench's tuning runs are at the floor that
their figures allow, so the budget can be met only by moving CPU between the plan's lines or by a
change of what the rows ask for, which is not the project's to make. A bench now runs one simulation
at a time under `signoff` (section "Simulations at once" below); the last clean-clone run, on a machine
about three times as slow as the morning's, scales to about 233 CPU minutes at the morning's speed,
still 11% over.

## Second clean-clone run

A clean clone of the current design ran `.ci/run` with an empty HOME in the afternoon of 2026-12-22:
exit 0, SIGNOFF PASS for `pfd_cp`, SIGNOFF OPEN for `spikel` with the same one open row and the same
figures as the morning. It took 663.7 CPU minutes and 92.4 minutes of wall time. The machine then ran
every simulation much more slowly: the benches whose code had not changed took 2.1 to 3.4 times their
morning CPU (oscillator 3.44, pump samples 3.04, pump nominal 2.97, dividers 2.12, flow 2.27), 3.02
times in all, and a fresh clone's `make loop` took 21.3 CPU minutes on an idle machine against 9.4 in
the morning. The bench time-outs were raised so that such a machine does not fail CI. The README's
CPU section gives both runs' tables.

## Simulations at once

`signoff` holds one of its cores (its `-j`, all 8 here) for each run of a command bench and sets
`OMP_NUM_THREADS` to that count, but the model and gain benches and their fault ran two block runs or
two logic runs at once. With eight such benches running, CI could put up to 16 simulations on 8 cores,
which fits the load average of up to 14 in the morning's run. On a 2-core machine, `-j 2` would put up
to 4 on 2 cores.

The cost was measured with copies of one deck, the pump's mismatch sample 1 at `tt_1v80_25C` and
-40 C (extracted `pfd_cp`, three transients), started together on the idle machine (2026-12-22, about
21:50 UTC):

| Copies at once | CPU s of each |
|---|---|
| 1 | 48.5 |
| 4 | 54.6 to 57.2 |
| 8 | 52.0 to 69.3, 61.6 on average |
| 16 | 70.0 to 79.7, 74.1 on average |

Twice as many simulations as cores thus cost each one about a fifth more CPU, with nothing gained in
throughput. The benches now take the count from `spikel.environment.simulations_at_once`: under
`signoff`, the cores that it holds for the run (one); by hand, two as before. Verilator's compile in the
model bench takes the same count. The gain bench at `tt_1v80_25C` under `signoff sim`, one run at a
time (model fitted to schematic blocks with the extracted `pfd_cp`, 2026-12-22), gave the same figures to
the printed digit as before (1.1644 MHz, 2.8725 MHz and 60.933 deg) in 5.82 CPU minutes.

A clean clone ran `.ci/run` with an empty HOME with this change (2026-12-22 from 22:07 UTC): exit 0,
510 unit tests passed, SIGNOFF PASS for `pfd_cp`, SIGNOFF OPEN for `spikel` with the same one open row
and the same figures as before (172.2 ps at `ss_1v71_125C`, -40 C, sample 8; faults 3 of 3). It took
652.9 CPU minutes and 102.0 minutes of wall time. The machine ran as slowly as in the afternoon: the
oscillator bench took 164.9 CPU minutes against 163.8. Against the afternoon, the benches that had
always run one simulation at a time took 29% less to 12% more, and those that ran two at once 9% to 23%
less, so this run cannot separate the change's saving from the scatter. All the benches took 647.9 CPU
minutes against 658.2, 1.6% less; scaled from the afternoon design's estimate of about 237 at the
morning's speed, that is about 233 CPU minutes, with the scatter above on it. The
wall time grew by a tenth, because the model and gain benches at the end of the run now make their runs
one after another; at this machine's speed that leaves 18 of CI's 120 minutes.

## Loop bench at the fast corner

The 10.5 minutes of "ten-cycle transistor runs" at ff are the bench's `transistor_cpu_minutes`, which
also holds the transistor start run. Both corners were run again with `signoff sim
signoff/spikel.toml loop --corner NAME -j 1` on 2026-12-22 (extracted `pfd_cp`, the rest schematic),
two runs at a time with other simulations on the machine (load 4 to 5 on 8 cores). Every figure
matched CI's, but each CPU figure was about twice CI's, so only the ratios compare with CI's run.

| Run (CPU s) | tt_1v80_25C | ff_1v89_m40C |
|---|---|---|
| transistor start | 98 | 384 |
| three ten-cycle runs | 207 + 201 + 222 | 252 + 258 + 266 |
| whole bench (min) | 22.5 | 31.0 |

The start accounts for most of the difference. At ff the KLU and plain operating points of the whole
loop fall back and the node shunt converges, and the start run went on through its 55 ns from the
failed KLU fallback before the settings were probed, then solved the shunt's operating point twice
(see the failure note on the operating point's fallback).

The ten-cycle runs at ff take 19% more Newton iterations than at tt, not twice as many. The
undisturbed decks of these runs, rerun by hand with ngspice's `rusage` but without signoff's start-up
file (so the ff run took 15 more points than the bench's), gave:

| Undisturbed run | tt_1v80_25C | ff_1v89_m40C |
|---|---|---|
| span from the written state (ns) | 179.1 | 190.7 |
| time points, accepted + rejected | 9303 + 427 | 10095 + 553 |
| steps under 10 ps (the bench's own run) | 167 | 639 |
| Newton iterations | 40 240 | 47 707 |
| iterations a time point | 4.14 | 4.48 |
| reading the netlist (s) | 23 | 26 |

Both runs keep the 20 ps cap, 50 steps a cycle of the 1 GHz output, for all but 12% (tt) and 14%
(ff) of their points, so the cap is not finer than the figures need. The span is longer at ff
because the switch comes after the first `fb` falling edge past 20 ns, which fell 11.5 ns later
there. The extra short steps at ff are spread over the whole reference cycle, not gathered at the
detector's edges; the faster switching of the ring and output chain when cold is the likely cause,
not traced further. Neither was changed: the span is the run's, and a looser truncation tolerance
would change what the runs measure.

Two pieces of waste were cut, with the same circuits, steps and spans:

- a solver setting whose operating point falls back is stopped at once, and each next setting is
  tried in the whole run, so no operating point is solved twice (failure note on the operating
  point's fallback);
- the three ten-cycle runs share one ngspice session, the clock's first edge moved with `alter`
  between them, so the netlist is read once and not three times.

With both, the same commands (2026-12-22, same load) gave:

| CPU (min) | tt_1v80_25C before | after | ff_1v89_m40C before | after |
|---|---|---|---|---|
| transistor start | 1.63 | 1.92 | 6.40 | 4.47 |
| three ten-cycle runs | 10.50 | 10.07 | 12.93 | 11.48 |
| `transistor_cpu_minutes` | 12.11 | 11.99 | 19.33 | 15.95 |
| `cpu_minutes` (whole bench) | 22.5 | 23.0 | 31.0 | 27.6 |

The tt start and the unchanged fit and settling runs read 11% to 17% more CPU in the second tt run,
which points to the machine's load; the ten-cycle runs at tt still read 4% less. At ff the shared
session saves about 2 x 26 s of netlist reading, and the ten-cycle runs read 87 s less. Every figure the bench prints was the same to the
last digit before and after at both corners, and the waveforms of the start and of each ten-cycle run
were the same files byte for byte: at ff, settled error 4.72 ps (stand-ins), `vco_mhz` 1000.50,
`spur_dbc` -50.73, `power_mw` 5.338, `correction_sign` 0 (transistors), agreement 3.52% (model); at
tt, 6.82 ps, 1000.85 MHz, -49.09 dBc, 4.538 mW, 0 and 6.07%. ss_1v71_125C was not rerun.

What remains at ff over tt is the two operating points that fall back before the shunt converges
(each reads the netlist and tries gmin and source stepping) and the 19% more iterations of the
ten-cycle runs. Neither is waste: the first setting that converges must be found at each corner, as
no bench reuses another's result.
