"""Tests of the gain bench."""

import re
from types import SimpleNamespace

import pytest

from cases import nominal
from spikel import bench, fit, model
from spikel.parameters import SCHEMA, ModelError, Parameters

FIGURES = {"bw_min_mhz", "bw_max_mhz", "pm_min_deg", "pm_sampled_min_deg", "kv_min_mhz_per_v",
           "kv_max_mhz_per_v", "operating_points", "cpu_minutes"}


def gain_parameters(**changes) -> Parameters:
    """The nominal set cut down to the parts that the gain bench fits."""
    full = nominal.parameters(**changes)
    entries = {name: entry for name, entry in nominal.entries().items()
               if SCHEMA[name][0] in ("corner", *bench.GAIN_PARTS)}
    for name in changes:
        entries[name] = full._entries[name]
    return Parameters(entries)


def printed_figures(text: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_gain_figures_are_the_model_bench_figures():
    # unequal pump halves, so that the model bench's spur has a ripple to work from
    changes = {"pump_down": [[7.8e-6] * 3] * 3}
    full, _ = bench.loop_figures(nominal.parameters(**changes))
    gain, points = bench.gain_figures(gain_parameters(**changes))
    print(f"gain bench: {gain}")
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "kv_min_mhz_per_v", "kv_max_mhz_per_v",
                 "operating_points"):
        assert gain[name] == full[name], name
    assert gain["operating_points"] == len(points) > 0


def test_bandwidth_follows_the_pump_current():
    print("twice the pump current, with the crossover well above the zero, gives close to twice the bandwidth")
    single, _ = bench.gain_figures(gain_parameters())
    double, _ = bench.gain_figures(gain_parameters(pump_up=[[16e-6] * 3] * 3, pump_down=[[16e-6] * 3] * 3))
    for name in ("bw_min_mhz", "bw_max_mhz"):
        assert 1.7 < double[name] / single[name] < 2.1, name
    assert double["kv_max_mhz_per_v"] == single["kv_max_mhz_per_v"]


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_are_taken_over_every_point(monkeypatch, order):
    parameters = gain_parameters()
    count = len(bench.operating_points(parameters))
    values = [(1.5e6 + 1e3 * k, 60.0 - 0.01 * k) for k in range(count)][::order]
    values[count // 2] = (0.9e6, 48.5)
    values[count // 3] = (4.2e6, 70.0)
    answers = iter(values)
    monkeypatch.setattr(model, "bandwidth_and_margin", lambda *args: next(answers))
    monkeypatch.setattr(model, "sampled_margin", lambda *args: (0.0, 45.0))
    figures, _ = bench.gain_figures(parameters)
    assert figures["bw_min_mhz"] == pytest.approx(0.9)
    assert figures["bw_max_mhz"] == pytest.approx(4.2)
    assert figures["pm_min_deg"] == pytest.approx(48.5)


@pytest.mark.parametrize("part", ["tuning", "pump", "filter", "dividers", "startup"])
def test_gain_figures_need_every_part(part):
    entries = {name: entry for name, entry in nominal.entries().items()
               if SCHEMA[name][0] in ("corner", *bench.GAIN_PARTS) and SCHEMA[name][0] != part}
    with pytest.raises(ModelError, match=part):
        bench.gain_figures(Parameters(entries))


def test_a_loop_without_gain_fails():
    with pytest.raises(ModelError, match="unity"):
        bench.gain_figures(gain_parameters(pump_up=[[1e-15] * 3] * 3, pump_down=[[1e-15] * 3] * 3))


def corner(tmp_path):
    return SimpleNamespace(name="tt_1v80_25C", vdd=1.8, temp=25.0, workdir=tmp_path)


def test_bench_prints_its_figure_set(monkeypatch, tmp_path, capsys):
    asked = {}

    def fitted(corner, parts=None, records=None):
        asked["parts"] = parts
        return gain_parameters()

    monkeypatch.setattr(fit, "fit", fitted)
    assert bench.run_gain(corner(tmp_path)) == 0
    out = capsys.readouterr().out
    figures = printed_figures(out)
    assert set(figures) == FIGURES
    assert set(asked["parts"]) == {"tuning", "pump", "filter", "dividers", "startup"}
    assert figures["bw_min_mhz"] < figures["bw_max_mhz"]
    assert "least phase margin: N " in out


@pytest.mark.parametrize("failure", [
    lambda: (_ for _ in ()).throw(fit.FitError("ngspice failed in tuning_25C")),
    lambda: Parameters({name: entry for name, entry in nominal.entries().items()
                        if SCHEMA[name][0] in ("corner", "tuning", "pump", "filter")}),
    lambda: gain_parameters(pump_up=[[1e-15] * 3] * 3, pump_down=[[1e-15] * 3] * 3),
])
def test_bench_fails_without_figures(monkeypatch, tmp_path, capsys, failure):
    monkeypatch.setattr(fit, "fit", lambda corner, parts=None, records=None: failure())
    assert bench.run_gain(corner(tmp_path)) == 1
    out = capsys.readouterr().out
    assert "gain bench failed" in out
    assert printed_figures(out) == {}
