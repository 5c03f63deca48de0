"""Tests of the whole loop's comparison with the model."""

import importlib.util

import numpy as np
import pytest

from spikel import two_run
from spikel.runs import ROOT, Corner, RunError

spec = importlib.util.spec_from_file_location("characterise", ROOT / "scripts/characterise.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)


def square_waves(edges, stop, vdd=1.8, rise=20e-12):
    """A clock that rises at each edge and falls 5 ns later, sampled at its corners."""
    time, value = [0.0], [0.0]
    for edge in edges:
        time += [edge, edge + rise, edge + 5e-9, edge + 5e-9 + rise]
        value += [0.0, vdd, vdd, 0.0]
    time.append(stop)
    value.append(0.0)
    return np.array(time), np.array(value)


def loop_waves(first_error, cycles, decay):
    """ref every 20 ns from 40 ns; fb after each by an error that decays by the given factor a cycle."""
    reference = 40e-9 + 20e-9 * np.arange(cycles)
    errors = first_error * decay ** np.arange(cycles)
    stop = reference[-1] + 15e-9
    time, ref = square_waves(reference, stop)
    fb_time, fb = square_waves(reference + errors, stop)
    # put both on one time base
    grid = np.union1d(time, fb_time)
    return {"time": grid, "v(ref)": np.interp(grid, time, ref), "v(fb)": np.interp(grid, fb_time, fb)}, errors


@pytest.fixture
def compared(monkeypatch, tmp_path):
    seen = {}

    def fake_comparison(corner, start, response, spur):
        seen.update(band=start.band, preset=start.preset, errors=response.errors,
                    first=response.first_error, spur=spur)
        return {"agreement_pct": 1.0, "model_start_mhz": 1000.0, "model_final_error_ps": 0.5,
                "model_spur_dbc": -70.0, "spur_error_db": 2.0}

    monkeypatch.setattr(two_run, "model_comparison", fake_comparison)
    corner = Corner("tt_1v80_25C", 1.8, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, False)
    return corner, seen


def test_model_against_loop_takes_the_first_hundred_errors_after_the_step(compared):
    corner, seen = compared
    print("a 1 ns step decaying by 0.9 a cycle, the clock source 1 ns before the first ref edge")
    waves, errors = loop_waves(1e-9, 130, 0.9)
    figures = characterise.model_against_loop(corner, 6, 0.76, 39e-9, waves, -60.0)
    assert figures == {"agreement_pct": 1.0, "model_final_error_ps": 0.5, "model_spur_dbc": -70.0,
                       "spur_error_db": 2.0}
    assert seen["band"] == 6 and seen["preset"] == 0.76 and seen["spur"] == -60.0
    assert seen["errors"].size == 100
    assert seen["first"] == pytest.approx(1e-9, abs=1e-12)
    assert seen["errors"] == pytest.approx(errors[:100], abs=1e-12)


def test_model_against_loop_skips_edges_before_the_step(compared):
    corner, seen = compared
    waves, errors = loop_waves(-0.5e-9, 130, 0.8)
    characterise.model_against_loop(corner, 6, 0.76, 99e-9, waves, -60.0)
    # ref edges at 40, 60, 80 ns come before the source edge at 99 ns
    assert seen["first"] == pytest.approx(errors[3], abs=1e-12)
    assert seen["first"] < 0


def test_model_against_loop_fails_on_a_short_run(compared):
    corner, _ = compared
    waves, _ = loop_waves(1e-9, 90, 0.9)
    with pytest.raises(RunError):
        characterise.model_against_loop(corner, 6, 0.76, 39e-9, waves, -60.0)
