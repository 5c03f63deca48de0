# Model bench: a slow ramp through a comparator threshold stopped ngspice

## Symptom

The first window comparator run of the model bench ramped `vbuf` through each ladder tap at 0.5 mV
a cycle, with the bias block in the deck. At tt_1v80_25C ngspice stopped with "Timestep too small"
at a falling `ref` edge (75 ns into the run, and 975 ns in a second try with other edges), after
76 s of CPU for less than 1 us.

## Cause

On a slow ramp one strobe always finds the inputs within a fraction of a millivolt of each other, and
the StrongARM's regeneration from that point is too slow for the time step to follow at the strobe.
The bias block, simulated for the whole ramp, made each nanosecond expensive.

## Fix

The bias block now runs alone for its operating point (`window_taps`), and the comparators see the
ladder taps through 20 kohm and their own decoupling. Each input level (0.5, 1.5 and 2.5 mV either
side of each tap) is one short transient from its own operating point, so the input filters are settled
at the first strobe and no strobe sits on the threshold. The threshold is then known to 1 mV, for
about 9 s of CPU.
