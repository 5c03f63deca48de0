# pfd_cp layout: script errors that left no GDS

## Symptom

Once `layout/pfd_cp.tcl` sourced the logic cell's script, `make layout` stopped inside
`pfd_cp_logic::draw` with "can't use non-numeric string as operand of *". Magic still exited with
status 0, so only the missing GDS showed that the build had failed.

## Cause

The top script defined a global procedure `snap` to round coordinates to the 5 nm grid. It replaced
Magic's own `snap` command, which the logic script calls as `snap internal`.

## Fix

The rounding procedure is now `on_grid`, and no procedure of the top script shares a name with a
Magic command. The `layout` target deletes the old GDS before it runs Magic and fails when no new GDS
was written.
