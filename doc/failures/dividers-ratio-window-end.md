# Dividers bench: input edges short of the last window

## Symptom

The first run of `scripts/dividers.py` at tt_1v80_25C (by hand, 2026-12-21) stopped after M = 9 at 550 MHz with "the input edges do not span the window 4.453636e-07 to 5.554545e-07 s", and the bench exited 1.

## Cause

The transient ended exactly at the end of the last modulus's window. The last input edge therefore came before the window's end, and the measurement refused the window.

## Fix

The transient now runs two input cycles past the last window. A unit test checks that the deck's stop time lies beyond the schedule.
