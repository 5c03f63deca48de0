# Bring-up cases: cocotb 2.1 has no cocotb.bridge

## Symptom

`cocotb.bridge` raised `AttributeError: module 'cocotb' has no attribute 'bridge'` in the installed
cocotb 2.1.0.

## Cause

cocotb 2 renamed `external` and `function` to `bridge` and `resume`, but in 2.1.0 both are exported
from `cocotb.task`, not from the `cocotb` package itself.

## Fix

The bring-up cases import `bridge` and `resume` from `cocotb.task`.
