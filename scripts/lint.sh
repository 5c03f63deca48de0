#!/usr/bin/env bash
# Lint spikel_ctrl in Verilator and Yosys
set -euo pipefail
cd "$(dirname "$0")/.."

sources=(rtl/*.sv)
export TMPDIR=/tmp

# Verilator, every warning on
echo "lint: verilator"
verilator --lint-only -Wall --top-module spikel_ctrl "${sources[@]}"

# Yosys: generic synthesis with no latch, loop or undriven net, and no warning
echo "lint: yosys"
log=$(yosys -q -p "read_slang ${sources[*]} --top spikel_ctrl; hierarchy -check -top spikel_ctrl; \
    synth -top spikel_ctrl -flatten; check -assert; \
    select -assert-none t:\$dlatch t:\$_DLATCH_* t:\$_SR_* t:\$dlatchsr; \
    tee -o /dev/stdout stat" 2>&1) || { head -40 <<<"$log"; echo "lint: yosys failed" >&2; exit 1; }
if grep -q -i "warning" <<<"$log"; then
    grep -i "warning" <<<"$log"
    echo "lint: yosys warned" >&2
    exit 1
fi
grep -E "cells$|_DFF" <<<"$log" | sed 's/^/lint: /'
echo "lint: clean"
