# Dividers bench: CPU close to its budget

## Symptom

The first complete version of the dividers bench took 80 CPU seconds at tt_1v80_25C (by hand, schematic, 2026-12-21). The budget is 90 s a corner, and a full signoff run adds 1.4 to 1.7 times.

## Cause

It judged two `fb` periods at each modulus and input frequency, and capped the time step at 20 ps at every input. The 550 MHz run, 0.56 us long, took 33 s alone.

## Fix

One period is judged at each modulus and frequency, because a wrong divider is wrong in every period. The step is 1/50 of an input cycle, up to 40 ps, which is 36.4 ps at 550 MHz. The longer step alone took the 550 MHz run from 33 to 25 s with the same ratios. The bench now takes 53 to 63 CPU seconds a corner (`signoff sim`, schematic, 2026-12-21).
