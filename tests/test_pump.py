# Pump bench deck and run kind

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pump  # noqa: E402

PS = 1e-12


@pytest.mark.parametrize("seed, sample", [("7", True), ("1", True), ("", False), (None, False)])
def test_mismatch_sample_follows_seed(monkeypatch, seed, sample):
    print(f"SIGNOFF_SEED={seed!r}")
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert pump.mismatch_sample() is sample


def fb_rising_edges(text):
    numbers = [float(value) for value in re.findall(r"[-+]?\d\.\d+e[-+]\d+", text)]
    return numbers[0::4]


@pytest.mark.parametrize("skews", [pump.OFFSET_SKEWS, pump.OFFSET_SKEWS + pump.DEADZONE_SKEWS])
def test_feedback_edges_follow_the_skews(skews):
    print(f"checking fb edges for {len(skews)} measured cycles")
    starts = fb_rising_edges(pump.feedback_source(skews).split("xdrv_fb")[0])
    assert len(starts) == len(skews) + 1
    expected = [pump.cycle_edge(cycle) + skew for cycle, skew in enumerate((skews[0],) + skews)]
    assert starts == pytest.approx(expected, abs=1e-15)


def test_nominal_cycles_hold_every_skew_the_figures_need():
    skews = pump.OFFSET_SKEWS + pump.DEADZONE_SKEWS
    assert 0.0 in skews
    assert {-pump.INNER, pump.INNER, -pump.OUTER, pump.OUTER} <= set(skews)
    assert skews[:len(pump.OFFSET_SKEWS)] == pump.OFFSET_SKEWS


def test_marks_cover_each_measured_edge():
    skews = pump.OFFSET_SKEWS + pump.DEADZONE_SKEWS
    text = pump.step_marks(skews)
    times = [float(value) for value in re.findall(r"(\d\.\d+e[-+]\d+) [01]", text)]
    for cycle in range(1, len(skews) + 1):
        edge = pump.cycle_edge(cycle)
        inside = [time for time in times if edge + pump.MARK_FROM - 1e-15 <= time <= edge + pump.MARK_TO + 1e-15]
        assert len(inside) == round((pump.MARK_TO - pump.MARK_FROM) / pump.MARK_STEP) + 1


def test_sample_deck_saves_the_probe_alone():
    print("writing sample and nominal decks")
    body = pump.pump_body([0.4, 0.85, 1.3], pump.OFFSET_SKEWS, False, pump.MAX_STEP)
    saves = re.findall(r"^reset\nsave (.*)$", body, re.MULTILINE)
    assert saves == ["i(vsense)"] * 3
    nominal = pump.pump_body([0.4, 0.85, 1.3], pump.OFFSET_SKEWS + pump.DEADZONE_SKEWS, True, pump.MAX_STEP)
    assert "v(xpump.upb) v(xpump.dn)" in nominal


def test_schematic_loads_reach_the_deck(monkeypatch, tmp_path):
    from spikel.runs import Corner, RunError
    netlist = tmp_path / "cells.spice"
    netlist.write_text((Path(__file__).parent / "cases" / "netlists" / "extracted.spice").read_text())
    corner = Corner("tt_1v80_25C", 1.8, 25.0, tmp_path / "header.spice", netlist, tmp_path, True)
    seen = {}

    def stop(corner, name, body, **kwargs):
        seen["netlist"] = corner.netlist.read_text()
        raise RunError("stopped before simulating")

    monkeypatch.setattr(pump, "corner_from_environment", lambda name, bench: corner)
    monkeypatch.setattr(pump, "run_deck", stop)
    monkeypatch.setattr(sys, "argv", ["pump.py", "--schematic-loads"])
    assert pump.main() == 1
    for block in pump.LOADS:
        assert f".subckt {block} " in seen["netlist"]
    assert "extracted by Magic" in seen["netlist"]
