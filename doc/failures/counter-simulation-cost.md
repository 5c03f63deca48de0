# Counter: kit cells dominated the loop's simulation time

## Symptom

The whole-loop transient, about 2 us at 1 GHz in CI, spent about 60% of its CPU time in the feedback counter. The dividers bench took 47 s of CPU at tt on its own (M = 10, 1 GHz input).

## Cause

The first counter was a synchronous down counter built from kit cells: six flip-flops, four mux2, the decrement xor and xnor gates, nor gates and a clock buffer, about 250 transistors. Every kit flip-flop is a full static master-slave with its own clock inverters, so the counter held more devices and more switching nodes than the prescaler, the output buffer and the pump together.

## Fix

The counter is now 75 transistors, hand-written. Five true single-phase clocked (TSPC) flip-flops of 9 transistors form a shift register whose first stage takes one complex gate of 20 transistors:

    q1(next) = not (q3.(m2 + q5) + not q1.(q2 + q4.m0 + q5.m1.m3))

The m bits select the terms directly, so no decode gates are needed. For every code from 6 to 10 the register has a single cycle of length M, in which each stage is high for one run and low for one run, and every other state joins that cycle within five clocks. No reset or start-up logic is needed. `fb` is the fifth stage through two inverters (size 1, then size 2 into the PFD clock pin and about 10 fF). It has one rising edge per cycle and is high for about M/2 clocks. A two-inverter clock buffer keeps the load on the prescaler at about 2 fF.

The codes outside 6 to 10 also give a single cycle (of 6 to 10 clocks), so no code can lock the counter up.

Note that M is no longer held in a register. When M is raised, the cycle in progress already runs to the new M. When M is lowered, the cycle in progress ends between the new and the old M, and every later cycle is the new M. No cycle is shorter than the smaller of the two.

The stage-3 pull-down of each flip-flop is minimum width (0.42 um) and the evaluate pair is 1.3 um. With the first sizing (0.84 and 1.0), the output of a flip-flop that stays high dipped by up to 0.7 V on each clock edge, and the fifth stage crossed mid-rail. The dip is now 0.3 V at ss_1v71_125C and 0.5 V at ff_1v89_m40C, and `fb` moves by less than 0.1 V between its edges at every corner.

| Bench run (`benches/blocks/dividers.sp`) | Old CPU | New CPU |
|---|---|---|
| tt_1v80_25C, 1 GHz, M = 10 | 47 s | 18 s |
| ss_1v71_125C, 1.3 GHz, M = 6 | 26 s | 10 s |
| ss_1v71_125C, 1.3 GHz, M = 10 | 34 s | 14 s |
| ff_1v89_m40C, 1 GHz, M = 10 | 42 s | 18 s |

The counter still divides correctly with a 1.2 GHz clock at ss_1v71_125C, about twice the 650 MHz it needs.
