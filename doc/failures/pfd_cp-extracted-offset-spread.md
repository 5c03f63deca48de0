# pfd_cp: offset spread on the extracted block

## Symptom

With `pfd_cp` simulated from its extraction, the pump bench's 20 mismatch samples at `ss_1v71_125C`
gave offsets from 13.52 to 169.1 ps, and 4 of them exceed the specification's 120 ps
(`signoff sim signoff/spikel.toml pump -j 1 --corner ss_1v71_125C --samples 20`, 2026-12-21). The
nominal run there gave 42.33 ps. On the schematic with estimated wire loads the largest of the 20
samples was 94.6 ps. At `tt_1v80_25C` and `ff_1v89_m40C` the largest extracted samples are 108.8 and
79.94 ps, inside the limit.

## Cause

The UP and DN overlap at zero skew grew from 263.7 ps on the schematic to 435.3 ps on the extraction
at `ss_1v71_125C`, and from 178.4 to 298.4 ps at `tt_1v80_25C`. A sample's offset is close to the
overlap times the relative mismatch of the UP and DN currents, so the spread grows with the overlap.
The overlap is set by the reset path in `pfd_cp_logic` (the reset gate, the four delay stages and the
flip-flops' reset), whose extracted cells and wiring are slower than their schematic.

## Status

Open. At `ss_1v71_125C` the overlap is 435.3 ps, against the 117.4 ps (twice the slower switch's
58.7 ps turn-on) that the dead zone needs.
