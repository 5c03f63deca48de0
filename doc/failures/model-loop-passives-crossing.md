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
corner nor the process, and the crossover follows Kv. The filter's zero does move with the passives.
At 125 C the fitted R2 and C2 are 8.76 kohm and 20.9 pF with low R and C, against 11.7 kohm and
26.5 pF with high R and C, so the zero sits 1.7 times higher. At `ss_1v71_125C_rlow` the least Kv of
the slow devices puts the crossover just above that raised zero, where the margin is small. At
`ff_1v89_m40C_rhigh` the zero is low and the crossover lies where the fast devices' greatest Kv
puts it, 2.6% above the limit. The filter was sized for the CI corners' pairing of process and
passives.

## Status

Open. A mend needs the filter re-sized for passives that move on their own, which moves the
bandwidth and margin at every corner and needs the model and loop benches again at all three CI
corners. It is not a small, local change, so the design is left as it is and the misses are listed
in the document Crossing corners.
