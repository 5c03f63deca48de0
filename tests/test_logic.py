"""The logic's cocotb tests and the harness's helpers."""

import shutil
from pathlib import Path

import pytest

from spikel import cocotb_runs
from spikel.harness import HarnessError, decode_outputs, pack_edges, thermometer_band

TESTS = Path(__file__).resolve().parent / "logic"


def report(cases):
    for name, passed in cases:
        print(f"{name}: {'pass' if passed else 'FAIL'}")


def test_unit_cases(tmp_path):
    cases, _ = cocotb_runs.run("unit_cases", tmp_path / "unit", module_dir=TESTS)
    report(cases)
    assert len(cases) >= 12
    assert all(passed for _, passed in cases)


def test_registers_in_verilator(tmp_path):
    # the model's ramps run in Verilator, so its build of the bench must work too
    cases, _ = cocotb_runs.run("unit_cases", tmp_path / "verilator", module_dir=TESTS, testcase="registers",
                               simulator="verilator")
    report(cases)
    assert cases == [("registers", True)]


def test_reset_outputs_known(tmp_path):
    cases, figures = cocotb_runs.run("reset_check", tmp_path / "reset")
    report(cases)
    assert cases == [("reset_outputs", True)]
    assert figures["unknown_outputs"] == 0


def test_reset_check_finds_unreset_register(tmp_path):
    # drop N's reset value, so m, cp_code and the CONFIG read start unknown
    rtl = tmp_path / "rtl"
    shutil.copytree(cocotb_runs.RTL, rtl)
    registers = rtl / "spikel_apb_regs.sv"
    text = registers.read_text()
    assert "n                 <= N_RESET;" in text
    registers.write_text(text.replace("n                 <= N_RESET;", ""))
    cases, figures = cocotb_runs.run("reset_check", tmp_path / "reset", rtl_dir=rtl)
    assert cases == [("reset_outputs", False)]
    assert figures["unknown_outputs"] == 3


def test_pack_edges():
    word = pack_edges([1.5e-9, 12.25e-9])
    assert word & 0xFFFFFFFF == 1500
    assert (word >> 32) & 0xFFFFFFFF == 12250
    assert (word >> 64) & 0xFFFFFFFF == 0xFFFFFFFF
    assert pack_edges([]) == (1 << 128) - 1


def test_pack_edges_rounds_onto_the_cycle():
    word = pack_edges([0.4e-12, 19.9996e-9])
    assert word & 0xFFFFFFFF == 0
    assert (word >> 32) & 0xFFFFFFFF == 19999


@pytest.mark.parametrize("times", [[-2e-12], [20.002e-9], [1e-9] * 5])
def test_pack_edges_refuses(times):
    with pytest.raises(HarnessError):
        pack_edges(times)


def test_thermometer_band():
    assert thermometer_band(0) == 0
    assert thermometer_band(0b0000111) == 3
    assert thermometer_band(0b1111111) == 7
    for garbled in (0b0000010, 0b1011111):
        with pytest.raises(HarnessError):
            thermometer_band(garbled)


def test_decode_outputs():
    word = 1 | (0 << 1) | (1 << 2) | (0b0011111 << 3) | (7 << 10) | (9 << 14) | (5 << 18) | (4 << 21)
    outputs = decode_outputs(word)
    assert (outputs.pd, outputs.cal, outputs.band_fast) == (1, 0, 1)
    assert outputs.band_t == 0b0011111 and outputs.cp_code == 7 and outputs.m == 9
    assert outputs.band == 5 and outputs.state_name == "LOCKED"


def test_missing_sources_fail(tmp_path):
    with pytest.raises(cocotb_runs.CocotbRunError):
        cocotb_runs.sources(tmp_path)


def test_garbled_results_fail(tmp_path):
    results = tmp_path / "results.xml"
    with pytest.raises(cocotb_runs.CocotbRunError):
        cocotb_runs.read_junit(results)
    results.write_text("<testsuites><testsuite>")
    with pytest.raises(cocotb_runs.CocotbRunError):
        cocotb_runs.read_junit(results)
    results.write_text("<testsuites><testsuite></testsuite></testsuites>")
    with pytest.raises(cocotb_runs.CocotbRunError):
        cocotb_runs.read_junit(results)
