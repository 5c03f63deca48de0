# Measurement tests

import math

import numpy as np
import pytest

from spikel.measure import (
    MeasureError,
    charge_slope,
    charge_zero_crossing,
    cycles_per_reference,
    deadzone_ratio,
    creep_pct,
    delay_from_latest,
    duty_cycle,
    edges,
    fitted_frequency,
    frequency,
    frequency_error_ppm,
    gain_extremes,
    hold_window,
    switch_point,
    kv_at,
    charge,
    least,
    mean_power,
    mean_value,
    overlap_pct,
    phase_errors,
    pulse_width,
    read_wrdata,
    rise_time,
    ripple_fundamental,
    settled_error,
    settling_time,
    spur_dbc,
    step_agreement,
    transition_times,
    voltage_for,
    worst,
    wrong_corrections,
)

PS = 1e-12
NS = 1e-9


def square_wave(period, cycles, delay=0.2 * NS, edge=10 * PS, high=1.8):
    """Trapezoid wave starting low: rises at delay + k*period, falls half a period later."""
    times, values = [0.0], [0.0]
    for k in range(cycles):
        start = delay + k * period
        times += [start, start + edge, start + period / 2, start + period / 2 + edge]
        values += [0.0, high, high, 0.0]
    return np.array(times), np.array(values)


def write(path, text):
    path.write_text(text)
    return path


# read_wrdata

WRDATA = """ time                 v(ref)               i(vdd)
 0.00000000e+00  0.00000000e+00 -1.00000000e-03
 1.00000000e-10  9.00000000e-01 -2.00000000e-03
 2.50000000e-10  1.80000000e+00 -1.50000000e-03
"""


def test_read_wrdata_columns(tmp_path):
    data = read_wrdata(write(tmp_path / "run.txt", WRDATA))
    assert list(data) == ["time", "v(ref)", "i(vdd)"]
    assert data["time"][2] == pytest.approx(2.5e-10)
    assert data["v(ref)"].tolist() == [0.0, 0.9, 1.8]
    assert data["i(vdd)"][1] == pytest.approx(-2e-3)


@pytest.mark.parametrize(
    "text",
    [
        pytest.param("", id="empty"),
        pytest.param(" time v(ref)\n", id="no-rows"),
        pytest.param(" time v(ref)\n 0 0.1\n 1e-10 high\n", id="text-cell"),
        pytest.param(" time v(ref)\n 0 0.1\n 1e-10\n", id="ragged-row"),
        pytest.param(" time v(ref)\n 0 0.1\n 1e-10 nan\n", id="nan"),
        pytest.param(" time v(ref)\n 0 0.1\n 1e-10 0.2\n 1e-10 0.3\n", id="time-repeats"),
        pytest.param(" v(ref) time\n 0.1 0\n 0.2 1e-10\n", id="time-not-first"),
    ],
)
def test_read_wrdata_refuses_bad_file(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "bad.txt", text))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


# edges

def test_edges_of_square_wave():
    t, v = square_wave(1 * NS, 5)
    rises = edges(t, v, 0.9, "rise")
    falls = edges(t, v, 0.9, "fall")
    assert rises == pytest.approx(0.205 * NS + np.arange(5) * NS, abs=1e-3 * PS)
    assert falls == pytest.approx(0.705 * NS + np.arange(5) * NS, abs=1e-3 * PS)


def test_edges_refuse_bad_input():
    t, v = square_wave(1 * NS, 3)
    with pytest.raises(MeasureError):
        edges(t, v, 0.9, "up")
    with pytest.raises(MeasureError):
        edges(t, np.where(t > 1 * NS, np.nan, v), 0.9)
    with pytest.raises(MeasureError):
        edges(t[::-1], v, 0.9)
    with pytest.raises(MeasureError):
        edges([], [], 0.9)


# frequency

def test_frequency_of_1ghz_square_wave():
    t, v = square_wave(1 * NS, 50)
    rises = edges(t, v, 0.9)
    assert frequency(rises) == pytest.approx(1e9, rel=1e-4)
    assert frequency(rises, t_start=10 * NS, t_stop=30 * NS) == pytest.approx(1e9, rel=1e-4)
    assert frequency(edges(t, v, 0.9, "fall")) == pytest.approx(1e9, rel=1e-4)


def test_frequency_too_few_edges():
    t, v = square_wave(1 * NS, 50)
    rises = edges(t, v, 0.9)
    with pytest.raises(MeasureError):
        frequency(rises[:2])
    with pytest.raises(MeasureError):
        frequency(rises, t_start=10 * NS, t_stop=11.5 * NS)
    with pytest.raises(MeasureError):
        frequency([])


def clock_edges(period, count, duty=0.5, first=1 * NS):
    rising = first + period * np.arange(count)
    return rising, rising + duty * period


@pytest.mark.parametrize("period", [1 * NS, 0.5 * NS])
def test_fitted_frequency_of_a_clock_with_uneven_duty(period):
    rising, falling = clock_edges(period, 40, duty=0.3)
    assert fitted_frequency(rising, falling, 8 * NS, 22 * NS) == pytest.approx(1 / period, rel=1e-9)
    assert fitted_frequency(falling, rising, 8 * NS, 22 * NS) == pytest.approx(1 / period, rel=1e-9)


def test_fitted_frequency_averages_edge_scatter():
    print("1 GHz clock, 2 ps rms scatter on every edge, 8 to 22 ns")
    rising, falling = clock_edges(1 * NS, 40)
    scatter = np.random.default_rng(7).normal(0, 2 * PS, 2 * rising.size)
    hertz = fitted_frequency(rising + scatter[:40], falling + scatter[40:], 8 * NS, 22 * NS)
    assert hertz == pytest.approx(1e9, rel=2e-4)


def test_fitted_frequency_follows_the_window():
    early, late = clock_edges(1 * NS, 20), clock_edges(0.8 * NS, 30, first=21 * NS)
    rising, falling = np.concatenate([early[0], late[0]]), np.concatenate([early[1], late[1]])
    assert fitted_frequency(rising, falling, 2 * NS, 19 * NS) == pytest.approx(1e9, rel=1e-9)
    assert fitted_frequency(rising, falling, 22 * NS, 40 * NS) == pytest.approx(1.25e9, rel=1e-9)


@pytest.mark.parametrize("change", ["few", "empty", "nan", "order", "window", "gap"])
def test_fitted_frequency_refuses_bad_input(change):
    rising, falling = clock_edges(1 * NS, 40)
    window = (8 * NS, 22 * NS)
    if change == "few":
        window = (8 * NS, 10.2 * NS)
    elif change == "empty":
        rising = []
    elif change == "nan":
        rising = np.where(np.arange(40) == 12, np.nan, rising)
    elif change == "order":
        falling = falling[::-1]
    elif change == "window":
        window = (22 * NS, 8 * NS)
    elif change == "gap":
        rising = np.delete(rising, 15)
    with pytest.raises(MeasureError):
        fitted_frequency(rising, falling, *window)


# phase_errors and settled_error

REF = np.arange(100) * 20 * NS + 3 * NS
FB = REF + 150 * PS


def test_phase_errors_fb_lagging():
    times, errors = phase_errors(REF, FB)
    assert times == pytest.approx(REF)
    assert errors == pytest.approx(np.full(100, 150 * PS), abs=1e-6 * PS)


def test_phase_errors_swapped_edges():
    _, errors = phase_errors(FB, REF)
    assert errors == pytest.approx(np.full(100, -150 * PS), abs=1e-6 * PS)


def test_phase_errors_missing_fb_edge():
    with pytest.raises(MeasureError):
        phase_errors(REF, np.delete(FB, 50))
    with pytest.raises(MeasureError):
        phase_errors(REF[:1], FB)
    with pytest.raises(MeasureError):
        phase_errors(REF, [])


@pytest.mark.parametrize("tail", [[10 * PS, -30 * PS], [-30 * PS, 10 * PS]])
def test_settled_error_picks_largest(tail):
    errors = [900 * PS] + [5 * PS] * 38 + tail
    assert settled_error(errors) == pytest.approx(30 * PS)
    assert settled_error(errors, count=41) == pytest.approx(900 * PS)


def test_settled_error_too_few():
    with pytest.raises(MeasureError):
        settled_error([1 * PS] * 39)
    with pytest.raises(MeasureError):
        settled_error([1 * PS] * 39 + [math.nan])



# hold_window

def clocks(rising, period, edge=10 * PS, high=1.8):
    """Trapezoid wave rising at each given time and falling half a period later."""
    times, values = [0.0], [0.0]
    for start in rising:
        times += [start, start + edge, start + period / 2, start + period / 2 + edge]
        values += [0.0, high, high, 0.0]
    return np.array(times), np.array(values)


def on_grid(*traces):
    """Both traces on the union of their time points."""
    grid = np.unique(np.concatenate([times for times, _ in traces]))
    return grid, [np.interp(grid, times, values) for times, values in traces]


def loop_traces(lags, period=20 * NS, first=10 * NS):
    rising = first + period * np.arange(len(lags))
    return on_grid(clocks(rising, period), clocks(rising + np.asarray(lags), period))


def test_switch_point_after_settling():
    time, fb = clocks(10 * NS + 20 * NS * np.arange(5), 20 * NS)
    switch, following = switch_point(time, fb, 0.9, after=25 * NS)
    assert switch == pytest.approx(41 * NS, abs=10 * PS)
    assert following == pytest.approx(50 * NS, abs=10 * PS)

    # a falling edge too close to the next rise moves on a cycle
    switch, following = switch_point(time, fb, 0.9, after=25 * NS, delay=8.5 * NS)
    assert following == pytest.approx(70 * NS, abs=10 * PS)


def test_switch_point_refuses_short_runs():
    time, fb = clocks(10 * NS + 20 * NS * np.arange(3), 20 * NS)
    with pytest.raises(MeasureError):
        switch_point(time, fb, 0.9, after=65 * NS)
    with pytest.raises(MeasureError):
        switch_point(time, fb, 0.9, after=45 * NS)
    with pytest.raises(MeasureError):
        switch_point(time, fb[:-1], 0.9, after=5 * NS)


def test_hold_window_known_errors():
    lags = [1 * NS] + [30 * PS] * 59 + [-80 * PS] + [20 * PS] * 39
    time, (ref, fb) = loop_traces(lags)
    start, errors, first = hold_window(time, ref, fb, 0.9, 40, 50e6, after=5 * NS)
    assert errors.size == 40
    assert errors[0] == pytest.approx(-80 * PS, abs=1 * PS)
    assert np.allclose(errors[1:], 20 * PS, atol=1 * PS)
    assert settled_error(errors, 40) == pytest.approx(80 * PS, abs=1 * PS)
    assert first == pytest.approx(1 * NS, abs=1 * PS)
    assert start == pytest.approx(time[-1] - 40 * 20 * NS, abs=2 * PS)


def test_hold_window_sign_follows_fb():
    time, (ref, fb) = loop_traces([0.0] + [45 * PS] * 49)
    _, errors, _ = hold_window(time, ref, fb, 0.9, 40, 50e6, after=0.0)
    assert np.all(errors > 40 * PS)
    _, errors, _ = hold_window(time, fb, ref, 0.9, 40, 50e6, after=0.0)
    assert np.all(errors < -40 * PS)


def test_hold_window_refuses_short_or_broken_runs():
    time, (ref, fb) = loop_traces([10 * PS] * 30)
    with pytest.raises(MeasureError):
        hold_window(time, ref, fb, 0.9, 40, 50e6, after=0.0)

    # a missing fb edge in the window
    time, (ref, fb) = loop_traces([10 * PS] * 50)
    fb[(time > 700 * NS) & (time < 720 * NS)] = 0.0
    with pytest.raises(MeasureError):
        hold_window(time, ref, fb, 0.9, 40, 50e6, after=0.0)

    # nothing after the start
    time, (ref, fb) = loop_traces([10 * PS] * 50)
    with pytest.raises(MeasureError):
        hold_window(time, ref, fb, 0.9, 40, 50e6, after=2e-6)
    with pytest.raises(MeasureError):
        hold_window(time, ref, fb[:-5], 0.9, 40, 50e6, after=0.0)


# ripple_fundamental and spur_dbc

def ripple_trace():
    steps = np.random.default_rng(7).uniform(20 * PS, 300 * PS, 4000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    v = 0.85 + 2.5e-3 * np.sin(2 * np.pi * 50e6 * t + 0.4) + 1.0e-3 * np.sin(2 * np.pi * 150e6 * t)
    return t, v


def test_ripple_fundamental_of_sine_with_harmonic():
    t, v = ripple_trace()
    assert ripple_fundamental(t, v, 50e6, 100 * NS, 20) == pytest.approx(2.5e-3, rel=0.01)


def test_ripple_fundamental_window_past_data():
    t, v = ripple_trace()
    with pytest.raises(MeasureError):
        ripple_fundamental(t, v, 50e6, t[-1] - 30 * NS, 2)
    with pytest.raises(MeasureError):
        ripple_fundamental(t, v, 50e6, -1 * NS, 2)


def test_spur_dbc():
    assert spur_dbc(400e6, 2.5e-3, 50e6) == pytest.approx(-40.0, abs=1e-9)
    assert spur_dbc(400e6, 5e-3, 50e6) == pytest.approx(-40.0 + 20 * math.log10(2), abs=1e-9)
    for args in [(0, 2.5e-3, 50e6), (400e6, -2.5e-3, 50e6), (400e6, 2.5e-3, 0)]:
        with pytest.raises(MeasureError):
            spur_dbc(*args)


# tuning curves

VOLTS = np.array([0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30])


def test_kv_at_of_linear_curve():
    assert kv_at(VOLTS, 600e6 + 400e6 * (VOLTS - 0.85), 0.85) == pytest.approx(400e6)


def test_kv_at_of_quadratic_curve():
    hertz = 600e6 + 400e6 * (VOLTS - 0.85) + 100e6 * (VOLTS - 0.85) ** 2
    assert kv_at(VOLTS, hertz, 0.60) == pytest.approx(350e6)
    assert kv_at(VOLTS, hertz, 0.40) == pytest.approx(310e6)
    assert kv_at(VOLTS, hertz, 1.30) == pytest.approx(490e6)


def test_kv_at_refuses_bad_curve():
    hertz = 600e6 + 400e6 * (VOLTS - 0.85)
    with pytest.raises(MeasureError):
        kv_at(VOLTS, hertz, 1.35)
    with pytest.raises(MeasureError):
        kv_at(VOLTS[:2], hertz[:2], 0.45)
    with pytest.raises(MeasureError):
        kv_at(VOLTS[::-1], hertz, 0.85)


def test_voltage_for_either_slope():
    rising = 600e6 + 400e6 * (VOLTS - 0.85)
    assert voltage_for(VOLTS, rising, 640e6) == pytest.approx(0.95)
    assert voltage_for(VOLTS, rising[::-1], 640e6) == pytest.approx(0.75)


def test_voltage_for_refuses_bad_target():
    rising = 600e6 + 400e6 * (VOLTS - 0.85)
    with pytest.raises(MeasureError):
        voltage_for(VOLTS, rising, 900e6)
    bent = rising.copy()
    bent[3] = bent[5]
    with pytest.raises(MeasureError):
        voltage_for(VOLTS, bent, 640e6)


# overlap_pct

@pytest.mark.parametrize(
    "bands, expected",
    [
        pytest.param([(400e6, 600e6), (500e6, 750e6), (700e6, 900e6)], 20.0, id="worst-last"),
        pytest.param([(400e6, 600e6), (580e6, 750e6), (650e6, 900e6)], 10.0, id="worst-first"),
    ],
)
def test_overlap_pct_known_bands(bands, expected):
    assert overlap_pct(bands) == pytest.approx(expected)


@pytest.mark.parametrize(
    "bands",
    [
        pytest.param([(400e6, 600e6)], id="one-band"),
        pytest.param([(400e6, 600e6), (750e6, 500e6)], id="inverted"),
        pytest.param([(500e6, 750e6), (400e6, 600e6)], id="descending"),
        pytest.param([(400e6, 600e6), (500e6, math.nan)], id="nan"),
    ],
)
def test_overlap_pct_refuses_bad_bands(bands):
    with pytest.raises(MeasureError):
        overlap_pct(bands)


# charge_zero_crossing

def test_charge_zero_crossing_of_known_line():
    skews = np.array([-100, -50, 0, 50, 100]) * PS
    charges = 2e-3 * (skews - 12 * PS)
    assert charge_zero_crossing(skews, charges) == pytest.approx(12 * PS)


def test_charge_zero_crossing_refuses_bad_points():
    skews = np.array([-100, 0, 100]) * PS
    with pytest.raises(MeasureError):
        charge_zero_crossing(skews, -2e-3 * (skews - 12 * PS))
    with pytest.raises(MeasureError):
        charge_zero_crossing([10 * PS, 10 * PS], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        charge_zero_crossing([10 * PS], [1e-15])


# charge_slope and deadzone_ratio

def test_charge_slope_of_known_line():
    skews = np.array([-10, 0, 10]) * PS
    assert charge_slope(skews, 64e-6 * skews + 3e-15) == pytest.approx(64e-6)
    assert charge_slope(skews, -64e-6 * skews) == pytest.approx(-64e-6)


def dead_zone_charge(skews, half_width, current=64e-6):
    """Charge of a pump that answers only the skew beyond half_width either side of zero."""
    return current * np.sign(skews) * np.maximum(np.abs(skews) - half_width, 0)


def test_deadzone_ratio_of_linear_pump():
    skews = np.array([-30, 30, -10, 0, 10, -100, 100]) * PS
    charges = 64e-6 * (skews - 20 * PS)
    assert deadzone_ratio(skews, charges, 10 * PS, 100 * PS) == pytest.approx(1.0)


def test_deadzone_ratio_of_known_dead_zone():
    # inner points at -5k, 0 and +5k ps*I give half the slope; the outer ones 95/100 of it
    skews = np.array([-30, 30, -10, 0, 10, -100, 100]) * PS
    charges = dead_zone_charge(skews, 5 * PS)
    assert deadzone_ratio(skews, charges, 10 * PS, 100 * PS) == pytest.approx(0.5 / 0.95)


def test_deadzone_ratio_with_doubled_inner_gain():
    skews = np.array([-10, 0, 10, -100, 100]) * PS
    charges = np.where(np.abs(skews) <= 10 * PS, 2 * 64e-6 * skews, 64e-6 * skews)
    assert deadzone_ratio(skews, charges, 10 * PS, 100 * PS) == pytest.approx(2.0)


def test_deadzone_ratio_ignores_point_order():
    skews = np.array([-100, -30, -10, 0, 10, 30, 100]) * PS
    charges = dead_zone_charge(skews, 5 * PS)
    order = np.array([6, 2, 0, 4, 1, 5, 3])
    forward = deadzone_ratio(skews, charges, 10 * PS, 100 * PS)
    assert deadzone_ratio(skews[order], charges[order], 10 * PS, 100 * PS) == pytest.approx(forward)


@pytest.mark.parametrize(
    "skews, charges",
    [
        pytest.param([-10, 10, -100, 100], [-1, 1, 10, -10], id="outer-slope-negative"),
        pytest.param([0, 10, 100], [0, 1, 10], id="one-outer-point"),
        pytest.param([10, -100, 100], [1, -10, 10], id="one-inner-point"),
        pytest.param([-10, 10, -100, 100], [-1, 1, 10], id="ragged"),
        pytest.param([-10, 10, -100, 100], [-1, math.nan, -10, 10], id="nan"),
    ],
)
def test_deadzone_ratio_refuses_bad_points(skews, charges):
    with pytest.raises(MeasureError):
        deadzone_ratio(np.array(skews) * PS, np.array(charges) * 1e-15, 10 * PS, 100 * PS)


def test_deadzone_ratio_refuses_garbled_charges():
    with pytest.raises(MeasureError):
        deadzone_ratio(np.array([-10, 10, -100, 100]) * PS, ["-1e-15", "high", "-1e-14", "1e-14"],
                       10 * PS, 100 * PS)


def test_deadzone_ratio_refuses_bad_limits():
    skews = np.array([-10, 10, -100, 100]) * PS
    charges = 64e-6 * skews
    with pytest.raises(MeasureError):
        deadzone_ratio(skews, charges, 100 * PS, 10 * PS)
    with pytest.raises(MeasureError):
        deadzone_ratio(skews, charges, 0, 100 * PS)


# pulse_width

def gate_pulse(start, width, edge=80 * PS, high=1.71, low=0.0):
    """A trapezoid from low to high and back; the width is at mid-swing."""
    times = np.array([0, start - edge / 2, start + edge / 2, start + width - edge / 2,
                      start + width + edge / 2, 30 * NS])
    return times, np.array([low, low, high, high, low, low])


def test_pulse_width_of_high_and_low_pulses():
    t, v = gate_pulse(22.6 * NS, 560 * PS)
    assert pulse_width(t, v, 0.855, 21 * NS, 25 * NS, "high") == pytest.approx(560 * PS)
    assert pulse_width(t, 1.71 - v, 0.855, 21 * NS, 25 * NS, "low") == pytest.approx(560 * PS)


def test_pulse_width_refuses_wrong_polarity():
    t, v = gate_pulse(22.6 * NS, 560 * PS)
    with pytest.raises(MeasureError):
        pulse_width(t, v, 0.855, 21 * NS, 25 * NS, "low")


def test_pulse_width_refuses_open_or_missing_pulse():
    t, v = gate_pulse(22.6 * NS, 560 * PS)
    with pytest.raises(MeasureError):
        pulse_width(t, v, 0.855, 21 * NS, 22.9 * NS, "high")
    with pytest.raises(MeasureError):
        pulse_width(t, v, 0.855, 24 * NS, 28 * NS, "high")
    with pytest.raises(MeasureError):
        pulse_width(t, v, 0.855, 25 * NS, 21 * NS, "high")
    with pytest.raises(MeasureError):
        pulse_width(t, v, 0.855, 21 * NS, 25 * NS, "both")
    with pytest.raises(MeasureError):
        pulse_width(t, np.where(t > 23 * NS, np.nan, v), 0.855, 21 * NS, 25 * NS, "high")


def test_pulse_width_refuses_two_pulses():
    t1, v1 = gate_pulse(22.6 * NS, 560 * PS)
    t2, v2 = gate_pulse(24.0 * NS, 300 * PS)
    t = np.concatenate((t1[:-1], t2[2:]))
    v = np.concatenate((v1[:-1], v2[2:]))
    with pytest.raises(MeasureError):
        pulse_width(t, v, 0.855, 21 * NS, 26 * NS, "high")


# least

@pytest.mark.parametrize("values", [[553e-12, 570e-12], [570e-12, 553e-12]])
def test_least_both_orders(values):
    assert least(values) == 553e-12


def test_least_refuses_bad_values():
    with pytest.raises(MeasureError):
        least([])
    with pytest.raises(MeasureError):
        least([553e-12, math.nan])
    with pytest.raises(MeasureError):
        least([553e-12, "short"])


# worst

@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1]])
def test_worst_both_orders(values):
    assert worst(values) == -0.3
    assert worst(values, key=lambda value: value) == 0.2


def test_worst_refuses_bad_values():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, math.nan])


# mean_power

def test_mean_power_of_constant_current():
    t = np.array([0, 1, 3, 10]) * NS
    assert mean_power(t, np.full(4, -1e-3), 1.8, 0, 10 * NS) == pytest.approx(1.8e-3)


def test_mean_power_of_ramp_with_partial_window():
    t = np.array([0, 2, 7, 10]) * NS
    current = t / NS * 1e-4
    assert mean_power(t, current, 1.8, 1 * NS, 5 * NS) == pytest.approx(1.8 * 3e-4)


def test_mean_power_window_outside_data():
    t = np.array([0, 1, 3, 10]) * NS
    with pytest.raises(MeasureError):
        mean_power(t, np.full(4, 1e-3), 1.8, 5 * NS, 12 * NS)
    with pytest.raises(MeasureError):
        mean_power(t, np.full(4, 1e-3), 1.8, 5 * NS, 5 * NS)


# charge

def test_charge_of_pulse_keeps_sign():
    t = np.array([0, 1, 1.001, 1.251, 1.252, 20]) * NS
    current = np.array([0, 0, 80e-6, 80e-6, 0, 0])
    assert charge(t, current, 0, 20 * NS) == pytest.approx(80e-6 * 0.251 * NS, rel=1e-3)
    assert charge(t, -current, 0, 20 * NS) == pytest.approx(-80e-6 * 0.251 * NS, rel=1e-3)


def test_charge_of_ramp_with_partial_window():
    t = np.array([0, 2, 7, 10]) * NS
    assert charge(t, t / NS * 1e-4, 1 * NS, 5 * NS) == pytest.approx(3e-4 * 4 * NS)


def test_charge_rejects_reversed_or_outside_window():
    t = np.array([0, 1, 3, 10]) * NS
    with pytest.raises(MeasureError):
        charge(t, np.ones(4), 5 * NS, 2 * NS)
    with pytest.raises(MeasureError):
        charge(t, np.ones(4), 5 * NS, 11 * NS)
    with pytest.raises(MeasureError):
        charge(t, np.array([0, np.nan, 0, 0]), 0, 5 * NS)


# creep

def two_rate_edges(first_period, second_period, change_at, stop):
    """Edges every first_period until change_at, then every second_period until stop."""
    first = np.arange(0.5 * NS, change_at, first_period)
    second = first[-1] + np.arange(1, int((stop - first[-1]) / second_period) + 1) * second_period
    return np.concatenate((first, second))


def falling_after(rising, share=0.45):
    """Falling edges a fixed share of the first period after each rising edge."""
    return rising + share * (rising[1] - rising[0])


@pytest.mark.parametrize("second_period, expected", [(0.99 * NS, 1 / 0.99 - 1), (1.01 * NS, 1 / 1.01 - 1),
                                                     (0.5 * NS, 1.0)])
def test_creep_pct_follows_the_later_rate(second_period, expected):
    print(f"period 1 ns, then {second_period / NS:g} ns from 500 ns")
    rising = two_rate_edges(1 * NS, second_period, 500 * NS, 1001 * NS)
    falling = rising + 0.45 * second_period * (rising > 500 * NS) + 0.45 * NS * (rising <= 500 * NS)
    assert creep_pct(rising, falling, (30 * NS, 50 * NS), (950 * NS, 1000 * NS)) == pytest.approx(expected * 100, rel=1e-3)


def test_creep_pct_of_steady_clock_is_zero():
    rising = two_rate_edges(1 * NS, 1 * NS, 500 * NS, 1001 * NS)
    assert creep_pct(rising, falling_after(rising), (30 * NS, 50 * NS), (950 * NS, 1000 * NS)) == pytest.approx(0, abs=1e-9)


def test_creep_pct_reads_both_edge_kinds():
    # jitter the falling edges alone: a reading from the rising edges alone would not see it
    rising = two_rate_edges(1 * NS, 1 * NS, 500 * NS, 1001 * NS)
    falling = falling_after(rising)
    late = falling > 900 * NS
    falling[late] = rising[late] + 0.45 * NS + 2e-12 * (np.arange(np.count_nonzero(late)) - 50)
    assert abs(creep_pct(rising, falling, (30 * NS, 50 * NS), (950 * NS, 1000 * NS))) > 0.05


def test_creep_pct_averages_edge_scatter():
    # 3 ps of scatter on every edge, read by the fit and by the first and last rising edges
    generator = np.random.default_rng(1)
    rising = two_rate_edges(1 * NS, 1 * NS, 500 * NS, 1001 * NS)
    fitted, first_and_last = [], []
    for _ in range(100):
        jittered = rising + generator.normal(0, 3e-12, rising.size)
        falling = falling_after(rising) + generator.normal(0, 3e-12, rising.size)
        fitted.append(creep_pct(jittered, falling, (30 * NS, 50 * NS), (950 * NS, 1000 * NS)))
        first_and_last.append((frequency(jittered, 950 * NS, 1000 * NS) / frequency(jittered, 30 * NS, 50 * NS) - 1) * 100)
    print(f"scatter {np.std(fitted):.4f}% fitted, {np.std(first_and_last):.4f}% from first and last edges")
    assert 0 < np.std(fitted) < 0.5 * np.std(first_and_last)


@pytest.mark.parametrize("early, late", [
    ((950 * NS, 1000 * NS), (30 * NS, 50 * NS)),
    ((50 * NS, 30 * NS), (950 * NS, 1000 * NS)),
    ((30 * NS,), (950 * NS, 1000 * NS)),
    ((30 * NS, 50 * NS), (1100 * NS, 1200 * NS)),
    ((30 * NS, 50 * NS), "late"),
])
def test_creep_pct_refuses_bad_windows(early, late):
    rising = two_rate_edges(1 * NS, 1 * NS, 500 * NS, 1001 * NS)
    with pytest.raises(MeasureError):
        creep_pct(rising, falling_after(rising), early, late)


def test_creep_pct_refuses_missing_falling_edges():
    rising = two_rate_edges(1 * NS, 1 * NS, 500 * NS, 1001 * NS)
    falling = falling_after(rising)
    with pytest.raises(MeasureError):
        creep_pct(rising, falling[falling < 900 * NS], (30 * NS, 50 * NS), (950 * NS, 1000 * NS))


# gain where the loop can sit

VOLTAGES = [0.40, 0.50, 0.85, 1.20, 1.30]


def line(offset_mhz, slope_mhz_per_v):
    return [(offset_mhz + slope_mhz_per_v * v) * 1e6 for v in VOLTAGES]


@pytest.mark.parametrize("order", [1, -1])
def test_gain_extremes_of_known_lines(order):
    curves = [line(400, 300), line(700, 400)][::order]
    gains = gain_extremes(VOLTAGES, curves, (0.50, 1.20), (600e6, 1000e6))
    assert gains["kv_min"] == pytest.approx(300e6)
    assert gains["kv_max"] == pytest.approx(400e6)
    assert gains["kv_per_f_min"] == pytest.approx(300 / 760)
    assert gains["kv_per_f_max"] == pytest.approx(300 / 655)
    assert gains["points"] == 3


def test_gain_extremes_keeps_a_falling_slope_negative():
    gains = gain_extremes(VOLTAGES, [line(1200, -400)], (0.50, 1.20), (600e6, 1000e6))
    assert gains["kv_max"] == pytest.approx(-400e6)


@pytest.mark.parametrize("voltages, curves, window, span", [
    (VOLTAGES, [line(2000, 300)], (0.50, 1.20), (600e6, 1000e6)),
    (VOLTAGES, [line(400, 300)[:4]], (0.50, 1.20), (600e6, 1000e6)),
    (VOLTAGES[::-1], [line(400, 300)], (0.50, 1.20), (600e6, 1000e6)),
    (VOLTAGES, [line(400, 300)], (1.20, 0.50), (600e6, 1000e6)),
    (VOLTAGES, [line(400, 300)], (0.50, 1.20), (600e6,)),
    (VOLTAGES, [line(400, 300)[:4] + [float("nan")]], (0.50, 1.20), (600e6, 1000e6)),
])
def test_gain_extremes_refuses_bad_input(voltages, curves, window, span):
    with pytest.raises(MeasureError):
        gain_extremes(voltages, curves, window, span)


# delay_from_latest

def test_delay_from_latest_takes_the_edge_just_before():
    inputs = np.array([1.0, 2.0, 3.0, 4.0]) * NS
    assert delay_from_latest(inputs, 3.25 * NS) == pytest.approx(0.25 * NS)
    assert delay_from_latest(inputs, 4.9 * NS) == pytest.approx(0.9 * NS)


def test_delay_from_latest_refuses_an_output_before_every_input():
    with pytest.raises(MeasureError):
        delay_from_latest([1 * NS, 2 * NS], 0.5 * NS)
    with pytest.raises(MeasureError):
        delay_from_latest([], 0.5 * NS)
    with pytest.raises(MeasureError):
        delay_from_latest([1 * NS], math.nan)


# rise_time

def test_rise_time_of_a_linear_edge():
    print("20 to 80% of a 100 ps ramp")
    t, v = square_wave(1 * NS, 3, edge=100 * PS)
    assert rise_time(t, v, 0.2 * 1.8, 0.8 * 1.8, 1.2 * NS) == pytest.approx(60 * PS)


def test_rise_time_picks_the_edge_near_the_time_given():
    t = np.array([0, 1, 1.1, 2, 2.1, 3, 3.4, 4]) * NS
    v = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    assert rise_time(t, v, 0.36, 1.44, 1.0 * NS) == pytest.approx(60 * PS)
    assert rise_time(t, v, 0.36, 1.44, 3.5 * NS) == pytest.approx(240 * PS)


def test_rise_time_refuses_bad_levels_and_flat_traces():
    t, v = square_wave(1 * NS, 3, edge=100 * PS)
    with pytest.raises(MeasureError):
        rise_time(t, v, 1.44, 0.36, 1 * NS)
    with pytest.raises(MeasureError):
        rise_time(t, np.zeros_like(v), 0.36, 1.44, 1 * NS)


# cycles_per_reference

def test_cycles_per_reference_of_a_locked_output():
    print("1 GHz counted against 50 MHz, with the edges 0.3 ns apart")
    output = np.arange(300) * NS + 0.3 * NS
    reference = np.arange(10) * 20 * NS + 5 * NS
    assert cycles_per_reference(reference, output) == pytest.approx(np.full(9, 20.0))


def test_cycles_per_reference_interpolates_a_fractional_count():
    output = np.arange(400) * 0.99 * NS
    reference = np.array([10, 30, 50]) * NS
    assert cycles_per_reference(reference, output) == pytest.approx([20 / 0.99] * 2)


def test_cycles_per_reference_follows_a_frequency_step():
    first = np.arange(0, 100) * NS
    second = first[-1] + np.arange(1, 200) * 0.5 * NS
    reference = np.array([20, 40, 99, 109]) * NS
    counts = cycles_per_reference(reference, np.concatenate([first, second]))
    assert counts == pytest.approx([20, 59, 20])


def test_cycles_per_reference_refuses_edges_that_do_not_span():
    output = np.arange(100) * NS
    with pytest.raises(MeasureError):
        cycles_per_reference([10 * NS, 120 * NS], output)
    with pytest.raises(MeasureError):
        cycles_per_reference([-1 * NS, 20 * NS], output)
    with pytest.raises(MeasureError):
        cycles_per_reference([20 * NS, 10 * NS], output)
    with pytest.raises(MeasureError):
        cycles_per_reference([10 * NS], output)


# step_agreement

def test_step_agreement_of_known_responses():
    print("two decays from 1 ns, 50 ps apart at the second edge, on different static errors")
    run = np.array([1000, 600, 300, 100, 20, 20, 20]) * PS
    model = np.array([960, 515, 270, 65, -15, -15, -15]) * PS
    assert step_agreement(run, model, 1 * NS, tail=3) == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_step_agreement_takes_the_largest_either_way(order):
    run = np.array([800, 400, 0, 0]) * PS
    model = run + order * np.array([30, -120, 0, 0]) * PS
    assert step_agreement(run, model, 1 * NS, tail=2) == pytest.approx(12.0)
    assert step_agreement(model, run, 1 * NS, tail=2) == pytest.approx(12.0)


def test_step_agreement_refuses_unequal_or_bad_inputs():
    run = np.array([800, 400, 0, 0]) * PS
    with pytest.raises(MeasureError):
        step_agreement(run, run[:3], 1 * NS)
    with pytest.raises(MeasureError):
        step_agreement(run, run, 1 * NS, tail=5)
    with pytest.raises(MeasureError):
        step_agreement(run, np.array([800, math.nan, 0, 0]) * PS, 1 * NS, tail=2)
    with pytest.raises(MeasureError):
        step_agreement(run, run, 0, tail=2)


# wrong_corrections

def test_wrong_corrections_of_a_right_loop():
    print("ref early raises vctrl, ref late lowers it, with a positive kv")
    assert wrong_corrections([-300 * PS, 300 * PS], [4e-3, -4e-3], 640e6) == 0


def test_wrong_corrections_catches_a_swapped_pump_and_an_inverted_kv():
    assert wrong_corrections([-300 * PS, 300 * PS], [-4e-3, 4e-3], 640e6) == 2
    assert wrong_corrections([-300 * PS, 300 * PS], [4e-3, -4e-3], -640e6) == 2
    assert wrong_corrections([300 * PS, -300 * PS], [4e-3, 4e-3], 640e6) == 1
    assert wrong_corrections([-300 * PS, 300 * PS], [4e-3, 4e-3], 640e6) == 1


def test_wrong_corrections_counts_a_control_that_did_not_move():
    assert wrong_corrections([-300 * PS, 300 * PS], [0.0, -4e-3], 640e6) == 1


def test_wrong_corrections_refuses_bad_inputs():
    with pytest.raises(MeasureError):
        wrong_corrections([-300 * PS, 300 * PS], [4e-3], 640e6)
    with pytest.raises(MeasureError):
        wrong_corrections([0.0, 300 * PS], [4e-3, -4e-3], 640e6)
    with pytest.raises(MeasureError):
        wrong_corrections([-300 * PS, 300 * PS], [4e-3, -4e-3], 0)
    with pytest.raises(MeasureError):
        wrong_corrections([-300 * PS, 300 * PS], [math.nan, -4e-3], 640e6)


# mean_value

def test_mean_value_of_a_ramp():
    t = np.array([0, 2, 7, 10]) * NS
    assert mean_value(t, t / NS * 0.1, 1 * NS, 5 * NS) == pytest.approx(0.3)
    assert mean_value(t, -t / NS * 0.1, 1 * NS, 5 * NS) == pytest.approx(-0.3)


def test_mean_value_refuses_a_window_outside_the_data():
    t = np.array([0, 1, 3, 10]) * NS
    with pytest.raises(MeasureError):
        mean_value(t, np.ones(4), 5 * NS, 12 * NS)


# output clock

def clock(period, cycles, high_share, rise, fall, delay=0.3 * NS, vdd=1.8):
    """Trapezoid clock starting low, each edge a linear ramp of its own length."""
    times, values = [0.0], [0.0]
    for k in range(cycles):
        start = delay + k * period
        down = start + high_share * period
        times += [start, start + rise, down, down + fall]
        values += [0.0, vdd, vdd, 0.0]
    return np.array(times), np.array(values)


def test_duty_cycle_of_a_thirty_percent_clock():
    print("30% clock at 1 GHz, equal edges")
    t, v = clock(1 * NS, 12, 0.30, 50 * PS, 50 * PS)
    assert duty_cycle(t, v, 0.9, 1 * NS, 11 * NS) == pytest.approx(0.30, abs=1e-9)


def test_duty_cycle_counts_the_slower_edge():
    print("a slow fall lengthens the high time at mid-supply")
    t, v = clock(1 * NS, 12, 0.50, 40 * PS, 200 * PS)
    assert duty_cycle(t, v, 0.9, 1 * NS, 11 * NS) == pytest.approx(0.50 + 80 / 1000, abs=1e-9)


def test_duty_cycle_refuses_a_missing_edge_and_a_short_window():
    t, v = clock(1 * NS, 12, 0.40, 50 * PS, 50 * PS)
    missing = v.copy()
    missing[(t >= 5.2 * NS) & (t <= 6.0 * NS)] = 0.0
    with pytest.raises(MeasureError):
        duty_cycle(t, missing, 0.9, 1 * NS, 11 * NS)
    stuck = v.copy()
    stuck[(t > 5.6 * NS) & (t < 6.6 * NS)] = 1.8
    with pytest.raises(MeasureError):
        duty_cycle(t, stuck, 0.9, 1 * NS, 11 * NS)
    with pytest.raises(MeasureError):
        duty_cycle(t, v, 0.9, 1 * NS, 2.5 * NS)
    with pytest.raises(MeasureError):
        duty_cycle(t, v, 0.9, 11 * NS, 1 * NS)


def test_transition_times_of_unequal_edges():
    print("20 to 80% of a 100 ps rise and a 250 ps fall")
    t, v = clock(1.6 * NS, 8, 0.5, 100 * PS, 250 * PS)
    rises = transition_times(t, v, 0.36, 1.44, 1 * NS, 12 * NS, "rise")
    falls = transition_times(t, v, 0.36, 1.44, 1 * NS, 12 * NS, "fall")
    assert rises == pytest.approx(np.full(rises.size, 60 * PS))
    assert falls == pytest.approx(np.full(falls.size, 150 * PS))
    assert rises.size == 7 and falls.size == 7


def test_transition_times_refuse_bad_input():
    t, v = clock(1 * NS, 8, 0.5, 100 * PS, 100 * PS)
    with pytest.raises(MeasureError):
        transition_times(t, v, 1.44, 0.36, 1 * NS, 7 * NS)
    with pytest.raises(MeasureError):
        transition_times(t, v, 0.36, 1.44, 1 * NS, 7 * NS, "up")
    with pytest.raises(MeasureError):
        transition_times(t, 0.9 * np.ones_like(v), 0.36, 1.44, 1 * NS, 7 * NS)
    with pytest.raises(MeasureError):
        transition_times(t, v * 0.7, 0.36, 1.44, 1 * NS, 7 * NS)


def test_settling_time_of_an_exponential():
    print("1 V step with a 100 ns time constant, 1% band, from 200 ns")
    t = np.linspace(0, 2e-6, 20001)
    v = np.where(t < 200e-9, 0.0, 1 - np.exp(-(t - 200e-9) / 100e-9))
    assert settling_time(t, v, 1.0, 0.01, 200e-9) == pytest.approx(100e-9 * math.log(100), rel=1e-3)


def test_settling_time_takes_the_last_excursion():
    t = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-6
    v = np.array([0, 1, 1, 0.5, 1, 1, 1])
    assert settling_time(t, v, 1.0, 0.1, 0.0) == pytest.approx(3.8e-6)
    assert settling_time(t, np.ones_like(v), 1.0, 0.1, 1e-6) == 0.0


def test_settling_time_refuses_a_trace_that_never_settles():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settling_time(t, t * 1e6, 0.5, 0.01, 0.0)
    with pytest.raises(MeasureError):
        settling_time(t, np.ones_like(t), 1.0, 0.01, 2e-6)
    with pytest.raises(MeasureError):
        settling_time(t, np.ones_like(t), 1.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        settling_time(t, np.full_like(t, np.nan), 1.0, 0.01, 0.0)


def test_frequency_error_of_a_divided_clock():
    print("fb at 50 MHz plus 100 ppm, divided by 20")
    fb = np.arange(200) / (50e6 * (1 + 100e-6))
    assert frequency_error_ppm(fb, 20, 1e9) == pytest.approx(100, abs=1e-6)
    assert frequency_error_ppm(fb, 10, 1e9) == pytest.approx(-499950, rel=1e-6)
    with pytest.raises(MeasureError):
        frequency_error_ppm(fb[:2], 20, 1e9)
    with pytest.raises(MeasureError):
        frequency_error_ppm(fb[::-1], 20, 1e9)
