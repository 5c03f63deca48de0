# Model bench: noise runs and Verilator build hold their CPU

## Symptom

The model bench took 9.34 CPU minutes at `tt_1v80_25C` and 8.92 at `ss_1v71_125C` (`signoff sim`,
model with schematic blocks and the extracted `pfd_cp`, 2026-12-22), against the plan's 8 minutes a
corner. The noise runs took 77.7 and 78.3 s of that, and the Verilator build of the logic runs about
16 s. Neither could be cut without changing what it measures. The logic runs were cut by about a
quarter instead (see the document Loop model, section CPU).

## Cause

The noise runs at `tt_1v80_25C` took:

| Run | CPU (s) |
|---|---|
| `noise_isf` | 60.6 |
| `noise_period` | 6.3 |
| `noise_filter`, `noise_pump`, `noise_reference` | 3.4, 2.6, 2.1 |
| `noise_control`, `noise_stage` | 0.9, 0.3 |

The analysis in Python takes about 1.5 s more. The ISF run is a transient of the ring with its bias,
band drivers and output chain over 142.6 ns at a fixed 5 ps step. Rerun by hand with `rusage all`, it
made 28,843 time points with 3.1 Newton iterations each and none rejected, and 39 s of its 55 s of
analysis went to evaluating the devices, 7.6 s to factoring and 2.5 s to solving. Every time point is
set by the step, so the CPU follows from the 20 single and 5 doubled kicks 5 cycles apart, the 12 ns
lead and the 5 ps step. A longer step, fewer kicks or closer kicks lower the ISF's resolution. Leaving
out the output chain changes the ring's load, and device bypass or looser tolerances move the figures.

The period run repeats the ISF run's first 12 ns without kicks. It cannot be folded into the ISF run,
because the kicks are placed from the period measured up to 12 ns while the first kick starts at
11.99 ns, and ngspice cannot move a PWL source's points during a transient.

The Verilator build takes about 16 s once per bench run. About 11 s of it compiles Verilator's own
run-time files (`verilated.cpp` 4.0 s, `verilated_vpi.cpp` 3.2 s, `verilated_threads.cpp` 1.5 s,
`verilated_dpi.cpp` 1.4 s, `verilated_timing.cpp` 1.0 s), and 2.5 s the testbench and the RTL. Built
with `-O0` it took 3 s less, but cocotb and the testbench then took 21 s in place of 7 s for each
ramp. A build kept from one command to the next is not allowed.

## Status

Open. The noise runs and the build are kept as they are. With the logic runs cut, the bench spends
about 1.3 to 1.6 minutes on the noise runs and 2.2 to 2.5 minutes on the logic runs a corner, so it
meets 8 minutes only when the block runs, the fit and the loop figures take about 4.2 minutes or less.
They took 4.8 to 5.3 minutes in the runs above.
