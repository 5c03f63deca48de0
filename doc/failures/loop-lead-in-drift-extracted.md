# Loop bench: the control voltage drifts during the lead-in at ss on the extracted pump

## Symptom

In a clean clone's CI run of 2026-12-21, the loop bench at ss_1v71_125C stopped before its
transistor runs:

    vctrl is 0.90098 V at the phase step, +0.131% from the preset 0.89615 V in frequency, outside 0.1%

The fits were in order (band 7, preset 0.89615 V at 1000.14 MHz, Kv 271.4 MHz/V), and the start run
gave 1000.31 MHz at 0.89679 V before the switch. Between the pump's code turning on (31.64 ns) and the
phase step (179.30 ns), the control voltage rose by another 4.2 mV. At tt_1v80_25C the same run
passed the check. These runs have the extracted `pfd_cp` with the `and2_4` pulse gates and the
stronger switch drivers, and the VCO with its low-noise reference.

## Cause

Not yet split. The seven lead-in cycles keep the clock in step with `fb`, so the drift is the pump's
net charge while its bias lines settle after the code comes on (see the note on the pump's code
turn-on), plus its static offset. On the extraction the UP and DN overlap at ss is 442 ps against
264 ps on the schematic, and Kv at the preset is 271 MHz/V against about 240 MHz/V before the
low-noise reference, so the same charge moves the frequency further.

## Status

Open. The loop bench fails at ss_1v71_125C, so CI fails. Two fixes are to be compared: start the
model from the control voltage measured at the phase step instead of the preset (the check then
guards the stand-in's fit range instead), or correct the preset for the lead-in's drift as the start
run's drift is corrected now. Either needs the loop bench rerun at the three corners.
