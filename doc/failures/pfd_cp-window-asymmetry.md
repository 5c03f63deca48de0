# PFD and pump: UP window wider than DN

## Symptom

With the UP switch pair driven by an inverter and a pass gate from the flip-flop output, and the DN pair by a pass gate and an inverter, the net charge at zero skew was +11.5 fC at `tt_1v80_25C` and 0.85 V, a static phase offset of -140 ps. Resizing the steering switches or the drivers moved it by under 1 fC.

## Cause

Each switch pair breaks before it makes, because a regular-threshold switch conducts only within about 20% of its gate swing from the rail. While both switches of a pair are off, the cascode current is stored on the common node and later delivered to whichever switch opens next. The UP window into `cpout` therefore runs from the dummy PMOS turning off to the output PMOS turning off, and the DN window from the dummy NMOS turning off to the output NMOS turning off. With one pass gate and one inverter per pair, the UP window started on a pass-gate edge and ended on an inverter edge, while the DN window did the opposite. The inverter acts only after its input crosses mid-rail, so the UP window came out about 75 ps wider than the DN window.

## Fix

Each flip-flop output is now split into true and complement by a pass gate and an inverter (`pfd_cp_split`), and four equal inverters drive the switch gates. Both edges of each window pass through one branch of the splitter each, so the widths differ only by the splitter's mismatch between its pass gate and its inverter. The pass gate was sized against the inverter until the charge at zero skew fell under 1 fC. The steering switches are LVT, which puts their switching points nearer the middle of the edges. The offset is now -2 to +23 ps over the three corners and 0.40 to 1.30 V.
