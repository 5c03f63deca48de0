# Oscillator bench steps and deck

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import oscillator  # noqa: E402


@pytest.mark.parametrize("hertz, step", [(500e6, 40e-12), (600e6, 1 / (50 * 600e6)), (800e6, 25e-12),
                                         (1000e6, 20e-12), (1500e6, 20e-12)])
def test_step_gives_fifty_steps_a_cycle_within_its_bounds(hertz, step):
    print(f"{hertz / 1e6:g} MHz")
    assert oscillator.step_for(hertz) == pytest.approx(step, rel=1e-9)


def test_slower_band_never_gets_the_finer_step():
    steps = [oscillator.step_for(hertz) for hertz in (400e6, 600e6, 900e6, 1400e6)]
    assert steps == sorted(steps, reverse=True)


def test_creep_run_comes_first_at_the_band_step():
    body = oscillator.band_body(0, [0.4, 0.525, 1.26, 1.3], 33e-12, 0.8925)
    runs = re.findall(r"^alter vcontrol dc = (\S+)\ntran (\S+) (\S+)$", body, re.MULTILINE)
    print(runs)
    assert [float(voltage) for voltage, _, _ in runs] == [0.8925, 0.4, 0.525, 1.26, 1.3]
    assert {float(step) for _, step, _ in runs} == {33e-12}
    assert [float(stop) for _, _, stop in runs] == [oscillator.CREEP_STOP] + [oscillator.POINT_STOP] * 4


def test_band_without_creep_runs_its_points_alone():
    body = oscillator.band_body(3, [0.4, 1.3], 25e-12, None)
    assert "creep.txt" not in body
    assert len(re.findall(r"^tran ", body, re.MULTILINE)) == 2


def test_creep_run_can_stand_alone():
    body = oscillator.band_body(0, [], 40e-12, 0.8075)
    runs = re.findall(r"^alter vcontrol dc = (\S+)\ntran (\S+) (\S+)$", body, re.MULTILINE)
    assert runs == [("0.80750", "4.000e-11", f"{oscillator.CREEP_STOP:.3e}")]
    assert "point0.txt" not in body
