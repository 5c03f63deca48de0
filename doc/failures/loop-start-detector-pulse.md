# Loop start: the detector moved the preset before the switch

## Symptom

In the whole-loop deck started at tt_1v80_25C, band 6 and 0.76235 V (schematic, 60 ns run of
2026-12-21), the control voltage rose to 0.768 V by 5 ns and then fell to 0.751 V by 45 ns,
although the reference followed `fb` until the switch at 40 ns. The state that the loop bench
carries from its settling run into the transistor runs was lost before the switch.

## Cause

Three things act before the switch while the pump is on:

- At the operating point `fb` sits at mid-rail and `ref` is high. The first `fb` edge (3.3 ns)
  sets DN with no `ref` edge to match it, and the next `ref` edge comes 5.5 ns later, so the pump
  sinks for 5.5 ns.
- `cal` is held for 0.3 ns from the operating point, and the preset gate (under 1 kohm) pulls
  `cpout` toward `vmid` for that time.
- The reference reaches the detector through `fb_logic`, the kit mux and the clock buffer, about
  250 ps after `fb`, so each cycle adds a DN pulse of that width.

## Fix

The loop bench holds the pump's code at zero and `cal` low until the switch, and turns the code
on through kit buffers at the switch, 8 to 10 ns before the clock's first edge. With the pump off,
the control voltage held within 0.1 mV of its preset until the switch in the same deck at tt. The
`loop-full` target keeps the old start (cal held, pump on) and corrects the preset on its start
runs.

With the reset delay in the detector, the pump off and the stand-in divider, the control voltage
at ss_1v71_125C still rose by 0.54 mV in the first 10 ns and fell back by 0.36 mV by 50 ns
(schematic, loop bench's settling start run of 2026-12-21). The cause has not been traced. The
bench therefore compares the start's frequency with the tuning curve at the control voltage
measured over the same window, not at the preset.
