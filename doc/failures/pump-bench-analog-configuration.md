# Pump bench: load blocks missing from the analog configuration

## Symptom

`signoff sim signoff/pfd_cp.toml pump` stopped at once with "bias is not in library.cells and has no
[[cell]] entry".

## Cause

The pump bench loads `pfd_cp` with `bias`, `loop_filter`, `vco` and `window_comparator`, and lists
them as its cells. The analog configuration lists only `pfd_cp` in `[library]`, so signoff had no
netlist for the others.

## Fix

`signoff/pfd_cp.toml` gives each load block a `[[cell]]` entry with no layout. Their schematics are
simulated, and the drawn checks note them as not laid out.
