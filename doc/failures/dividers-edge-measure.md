# Dividers bench: negative edge times

## Symptom

At `ff_1v89_m40C` the bench printed `out_fall_ps = -948`, and at tt with M = 6 the fb high time came out negative.

## Cause

The 20-80% measures used `td` to skip start-up, with the trigger and target each taking their first crossing after `td`. When the window opened in the middle of a falling edge, the target found the 20% crossing of that edge and the trigger found the 80% crossing of the next one.

## Fix

Edges are now measured on the same edge counted from time zero (`rise=nedge` on both trigger and target, with `nedge` the number of input cycles before `tstart`). The input starts low, so the n-th 20% and the n-th 80% crossings belong to the same edge. The fb high-time figure was dropped.
