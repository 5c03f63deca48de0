# PFD and pump bench: comparator clock load skews ref against fb

## Symptom

Adding the window comparator to the bench, strobed from the PFD's own `ref` net, moved the static phase offset by about +20 ps at every control voltage at `tt_1v80_25C`, although its kickback on `vbuf` was only 0.1 mV.

## Cause

The comparator's clock input loads the `clkbuf_4` that drives `ref`, and `fb` carries no such load. The slower `ref` edge reaches the UP flip-flop later, which the pump sees as fb arriving early.

## Fix

In the bench, the comparators are strobed from their own `clkbuf_4` on the same pulse source, so the figure belongs to the pump alone. At the top level, `ref` and `fb` must reach `pfd_cp` with equal loads and drivers (or the comparator clock must be buffered off the PFD's `ref` net), or this skew adds to the static phase error.
