# Model: band search parks at N = 20 at the slow corner, cold

## Symptom

In the lock from reset at `ss_1v71_125C`, N = 20 and -40 C, the sequencer went to PARK with
`cal_fail` set, at band 7 (model fitted at the corner with the extracted `pfd_cp`, RTL in Icarus,
`make characteristics`, 2026-12-21). The same parameters gave the same result in Verilator. The other
three lock runs at that corner locked in 5.66 to 6.66 us.

## Cause

The search counts the output over 32 target cycles at `vmid` (0.805 V) and accepts an end band only
within 3 counts of the target. On the fitted curves at -40 C, band 7 gives 1126 MHz (36.0 counts) and
band 6 gives 879 MHz (28.1 counts). Both miss by 4, so the tie goes to band 7 and the search parks. Band
6 is not fitted. The model takes its period as linear in the band units between bands 4 and 7. A ring
run of band 6 at 0.805 V at `ss_1v71_m40C` (schematic, 2026-12-21) gives 912.8 MHz (29.2 counts), so
the model reads band 6 3.7% slow there (see the failure note on the band interpolation).

On the transistor figure the search would choose band 6, whose distance of 3 counts sits exactly at the
limit. So the search has almost no margin at this point on transistors either.

## Status

Fixed. The tuning runs now measure band 6 as well (see the failure note on the model's band
interpolation), so the model no longer reads band 6 slow. In the run of `make characteristics` of
2026-12-22 the same case locked from reset in 6.62 us (model and RTL, ss_1v71_125C, N = 20, -40 C),
and the document Electrical characteristics lists no failed run.
