# Datasheet figures script tests

import sys
from pathlib import Path

import pytest

from cases import nominal
from spikel import model
from spikel.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import characteristics  # noqa: E402
from characteristics import Figure, Results  # noqa: E402


def figure(value, corner, failure=None):
    return Figure(value, corner, "test run", "schematic", "", failure)


# summary

def test_summary_picks_least_typical_and_greatest_in_both_orders():
    print("three corners in both orders")
    figures = [figure(48.0, "tt_1v80_25C"), figure(51.5, "ss_1v71_125C"), figure(46.2, "ff_1v89_m40C")]
    for order in (figures, figures[::-1]):
        low, typical, high = characteristics.summary(order)
        assert (low.value, low.corner) == (46.2, "ff_1v89_m40C")
        assert typical.value == 48.0
        assert (high.value, high.corner) == (51.5, "ss_1v71_125C")


def test_summary_takes_the_mean_of_the_typical_corner():
    figures = [figure(10.0, "tt_1v80_25C"), figure(14.0, "tt_1v80_25C"), figure(30.0, "ss_1v71_125C")]
    assert characteristics.summary(figures)[1].value == pytest.approx(12.0)


def test_summary_of_a_failed_figure_is_missing():
    figures = [figure(48.0, "tt_1v80_25C"), figure(None, "ss_1v71_125C", "ngspice failed")]
    assert characteristics.summary(figures) == (None, None, None)
    assert characteristics.summary([]) == (None, None, None)


# document

def test_document_shows_a_failure_and_never_a_number_for_it():
    print("one good figure and one failed run")
    results = Results()
    characteristics.declare(results)
    results.add("duty", Figure(49.87, "tt_1v80_25C", "clock run", "schematic", "600 MHz"))
    results.fail(("duty",), "ss_1v71_125C", "clock run", "schematic", "600 MHz", "no rising edge")
    text = characteristics.document(results, "2026-12-21", 12.3, ["tt_1v80_25C", "ss_1v71_125C"])
    assert "scripts/characteristics.py" in text and "2026-12-21" in text and "12.3 CPU minutes" in text
    assert "no rising edge" in text
    duty_rows = [line for line in text.splitlines() if line.startswith("Output duty cycle")]
    assert duty_rows and "missing" in duty_rows[0] and "49.87" not in duty_rows[0]
    assert any(line.startswith("ss_1v71_125C") and "failed" in line for line in text.splitlines())
    assert results.failures


def test_document_names_the_corner_of_an_extreme():
    results = Results()
    characteristics.declare(results)
    for value, corner in ((120.0, "tt_1v80_25C"), (150.5, "ss_1v71_125C"), (95.25, "ff_1v89_m40C")):
        results.add("rise", Figure(value, corner, "clock run", "schematic", "1000 MHz"))
    text = characteristics.document(results, "2026-12-21", 1.0, list(characteristics.CORNERS))
    row = next(line for line in text.splitlines() if line.startswith("Output rise time"))
    assert "95.2 (ff_1v89_m40C)" in row and "120.0" in row and "150.5 (ss_1v71_125C)" in row
    assert not results.failures


# choice of band

def test_clock_band_sits_nearest_the_window_centre():
    parameters = nominal.parameters()
    tuning = model.Tuning(parameters)
    band, control = characteristics.clock_band(tuning, 700e6, 25.0, 1.8)
    assert tuning.frequency(control, band, 25.0) == pytest.approx(700e6, rel=1e-6)
    others = [abs(tuning.voltage_for(700e6, b, 25.0) - 0.85) for b in range(8)
              if tuning.voltage_for(700e6, b, 25.0) is not None]
    assert abs(control - 0.85) == pytest.approx(min(others))


def test_clock_band_refuses_an_unreachable_target():
    with pytest.raises(model.ModelError):
        characteristics.clock_band(model.Tuning(nominal.parameters()), 5e9, 25.0, 1.8)


# locked stretch

def test_locked_stretch_holds_n_times_the_reference():
    print("N = 12 and 20 on the nominal parameters, from a 1 ns phase error")
    parameters = nominal.parameters()
    for n in (12, 20):
        error, slips = characteristics.locked_stretch(parameters, n, 25.0, cycles=2000, settle=500)
        assert abs(error) < 0.01 and slips == 0


def test_locked_stretch_refuses_too_short_a_stretch():
    with pytest.raises(MeasureError):
        characteristics.locked_stretch(nominal.parameters(), 20, 25.0, cycles=2, settle=500)


# start-up from the lock trace

def write_trace(path, states, locked_from):
    lines = ["time_us,state,band,vctrl_v,frequency_hz,phase_error_ns,locked"]
    for index, state in enumerate(states):
        lines.append(f"{index * 0.02:.3f},{state},4,0.8,1e9,0.1,{int(index >= locked_from)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def sequence(off=5, bias=50, search=100, acquire=200):
    return ["OFF"] * off + ["BIAS"] * bias + ["SEARCH"] * search + ["ACQUIRE"] * acquire + ["LOCKED"] * 50


def test_start_up_counts_from_pd_falling(tmp_path):
    print("pd falls at 0.1 us, cal ends at 3.1 us, flag at 7.1 us")
    trace = write_trace(tmp_path / "trace.csv", sequence(), locked_from=355)
    total, held = characteristics.start_up(trace, 1.5)
    assert held == pytest.approx(3.0)
    assert total == pytest.approx(7.0)


def test_start_up_adds_a_preset_slower_than_cal(tmp_path):
    trace = write_trace(tmp_path / "trace.csv", sequence(), locked_from=355)
    total, _ = characteristics.start_up(trace, 4.0)
    assert total == pytest.approx(8.0)


def test_start_up_refuses_a_broken_trace(tmp_path):
    with pytest.raises(MeasureError):
        characteristics.start_up(write_trace(tmp_path / "a.csv", ["OFF"] * 50, locked_from=99), 1.0)
    with pytest.raises(MeasureError):
        characteristics.start_up(write_trace(tmp_path / "b.csv", sequence(), locked_from=10_000), 1.0)
    with pytest.raises(MeasureError):
        characteristics.start_up(write_trace(tmp_path / "c.csv", ["OFF", "SEARCH"] + sequence(), 300), 1.0)
    (tmp_path / "d.csv").write_text("time_us,state\n0.0,OFF\n")
    with pytest.raises(MeasureError):
        characteristics.start_up(tmp_path / "d.csv", 1.0)
    with pytest.raises(MeasureError):
        characteristics.start_up(tmp_path / "missing.csv", 1.0)
