"""Tests of the crossing runs' figures, verdicts and corner headers."""

import importlib.util
import math
import tomllib

import pytest

from spikel.runs import ROOT

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

spec = importlib.util.spec_from_file_location("header", ROOT / "scripts/header.py")
header = importlib.util.module_from_spec(spec)
spec.loader.exec_module(header)


def test_figures_take_the_last_value_and_the_control_voltage():
    text = "\n".join(["running pfd_cp.sp", "vc = 0.40", "offset_ps = -12.5", "vc = 1.30", "offset_ps = 30",
                      "up_ua = 81.2", "power_uw = 1.0", "power_uw = 2.0"])
    figures = crossings.parse_figures(text)
    assert figures["offset_ps at 0.40 V"] == -12.5
    assert figures["offset_ps at 1.30 V"] == 30
    assert figures["up_ua at 1.30 V"] == 81.2
    assert figures["power_uw at 1.30 V"] == 2.0


def test_plain_figures_and_garbled_values():
    figures = crossings.parse_figures("f_low_mhz = 512.5\njitter_ps = garbled\ncpu of run x: 3 s\n")
    assert figures["f_low_mhz"] == 512.5
    assert math.isnan(figures["jitter_ps"])
    assert crossings.judge(figures["jitter_ps"], None, 12) == "missing"
    assert "cpu of run x" not in figures


@pytest.mark.parametrize("value, minimum, maximum, verdict", [
    (600.0, None, 600, "met"),
    (600.1, None, 600, "missed"),
    (999.9, 1000, None, "missed"),
    (1000.0, 1000, None, "met"),
    (0.5, 1, 4, "missed"),
    (4.5, 1, 4, "missed"),
    (2.0, 1, 4, "met"),
    (None, 1, 4, "missing"),
    (math.inf, None, 4, "missing"),
])
def test_verdicts(value, minimum, maximum, verdict):
    assert crossings.judge(value, minimum, maximum) == verdict


def test_magnitude_catches_a_negative_offset():
    assert crossings.judge(-130.0, None, 120) == "met"
    assert crossings.judge(-130.0, None, 120, magnitude=True) == "missed"
    assert crossings.judge(110.0, None, 120, magnitude=True) == "met"


def test_rows_come_from_the_configurations():
    rows = {row.name: row for row in crossings.load_rows(crossings.CONFIGURATIONS, crossings.BENCHES)}
    assert rows["range_low"].bench == "oscillator" and rows["range_low"].maximum == 600
    assert rows["band_overlap"].minimum == 10
    assert rows["jitter_stretch"].stretch and not rows["jitter"].stretch
    assert rows["phase_offset_mismatch"].skipped
    assert rows["pump_offset"].figure == "phase_offset_ps"
    assert rows["phase_margin"].bench == "gain" and rows["phase_margin"].minimum == 50
    assert "lock" not in rows and "logic_bench" not in rows


@pytest.mark.parametrize("name, process, vdd, temp, passives", [
    ("ss_1v71_m40C", "ss", 1.71, -40, "high"),
    ("ff_1v71_125C", "ff", 1.71, 125, "low"),
    ("ss_1v71_125C_rlow", "ss", 1.71, 125, "low"),
    ("ff_1v89_m40C_rhigh", "ff", 1.89, -40, "high"),
])
def test_crossing_headers(name, process, vdd, temp, passives):
    text = header.header(name)
    assert f"parameters_fet_{process}.spice" in text
    assert f"parameters_res_{passives}.spice" in text and f"parameters_cap_{passives}.spice" in text
    assert f"rescap/res_{passives}__cap_{passives}.spice" in text
    assert f".temp {temp}\n" in text and f".param vdd={vdd}\n" in text


def test_crossings_leave_out_the_configured_corners():
    configured = {corner["name"] for corner in tomllib.loads(
        (ROOT / "signoff" / "spikel.limits.toml").read_text())["corner"]}
    assert set(crossings.CROSSINGS) == {"ss_1v71_m40C", "ff_1v71_125C"}
    assert not configured & set(crossings.CROSSINGS)


def test_unknown_corner_name_fails():
    with pytest.raises(ValueError):
        header.header("nokit_1v80_25C")


def test_logic_lines_sum_the_ramps_and_take_the_slowest_lock():
    text = "\n".join([
        "lock: N = 12 at -40 C: locked in 6.50 us at band 0, flag held 300 cycles: True",
        "lock: N = 20 at 125 C: locked in 7.25 us at band 5, flag held 300 cycles: True",
        "ramp: N = 12 from the upper edge: steps up 0 (expected 0), down 0 (expected 0), slips 1, lock drops 0, "
        "peak error 0.055 ns, 33 s of simulator CPU",
        "ramp: N = 20 from the lower edge: steps up 0 (expected 0), down 1 (expected 1), slips 2, lock drops 3, "
        "peak error 1.832 ns, 36 s of simulator CPU",
        "ramp: 50%, 125.0 C, band 0, steps up 0 down 0, drops 0, peak error 9.9 ns",
    ])
    found = crossings.logic_lines(text)
    assert found == {"ramp_slips": 3, "ramp_lock_drops": 3, "ramp_error_ns": 1.832, "lock_time_us": 7.25}
    assert crossings.logic_lines("model bench failed: garbled") == {}
