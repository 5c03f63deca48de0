# Window comparator: both latch inputs fired at one strobe

## Symptom

In a mismatch run the nominal comparator seemed to trip at 8.5 mV below `vwin_hi`. The outputs at
the end of each cycle were right, but `above` pulsed to 1.8 V for a few hundred picoseconds after
strobes whose decision was 0, and the offset measure caught the pulse.

## Cause

Before the StrongARM regenerates, both output nodes fall together, and the losing one sagged to
0.76 V before it recovered. The inverters between the StrongARM and the set-reset latch switched at
about 0.8 V, so for a moment both set and reset were asserted. A NOR latch then drives both outputs
low, and the output inverter passed that as a pulse. The latch recovered because the winning input
stayed asserted, but any logic that looks at `above` between the strobe and the next edge could
see a false 1.

## Fix

The isolation inverters are skewed away from the sag, to about 0.5 V for the high comparator (a
PMOS of w 0.42 and l 0.5) and about 1.3 V for the low one (a weak NMOS). The bench now counts any
pulse against the expected value over the last cycle of each level as `output_glitches`.
