# Bring-up routine: STATUS shows the old lock after a soft reset

## Symptom

With the wait after the soft reset cut to 4 reads of STATUS in a trial build of the routine,
`bringup_rerun` failed. The routine locked at N = 20 from reset, and when it was run again on the locked
loop for N = 12 it returned `SPIKEL_ERROR_RESET`, because STATUS still showed `LOCKED` with `locked` set
after the fourth read (RTL in Icarus around the model fitted at tt_1v80_25C, 2026-12-21). A routine
that polls for lock straight after its start could take that old flag for the new lock. With 8 reads
the case passed.

## Cause

STATUS reaches `pclk` through the word handshake, so it lags the `ref` domain by 100 to 200 ns, and the
soft reset takes as long to reach `ref`. The register map has no flag that shows when a write has been
taken by the `ref` domain or when STATUS has caught up, so software can only wait. The same gap holds
a second hazard, found by reading the sequencer. If the soft reset and the following start reach `ref`
in one word, the soft reset takes precedence and the start is ignored, and the loop stays in `OFF`.

## Fix

The routine reads STATUS 32 times after the soft reset (`SPIKEL_RESET_POLLS`), at least 640 ns at the
fastest bus, and returns `SPIKEL_ERROR_RESET` unless the last read shows `OFF` with `locked`,
`cal_done` and `cal_fail` clear. Only then does it write N and the start. The released routine passes
`bringup_rerun` (215 lock polls at N = 12). The RTL is unchanged.
