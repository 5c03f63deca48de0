# PFD and pump bench: charge per cycle depends on the time step

## Symptom

The charge into `cpout` over one reference cycle at zero skew read 17.7 fC with a 100 ps step cap and 11.5 fC with a 2 ps cap. Breakpoint bursts of 20 ps around each edge with 200 ps steps in between, which would have made the bench five times faster, gave crossings up to 20 ps off.

## Cause

The pump delivers its charge in spikes of 100 ps or less, and the trapezoidal method rings on the filter node after each one. With coarse steps, both the spikes and the ringing are integrated wrongly, and the error does not cancel over the cycle.

## Fix

The bench uses `trtol=1` and a 20 ps step cap over the whole run. This agrees with a 10 ps cap to within 3 ps of crossing, at a cost of about 2 ms of CPU for each time point. A run of the three control voltages at one corner takes 100 to 130 s of CPU, two thirds of it in the parked VCO instance on `vctrl`, which the bench carries as the real load. With a 50 fF MIM in its place the same run takes about 35 s, and the crossings move by under 1 ps.
