# PFD and pump bench: charge per cycle depends on the time step

## Symptom

The charge into `cpout` over one reference cycle at zero skew read 17.7 fC with a 100 ps step cap and 11.5 fC with a 2 ps cap. Breakpoint bursts of 20 ps around each edge with 200 ps steps in between, which would have made the bench five times faster, gave crossings up to 20 ps off.

## Cause

The pump delivers its charge in spikes of 100 ps or less, and the trapezoidal method rings on the filter node after each one. With coarse steps, both the spikes and the ringing are integrated wrongly, and the error does not cancel over the cycle.

## First fix

The bench used `trtol=1` and a 20 ps step cap over the whole run. This agrees with a 10 ps cap to within 3 ps of crossing, at a cost of about 2 ms of CPU for each time point. A run of the three control voltages at one corner took 100 to 130 s of CPU, two thirds of it in the parked VCO instance on `vctrl`, which the bench carries as the real load. With a 50 fF MIM in its place the same run takes about 35 s, and the crossings move by under 1 ps.

## Second fix

That was over the 30 s a sample that the mismatch rows can afford (60 samples a CI run). Two
changes brought a sample to about 25 s:

- The load on `vctrl` is now the VCO's own input stage, `vco_control` (the V-to-I and ring
  reference, split out of `vco` as a subcircuit of the same file and powered as in the loop),
  in place of the whole parked VCO. The crossings read the same to 0.1 ps at tt_1v80_25C.
- Breakpoints every 20 ps, from a bench-only source tied to nothing, cover 0.3 ns before to 1.6
  ns after each measured edge, with a 200 ps cap between edges. The earlier bursts failed because
  they were too short: at ss_1v71_125C the pulses run until 1.17 ns after the source edge, and
  bursts ending at 1.0 ns read 3 ps off at 1.3 V. With 1.6 ns the crossings (pump bench, schematic) at tt_1v80_25C and
  ss_1v71_125C are within 1.1 ps of a 5 ps cap over the whole run.
