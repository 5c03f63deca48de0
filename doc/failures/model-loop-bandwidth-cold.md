# Model: bandwidth and phase margin at N = 20 when cold

## Symptom

The model bench (schematic fit, 2026-12-21) gives an open-loop bandwidth of 5.09 MHz with 46.3 deg
of phase margin at tt_1v80_25C, and 5.98 MHz with 49.1 deg at ff_1v89_m40C, against at most 4 MHz and
at least 50 deg. Both fall at N = 20 and -40 C, on band 7 locked near the drift window's lower edge.
At ss_1v71_125C the least bandwidth is 0.73 MHz (N = 12, 125 C, band 1 at the window's upper edge),
against at least 1 MHz.

## Cause

The pump current follows N, so the crossover follows Kv alone. Kv on band 7 at -40 C is 875 MHz/V at
tt and 1088 MHz/V at ff, while the least Kv at the window's upper edge when hot is 118 MHz/V at ss.
That spread is about 9 to 1, where the rows allow about 3 to 1. At 5.1 MHz the pole that C1 forms
with R2 and C2 (10.3 MHz at tt, from the fitted filter) costs about 26 deg and the R3 C3 pole (37 MHz)
about 8 deg, against the 84 deg that the zero (0.50 MHz) gives back.

## Status

The oscillator's Kv/f over the window and the loop filter are being re-sized. The rows
`bandwidth_low`, `bandwidth_high` and `phase_margin` stay pending with these figures.
