# VCO band gates undefined at start-up in slow mode

## Symptom

The first VCO bench read 608 MHz in one run and 574 MHz in another at the same
band and control voltage. The frequency drifted for about 200 ns after the bias
block started and then jumped.

## Cause

With `band_fast` low, the band drivers are current-starved inverters whose
limiters mirror `islew`. While `pd` is high the bias block gives no `islew`, so
the drivers carry no current and the operating point leaves the switch gates
wherever the solver puts them. Once `islew` appears, the gates ramp to their
true levels at the slow rate, which takes microseconds.

## Fix

Hold `band_fast` high through start-up. In fast mode the limiter gates are driven
to the rails, independent of `islew`, so the gates are defined at the operating
point and settle within a few nanoseconds. Both VCO decks hold `band_fast` high for
the first 120 ns. The sequencer does the same, because it sets `band_fast` during
the band search that follows `BIAS`.
