"""Tests of the closed-loop figures."""

import math

import pytest

from spikel.loop_figures import FigureError, RampMonitor, lock_time, triangle


def test_lock_time_known():
    locked = [False] * 105 + [True] * 10
    assert lock_time(locked, 5, 20e-9) == pytest.approx(2.0e-6)
    assert lock_time(locked, 0, 20e-9) == pytest.approx(2.1e-6)


def test_lock_time_fails():
    with pytest.raises(FigureError):
        lock_time([False] * 50, 0, 20e-9)
    with pytest.raises(FigureError):
        lock_time([True] * 5, 5, 20e-9)


def test_triangle():
    assert triangle(0, 1000, -40, 125) == -40
    assert triangle(250, 1000, -40, 125) == pytest.approx(42.5)
    assert triangle(500, 1000, -40, 125) == 125
    assert triangle(750, 1000, -40, 125) == pytest.approx(42.5)
    assert triangle(1000, 1000, -40, 125) == -40
    with pytest.raises(FigureError):
        triangle(0, 1, -40, 125)


def run(monitor, locked, bands, errors, slips):
    for values in zip(locked, bands, errors, slips):
        monitor.update(*values)
    return monitor


def test_monitor_counts():
    monitor = run(RampMonitor(), [True, True, False, True, False, False, True],
                  [3, 4, 4, 3, 3, 5, 5], [1e-9, -3e-9, 2e-9, 0, 0, 0, 0], [2, 2, 2, 3, 3, 5, 5])
    assert monitor.lock_drops == 2
    assert (monitor.steps_up, monitor.steps_down, monitor.jumps) == (1, 1, 1)
    assert monitor.peak_error == pytest.approx(3e-9)
    assert monitor.slips == 3
    assert monitor.step_cycles[0] == (1, 3, 4)


def test_monitor_peak_in_either_order():
    errors = [1e-9, -3e-9, 2e-9]
    assert run(RampMonitor(), [True] * 3, [0] * 3, errors, [0] * 3).peak_error == pytest.approx(3e-9)
    assert run(RampMonitor(), [True] * 3, [0] * 3, errors[::-1], [0] * 3).peak_error == pytest.approx(3e-9)


def test_monitor_refuses_garbage():
    with pytest.raises(FigureError):
        RampMonitor().update(True, 3, math.nan, 0)
    with pytest.raises(FigureError):
        RampMonitor().slips
