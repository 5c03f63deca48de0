# Model bench: ramps stepped one way only at fast and hot, low supply

## Symptom

At the crossing `ff_1v71_125C` the model bench failed with "the ramps stepped only down" (model with
the logic, 2026-12-21). Every ramp figure was met: no slip, no lock drop, 2.03 ns of peak error and
the one band step that the plans predicted (band 6 to 5 near 68 C at N = 20). The bench also asks
that the ramps step both ways, so that the tracker's upward step is exercised at every corner, and
that check failed.

## Cause

The ramps run at N = 12 and 20 only. At this corner the oscillator's drift over -40 to 125 C is
small against the spacing of the bands that those two N use, so from either window edge the lock
voltage stays inside the window, except for the one step down. The design is not at fault: the
tracker has no upward step to make there.

## Fix

When the plans at N = 12 and 20 predict no step in one direction, the bench now adds the first plan
at another legal N (14, 16, then 18) that predicts one. At `ff_1v71_125C` that is N = 16 from the
upper edge, band 1 at 1.111 V and -40 C, which should step from band 1 to 2 near -6 C. At every
corner where N = 12 and 20 already step both ways the plans are unchanged. In the crossing's run
after the change the added ramp stepped from band 1 to 2 as predicted, with no slip, no lock drop
and 0.93 ns of peak error, and the bench passed (model, 2026-12-21).

## At the other crossings

At `ff_1v89_m40C_rhigh` the bench still failed the same check after the change: no plan at any legal
N predicts an upward step there, and the one added ramp (N = 16 from the lower edge) stepped from
band 7 to 6 as predicted. Every ramp figure was met (no slip, no lock drop, 2.78 ns). This stays
open, because the plans predict no upward step at any legal N there.

At `ss_1v71_125C_rlow` the ramp at N = 12 from the lower edge made none of the one step predicted
for it (band 1 to 0 near 123 C). Its start band locks at 0.475 V and 125 C, only 2 mV inside the
window, and the tracker is released 300 reference cycles (6 us) before the ramp counts its steps.
The ramp's first report already shows band 0, so the step was made before the count began. Every
ramp figure was met there too (no slip, no lock drop, 1.83 ns).

A plan's start band must now lock at least 10 mV inside the window, where one does. At
`ss_1v71_125C_rlow` the N = 12 ramp from the lower edge then starts at band 0 and 0.650 V and
predicts no step, while the N = 20 ramps still step both ways. The least start margin of the plans
at `ff_1v89_m40C` is 24.7 mV, so its plans did not change. The model bench at `tt_1v80_25C` and
`ss_1v71_125C` gave the same figures after this change as before it (`signoff sim`, 2026-12-21,
2.7 CPU minutes each with the block runs from the run store).

## Unreachable direction at `ff_1v89_m40C_rhigh`

`ff_1v89_m40C_rhigh` is now a CI corner, and there the bench exited before it printed any ramp or
lock figure, although every run met its row. Every ramp already starts from the band override, and
the plans at each legal N include the cold start on the slowest band locked at least 10 mV inside
the window's upper edge. None of them predicts an upward step there. Bands 6 and 7 reach N × 50 MHz
at N = 18 and 20, and band 6, the slower, rises on heating from 0.953 V and 1.126 V at -40 C to
1.053 V and 1.250 V at 125 C, while the window's upper edge sits at 1.2567 V. At N = 12 to 16 the
bands that start nearest that edge come no nearer to it than 47 mV.

The bench now records a direction that no start band at any legal N is predicted to step as
unreachable, prints it with the nearest lock voltage, and gives its figures. A direction that some
plan predicts must still be stepped. With this change, `signoff sim signoff/spikel.toml model
--corner ff_1v89_m40C_rhigh` on 2026-12-22 recorded the upward direction as unreachable (nearest
N = 20, band 6 at 1.2497 V at 125 C) and gave `lock_time_us` 6.64, `ramp_slips` 0,
`ramp_lock_drops` 0 and `ramp_error_ns` 2.78, with the one step predicted (band 7 to 6 at N = 16)
made. It took 12.0 CPU minutes (model, schematic blocks with the extracted `pfd_cp`).

Status: the upward step stays untested at this corner, because the design gives the tracker no
upward step to make there.
