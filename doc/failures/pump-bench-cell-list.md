# Pump bench: no value under signoff

## Symptom

Under `signoff run`, every run of the `pump` bench (the nominal run and the 20 mismatch samples at
each corner) stopped with "unknown subckt ... window_comparator", so `phase_offset` and
`phase_offset_mismatch` had no value. The same script run by hand worked.

## Cause

By hand, the script writes a netlist of every block. Under signoff it reads `$SIGNOFF_NETLIST`,
which holds only the cells listed for the bench, and the pump bench's list left out
`window_comparator`, which the deck places on `vbuf`.

## Fix

`window_comparator` is added to the pump bench's cells. A deck that names a missing cell still
fails the run, as it should.
