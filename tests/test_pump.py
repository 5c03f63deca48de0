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


@pytest.mark.parametrize("name, temp, away", [
    ("tt_1v80_25C", 25.0, False), ("tt_1v80_25C", -40.0, True), ("tt_1v80_25C", 125.0, True),
    ("ss_1v71_125C_rlow", 125.0, False), ("ss_1v71_125C_rlow", -40.0, True),
    ("ff_1v89_m40C", -40.0, False), ("ff_1v89_m40C", 125.0, True), ("typical", -40.0, False)])
def test_temperature_end_follows_the_corner_name(tmp_path, name, temp, away):
    from spikel.runs import Corner
    print(f"{name} at {temp} C")
    corner = Corner(name, 1.8, temp, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, True)
    assert pump.away_from_corner(corner) is away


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


@pytest.mark.parametrize("skews, start", [(pump.OFFSET_SKEWS + pump.DEADZONE_SKEWS, pump.MARK_FROM),
                                          (pump.OFFSET_SKEWS, pump.OFFSET_MARK_FROM)])
def test_marks_cover_each_measured_edge(skews, start):
    end = pump.MARK_TO
    print(f"marks from {start / PS:g} to {end / PS:g} ps around {len(skews)} edges")
    text = pump.step_marks(skews, start)
    times = [float(value) for value in re.findall(r"(\d\.\d+e[-+]\d+) [01]", text)]
    assert len(times) == len(skews) * (round((end - start) / pump.MARK_STEP) + 1)
    for cycle in range(1, len(skews) + 1):
        edge = pump.cycle_edge(cycle)
        inside = [time for time in times if edge + start - 1e-15 <= time <= edge + end + 1e-15]
        assert len(inside) == round((end - start) / pump.MARK_STEP) + 1
        assert min(inside) == pytest.approx(edge + start, abs=1e-15)
        assert max(inside) == pytest.approx(edge + end, abs=1e-15)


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


@pytest.mark.parametrize("temp, seed, offset_only", [(25.0, "", False), (-40.0, "", True), (125.0, "", True),
                                                     (25.0, "3", True)])
def test_runs_that_feed_the_offset_rows_alone_drop_the_dead_zone_cycles(monkeypatch, tmp_path, temp, seed,
                                                                          offset_only):
    from spikel.runs import Corner, RunError
    print(f"tt_1v80_25C at {temp} C, SIGNOFF_SEED={seed!r}")
    corner = Corner("tt_1v80_25C", 1.8, temp, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, True)
    seen = {}

    def stop(corner, name, body, **kwargs):
        seen["body"] = body
        raise RunError("stopped before simulating")

    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(pump, "corner_from_environment", lambda name, bench: corner)
    monkeypatch.setattr(pump, "run_deck", stop)
    monkeypatch.setattr(sys, "argv", ["pump.py"])
    assert pump.main() == 1
    body = seen["body"]
    skews = pump.OFFSET_SKEWS if offset_only else pump.OFFSET_SKEWS + pump.DEADZONE_SKEWS
    assert fb_rising_edges(body.split("vsrc_fb")[1].split("xdrv_fb")[0]) == pytest.approx(
        [pump.cycle_edge(cycle) + skew for cycle, skew in enumerate((skews[0],) + skews)], abs=1e-15)
    assert ("v(xpump.upb) v(xpump.dn)" in body) is not offset_only
    ceiling = pump.OFFSET_MAX_STEP if offset_only else pump.MAX_STEP
    assert re.findall(r"^tran \S+ \S+ 0 (\S+)$", body, re.MULTILINE) == [f"{ceiling:.1e}"] * 3
    marks = [float(value) for value in re.findall(r"(\d\.\d+e[-+]\d+) [01]", body.split("vmarks")[1].split("\n")[0])]
    start = pump.OFFSET_MARK_FROM if offset_only else pump.MARK_FROM
    assert marks[0] == pytest.approx(pump.cycle_edge(1) + start, abs=1e-15)
    assert marks[-1] == pytest.approx(pump.cycle_edge(len(skews)) + pump.MARK_TO, abs=1e-15)
