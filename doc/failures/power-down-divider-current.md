# Power-down: the dividers draw current at the fast corner

## Symptom

With `pd` high and the reference stopped, the whole `spikel_pll` drew 154.5 uA from `vdd` at
`ff_1v89_m40C` (extracted `pfd_cp`, the power-down run of `make characteristics`, 2026-12-21). The
same deck with an ammeter on each block's supply found another operating point and drew 45.3 uA, of
which 13.9 uA went to the prescaler and 31.4 uA to the counter. Every other block drew under 3 nA. At
the other corners the static current was 0.022 uA (`tt_1v80_25C`), 2.38 uA (`tt_1v80_125C`), 0.373 uA
(`ss_1v71_125C`) and 18.7 uA (`ff_1v89_125C`).

At `ff_1v89_m40C` ngspice's operating point also failed (gmin and source stepping) and only its
transient ramp converged, so the first power-down run was refused.

## Cause

The prescaler and the counter are TSPC flip-flops, whose internal nodes are dynamic. In power-down
the ring stops and their clock rests at one level, so those nodes are held by nothing but leakage and
can sit part way between the rails, where the next stage conducts from `vdd` to ground. Which state
they stop in depends on the operating point that the solver finds, hence the two figures. In silicon it
would depend on where the clock stopped and on leakage over time.

With the reference running, the window comparator's strobe (15.7 uA at `ff_1v89_m40C`) and the
detector's flip-flops (2.1 uA) add to this, because `ref` is not gated by `pd`.

## Status

Open. The characteristics script now accepts an operating point from ngspice's transient ramp for
the power-down run, names it in the run's label, and fails the figure if the current is not steady
(within 1%) over the static window. The figures it gives at the fast corner are one state of the
dividers, not a bound. A fix would force the prescaler and counter into a static state in power-down,
for example by holding their clock at a defined level and clearing their dynamic nodes with `pd`,
which changes two blocks and was not done here.
