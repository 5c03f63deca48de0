# PFD and pump: no designed reset delay

## Symptom

The detector's reset path was one and-or-invert gate, so the time during which UP and DN are both on at zero skew was whatever the flip-flops' own reset loop gave. Nothing in the design held it above the time the steering switches take to turn fully on, which at the slow corner could leave a dead zone that the offset figure alone does not show.

## Cause

The reset delay that the specification asks for had been left to the flip-flops. With the cells as they were, the loop happened to be long enough: the UP and DN widths at the switch gates were 421 to 446 ps at ss_1v71_125C, against a slowest turn-on of 60 ps (schematic, `benches/blocks/pfd_cp_turn_on.sp`, 2026-12-21). A faster flip-flop or a drawn layout with less load would shorten it with no check to catch it.

## Fix

Four inverters between the gate and the flip-flops' reset pins add 190 ps at ss_1v71_125C and 143 ps at tt_1v80_25C, which by itself covers twice the slowest turn-on (59 ps at ss_1v71_125C in the final circuit). Both pulses now end on this delayed reset through equal `and2` gates (see the note on the offset spread), so the overlap is the gate, the delay and the pulse gate: 264 ps at ss_1v71_125C and 178 ps at tt_1v80_25C (schematic, pump bench, 2026-12-21). The pump bench prints the overlap and the dead-zone ratio, and the project row `deadzone` holds the ratio at 0.8 or more at every corner.
