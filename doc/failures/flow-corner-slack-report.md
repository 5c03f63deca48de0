# Flow bench: no per-corner worst slack in the flow's reports

## Symptom

With `CORNERS = slow fast`, the flow's `6_finish.rpt` and `6_report.json` give one worst setup and one
worst hold slack over both corners together, so the bench could not show which corner sets each figure.
A first hook after the final report called `report_worst_slack -corner slow`, and the final report stage
stopped with `[ERROR STA-0562] report_worst_slack -corner is not a known keyword or flag`.

## Cause

The OpenSTA in this OpenROAD (26Q2) names corners as scenes. `report_worst_slack` takes no corner at
all, and `report_checks` takes `-scenes`.

## Fix

`flow/corner_slack.tcl`, run as the flow's `POST_FINAL_REPORT_TCL`, writes `report_checks -path_delay
max|min -scenes NAME -format slack_only` for each corner to `6_corner_slack.rpt`. The bench takes the
least slack over the path groups and corners, and fails unless it agrees within 2 ps with the flow's
own `finish__timing__setup__ws` and `finish__timing__hold__ws`. In the run of 2026-12-21 they agreed
(0.757 and 0.121 ns against 0.756716 and 0.12133 ns, routed with extracted parasitics).

A related trap: the flow's make rules do not see a change to the configuration, so a second `make
finish` in the same folder reports the old results. The bench empties the flow's folders before every
run.
