# Model bench: phase margin 49.97 deg at the fast corner's least bandwidth

## Symptom

In the clean-clone CI run on 2026-12-21, the model bench at ff_1v89_m40C gave `pm_min_deg` = 49.9685
against the row's 50. A `signoff sim` of the same bench gave the same figure (model, with the schematic
block runs and the extracted pump, 2026-12-21). The least margin was at N = 12, 125 C, band 1, with
vctrl at the window's lower edge. There Kv is 239 MHz/V and the crossover is 1.518 MHz.

## Cause

The low-noise VCO reference changed Kv's spread across the window. On the fast corner's passives, R2 is
8.9 kohm at 125 C, so the zero 1/(R2*C2) sits at about 1.0 MHz with 11 C2 units. At the least Kv, the
crossover is then only 1.5 times above the zero, and the margin is set by the zero's phase lead alone.
The greatest-bandwidth point (3.95 MHz, 59.3 deg) had room to spare.

## Fix

C2 goes from 11 to 13 MIM units (19.8 to 23.4 pF), which lowers the zero by 15%. On the fast corner's
fitted model with C2 scaled by 13/11, the margin at the worst point is 53.6 deg at a crossover of 1.47
MHz. At the greatest bandwidth it is 61.4 deg at 3.95 MHz (model, parameters of the `signoff sim` run,
2026-12-21). The bandwidth rows barely move, because above the zero the crossover is set by R2.
The planted fault `circuit_model` now keeps 5 of the 13 units. On the same fitted model that gives
32.4 deg at the worst point.
