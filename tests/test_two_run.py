# Two-run loop bench: tuning curve and stand-in blocks

import re
import subprocess

import numpy as np
import pytest

from spikel import decks, measure, two_run
from spikel.measure import MeasureError
from spikel.runs import ROOT, RunError, Corner

VOLTS = [0.50, 0.675, 0.85, 1.025, 1.20]
HERTZ = [700e6, 830e6, 930e6, 1010e6, 1070e6]


def ngspice_values(tmp_path, function: str, points) -> np.ndarray:
    """The .func evaluated by ngspice at each point, one behavioural source a point."""
    lines = ["tuning function", function]
    for index, x in enumerate(points):
        lines += [f"b{index} out{index} 0 v = tuning_hz({x})/1e9", f"r{index} out{index} 0 1k"]
    lines += [".control", "op", "print " + " ".join(f"v(out{index})" for index in range(len(points))),
              ".endc", ".end"]
    (tmp_path / "curve.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "curve.sp"], cwd=tmp_path, capture_output=True, text=True,
                            check=True)
    values = dict(re.findall(r"^v\(out(\d+)\) = (\S+)$", result.stdout, re.MULTILINE))
    return np.array([float(values[str(index)]) for index in range(len(points))]) * 1e9


def test_curve_passes_through_every_point():
    print("fitting five points over the window")
    curve = two_run.TuningCurve(VOLTS, HERTZ)
    for volts, hertz in zip(VOLTS, HERTZ):
        assert curve(volts) == pytest.approx(hertz, rel=1e-12)


def test_curve_is_monotone_and_smooth_between_points():
    curve = two_run.TuningCurve(VOLTS, HERTZ)
    grid = np.linspace(0.5, 1.2, 701)
    values = np.array([curve(x) for x in grid])
    assert np.all(np.diff(values) > 0)

    # the slope matches a difference of the values, with no step at a point
    for x in [0.6, 0.675, 0.85, 1.1]:
        difference = (curve(x + 1e-6) - curve(x - 1e-6)) / 2e-6
        assert curve.slope(x) == pytest.approx(difference, rel=1e-4)


def test_curve_of_a_straight_line_is_exact():
    print("a straight line of 640 MHz/V through 1 GHz at 0.762 V")
    volts = [0.5, 0.7, 0.762, 0.9, 1.2]
    curve = two_run.TuningCurve(volts, [1e9 + 640e6 * (v - 0.762) for v in volts])
    assert curve(0.8) == pytest.approx(1e9 + 640e6 * 0.038)
    assert curve.slope(0.63) == pytest.approx(640e6)
    assert curve.voltage_for(1e9) == pytest.approx(0.762, abs=1e-9)


def test_curve_continues_in_lines_beyond_its_ends():
    curve = two_run.TuningCurve(VOLTS, HERTZ)
    assert curve(0.4) == pytest.approx(HERTZ[0] - 0.1 * curve.slope(0.5))
    assert curve(1.3) == pytest.approx(HERTZ[-1] + 0.1 * curve.slope(1.2))
    assert curve.slope(1.3) == pytest.approx(curve.slope(1.2))


def test_curve_accepts_points_in_any_order():
    order = [3, 0, 4, 2, 1]
    curve = two_run.TuningCurve([VOLTS[k] for k in order], [HERTZ[k] for k in order])
    assert curve(0.9) == pytest.approx(two_run.TuningCurve(VOLTS, HERTZ)(0.9))


def test_curve_refuses_bad_points():
    with pytest.raises(MeasureError):
        two_run.TuningCurve([0.5], [700e6])
    with pytest.raises(MeasureError):
        two_run.TuningCurve([0.5, 0.5, 0.9], [700e6, 710e6, 900e6])
    with pytest.raises(MeasureError):
        two_run.TuningCurve([0.5, 0.7, 0.9], [700e6, 900e6, 800e6])
    with pytest.raises(MeasureError):
        two_run.TuningCurve([0.5, 0.7, 0.9], [700e6, float("nan"), 800e6])


def test_voltage_for_a_target_outside_the_points_fails():
    curve = two_run.TuningCurve(VOLTS, HERTZ)
    assert curve(curve.voltage_for(1e9)) == pytest.approx(1e9)
    with pytest.raises(MeasureError):
        curve.voltage_for(1.2e9)


def test_spice_function_matches_the_curve(tmp_path):
    print("evaluating the .func in ngspice from 0.3 to 1.4 V")
    curve = two_run.TuningCurve(VOLTS, HERTZ)
    text = curve.spice()
    assert text.startswith(".func tuning_hz(x) {") and "*-" not in text
    points = np.round(np.arange(0.3, 1.401, 0.025), 4)
    expected = np.array([curve(x) for x in points])
    assert ngspice_values(tmp_path, text, points) == pytest.approx(expected, rel=1e-6)


# stand-in block file

def corner_with(tmp_path, text: str) -> Corner:
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return Corner("tt_1v80_25C", 1.8, 25, tmp_path / "header.spice", netlist, tmp_path, False)


def fitted() -> two_run.StandIns:
    return two_run.StandIns(6, two_run.TuningCurve(VOLTS, HERTZ), 1.0, 50e-12, 60e-12, 300e-12, 70e-12)


def test_stand_ins_replace_the_oscillator_and_divider_only(tmp_path):
    print("building the settling run's blocks from the corner's netlist")
    blocks = ["bias", "pfd_cp", "loop_filter", "vco", "out_buffer", "prescaler", "counter", "window_comparator"]
    text = "".join((ROOT / "spice" / f"{block}.spice").read_text() + "\n" for block in blocks)
    corner = two_run.stand_in_corner(corner_with(tmp_path, text), fitted())
    built = corner.netlist.read_text()

    # one definition of each block, the real ones for the blocks on transistors
    names = re.findall(r"^\.subckt\s+(\S+)", built, re.MULTILINE)
    for block in blocks:
        assert names.count(block) == 1, block
    assert "XcalN cpout cal vmid" in built and "bphase 0 phase" in built
    vco = re.search(r"^\.subckt vco .*?^\.ends", built, re.MULTILINE | re.DOTALL).group(0)
    assert "sky130_fd_pr__" not in vco

    # the fitted values come first
    assert built.index(".func tuning_hz(x)") < built.index(".subckt vco ")
    assert "counter_delay=3.000000e-10" in built and "frame_hz=1e+09" in built


def test_stand_ins_refuse_a_netlist_without_the_block(tmp_path):
    text = (ROOT / "spice" / "vco.spice").read_text()
    with pytest.raises(RunError, match="0 definitions of out_buffer"):
        two_run.stand_in_corner(corner_with(tmp_path, text), fitted())


# written states

def test_read_state_gives_the_time_and_every_node(tmp_path):
    print("reading a state as ngspice's wrnodev writes it")
    path = tmp_path / "state.txt"
    path.write_text("* Intermediate Transient Solution\n* Circuit: loop\n"
                    "* Recorded at simulation time: 2.0002e-08\n"
                    ".ic v(vdd) = 1.8\n.ic v(xpll.vctrl) = 0.759819\n.ic v(xpll.xfilter.zero) = 0.7598\n")
    origin, lines = two_run.read_state(path)
    assert origin == pytest.approx(20.002e-9)
    assert lines == [".ic v(vdd) = 1.8", ".ic v(xpll.vctrl) = 0.759819", ".ic v(xpll.xfilter.zero) = 0.7598"]


def test_read_state_refuses_a_missing_or_partial_file(tmp_path):
    with pytest.raises(RunError):
        two_run.read_state(tmp_path / "state.txt")
    path = tmp_path / "partial.txt"
    path.write_text("* Recorded at simulation time: 2e-08\n.ic v(vdd) = 1.8\n")
    with pytest.raises(RunError):
        two_run.read_state(path)


def test_resumed_deck_takes_the_written_state_in_place_of_the_presets():
    deck = "vdd vdd 0 1.8\n.ic v(xpll.vctrl)=0.76 v(xpll.cpout)=0.76\nxpll a b spikel_pll"
    text = two_run.resumed(deck, [".ic v(xpll.vctrl) = 0.7598", ".ic v(vdd) = 1.8"])
    assert "v(xpll.cpout)=0.76" not in text
    assert text.splitlines() == ["vdd vdd 0 1.8", "xpll a b spikel_pll", ".ic v(xpll.vctrl) = 0.7598",
                                 ".ic v(vdd) = 1.8"]
    runs = two_run.resumed_runs([("early", 100e-9, "* early"), ("late", 120e-9, "* late")], ["v(fb)"])
    assert re.findall(r"^tran \S+ (\S+) 0 \S+ uic$", runs, re.MULTILINE) == ["1.000000e-07", "1.200000e-07"]
    assert re.findall(r"^wrdata (\S+)", runs, re.MULTILINE) == ["waves_early.txt", "waves_late.txt"]
    assert "wrnodev state.txt" in two_run.transient(100e-9, ["v(fb)"], dump_at=20e-9)


def test_lead_in_shift_in_frequency_either_way():
    print("640 MHz/V through 1 GHz at 0.762 V, vctrl 1 mV either side and 4 mV above")
    volts = [0.5, 0.7, 0.762, 0.9, 1.2]
    curve = two_run.TuningCurve(volts, [1e9 + 640e6 * (v - 0.762) for v in volts])
    assert two_run.lead_in_shift(curve, 0.762, 0.763) == pytest.approx(6.4e-4, rel=1e-6)
    assert two_run.lead_in_shift(curve, 0.762, 0.761) == pytest.approx(-6.4e-4, rel=1e-6)
    assert two_run.lead_in_shift(curve, 0.762, 0.766) == pytest.approx(2.56e-3, rel=1e-6)


def test_lead_in_shift_refuses_a_step_outside_the_tuning_points():
    print("points from 0.5 to 1.2 V: the ends are in, a volt beyond either is out")
    volts = [0.5, 0.7, 0.762, 0.9, 1.2]
    curve = two_run.TuningCurve(volts, [1e9 + 640e6 * (v - 0.762) for v in volts])
    assert two_run.lead_in_shift(curve, 0.762, 0.5) == pytest.approx(-0.16768, rel=1e-6)
    assert two_run.lead_in_shift(curve, 0.762, 1.2) == pytest.approx(0.28032, rel=1e-6)
    for control in (0.499, 1.201):
        with pytest.raises(RunError):
            two_run.lead_in_shift(curve, 0.762, control)


def test_lead_in_shift_refuses_a_missing_voltage():
    curve = two_run.TuningCurve(VOLTS, HERTZ)
    with pytest.raises(RunError):
        two_run.lead_in_shift(curve, 0.85, float("nan"))


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_model_comparison_fits_at_the_corner_temperature_alone(monkeypatch, tmp_path, temperature):
    from spikel import fit
    corner = Corner("ss_1v71_125C", 1.71, temperature, tmp_path / "header.spice", tmp_path / "cells.spice",
                    tmp_path, True)
    curve = two_run.TuningCurve(VOLTS, HERTZ)
    fitted = two_run.StandIns(6, curve, 0.85, 100e-12, 80e-12, 320e-12, 50e-12)
    asked = {}

    def stop(corner, **options):
        asked.update(options)
        raise fit.FitError("stopped before simulating")

    print(f"comparison at {temperature} C")
    monkeypatch.setattr(fit, "fit", stop)
    with pytest.raises(fit.FitError):
        two_run.model_comparison(corner, fitted, None, -50.0)
    assert asked["temperatures"] == (temperature,)
    assert asked["bands"] == (6,)
    assert set(asked["parts"]) == {"tuning", "pump", "filter", "dividers"}
    assert "tuning_temperatures" not in asked


def test_resumed_runs_move_the_clock_in_one_session(tmp_path):
    print("one session, the clock's first edge at 10 ns, then 9.7 ns, then 10.3 ns")
    body = decks.loop(band=6, preset=0.8, switch_at=5e-9, ref_delay=10e-9)
    source = next(line for line in body.splitlines() if line.startswith("vsrc_clock "))
    runs = [(label, 40e-9 + move, decks.clock_alter(10e-9 + move, 1.8))
            for label, move in (("undisturbed", 0.0), ("early", -300e-12), ("late", 300e-12))]
    lines = two_run.resumed_runs(runs, ["v(src_clock)"])
    assert lines.count("uic") == 3 and "waves_late.txt" in lines
    deck = "\n".join(["clock source", ".param vdd=1.8", source, "r1 src_clock 0 1k", ".ic v(src_clock)=0",
                      lines, ".end"])
    (tmp_path / "clock.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, check=True)
    for label, stop, _ in runs:
        waves = measure.read_wrdata(tmp_path / f"waves_{label}.txt")
        rising = measure.edges(waves["time"], waves["v(src_clock)"], 0.9)
        first = stop - 30e-9
        assert waves["time"][-1] == pytest.approx(stop)
        assert rising == pytest.approx([first + 75e-12, first + 20e-9 + 75e-12], abs=1e-12)
