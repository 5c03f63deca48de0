# Pump bench: runs by hand do not repeat a signoff sample

## Symptom

A mismatch sample rerun by hand, with the header and netlist that signoff had written for it, gave offsets of -39, -35 and -11 ps where the signoff run had given +70, +54 and +104 ps (ss_1v71_125C, sample 19, schematic, 2026-12-21). Nominal runs differed by about 0.5 ps.

## Cause

Under signoff, ngspice reads the start-up file in `SPICE_USERINIT_DIR`, which sets `ngbehavior=hsa` among other options. One of them changes the kit's mismatch draws and slightly changes nominal results (which one was not isolated). A run by hand read no such file at the time.

## Fix

To repeat a signoff run by hand, set `SPICE_USERINIT_DIR` to the `spice` folder of that signoff run (for example `build/signoff/spikel/spice`) and point `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` at the sample's folder. With that, the sample and the nominal figures repeat exactly.

Since 2026-12-22 a run by hand that builds its corner from the sources writes the same settings to
`build/spice/.spiceinit` and points `SPICE_USERINIT_DIR` there, unless the variable is set already.
