# Oscillator bench: CPU over its budget

## Symptom

The oscillator bench takes 8.1 to 11.0 CPU minutes for one temperature end, so 16.6 to 20.1 minutes
a corner with both ends (schematic, `signoff sim`, 2026-12-21), against the plan's 8 minutes a corner.

## Cause

The plan's budget assumed 1.5 CPU minutes per simulated microsecond of the ring with its loads at
10 ps steps. The oscillator deck (about 260 transistors with the bias block, the output chain and
the prescaler) takes about 2.5 CPU minutes per microsecond at 20 ps steps (2.9 ms a step). This was
measured on 1 us runs at `ss_1v71_125C` and `ss_1v71_m40C` with two other runs on the machine. The
first cut's deck (about 420 transistors) took 6 CPU minutes per microsecond at 10 ps.

Each temperature end simulates 2 us of creep and 1.2 us of tuning points. The two runs that hold
the creep take about two thirds of the time.

## Options tried

| Change | Result |
|---|---|
| `.options bypass=1` | 20% faster, but the operating point at `ss_1v71_m40C` came out wrong (kit buffer outputs at 0.8 V), so it was dropped |
| a 60 ps step cap, step set by the truncation error | 38% faster per microsecond, but the frequency reads 0.8% low and a settled ring shows 0.09% of creep |
| 40 ps steps for the creep runs | 20% faster; edges scatter by 3 to 7 ps rms, so a 20 ns window reads up to 0.06% off |
| the bank cut from four to two parts a unit | about 160 transistors fewer in the deck than the first cut (about 420) |
| the creep run split in three: the middle 50 to 930 ns, which no window reads, at about 25 steps a cycle, then the late 70 ns restarted from its node voltages at the band's step | 8.2 to 7.1 CPU minutes at ss_1v71_125C and 125 C, but 10.3 to 11.4 at ff_1v89_m40C and -40 C, where band 7 at about 1.45 GHz gains nothing from coarser steps (7.9 iterations a step at 40 ps against 4.7 at 20 ps); every figure within 0.01% of creep and 0.2% of Kv. Not kept, because it saves nothing at the corner that costs most |
| `.options sparse`, looser `abstol` and `vntol`, step caps of 60 and 80 ps | 0 to 5% fewer iterations; above 40 ps the truncation error still holds band 7's step near 37 ps |

## Status

Open. The bench's `minutes` is set to 25 for each run, from the slowest run under `signoff sim`
(11.0 minutes at `ff_1v89_m40C`, -40 C, with two other runs on the machine) and the 1.4 to 1.7
times that `signoff run` adds.
