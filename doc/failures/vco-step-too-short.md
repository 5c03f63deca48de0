# VCO band step faster than 3 us

## Symptom

The first `vco_step.sp` run at tt moved the frequency monotonically from band 4 to
band 5 (828 to 945 MHz), but its 10 to 90% time was 2.5 us, short of 3 us.

## Cause

Each switch changes the load only while its gate is within about 0.7 V above
threshold. A falling gate spends the first third of its ramp above that window, so
every part has a dead time, and the slowest part's wide window adds a tail of about
1 us at the end. The ramp times were set for the whole swing, not for the windows.

## Fix

The timing caps were raised more on the fast parts than on the slow ones (ratio
1 : 1.45 : 1.9 : 2.35 instead of 1 : 1.6 : 2.2 : 2.8) and then scaled by 1.2, so
the windows start later and spread more evenly. The deck runs to 7 us so the tail
is inside the run. The step now takes 3.1 us (10 to 90%) at tt. The ramp rate follows `islew`, which the bias block holds only
to about +/-35% over the corners, so the step time moves by the same amount.

The bank now has two parts a unit, with timing caps of 150 and 280 fF, and the removed parts'
gates rest at `vkeep` rather than `vss`. With that bank, `make band-step` from band 4 to
band 5 (schematic, 2026-12-21, one run each) gave 15.8% over 3.04 us at `tt_1v80_25C`, 15.1% over
3.52 us at `ss_1v71_125C` and 13.6% over 2.07 us at `ff_1v89_m40C` (10 to 90%). The fast corner is
short of 3 us again: `islew` is higher there and the windows are narrower. This is open; the timing
caps were not re-sized for it in this round, and the model's ramp runs carry the fitted step time of
each corner.

Those runs read no start-up file, so ngspice read `nf` on the VCO's reference devices differently
from the benches under signoff, and the ring ran a few percent slower. With signoff's start-up
settings and the base current that holds over the resistor corner, the same command gave 16.1% over
5.44 us at `tt_1v80_25C`, 16.2% over 5.28 us at `ss_1v71_125C` and 13.6% over 4.37 us at
`ff_1v89_m40C` (schematic, 2026-12-22), so every corner now meets the plan's 3 us. The timing caps
were not changed.
