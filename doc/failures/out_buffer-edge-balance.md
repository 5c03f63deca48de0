# Output buffer: unequal edges

## Symptom

With p/n 2.4 in every stage after the first, `clk_out` rose in 88 ps and fell in 70 ps at tt (102 and 92 ps at ss), and the chain added 1.8% of duty-cycle distortion at 1 GHz.

## Cause

The ratio was set from the ss tables, where the PMOS gives 129 uA/um against 333 uA/um for the NMOS (2.6). At tt the ratio is 412 to 133 (3.1), so the rising edges of `tap` and `out` were slow there.

## Fix

Stages 2 and 4 now use p/n 2.8 (stage 2 p 7 um, stage 4 p 56 um). The edges are 77 and 71 ps at tt and 90 and 93 ps at ss, and the output chain costs 0.05 mW more.
