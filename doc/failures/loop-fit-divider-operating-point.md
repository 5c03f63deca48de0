# Loop bench fit: no operating point with the counter behind the ring

## Symptom

The first form of the loop bench fitted the tuning curve on a deck with the ring, output chain,
prescaler and the real counter together. At tt_1v80_25C, band 6 and 0.50 V (schematic, runs of
2026-12-21), gmin stepping and source stepping both failed. ngspice then fell back to its
transient operating point, and a 30 ns point had not finished after 5 CPU minutes.

## Cause

Not traced. In the whole loop's operating point `fb` sits at 0.88 V (tt), which suggests that the
counter's dynamic flip-flops have no clear DC state while the ring holds `tap` near its trip
point. At 0.762 V the same deck converged only after source stepping.

## Fix

The tuning curve is taken on the oscillator bench's own deck, where a kit clock buffer stands in
for the counter's clock input. The prescaler and counter are timed in a run of their own, clocked
at the preset frequency through a kit clock buffer, and that deck converges at once (tt, 5 s of
CPU).
