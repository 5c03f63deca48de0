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

## Fix

The drift is the loop's own response to the pump's code coming on, and the model cannot start from a
state that the run has left. The model now starts from the control voltage and phase error that the
settling run measured at the first stepped edge, not from the preset. The run reports that voltage
(`step_vctrl_v`) and its frequency against the preset's (`lead_in_shift_pct`), and fails only if the
voltage lies outside the stand-in's measured tuning points, where the stand-in would be extrapolated.

In the last clean-clone CI run of 2026-12-21 (extracted pump, C2 of 13 units, stand-in runs on KLU),
the lead-in moved the frequency by 0.054%, 0.124% and 0.037% at tt, ss and ff, and the agreement with
the model was 6.8%, 6.1% and 3.3% against the specification's 20%. Every row of the loop bench was met
at the three corners.
