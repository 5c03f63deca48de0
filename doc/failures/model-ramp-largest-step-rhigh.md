# Model bench: the step into band 7 cannot occur with high R and C at the fast corner

## Symptom

After the oscillator's base current was made to hold over the resistor corner, the model bench failed at
`ff_1v89_m40C_rhigh` with "no ramp made the step between bands 6 and 7" (`signoff sim
signoff/spikel.toml model --corner ff_1v89_m40C_rhigh`, model fitted to the schematic blocks and the
extracted `pfd_cp`, 2026-12-22). Its four ramps had made every step predicted for them (band 5 to 6
at N = 20 from the upper edge), with no slip, no lock drop and a peak error of 1.375 ns, and its lock
runs had locked in 6.66 us at most, but the rows `ramp_slips`, `ramp_lock`, `ramp_error` and
`lock_time` got no value.

## Cause

The bench asked for the step into the fastest band that locks inside the window at a legal N
somewhere from -40 to 125 C. At this corner that is band 7 at N = 20 between about 76 and 86 C, where
it locks at most 1.2 mV inside the window's lower edge at 0.524 V. The band search can choose it, but
no ramp can step into it: band 6 at N = 20 locks at 0.758 to 0.872 V over the whole range, far from
the window's upper edge at 1.257 V, so the tracker never leaves it. Those figures are the fitted
model's voltages of that run. The step between bands 6 and 7 is met in use at the corners where band
6 leaves the window (the slow and typical corners, where the loop's bandwidth is least).

No ramp steps down either. Band 4 at N = 12 locks 3.4 mV inside the lower edge at -40 C and crosses it
on heating near 80 C, but a start that near the edge is not taken, because the tracker runs for 300
cycles before a ramp counts its steps. From a start at least 10 mV inside, the nearest approach to the
lower edge is band 6 at N = 18, 25 mV above it at -40 C (model, same run).

## Fix

Where no start band at any legal N is predicted to make the largest step in use, the bench prints that
step as unreachable with `ramp_largest_step_unreachable` as 1 and judges the largest step below it that
a ramp can make. Where none of the ramps at N = 12 and 20 is predicted to make the judged step, it adds
the first ramp at a legal N that is (`spikel.scenarios.largest_ramp_step` and `plan_for_step`, with
tests on a linear tuning curve, in both directions of drift, without drift, and with the added ramp
missing its step). A direction with no step stays recorded as unreachable, as before. The nearest
approach printed for it now counts only starts at least 10 mV inside the window, the same starts the
ramp plans take.

The ramps start only at a temperature end. In use, a band search at N = 20 between about 76 and 86 C
can lock on band 7 at most 1.2 mV inside the lower edge, and the tracker then steps down to band 6 once
the temperature moves by a few degrees. The ramps do not run that step at this corner; the lock and ramp rows
are judged on the steps they do run.

## Status

Fixed. The same command then gave every row at `ff_1v89_m40C_rhigh`: lock in 6.66 us, one step (band 5
to 6 at N = 20), no slip and no lock drop, a peak error of 1.375 ns, and a jitter estimate of 11.29
ps, in 7.6 CPU minutes (model, 2026-12-22). It printed the step between bands 6 and 7 and the
downward direction as unreachable.
