# Model: the period is not linear in the band units

## Symptom

With tuning curves of bands 0 and 7 only, and the period taken as linear in the number of band units
switched in, the model's frequency was low by up to 3.9% at band 5 and by 2 to 3% at bands 3 to 6
against ring runs of every band at nine voltages (tt_1v80_25C, 25 C, schematic, `make check-fit`,
2026-12-21). Kv was off by up to 10%.

## Cause

The period does not grow by the same step for each unit switched in: the middle bands run faster than
a straight line between bands 0 and 7 gives. Why the steps differ was not traced.

## Fix

The tuning runs now measure band 4 as well, and the model interpolates the period linearly in the
units between bands 0, 4 and 7. The check is repeated after every change to the oscillator, and its
result is kept in the document Loop model.
