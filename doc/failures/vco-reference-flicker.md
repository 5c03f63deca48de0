# Flicker noise of the VCO's V-to-I and references sets the jitter

## Symptom

The model bench's random jitter estimate at 1 GHz, integrated from 10 kHz to 25 MHz, is about
63 ps rms at every corner against the specification's 12 ps (estimate, model with schematic
`.noise` and the ring's impulse sensitivity function, model bench, 2026-12-21). Nearly all of it
comes from one source:

| Corner | Total (ps) | V-to-I and references (ps) | Ring devices (ps) | Filter (ps) | Pump (ps) | Reference buffer (ps) |
|---|---|---|---|---|---|---|
| tt_1v80_25C | 63.4 | 63.1 | 5.88 | 1.08 | 0.38 | 0.03 |
| ss_1v71_125C | 63.5 | 63.2 | 5.52 | 1.09 | 0.44 | 0.04 |
| ff_1v89_m40C | 50.6 | 50.4 | 5.09 | 0.94 | 0.29 | 0.03 |

## Cause

The ring's six starvers copy the current of two small reference devices in `vco_control`: `Xnb`
(nfet_01v8, 0.5/0.3 um, one eighth of a bottom starver) and `Xpb_m` (the same size, for the top
reference). Their flicker noise, and that of the PTAT and CTAT mirrors and the bias block behind
them, reaches every starver at once with the mirror's gain of 8, so it moves every edge of the cycle
the same way and acts as a noise voltage at `vctrl`. Referred there, it is about 2e-12 V^2/Hz at
1 MHz at tt_1v80_25C, which with Kv of 402 MHz/V gives -68 dBc/Hz of free-running phase noise at
1 MHz. The loop suppresses it only below its bandwidth (1.0 to 2.8 MHz over the corners), so the band
from about 2 to 25 MHz carries most of the integral.

At 1 MHz, `Xnb` alone gives 37 to 40% of this source's noise, `Xpb_m` about 10% and the CTAT diode
`Xdctat` 8 to 10%, and the rest is spread over the other mirrors and the bias block. Removing `Xnb`'s
noise alone would cut the source by only about 2 dB.

## Status

Open, and the row `jitter` stays in `signoff/pending`. Without this source the estimate would be
about 6 ps, set by the ring's own devices. Reaching 12 ps needs this source below about 10 ps, a
reduction of its density by about 16 dB over 2 to 25 MHz. That points to a V-to-I and reference
chain with much larger gate area, a smaller mirror gain into the starvers, or a base current that is
filtered before it joins the tuning current (the PTAT and CTAT parts carry no tuning signal). Each of
these changes Kv and the tuning range, so it needs the oscillator, model and loop benches again.
