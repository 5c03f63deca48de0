# PFD and pump: offset spread set by the flip-flops

## Symptom

With the reset delay added and the pulses still ended by the flip-flops, the worst of 20 mismatch samples at ss_1v71_125C read 104.2 ps of static phase offset, against 71.4 ps before the delay (schematic, pump bench, 2026-12-21). The limit is 120 ps.

## Cause

The delay was not the cause. With the draw of that sample held, lengthening the delay inverters from L 0.15 to 0.5 um raised the overlap from about 570 to 1375 ps but the offset only from 104.2 to 115.4 ps, so current mismatch during the overlap adds about 1.4 ps per 100 ps. The rest was timing. In that sample at 0.807 V the DN pulse was 52 ps wider than the UP pulse at the switch gates, 25 ps of it from the two flip-flops' reset-to-output times, 11 ps from their clock-to-output times and 7 ps from the bench's clock buffers. The two sets of samples also differ in draw, because adding devices to the netlist moves every later draw.

## Fix

Both pulses now end when the delayed reset falls, through equal `and2_1` gates in front of the splitters, so the flip-flops' reset-to-output time no longer reaches the windows. At ss_1v71_125C one sigma of the signed offset over 20 samples fell from 32 to 41 ps to 24 to 27 ps over the three control voltages, and the worst sample reads 93.0 ps. The nominal offset rose from 15.4 to 24.1 ps at that corner with the shorter overlap. The UP current decays more slowly than the DN current after its turn-on overshoot, which favours UP in a long overlap, but that share was not measured on its own. Resizing the splitter's pass gate moved the offset by under 3 ps.

The remaining spread comes from the flip-flops' clock-to-output times, the gates, the splitters and the drivers, all at or near minimum size. Larger splitters and drivers are the next step if the margin to 120 ps must grow.
