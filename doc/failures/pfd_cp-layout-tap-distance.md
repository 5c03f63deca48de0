# pfd_cp layout: PMOS too far from an N tap

## Symptom

The first drawn `pfd_cp` passed Magic's DRC as drawn, but signoff's `drc` failed with 76 markers of
"P-diff distance to N-tap must be < 15.0um (LU.3)" from Magic's full rules. They lay in the lower
half of the source row's 20 um mirror devices and along the top of the PMOS middle row.

## Cause

The only N tap in the PMOS half of the pump was its guard ring. The source row is over 30 um tall and
the middle row sits under 17 tracks of its channel, so parts of both were 16 to 19 um from the ring.

## Fix

Two N-tap bars now cross the PMOS ring: one between the mirror and cascode devices of the source row,
one just above the PMOS middle row. Each bar is joined to the ring through its diffusion and local
interconnect only, so the metal1 stripes of the devices cross it. `signoff run signoff/pfd_cp.toml
--only drc,lvs` passes.
