# Model: bandwidth and margin with the passives against the process

## Symptom

At the crossings where the passives sit at the other extreme from the devices, the model bench
misses the loop rows (model, 2026-12-21):

| Corner | Figure | Value | Limit | Where |
|---|---|---|---|---|
| `ss_1v71_125C_rlow` | `bw_min_mhz` | 0.937 MHz | at least 1 MHz | N = 12, 125 C, band 0 at the window's top, Kv 122 MHz/V |
| `ss_1v71_125C_rlow` | `pm_min_deg` | 43.0 deg | at least 50 deg | the same point |
| `ff_1v89_m40C_rhigh` | `bw_max_mhz` | 4.10 MHz | at most 4 MHz | N = 20, -40 C, band 7 at 0.738 V, Kv 633 MHz/V |

At the CI corners, where slow devices come with high R and C and fast devices with low R and C, the
same bench gave 1.11 to 3.95 MHz and at least 53.6 deg in the clean-clone CI run of 2026-12-21.

## Cause

The pump's unit current is a voltage across `res_high_po`, so Icp·R2 follows neither the resistor
corner nor the process, and the crossover follows Kv. Kv itself moves with the resistors. The
oscillator bench at the same corners (schematic, 2026-12-21) gave these Kv/f over the points where
the loop can sit, against the plan's 0.32 to 0.45 per volt:

| Corner | Kv (MHz/V) | Kv/f (per V) | Band 0 at 0.40 V (MHz) |
|---|---|---|---|
| `ss_1v71_m40C` (high R and C) | 208 to 358 | 0.32 to 0.42 | 309.4 |
| `ss_1v71_125C_rlow` | 121 to 209 | 0.17 to 0.25 | 544.2 |
| `ff_1v71_125C` (low R and C) | 218 to 348 | 0.29 to 0.41 | 534.8 |
| `ff_1v89_m40C_rhigh` | 350 to 543 | 0.55 to 0.64 | 251.8 |

With high R the ring runs slower at the bottom of the range and its gain per volt is larger, and
with low R the reverse. Which resistors of the VCO and the bias block set this was not traced. The
filter's zero also moves with the passives: at 125 C the fitted R2 and C2 are 8.76 kohm and 20.9 pF
with low R and C, against 11.7 kohm and 26.5 pF with high R and C, so the zero sits 1.7 times
higher. At `ss_1v71_125C_rlow` the least Kv puts the crossover just above that raised zero, where
the margin is small. At `ff_1v89_m40C_rhigh` the greatest Kv puts the crossover 2.6% above the
limit. The oscillator and the filter were sized for the CI corners' pairing of process and passives.

## Status

Open. A mend needs the oscillator's gain held against the resistor corner, or the filter re-sized
for passives that move on their own. Either moves the bandwidth and margin at every corner and needs
the model and loop benches again at all three CI corners. It is not a small, local change, so the
design is left as it is and the misses are listed in the document Crossing corners.
