# Loop bench: no lock within the hold window at the slow, hot corner

## Symptom

The transistor loop at ss_1v71_125C (schematic, `make loop CORNER=ss_1v71_125C`, preset band 7
at 0.73175 V, Kv 292 MHz/V) read `settled_error_ps` = 435.8 against a limit of 200. The output
frequency over the hold window was right (999.59 MHz), and the error was still shrinking: it
fell from about -436 ps at the start of the hold window to -127 ps at its end, about 8% every
three reference cycles.

| Corner | Kv (MHz/V) | vctrl drop in the first 0.3 us (mV) | Largest error (ps) | settled_error_ps |
|---|---|---|---|---|
| tt_1v80_25C | 633 | 42 | -838 | 75.2 |
| ss_1v71_125C | 292 | 83 | -1679 | 435.8 |
| ff_1v89_m40C | 855 | 18 | -443 | 6.8 |

## Cause

At every corner the control voltage settles well below the preset that gave 1000 MHz in the start
run, by 2.4% of frequency at ss. The loop must then move the oscillator that far while it also
pulls in the 1 ns step, so the phase swings much further than the step. The creep of the band
units' floating plates (see the VCO note) accounts for most of the drop. The oscillator deck alone
at ss_1v71_125C, band 7 and 0.73175 V (schematic, 400 ns run) reads 1001.1 MHz over the start
run's window (31 to 46 ns), 1020.0 MHz over 250 to 300 ns and 1022.2 MHz over 350 to 400 ns, a
rise of 2.1% that is still going on. At ss the low Kv also leaves the loop's slow tail (the zero
at R2·C2, about 0.4 us when hot) with 436 ps to go when the hold window opens.

## Status

Open for the whole loop (`make loop-full`). The fix belongs in the VCO's band bank (the floating
plates), not in the bench. A longer settling time would pass the row at the cost of a third more
CPU, and would hide the disturbance, so it was not done.

The band bank no longer floats (see the VCO note): the oscillator deck's creep from 30 ns to 1 us
is now 0.035% at most over the three corners and both temperature ends (schematic, oscillator
bench, 2026-12-21). The loop has not been run again with the new VCO and loop filter.

The CI bench is now the two-run form, whose settling run has a stand-in oscillator that follows
the fitted tuning curve and does not creep. It settles to 14.3 ps at ss_1v71_125C (schematic, loop
bench under `signoff sim`, 2026-12-21), and the creep shows in its transistor runs instead (see
the note on the two-run form).
