# Dividers bench: transient ran twice

## Symptom

The first version of `benches/blocks/dividers.sp` took 137 s at tt and listed every measurement twice in `run.log`, with two different sets of time-step progress lines.

## Cause

The deck had both a `.tran` line and a `run` command in its `.control` block. In batch mode (`ngspice -b`, as `scripts/run_deck.py` calls it) ngspice runs the netlist's analysis and then runs it again for the `run` command.

## Fix

The `.control` block now holds only `set num_threads=1`, and the `.tran` line runs once. The bench takes about 40 s of CPU at 1 GHz. If your deck needs commands after the analysis, put the analysis in `.control` with `tran` and drop the netlist `.tran` line.
