# Window comparator: latch state loaded the StrongARM outputs

## Symptom

With the input filters in place, `vbuf` 5 mV below `vwin_hi` still read as `above = 1` after a run of
cycles above the threshold. The filtered input difference at the strobe was −4.6 mV, so the
comparator had a hysteresis of more than 5 mV.

## Cause

The NAND set-reset latch took its inputs straight from the StrongARM output nodes. The gate
capacitance that a latch input presents depends on the latch state (one stacked NMOS has its source
at ground and the other floats), so the two output nodes carried unequal loads. An output-node
imbalance of about 1 fF in 8 fF is an offset of several millivolts, and its sign follows the previous
decision.

## Fix

Each StrongARM output now drives one minimum inverter, and the inverters drive the latch. Before
the decision both inverters are in the same state, so the loads are equal. The high comparator
uses a NOR latch and the low one a NAND latch to match the inverted polarity. The hysteresis left is
under 1 mV at every corner.
