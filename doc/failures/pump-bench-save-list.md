# Pump bench: `reset` drops the save list

## Symptom

The pump bench gave `save i(vsense)` once, ahead of the `alterparam` and `reset` of each control voltage, yet each run stored every node and device vector of the deck (`display` after a run of the same form lists them all). In the first version of `benches/blocks/pfd_cp_turn_on.sp` the same order left the switch currents (`@m.xdut.xswp_out.msky130_fd_pr__pfet_01v8_lvt[id]`) unsaved, and every measure on them failed.

## Cause

In ngspice, `reset` reloads the circuit and clears the list built by `save`, so the analysis that follows saves everything. Saved device currents other than the default ones are lost with it.

## Fix

Both benches give `save` after each `reset`. The pump bench's charges read the same to 1 aC as before (tt_1v80_25C, schematic, 2026-12-21), and its CPU per sample did not change measurably, so the extra vectors had cost memory only.

A related trap in the same deck: `wrdata turn_on_$level.txt` reads the variable `level.txt`, which does not exist. Write the name without the extension, or end the variable name with something that cannot belong to it.
