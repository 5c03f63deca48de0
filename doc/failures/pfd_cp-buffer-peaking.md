# PFD and pump: dummy-node buffer peaking

## Symptom

With a 0.29 pF Miller capacitor, the buffer as a follower from `cpout` to `vbuf` peaked by 2.4 to 3.5 dB at 0.85 and 1.30 V over the corners, and `vbuf` rang for several nanoseconds after each pump pulse.

## Cause

Where both input pairs conduct, the input stage transconductance is about twice that at 0.40 V, so the unity-gain frequency rose toward the output pole set by the 0.5 pF dummy capacitor and the 100 uA output stage.

## Fix

The Miller capacitor is 0.5 pF. The peaking is now under 0.7 dB at `tt_1v80_25C`, `ss_1v71_125C` and `ff_1v89_m40C` (1.3 dB at the `ff_1v89_125C` crossing), with 30 to 110 MHz of bandwidth (`benches/blocks/pfd_cp_static.sp`).
