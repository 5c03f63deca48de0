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

Open. No bench was shortened, because each figure needs its run length. The next cuts to try are the
loop's ten-cycle transistor runs at the fast corner, which took about twice the CPU of those at
the other corners, and the gain bench's tuning runs, which could share one ngspice run a temperature.
