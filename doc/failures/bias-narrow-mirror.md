# Bias: slew current 85% high

## Symptom

`islew` came out at 1.85 uA instead of 1 uA at `tt_1v80_25C`, while `iptat` and `ibuf` from the same gate were within 7% of their targets.

## Cause

The 1 uA output was a single `pfet_01v8` of w = 0.8 um and l = 1 um, a fifth of the 4 um core unit. At that width the kit model's narrow-width terms lower the threshold voltage, so the current density is far above that of the wide core device.

## Fix

The output is now five core units (w = 4, l = 1) in series with a common gate, which behave as one device of five times the length. `islew` is 0.94 uA at tt. Ratios in the bias block are set by repeating or stacking the unit device, never by scaling its width below about 2 um.
