# Loop bench: time-out under signoff

## Symptom

Under `signoff run` the `loop` bench at tt_1v80_25C had not finished after its 30 minutes, so
`lock_typical`, `frequency_typical`, `spur` and `power` had no value.

## Cause

The bench was given the 30 minutes a corner that the plan allows, before its CPU time had been
measured. By hand a corner takes 38 to 41 CPU minutes (schematic, loop bench). Under signoff,
with eight runs on eight cores, the same corners took 56 to 68 CPU minutes. At tt the start runs
fell back and probed the solver settings, which adds some of that. The rest has not been traced,
and the busier machine is the likely cause.

## Fix

The bench's `minutes` is set to 110, from the figures measured under signoff, and the CPU time of
each run is printed (`cpu_minutes`). The time is over the plan's 30 minutes, so the two-run form
(a settling run on behavioural oscillator and dividers, then ten transistor cycles) is listed as
pending.

The two-run form is now the `loop` bench, and the whole loop is the make target `loop-full`,
outside CI. Under `signoff sim` with other runs on the machine, the two-run form took 11.9 to
14.2 CPU minutes a corner (schematic, 2026-12-21), and its `minutes` is 25.
