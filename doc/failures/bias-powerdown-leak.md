# Bias: supply current in power-down

## Symptom

With `pd` high the block drew 115 uA at `tt_1v80_25C`, although every output current was below 10 nA.

## Cause

The power-down clamp held the PMOS pass gate at vdd. That gate was also the output of a PMOS-input OTA whose inputs sat at 0 V in power-down (the ladder was off and the string discharged). Both input transistors were on, so the clamp drove current from the gate node backwards through the output-side input device, the tail node and the other input device into the diode-connected load and on to vss.

## Fix

The OTAs now have NMOS inputs and take their tails from the core's NMOS gate, which is clamped to vss in power-down. The path from a clamped PMOS gate to vss then passes through an off tail device. The supply current in power-down is now about 1 nA at `tt_1v80_25C` and 1.3 uA at `ff_1v89_125C`, all of it leakage. When a clamp is added to any node that an amplifier also drives, check for a path through the amplifier's inputs with its bias removed.
