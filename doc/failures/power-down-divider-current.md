# Power-down: the dividers draw current at the fast corner

## Symptom

With `pd` high and the reference stopped, the whole `spikel_pll` drew 154.5 uA from `vdd` at
`ff_1v89_m40C` (extracted `pfd_cp`, the power-down run of `make characteristics`, 2026-12-21). The
same deck with an ammeter on each block's supply found another operating point and drew 45.3 uA, of
which 13.9 uA went to the prescaler and 31.4 uA to the counter. Every other block drew under 3 nA.

At `ff_1v89_m40C` ngspice's operating point also failed (gmin and source stepping) and only its
transient ramp converged.

## Cause

The prescaler and the counter are TSPC flip-flops, whose internal nodes are dynamic. In power-down
the VCO holds its restorer input low, so `ring` rests low and `tap` rests low. In that phase the
prescaler's stage 2 is precharged (`s2` high) and its stage 3 is cut off on both sides, so `s3` is held
by nothing but leakage. The prescaler's output, and with it the counter's clock, then depends on `s3`.
Once `s3` is pinned low, `half` is high and the counter's internal clock `ck` is high. In that phase
each counter flip-flop leaves `x1` undriven while its `d` is low, and `x2` undriven once `x1` is low.

A floating node can settle part way between the rails, where the stage it drives conducts from `vdd`
to ground. Which state the solver found decided the current, hence the two figures above. In silicon
it would depend on where the clock stopped and on leakage over time.

## Fix

Each floating node now has a minimum NMOS (0.42/0.15) to `vss`, gated by `pd`.

| Block | Node held low | Device | Resulting state in power-down |
|---|---|---|---|
| `prescaler` | `s3` | `Xn11` | `s1`, `s2` and `out` high |
| `counter_tspc` (each of five) | `x1` and `x2` | `Xn10` and `Xn11` | `q` high, so `s1` to `s5` high and `d1` low |

No device fights a hold. In the prescaler the stage 3 pull-up is off because `s2` is precharged high.
In the counter the pull-ups on `x1` and `x2` are gated by `ck`, which is high. The feedback gate and
the `q3` and `q5` inverters are static CMOS and follow the flip-flops. Both blocks have a new `pd` port
(`prescaler vdd vss clk pd out`, `counter vdd vss clk m0 m1 m2 m3 pd fb`), and every bench holds `pd`
low through a kit buffer.

The holds rely on `tap` resting low. If a later change stops the ring with `tap` high, the prescaler's
hold on `s3` will fight its stage 3 pull-up and the counter's holds will fight their pull-ups.

## Status

Fixed. After the change the power-down run of `make characteristics` was run by hand at each corner,
and then the whole target, which gave the same figures (extracted `pfd_cp`, schematic elsewhere,
2026-12-21). The operating point converged without the transient ramp at every corner.

| Corner | Static current before (uA) | Static current after (uA) |
|---|---|---|
| tt_1v80_25C | 0.022 | 0.018 |
| tt_1v80_125C | 2.38 | 2.41 |
| ss_1v71_125C | 0.373 | 0.381 |
| ff_1v89_m40C | 154.5 (transient ramp) | 0.0046 |
| ff_1v89_125C | 18.7 | 18.8 |

At `ff_1v89_125C` the same deck with an ammeter on each block's supply (extracted `pfd_cp`,
2026-12-21) gave 9.55 uA in the output buffer, 2.45 uA in the VCO, 2.00 uA in the window comparator,
1.80 uA in the pump, 1.49 uA in the counter, 1.14 uA in the bias block and 0.39 uA in the prescaler. This is leakage of the blocks' widths,
with every node at a rail. At `ff_1v89_m40C` no block drew more than 2 nA.

The holds load the fastest nodes only lightly. After the change the dividers bench counted every
period right at 550, 1000 and 1600 MHz, and its largest departure from 2M was 0.0025, 0.0006 and 0.0048
input cycles at `tt_1v80_25C`, `ss_1v71_125C` and `ff_1v89_m40C`, against 0.0020, 0.0014 and 0.0044
before (schematic, `signoff sim`, 2026-12-21). The oscillator bench at `ff_1v89_m40C`, where the
prescaler loads the ring, still met every range, overlap and creep row, and its figures matched the
README's within 0.2 MHz (schematic, `signoff sim`, 2026-12-21).

With the reference running, the same runs gave 17.8 to 23.6 uA, and 41.0 uA at `ff_1v89_125C`. The
difference from the static figure is drawn by the window comparator's strobe and the detector's
flip-flops, because `ref` is not gated by `pd`.
