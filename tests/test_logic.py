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


def test_pack_edges_single_edge():
    assert pack_edges([7.25e-9]) == ((1 << 128) - 1) ^ 0xFFFFFFFF | 7250
    assert pack_edges([19.9996e-9]) & 0xFFFFFFFF == 19999
    assert pack_edges([0.4e-12]) & 0xFFFFFFFF == 0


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


# the model bench's ramp bookkeeping, with the cocotb runs stood in

def ramp_result(steps):
    return {"passed": True, "ramp_slips": 0, "ramp_lock_drops": 0, "ramp_error_ns": 1.2, "cpu_seconds": 1.0,
            "steps_up": sum(1 for _, a, b in steps if b > a), "steps_down": sum(1 for _, a, b in steps if b < a),
            "jumps": 0, "steps": [(100, a, b) for _, a, b in steps]}


def stand_in_runs(monkeypatch, plans, unreachable, made):
    from spikel import scenarios

    monkeypatch.setattr(cocotb_runs, "build", lambda folder, simulator: folder)
    monkeypatch.setattr(cocotb_runs, "lock_from_reset",
                        lambda *args: {"lock_time_us": 6.5, "passed": True})
    results = iter(made)
    monkeypatch.setattr(cocotb_runs, "temperature_ramp", lambda *args: ramp_result(next(results)))
    monkeypatch.setattr(scenarios, "covering_plans", lambda tuning, window: (plans, unreachable))
    monkeypatch.setattr(scenarios, "largest_step_in_use", lambda tuning, window, *args: (6, 7))


def test_model_runs_record_an_unreachable_direction(monkeypatch, tmp_path, capsys):
    from cases import nominal
    from spikel.scenarios import RampPlan

    down = [(40.0, 7, 6)]
    plans = [RampPlan(12, "upper", 3, 1.1, []), RampPlan(16, "lower", 7, 0.58, down, (125.0, -40.0))]
    stand_in_runs(monkeypatch, plans, ["up"], [[], down])
    figures = cocotb_runs.model_bench_runs(nominal.parameters(), tmp_path / "parameters.json", tmp_path, workers=1)
    out = capsys.readouterr().out
    assert "band step up between -40 and 125 C, so that direction is unreachable" in out
    assert figures["ramp_up_unreachable"] == 1 and figures["ramp_down_unreachable"] == 0
    assert (figures["ramp_slips"], figures["ramp_lock_drops"], figures["lock_time_us"]) == (0, 0, 6.5)
    assert figures["ramp_band_steps"] == 1


def test_model_runs_fail_on_a_reachable_step_missed(monkeypatch, tmp_path, capsys):
    from cases import nominal
    from spikel.scenarios import RampPlan

    up, down = [(30.0, 6, 7)], [(40.0, 7, 6)]
    plans = [RampPlan(12, "upper", 6, 1.1, up), RampPlan(16, "lower", 7, 0.58, down, (125.0, -40.0))]
    stand_in_runs(monkeypatch, plans, [], [[], down])
    with pytest.raises(cocotb_runs.CocotbRunError, match="missed the steps"):
        cocotb_runs.model_bench_runs(nominal.parameters(), tmp_path / "parameters.json", tmp_path, workers=1)
    assert "ramp N = 12 from the upper edge missed the steps" in capsys.readouterr().out


def test_model_runs_judge_the_largest_step_a_ramp_can_make(monkeypatch, tmp_path, capsys):
    from cases import nominal
    from spikel import scenarios
    from spikel.scenarios import RampPlan

    up, down = [(30.0, 5, 6)], [(40.0, 6, 5)]
    plans = [RampPlan(20, "upper", 5, 1.1, up), RampPlan(20, "lower", 6, 0.58, down, (125.0, -40.0))]
    stand_in_runs(monkeypatch, plans, [], [up, down])
    monkeypatch.setattr(scenarios, "plan_for_step", lambda tuning, window, step, *args: None)
    figures = cocotb_runs.model_bench_runs(nominal.parameters(), tmp_path / "parameters.json", tmp_path, workers=1)
    out = capsys.readouterr().out
    assert "predicts the step between bands 6 and 7 between -40 and 125 C, so that step is unreachable" in out
    assert "the largest that a ramp can make is between bands 5 and 6" in out
    assert figures["ramp_largest_step_unreachable"] == 1 and figures["ramp_band_steps"] == 2

    # the step judged in its place must still be made
    stand_in_runs(monkeypatch, plans, ["up"], [[], down])
    monkeypatch.setattr(scenarios, "plan_for_step", lambda tuning, window, step, *args: None)
    with pytest.raises(cocotb_runs.CocotbRunError, match="missed the steps"):
        cocotb_runs.model_bench_runs(nominal.parameters(), tmp_path / "parameters.json", tmp_path, workers=1)


def test_model_runs_add_the_plan_for_the_largest_step(monkeypatch, tmp_path, capsys):
    from cases import nominal
    from spikel import scenarios
    from spikel.scenarios import RampPlan

    up, down, big = [(30.0, 5, 6)], [(40.0, 6, 5)], [(25.0, 6, 7)]
    plans = [RampPlan(20, "upper", 5, 1.1, up), RampPlan(20, "lower", 6, 0.58, down, (125.0, -40.0))]
    extra = RampPlan(18, "upper", 6, 1.15, big)
    stand_in_runs(monkeypatch, plans, [], [up, down, big])
    monkeypatch.setattr(scenarios, "plan_for_step",
                        lambda tuning, window, step, *args: extra if set(step) == {6, 7} else None)
    figures = cocotb_runs.model_bench_runs(nominal.parameters(), tmp_path / "parameters.json", tmp_path, workers=1)
    assert "ramp plan: N = 18, upper edge: band 6" in capsys.readouterr().out
    assert figures["ramp_largest_step_unreachable"] == 0 and figures["ramp_band_steps"] == 3

    # the added ramp that does not make its step fails
    stand_in_runs(monkeypatch, plans, [], [up, down, []])
    monkeypatch.setattr(scenarios, "plan_for_step",
                        lambda tuning, window, step, *args: extra if set(step) == {6, 7} else None)
    with pytest.raises(cocotb_runs.CocotbRunError, match="no ramp made the step between bands 6 and 7"):
        cocotb_runs.model_bench_runs(nominal.parameters(), tmp_path / "parameters.json", tmp_path, workers=1)
