# Window comparator: kickback decided the comparison

## Symptom

The first cut connected `vbuf`, `vwin_hi` and `vwin_lo` straight to the StrongARM input pairs. At
`tt_1v80_25C` every decision at ±5 mV was wrong (`decisions_wrong = 16`). Each strobe pulled `vbuf`
down by 200 to 280 mV through its 5 kΩ source, and the taps moved by 23 to 27 mV on their 1 pF.

## Cause

The input devices turn on at every strobe. Their tail node falls by about 0.5 V, and the channel and
overlap charge (about 27 fC a strobe) is drawn from the gates. The two inputs of each comparator have
very different source impedances (5 kΩ with almost no capacitance against 20 kΩ with 1 pF), so the
kick is differential during the integration and is much larger than the 5 mV overdrive.

## Fix

Every gate is now fed through an identical filter of `res_high_po` (w 0.35, l 105, about 100 kΩ) and
0.5 pF of MIM. The kick becomes a common step of about 50 mV on both gates of a pair, and only about
Q/4τ of current flows back to the source. The bench now reports kickback under 2.2 mV on every pin and
an input error at the strobe under 1.2 mV at all three corners.

The filters must be kept identical in layout. The time constant is 51 ns typical and about 70 ns at
`ss_1v71_125C`, so a large step on `vbuf` needs about 0.5 µs before a 5 mV decision is right.
