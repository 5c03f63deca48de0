# Characteristics: an output edge cut off at the end of the run

## Symptom

At `ss_1v71_125C` the 600 MHz clock run failed its measurement: "the fall edge at 3.997035e-08 s does
not cross both levels" (`make characteristics`, schematic, 2026-12-21).

## Cause

The run stopped at 40 ns, which was also the end of the measuring window. A falling edge crossed
mid-supply inside the window but reached the 20% level only after the run had ended.

## Fix

The clock runs now stop at 41 ns and are measured over 15 to 40 ns, so every edge in the window is
whole. The measurement still fails on an edge that does not cross both levels.
