# Window comparator bench: a comparison in `let` wrote a file

## Symptom

`let bit_a = out_a > half` in the bench's control section printed the voltage instead of a logic
value, and every decision was counted wrong.

## Cause

In an ngspice control line, `>` redirects the command's output to a file. The line ran as
`let bit_a = out_a` with its output sent to a file named `half`.

## Fix

Use the word operators `gt`, `lt`, `ge`, `le`, `eq` and `ne` in control sections. The same
redirection is useful on purpose: `meas ... > /dev/null` keeps intermediate measures out of the
runner's `name = number` output.
