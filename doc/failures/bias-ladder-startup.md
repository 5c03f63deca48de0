# Bias: start-up slowed by tap decoupling

## Symptom

With 3 pF of MIM on each window threshold and 1 pF on the pump and `vmid` references, `icp` took 1.03 us after `pd` fell to come within 1% at `tt_1v80_25C`. The core itself had settled in 0.1 us.

## Cause

The ladder is switched off in power-down, so every tap starts from 0 V. All the decoupling capacitors charge through the same 141 kohm string, and the slowest mode of that RC line has a time constant near 200 ns, not the 35 ns of one tap on its own.

## Fix

The threshold capacitors were cut to 1.5 pF and the reference capacitors to 0.5 pF, and the ladder unit was shortened to 116 kohm in all, which keeps its current between 12 and 20 uA. The comparator kickback on the thresholds stays under 2.5 mV peak to peak, and `icp` settles in under 0.7 us at every corner that was run. If more kickback filtering is needed, keep the ladder on during power-down instead of adding capacitance.
