# Preset frequency moved with the solver settings

The `loop` bench presets the control voltage from short oscillator runs, to within 0.1% of 1000 MHz.
With a 20 ps step cap, the oscillator at band 5 and 0.870 V read anywhere from 997.1 to 999.7 MHz
(tt_1v80_25C, schematic) depending on `bypass`, `klu` and `reltol`, a spread of 0.26%. The trapezoidal
rule's phase error at 50 points a cycle is of that order, and device bypass added its own shift.

Fix: the preset runs and the loop run share one step cap of 10 ps and plain `method=trap`, without
bypass. At 10, 5 and 2 ps the same point read 998.53, 998.79 and 998.98 MHz, so the cap leaves about
0.05% of numerical error, and the same error applies to the loop run that the preset feeds.
