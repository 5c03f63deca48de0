# VCO gain against the resistor corner

## Symptom

At ss, 1.71 V and 125 C the oscillator's gain over the points where the loop can sit fell from 212 to
281 MHz/V with high R and C (`ss_1v71_125C`) to 121 to 209 MHz/V with low R and C
(`ss_1v71_125C_rlow`), and band 0 at 0.40 V rose from 327.0 to 544.2 MHz. The least span of a band
over 0.40 to 1.30 V fell from 27.5% to 17.8%. The model bench then missed the loop rows at
`ss_1v71_125C_rlow` (see the failure note on the bandwidth and margin with the passives against the
process).

## Experiments

Each run is the oscillator bench by hand at `ss_1v71_125C` and 125 C on a scratch copy of the
schematics, with signoff's simulator settings (`ngbehavior=hsa`), on 2026-12-22. In each copy one group
of devices was moved alone from the high to the low passives corner, and the rest stayed at the high
corner. A moved resistor is a copy of the kit's `res_high_po` model with the low corner's sheet and
head resistance (277 against 370 ohm/sq), which gave the kit's own value at each corner (8.845 and
11.797 kohm for a 0.69/20 segment at 125 C). A moved capacitor is a copy of `cap_mim_m3_1` with the low
corner's area capacitance and edge. The scratch copies are not part of the project.

| Moved to the low corner | Devices | Band 0 at 0.40 V (MHz) | Band 7 at 1.14 V (MHz) | Kv (MHz/V) | Kv/f (per V) | Least band span (%) |
|---|---|---|---|---|---|---|
| nothing (`ss_1v71_125C`) | 0 | 327.0 | 1062.9 | 212 to 281 | 0.251 to 0.393 | 27.5 |
| V-to-I, Rp and Rn | 10 | 310.9 | 1083.5 | 257 to 357 | 0.294 to 0.498 | 35.6 |
| base, the bias block's PTAT core resistor and CTAT string | 23 | 441.9 | 1191.1 | 125 to 176 | 0.150 to 0.228 | 13.6 |
| ring reference, `Xnp_r` and `Xsum_n_r` | 2 | 325.4 | 1062.7 | 213 to 282 | 0.252 to 0.395 | 27.9 |
| the bias block's other resistors and the VCO's base filter | 62 | 327.0 | 1062.9 | 212 to 281 | 0.251 to 0.393 | 27.5 |
| every MIM capacitor of the VCO, bias and filter | 29 | 426.9 | 1066.0 | 171 to 277 | 0.239 to 0.346 | 27.5 |
| V-to-I and base | 33 | 430.1 | 1203.3 | 150 to 223 | 0.189 to 0.289 | 17.3 |
| V-to-I and MIM | 39 | 407.4 | 1086.7 | 206 to 352 | 0.280 to 0.440 | 35.6 |
| V-to-I, base and MIM | 62 | 547.3 | 1206.8 | 120 to 206 | 0.169 to 0.245 | 17.3 |
| everything (`ss_1v71_125C_rlow`) | all | 544.2 | 1206.7 | 121 to 209 | 0.169 to 0.249 | 17.8 |

Each run took 5.4 to 6.0 CPU minutes.

## Cause

The base current sets Kv. Moved alone, it takes Kv from 212 to 125 MHz/V, and the other groups
together do the rest. The base is a PTAT and a CTAT current, each a voltage over a `res_high_po` in the
bias block, so it rises by a third with low R. It is about 85% of the ring's reference current (121 of
141 uA at 1.14 V at `ss_1v71_125C`), so with low R the starvers run a third harder at every control
voltage. At ss and 125 C that drives them toward triode near the window's top, where the ring's
frequency already follows its current weakly, and the band's span over the window shrinks.

The V-to-I's and the base's resistors already are one kind, so their ratio holds over the corner, and
a fixed ratio does not keep Kv. Moved together they still lose 29% of Kv, because the loss comes from
the size of the current, not from the ratio. The V-to-I alone raises Kv, as its slope grows with 1/R.

The band bank's 1.36 um MIM squares move by about 23% over the capacitor corner (area capacitance and
edge together), against 11% for a large MIM, so with low C the bands sit closer together. Moved alone
they lower the least Kv to 171 MHz/V. With low R, the V-to-I's steeper slope makes up for that (206
MHz/V with both moved), as long as the base does not follow 1/R.

The reference current alone carries the resistor corner into the ring. Taken from the operating
point at each control voltage, it predicts every band frequency of the run with the base moved, from
the runs with nothing moved and with the V-to-I and base moved, within 1.2 MHz.

## Fix

The base no longer follows 1/R. In `vco_control` each pin current from the bias block crosses a
`res_high_po` above its lvt diode (57 kohm for PTAT, 38 kohm for CTAT), and the output devices' gates
sit on top of both. The drop is a bias current times a resistor of the same kind, so it holds over the
resistor corner, and the outputs' square law turns it into a current set by the device rather than by
R. Between the high and the low resistor corner at ss and 125 C the base now moves by 9.5% against 37%.
Its spread over process takes the place of the old pairing of process and passives. At a fixed
resistor corner it is 1.16 to 1.20 times higher at ff than at ss, and between the CI corners
ff_1v89_m40C and ss_1v71_125C 1.27 to 1.33 times, against 1.28 to 1.29 before, so those corners keep
their frequency plan. The PTAT and CTAT outputs are set so that the
base falls about 1.5% from -40 to 125 C at `tt_1v80_25C`. It dips by 2 to 3.5% at 25 C.

The drops raise the bias block's share of the base's noise, because the output now follows the pin
current with a gain of about 2. The base filter's resistance was doubled to 740 kohm (about 40 kHz).
Without that, the jitter estimate rose by about 1 ps at every corner (11.84 ps at
`ff_1v89_m40C_rhigh`, 10.65 ps at `tt_1v80_25C`).

The V-to-I, the ring and the band bank are unchanged. The loop filter was re-sized for the gain that
remains (see its comments).

The oscillator bench (`signoff sim`, schematic, 2026-12-22) then gave these figures at 125 C, with
every oscillator row met at the five corners and both temperature ends:

| Corner | Band 0 at 0.40 V (MHz) | Band 7 at 1.14 V (MHz) | Kv (MHz/V) | Kv/f (per V) | Least band span (%) |
|---|---|---|---|---|---|
| `ss_1v71_125C` | 330.2 | 1066.8 | 211 to 278 | 0.247 to 0.387 | 27.0 |
| `ss_1v71_125C_rlow` | 448.7 | 1127.2 | 183 to 303 | 0.250 to 0.386 | 29.4 |

Over the five corners and both temperature ends Kv is 183 to 493 MHz/V, against 121 to 543 before. The
model bench gave a crossover of 1.03 to 3.91 MHz and a least margin of 54.1 deg at the five corners,
with the loop filter re-sized, and the jitter estimate is 8.75 to 11.25 ps (model, 2026-12-22).

## Status

Fixed for the resistor corner. The spread that remains is over process, as at the CI corners before:
the least crossover is at ss_1v71_125C and the greatest at ff_1v89_m40C. The jitter estimate at
ff_1v89_m40C_rhigh is 11.25 ps, 0.25 ps above the plan's 11 ps and within the specification's 12 ps.

The clean clone's CI run of 2026-12-22 at five corners then met every oscillator row at the five
corners and both temperature ends, and the gain bench gave a crossover of 1.034 to 3.909 MHz and a
least margin of 54.12 deg (model). Its jitter estimate was 8.76 to 11.29 ps (model), 11.29 ps at
ff_1v89_m40C_rhigh; the cause of the 0.04 ps against the run by hand there was not looked into.

## Attempts

Each attempt was screened with a predictor of the oscillator's tuning from its reference current: the
operating point of `vco_control` and the bias block at each control voltage, and tables of the ring's
frequency in every band against a forced reference current at each corner and temperature (schematic,
22 ns runs, 2026-12-22). The predictor gave the bench's band frequencies within 2 MHz where both ran.
The Kv figures below are that predictor's over the model bench's operating points, at the five corners
and -40, 25 and 125 C.

| Attempt | Change | Kv (MHz/V) | Band 0 at `vmid`, ff_1v89_m40C, -40 C (MHz) | Band 7 at 1.14 V, ss_1v71_125C, 125 C (MHz) |
|---|---|---|---|---|
| 0 | the design before | 128 to 660 | 633 | 1061 |
| 1 | nfet_01v8 diodes 16/2 over 47 kohm for both pins, outputs 1.59/2 and 0.51/2 | 168 to 580 | 642 | 1059 |
| 2 | lvt diodes and outputs, 57 and 38 kohm, outputs 1.2/2 and 0.64/2 | 168 to 580 | 638 | 1065 |
| 3 | attempt 2 with the square-law device `Xsq` 1.5 to 3 times wider | 177 to 694 | 643 to 649 | 1072 to 1080 |

Attempt 1 put the PTAT pin at 1.19 V at ss and 125 C and the CTAT output near the edge of saturation.
More PTAT drop (80 kohm) made the base flatter over temperature and less dependent on R, but it put the
PTAT pin at 1.42 V, where the bias block's PMOS output, 0.29 V below the 1.71 V supply, lost 4 to 6% of
its current. Attempt 3 raised the least Kv, but it raised the greatest more and left less margin below
the 656 MHz at which the band search parks. Attempt 2 was kept, with the base filter doubled.
