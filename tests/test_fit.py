# Fit measurement tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spikel import fit, model

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from header import header  # noqa: E402


def filter_response(frequency, c1, r2, c2, r3, c3):
    s = 2j * np.pi * frequency
    admittance = s * c1 + s * c2 / (1 + s * r2 * c2) + s * c3 / (1 + s * r3 * c3)
    return 1 / admittance, 1 / (1 + s * r3 * c3)


def test_filter_fit_recovers_its_values():
    frequency = np.logspace(4, 9, 51)
    values = dict(c1=1.66e-12, r2=9.75e3, c2=32.7e-12, r3=16.0e3, c3=0.27e-12)
    impedance, transfer = filter_response(frequency, **values)
    fitted = fit.fit_filter(frequency, impedance, transfer)
    for name, value in values.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name

    # R2 and R3 swapped would be seen
    swapped, transfer = filter_response(frequency, **{**values, "r2": 16.0e3, "r3": 9.75e3})
    assert fit.fit_filter(frequency, swapped, transfer)["r2"] == pytest.approx(16.0e3, rel=1e-3)


def test_pulse_timing_of_an_exponential_pulse():
    time = np.arange(0, 10e-9, 1e-12)
    on, off, rise, fall, height = 2.3e-9, 5.0e-9, 20e-12, 40e-12, 80e-6
    current = np.where(time < on, 0.0, height * -np.expm1(-(time - on) / rise))
    reached = height * -math.expm1(-(off - on) / rise)
    current = np.where(time < off, current, reached * np.exp(-(time - off) / fall))
    plateau, start, found_rise, end, found_fall = fit._pulse_timing(time, current, 2.0e-9, 4.6e-9, 3.0e-9, 4.6e-9)
    assert plateau == pytest.approx(height, rel=1e-3)
    assert start == pytest.approx(0.3e-9, abs=2e-12)
    assert end == pytest.approx(0.4e-9, abs=2e-12)
    assert found_rise == pytest.approx(rise, rel=0.05)
    assert found_fall == pytest.approx(fall, rel=0.05)


def test_threshold_between_the_overdrives_that_flip():
    overdrives = fit.OVERDRIVES
    assert fit._threshold([False, False, True, True, True, True], overdrives, True) == pytest.approx(-1e-3)
    assert fit._threshold([True, True, True, True, False, False], overdrives, False) == pytest.approx(1e-3)
    with pytest.raises(fit.FitError):
        fit._threshold([False, True, False, True, True, True], overdrives, True)
    with pytest.raises(fit.FitError):
        fit._threshold([True, True, False, False, False, False], overdrives, True)
    with pytest.raises(fit.FitError):
        fit._threshold([False] * 6, overdrives, True)


def test_preceding_delay_takes_the_nearest_earlier_edge():
    sources = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    targets = sources + 0.4e-9
    assert fit._preceding_delay(sources, targets) == pytest.approx(0.4e-9)
    with pytest.raises(fit.FitError):
        fit._preceding_delay(sources, np.array([0.5e-9]))


def write_clock(path, hertz, duty=0.5, stop=fit.RING_STOP, vdd=1.8):
    """clk_out as a trapezoid of the given frequency and duty, in wrdata's layout."""
    time = np.arange(0, stop, 2e-12)
    level = np.interp((time * hertz) % 1, [0, 0.05, duty, duty + 0.05, 1], [0, 1, 1, 0, 0])
    path.write_text("time v(clk_out)\n" + "\n".join(f"{t:.6e} {v * vdd:.6e}" for t, v in zip(time, level)))


@pytest.mark.parametrize("hertz, duty", [(450e6, 0.5), (1.2e9, 0.4), (800e6, 0.6)])
def test_ring_frequency_of_a_known_clock(tmp_path, hertz, duty):
    print(f"{hertz / 1e6:g} MHz at {duty:.0%} duty")
    corner = fit.Corner("tt_1v80_25C", 1.8, 25.0, tmp_path / "h", tmp_path / "n", tmp_path, False)
    write_clock(tmp_path / "point0.txt", hertz, duty)
    run = fit.Run("tuning_25C", tmp_path, 0.0)
    assert fit.ring_frequency(corner, run, 0) == pytest.approx(hertz, rel=1e-4)


def test_ring_frequency_refuses_a_clock_too_slow_for_the_window(tmp_path):
    corner = fit.Corner("tt_1v80_25C", 1.8, 25.0, tmp_path / "h", tmp_path / "n", tmp_path, False)
    write_clock(tmp_path / "point0.txt", 150e6)
    with pytest.raises(fit.measure.MeasureError):
        fit.ring_frequency(corner, fit.Run("tuning_25C", tmp_path, 0.0), 0)
    with pytest.raises(fit.measure.MeasureError):
        fit.ring_frequency(corner, fit.Run("tuning_25C", tmp_path, 0.0), 1)


def test_unknown_part_is_refused(tmp_path):
    corner = fit.Corner("tt_1v80_25C", 1.8, 25.0, tmp_path / "h", tmp_path / "n", tmp_path, False)
    with pytest.raises(model.ModelError):
        fit.fit(corner, parts=["nokit"])
    with pytest.raises(model.ModelError):
        fit.fit(corner, parts=["tuning"], bands=[9])


def test_control_temperature_overrides_the_header(tmp_path):
    """The fit runs set each temperature with 'option temp' after a header that holds '.temp'."""
    (tmp_path / "header.spice").write_text(header("tt_1v80_25C"))
    deck = "\n".join([
        "temperature override",
        ".include header.spice",
        "vt top 0 0.1",
        "xr top 0 0 sky130_fd_pr__res_high_po w=1.41 l=20",
        ".control",
        "set num_threads=1",
        "op",
        "let r_header = -0.1/i(vt)",
        "print r_header",
        "option temp=125",
        "op",
        "let r_hot = -0.1/i(vt)",
        "print r_hot",
        ".endc",
        ".end",
    ])
    reference = deck.replace(".include header.spice", ".include header.spice\n.temp 125")
    values = {}
    for name, text in (("control", deck), ("deck", reference)):
        (tmp_path / f"{name}.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
        found = dict(line.replace(" ", "").split("=") for line in result.stdout.splitlines()
                     if line.startswith("r_"))
        values[name] = {key: float(value) for key, value in found.items()}
    print(values)
    # the header's 25 C first, then 125 C; a later .temp line wins over the header's
    assert values["control"]["r_hot"] > values["control"]["r_header"] * 1.03
    assert values["deck"]["r_header"] == pytest.approx(values["control"]["r_hot"], rel=1e-6)


def test_unit_gates_follow_the_driver_of_the_band_bit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt vco vdd vss vctrl bt0 bt1 out",
        "Xr0 bt0 g0a g0b ps ns vkeep vdd vss vco_ramp",
        "Xr1 bt1 g1a g1b ps ns vkeep vdd vss vco_ramp",
        ".ends vco",
    ]))
    corner = fit.Corner("tt_1v80_25C", 1.8, 25.0, tmp_path / "h", netlist, tmp_path, False)
    assert fit.unit_gates(corner, 1) == ["g1a", "g1b"]
    with pytest.raises(fit.FitError):
        fit.unit_gates(corner, 3)


def test_settled_from_takes_the_sample_after_the_last_excursion():
    time = np.arange(10) * 1e-7
    wave = np.array([0.0, 0.3, 0.45, 0.52, 0.49, 0.505, 0.5, 0.5, 0.5, 0.5])
    assert fit.settled_from(time, wave, 0.5, 0.01) == pytest.approx(5e-7)
    assert fit.settled_from(time, wave, 0.5, 0.03) == pytest.approx(3e-7)
    assert fit.settled_from(time, np.full(10, 0.5), 0.5, 0.01) == 0.0


def test_settled_from_is_none_when_the_wave_ends_outside():
    time = np.arange(10) * 1e-7
    wave = np.linspace(0.0, 0.45, 10)
    assert fit.settled_from(time, wave, 0.5, 0.01) is None


class DeckPool:
    """Keeps the deck body that a run would be given, in place of running it."""

    def submit(self, function, name, body):
        self.name, self.body = name, body
        return None


def test_filter_deck_reads_the_centre_from_the_ac_operating_point(tmp_path):
    corner = fit.Corner("tt_1v80_25C", 1.8, 25.0, tmp_path / "h", tmp_path / "n", tmp_path, False)
    pool = DeckPool()
    fit.filter_run(fit.Runs(corner), pool, [-40.0, 125.0])
    lines = pool.body.splitlines()
    print(f"filter deck: {lines.count('op')} op, {lines.count('ac dec 10 10k 1g')} ac")

    # one op at each outer voltage and one AC at the centre, for each temperature
    assert lines.count("op") == 4
    assert lines.count("ac dec 10 10k 1g") == 2
    assert any(line.startswith(".options") and "keepopinfo" in line for line in lines)
    for i in range(2):
        ac = lines.index(f"wrdata ac{i}.txt v(cpout) v(vctrl)")
        assert lines[ac - 2] == "alter vset dc = 0.8500"
        assert lines[ac + 1] == "setplot previous"
        assert lines[ac + 2] == f"let leak_{i}_1 = i(vset)"


def test_kept_operating_point_precedes_the_ac_plot(tmp_path):
    """keepopinfo leaves the AC's operating point as the plot before the AC's own, equal to an op's."""
    deck = "\n".join([
        "kept operating point",
        "vin in 0 dc 0.8 ac 1",
        "r1 in out 1k",
        "d1 out 0 dx",
        ".model dx d is=1e-14",
        ".options keepopinfo",
        ".control",
        "set num_threads=1",
        "op",
        "let from_earlier = v(out)",
        "print from_earlier",
        "alter vin dc = 1.2",
        "ac dec 2 1k 10k",
        "setplot previous",
        "let from_ac = v(out)",
        "print from_ac",
        "op",
        "let from_op = v(out)",
        "print from_op",
        ".endc",
        ".end",
    ])
    (tmp_path / "kept.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "kept.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(line.replace(" ", "").split("=") for line in result.stdout.splitlines()
                 if line.startswith("from_"))
    print(found)
    assert float(found["from_ac"]) == float(found["from_op"])
    assert float(found["from_ac"]) > float(found["from_earlier"]) + 1e-3
