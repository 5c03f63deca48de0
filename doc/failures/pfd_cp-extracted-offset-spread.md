# pfd_cp: offset spread on the extracted block

## Symptom

With `pfd_cp` simulated from its extraction, the pump bench's 20 mismatch samples at `ss_1v71_125C`
gave offsets from 13.52 to 169.1 ps, and 4 of them exceed the specification's 120 ps
(`signoff sim signoff/spikel.toml pump --corner ss_1v71_125C --samples 20`, 2026-12-21). The
nominal run there gave 42.33 ps. On the schematic with estimated wire loads the largest of the 20
samples was 94.6 ps. At `tt_1v80_25C` and `ff_1v89_m40C` the largest extracted samples were 108.8
and 79.94 ps, inside the limit.

The UP and DN overlap at zero skew grew from 263.7 ps on the schematic to 435.3 ps on the extraction
at `ss_1v71_125C`, so the spread was first put down to the overlap times the UP and DN current
mismatch.

## Cause

The spread comes from a mismatch of the UP and DN widths, not from the overlap. In the worst sample
(sample 5 at 0.40 V, extracted, `ss_1v71_125C`) the unit currents into the dummy branch were
63.65 µA UP and 62.31 µA DN. Over the 435 ps overlap that difference moves the offset by about 9 ps,
and in the direction opposite to the 169.1 ps seen. At the switch gates the DN pulse was 140 ps
wider than the UP pulse at mid-swing, on average over the two measured cycles.

Over all 20 samples at 0.40 V the difference of the gate widths tracks the offset (correlation
0.88). Its spread splits into the stages below, each given as one sigma of the DN stage delay less
the UP one.

| Stage | Sigma (ps) |
|---|---|
| Flip-flop clock to output | 21.6 |
| Pulse gate (`and2_1`), rising input | 15.5 |
| Pulse gate, falling reset | 16.0 |
| Splitter, window start | 13.2 |
| Driver, window start | 10.7 |
| Splitter and driver, window end | 4.1 and 5.0 |

The extracted wiring slows every edge in this path, and the slower an edge, the more a device's
threshold mismatch moves it in time. The flip-flop's share sits mostly in the stage that pulls its
internal node `a_1283_21` down after the clock, which moved by 39 ps in the worst sample after the
fix.

## Fix

Three attempts were made, each checked with the 20 samples at `ss_1v71_125C` (extracted, pump
bench, 2026-12-21).

| Attempt | Nominal (ps) | Worst of 20 (ps) | Over 120 ps | Sigma (ps) | Overlap (ps) |
|---|---|---|---|---|---|
| Before | 42.33 | 169.1 | 4 | 44.2 | 435.3 |
| 1. Pulse gates `and2_4` in place of `and2_1` | 33.34 | 178.3 | 2 | 39.4 | 454.1 |
| 2. As 1, with switch drivers of twice the strength (four fingers) | 23.06 | 128.6 | 1 | 26.2 | 442.3 |
| 3. As 2, with a detector of set flip-flops and two reset delay stages | 14.78 | 153.1 | 1 | 33.4 | 520.7 |

The sigma is the spread of each sample's worst offset over the three control voltages. The device
order of the extraction changes with every layout change, so each attempt draws a different set of
samples.

Attempt 3 followed a deck of 24 instances of each kit flip-flop, each behind its own `clkbuf_4` with
9 fF on its output and run once with mismatch at `ss_1v71_125C` (kit netlists, 2026-12-21). The
clock-to-output time of `dfrtp_1` with its output rising had one sigma of 14.1 ps, and that of
`dfstp_1` with its output falling 7.5 ps, at about the same mean (343 and 334 ps). The detector used
`dfstp_1` flip-flops with their data tied low, `nor2b_4` pulse gates and an `o211a_1` reset gate on
`qup`, `qdn`, `calb` and `pdb`. With the four delay stages kept, the overlap reached 640 ps, the
dead-zone ratio fell to 0.665 at 1.30 V, and one sample read 401.8 ps with its charge against skew
at about a sixth of the pump current. Two delay stages brought the overlap to 520.7 ps and the ratio to
0.961, but the spread grew. In its worst sample (18, 0.40 V) the DN current start moved by 40 ps for
60 ps of skew, and a rerun with a 5 ps step cap gave the same charges within 0.5 fC, so the charge
against skew was not linear over ±30 ps. That was not explained, and attempt 3 was reverted.

Other trials on the extracted netlist with scaled widths, all at 0.40 V, were dropped. A reset
delay stage of 1.5 times the strength shortened the overlap by 30 ps and left the worst sample at
179 ps. An output stage four times as strong in the flip-flops (as `dfrtp_4`) slowed them and raised
the worst sample to 193 ps. `nand2_1` and `nand2_2` pulse gates with the splitter outputs exchanged
gave 167 and 145 ps. A splitter of twice the width, on the netlist of attempt 2, moved no sample by
more than 12 ps.

Attempt 2 is in the design. It gives the figures below (extracted, pump bench, 2026-12-21).

| Corner | Nominal (ps) | Worst of 20 (ps) | Over 120 ps |
|---|---|---|---|
| `tt_1v80_25C` | 21.12 | 78.79 | 0 |
| `ss_1v71_125C` | 23.06 | 128.6 | 1 |
| `ff_1v89_m40C` | 21.24 | 52.38 | 0 |

## Status

Open at `ss_1v71_125C`, where sample 8 reads 128.6 ps at 1.30 V. In that sample the DN flip-flop's
clock-to-output time is 67 ps longer than the UP one's, relative to the nominal run (0.40 V run). The
kit flip-flop's own mismatch now sets most of the spread. A drawn detector flip-flop with larger
devices is the next step, once the nonlinearity seen in attempt 3 is understood.

The offset rows now also hold at -40 C at every corner. The first runs there give the figures below
(`signoff sim signoff/spikel.toml pump --corner NAME --samples 20`, extracted, 2026-12-22). At
`ss_1v71_125C` sample 8 reads 173.4 ps at -40 C (170.5 ps with a 5 ps step ceiling), so the row
misses at the cold end by more than at the hot one.

| Corner | Temp (C) | Nominal (ps) | Worst of 20 (ps) | Over 120 ps |
|---|---|---|---|---|
| `tt_1v80_25C` | -40 | 16.46 | 92.78 | 0 |
| `tt_1v80_25C` | 125 | 29.82 | 74.49 | 0 |
| `ss_1v71_125C` | -40 | 41.43 | 173.4 | 1 |
| `ss_1v71_125C` | 125 | 22.84 | 127.2 | 1 |
| `ff_1v89_m40C` | -40 | 21.24 | 51.92 | 0 |
| `ff_1v89_m40C` | 125 | 29.09 | 60.54 | 0 |

The clean clone's CI run of 2026-12-22 at five corners, on the same extracted `pfd_cp`, gave these
(pump bench under `signoff run`). Sample 3 at `ss_1v71_125C` and -40 C now also reads over the limit.

| Corner | Temp (C) | Nominal (ps) | Worst of 20 (ps) | Over 120 ps |
|---|---|---|---|---|
| `tt_1v80_25C` | -40 | 16.75 | 93.47 | 0 |
| `tt_1v80_25C` | 125 | 29.78 | 74.99 | 0 |
| `ss_1v71_125C` | -40 | 41.43 | 172.2 | 2 (samples 8 and 3, 120.7 ps) |
| `ss_1v71_125C` | 125 | 22.82 | 126.7 | 1 |
| `ff_1v89_m40C` | -40 | 21.21 | 51.76 | 0 |
| `ff_1v89_m40C` | 125 | 29.11 | 60.54 | 0 |
