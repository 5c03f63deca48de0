# Loop bench: the operating point fell back and dropped the preset

## Symptom

At tt_1v80_25C the whole-loop deck with `.options method=trap` printed "Transient op started"
instead of an operating point. ngspice then runs a short transient from zero to find a starting
state, and that transient ignores `.ic`, so the filter began near 0 V and not at the preset
control voltage. The loop spent its settling time acquiring from the slowest part of the band,
and the first figures of that run (schematic) were not of a loop started at the preset.

## Cause

The operating point of the full loop (about 850 devices, two kit flip-flops in the detector, the
TSPC prescaler and counter, and the bias block's start-up path) does not always converge with
the default iteration limits. Which solver setting converges differs from one corner and one
circuit to the next. At tt the plain setting converged with the filter preset to 0.75961 V and
failed at 0.76235 V, where KLU converged. At ss_1v71_125C and ff_1v89_m40C the plain setting
converged.

## Fix

`spikel/runs.py` runs a deck that uses `.ic` with the plain setting first. If its log shows
"Transient op started", it probes the settings in a fixed order (plain, KLU, 500 iterations,
gmin and source stepping with and without KLU), each with a two-point fallback transient so a
failing probe ends at once, and reruns with the first one that converges. A run that still falls
back fails the bench. The setting found is reused by the later runs of the same circuit at that
corner. The start run also checks that the control voltage begins at the preset.

## Second occurrence

At ff_1v89_m40C, after the oscillator repair, the two-run loop bench's first transistor run fell
back with all five settings (schematic, `signoff sim signoff/spikel.toml loop --corner
ff_1v89_m40C`, 2026-12-21), so the bench failed. Run by hand on the same deck, gear integration,
more iterations and finer gmin and source stepping also fell back, while `rshunt=1e12` converged
with and without KLU. Two settings with that shunt now follow the plain and KLU settings in the
probe order, ahead of the others, which had not converged at that corner. The shunt loads every node
with 1 Tohm, at most 2 pA, which is far below the pump's 8 uA units and the filter's other leakage,
and it is used only where the plain and KLU settings do not converge. With the shunt last in the
order, the probing took the fast corner's first transistor run to 324 s of CPU (schematic, loop
bench, 2026-12-21), and the bench to 23.2 CPU minutes there.

## Probes without a second operating point

At ff_1v89_m40C the loop bench's transistor start still spent 384 s of CPU (extracted pump,
`signoff sim signoff/spikel.toml loop --corner ff_1v89_m40C -j 1`, 2026-12-22), against 98 s at
tt_1v80_25C, where KLU converges. The KLU setting fell back, and that run then went on through its
whole 55 ns transient from the fallback's state (45 s of analysis when the deck was rerun by hand).
The probes then solved the plain and the shunt settings' operating points with a two-point transient
each, and the run with the shunt solved its operating point again. At ff the shunt's operating point needs gmin stepping and then source
stepping, and every ngspice session reads the netlist for about 26 s.

`spikel/runs.py` now runs each setting in the whole run, in the same order, and stops ngspice as soon
as it prints that its operating point fell back. The first setting that converges gives the run
itself, so no operating point is solved twice and no transient runs from a fallback. The transistor
start at ff then took 268 s (same command, 2026-12-22) and gave the same start, 999.943 MHz at
0.97250 V. Where the first setting converges, as at tt_1v80_25C, the run is the same as before.
