# VCO block deck: measured before the bias had started at slow and cold

## Symptom

`benches/blocks/vco.sp` at the crossing `ss_1v71_m40C` gave no frequency: the measure of 30 cycles
of `out` from 0.2 us failed, and the VCO drew 0.17 mW (schematic, 2026-12-21). The oscillator bench
at the same corner ran every band.

## Cause

The deck releases `pd` at 10 ns and starts the bias block in the run. At ss, 1.71 V and -40 C the
bias bench gives 0.69 us from `pd` falling until `icp` is within 1%, so at 0.2 us the ring had no
current yet. The block works, and the deck measured too early.

## Fix

The deck now measures from 1 us. At `ss_1v71_m40C` it then gave 494.4 MHz at band 4 and 0.85 V
with 0.76 mW. The deck's CPU time grows about threefold, to about 2 minutes.
