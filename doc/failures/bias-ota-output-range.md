# Bias: pump reference loop out of range

## Symptom

The first `icp` loop forced 7/36 of vdd (0.35 V) across nine filter segments with an LVT PMOS-input OTA. With an NMOS source follower as the pass device, `icp` came out at 5.6 uA instead of 8 uA at `tt_1v80_25C`, and the string top sat 100 mV below the reference. With a PMOS pass device in its place, tt was right but `ff_1v89_125C` gave 11.3 uA and `icp_r2_mv` of 100 mV, 30% above tt.

## Cause

A PMOS-input OTA cannot drive its output above its own tail node, which sits one input VSG above the common mode (0.35 + 0.54 V at tt, about 0.65 V at ff and 125 °C). The NMOS follower needed its gate at 0.35 V plus one VGS, so the output stage went into triode at tt. The PMOS pass device needed its gate at vdd minus one VSG, about 1.0 V at ff, 1.89 V and 125 °C, which again lay above the tail. The loop then ran open and the pass device was overdriven.

## Fix

The reference moved to tap 15/36 (0.71 to 0.79 V) across 19 segments, so that an NMOS-input OTA (LVT pair, tail from the core) keeps 0.14 V across its tail at `ss_1v71_m40C`, enough for a tail device near weak inversion. Its output can swing to within a saturation voltage of vdd and so always reaches the PMOS pass gate. The PMOS load runs at the pass device's current density, so the output rests where the pass gate does. The pass device gains about 7 into the string, so the loop is Miller compensated across it (0.5 pF with an 11.8 kohm nulling resistor). Icp·R2 now stays within 5.2% of its tt value at the three corners and both crossings, which is about the supply tolerance. The CTAT loop got the same OTA, with its input raised to two stacked diode drops (0.7 to 1.2 V) for the same reason.
