# VCO benches: measure windows and failing measures

## Symptom

A power window written as `to={tmeas + span}` stopped the deck with
"Undefined parameter [span]". The first `vco_step.sp` finished with correct
figures, but the runner reported an ngspice error.

## Cause

A `.meas` window (`from=`, `to=`) cannot use the result of another `.meas`. The
step deck timed edges with `meas ... rise=k` until one failed, and the runner
treats the failed measure's message as an error.

## Fix

The power window is a fixed 100 ns. The step deck measures the last edge first
(`rise=last`) and stops its edge list one chunk before it, so every measure
succeeds.
