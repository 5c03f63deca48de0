# Bench measurements

import math
from pathlib import Path

import numpy as np

POINTS_PER_CYCLE = 128


class MeasureError(ValueError):
    """A measurement that cannot be trusted."""


# input checks

def _number(value, name: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite ({number})")
    return number


def _positive(value, name: str) -> float:
    number = _number(value, name)
    if number <= 0:
        raise MeasureError(f"{name}: must be positive ({number})")
    return number


def _whole(value, name: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasureError(f"{name}: must be a whole number of at least 1 ({value!r})")
    return int(value)


def _pair(value, name: str) -> tuple[float, float]:
    """A (low, high) pair of finite numbers with low below high."""
    try:
        low, high = value
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a (low, high) pair ({value!r})") from error
    low, high = _number(low, name), _number(high, name)
    if high <= low:
        raise MeasureError(f"{name}: {high} is not above {low}")
    return low, high


def _series(values, name: str, least: int = 1) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers") from error
    if array.ndim != 1:
        raise MeasureError(f"{name}: not a one-dimensional series")
    if array.size < least:
        raise MeasureError(f"{name}: {array.size} points, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _increasing(values, name: str, least: int = 2) -> np.ndarray:
    array = _series(values, name, least)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


def _trace(t, v, least: int = 2) -> tuple[np.ndarray, np.ndarray]:
    times = _increasing(t, "time", least)
    values = _series(v, "value", least)
    if values.size != times.size:
        raise MeasureError(f"time has {times.size} points but value has {values.size}")
    return times, values


# ngspice output

def read_wrdata(path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    # header
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names")

    # rows
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.empty((len(rows), len(names)))
    for number, cells in enumerate(rows, start=2):
        if len(cells) != len(names):
            raise MeasureError(f"{path}:{number}: {len(cells)} cells, {len(names)} names")
        for column, cell in enumerate(cells):
            try:
                table[number - 2, column] = float(cell)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: not a number ({cell!r})") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: contains NaN or infinity")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time not strictly increasing")

    return {name: table[:, column] for column, name in enumerate(names)}


# edges and frequency

def edges(t, v, level, direction="rise") -> np.ndarray:
    """Times at which v crosses level in the given direction, linearly interpolated."""
    t, v = _trace(t, v)
    level = _number(level, "level")

    # find the samples either side
    if direction == "rise":
        before = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif direction == "fall":
        before = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # interpolate
    after = before + 1
    share = (level - v[before]) / (v[after] - v[before])
    return t[before] + share * (t[after] - t[before])


def frequency(edge_times, t_start=None, t_stop=None) -> float:
    """(n - 1)/(last - first) over the edges inside the window, in Hz."""
    times = _increasing(edge_times, "edge times", least=0)
    if t_start is not None:
        times = times[times >= _number(t_start, "t_start")]
    if t_stop is not None:
        times = times[times <= _number(t_stop, "t_stop")]
    if times.size < 3:
        raise MeasureError(f"{times.size} edges in the window, at least 3 needed")
    return (times.size - 1) / (times[-1] - times[0])


def fitted_frequency(rising, falling, t_start, t_stop) -> float:
    """Frequency from one least-squares period through the rising and the falling edges inside the window, in Hz.

    Each edge kind keeps its own offset, so the duty cycle does not enter. Every edge counts, which
    makes a short window as steady as a window twice as long read from its first and last edges."""
    t_start, t_stop = _pair((t_start, t_stop), "window")
    counts, times, kinds = [], [], []
    for kind, (name, series) in enumerate((("rising edges", rising), ("falling edges", falling))):
        inside = _increasing(series, name, least=0)
        inside = inside[(inside >= t_start) & (inside <= t_stop)]
        if inside.size < 3:
            raise MeasureError(f"{inside.size} {name} in the window, at least 3 needed")
        counts.append(np.arange(inside.size, dtype=float))
        times.append(inside)
        kinds.append(np.full(inside.size, kind))

    # fit t = offset of the edge kind + k * period
    kind = np.concatenate(kinds)
    design = np.column_stack([np.concatenate(counts), kind == 0, kind == 1]).astype(float)
    measured = np.concatenate(times)
    solution = np.linalg.lstsq(design, measured, rcond=None)[0]
    period = solution[0]
    if period <= 0:
        raise MeasureError(f"fitted period {period:.3e} s is not positive")

    # refuse a missing or extra edge, which shifts every later edge by a period
    worst = np.abs(measured - design @ solution).max()
    if worst > period / 4:
        raise MeasureError(f"an edge lies {worst:.3e} s off the fitted line, more than a quarter period")
    return float(1 / period)


def creep_pct(rising, falling, early, late) -> float:
    """Frequency change from the early window to the late one, as a percentage of the early frequency.

    Each window's frequency is fitted through both edge kinds, which reads a 20 ns window about three
    times as steadily as its first and last rising edges."""
    early = _pair(early, "early window")
    late = _pair(late, "late window")
    if late[0] < early[1]:
        raise MeasureError("the late window starts before the early one ends")
    f_early = fitted_frequency(rising, falling, *early)
    f_late = fitted_frequency(rising, falling, *late)
    return (f_late / f_early - 1) * 100


def delay_from_latest(input_edges, output_edge) -> float:
    """Time from the latest input edge before output_edge to it."""
    inputs = _increasing(input_edges, "input edges", least=1)
    output = _number(output_edge, "output edge")
    before = inputs[inputs < output]
    if not before.size:
        raise MeasureError(f"no input edge before the output edge at {output:.6e} s")
    return float(output - before[-1])


def rise_time(t, v, low, high, near) -> float:
    """Time from the low crossing to the high crossing of the rising edge that crosses mid-way nearest `near`."""
    t, v = _trace(t, v)
    low, high = _number(low, "low"), _number(high, "high")
    if high <= low:
        raise MeasureError(f"high level {high} is not above low level {low}")
    middle = edges(t, v, (low + high) / 2)
    if not middle.size:
        raise MeasureError("no rising edge")
    centre = middle[np.argmin(np.abs(middle - _number(near, "near")))]

    # pair the crossings either side of the middle one
    starts = edges(t, v, low)
    ends = edges(t, v, high)
    starts, ends = starts[starts <= centre], ends[ends >= centre]
    if not starts.size or not ends.size:
        raise MeasureError(f"the rising edge at {centre:.6e} s does not cross both levels")
    return float(ends[0] - starts[-1])


def cycles_per_reference(reference_edges, output_edges) -> np.ndarray:
    """Output cycles counted in each reference cycle, with both ends interpolated between output edges."""
    reference = _increasing(reference_edges, "reference edges", least=2)
    output = _increasing(output_edges, "output edges", least=2)
    if reference[0] < output[0] or reference[-1] >= output[-1]:
        raise MeasureError("the output edges do not span the reference edges")
    index = np.searchsorted(output, reference, side="right") - 1
    position = index + (reference - output[index]) / (output[index + 1] - output[index])
    return np.diff(position)


# divide ratio

RATIO_TOLERANCE = 0.25


def divided_periods(input_edges, divided_edges, t_start, t_stop) -> np.ndarray:
    """Input cycles in each period of the divided clock that starts and ends inside the window.

    A divided clock with fewer than two edges in the window has no period there, which is a
    finding, not an error. The input edges must span the window."""
    t_start, t_stop = _pair((t_start, t_stop), "window")
    inputs = _increasing(input_edges, "input edges", least=2)
    divided = _increasing(divided_edges, "divided edges", least=0)
    if inputs[0] > t_start or inputs[-1] < t_stop:
        raise MeasureError(f"the input edges do not span the window {t_start:.6e} to {t_stop:.6e} s")
    inside = divided[(divided >= t_start) & (divided <= t_stop)]
    if inside.size < 2:
        return np.empty(0)
    return cycles_per_reference(inside, inputs)


def wrong_ratios(periods, ratio, expected) -> int:
    """Periods that are not `ratio` input cycles, each period short of `expected` counted as wrong too.

    A wrong divider is off by at least one whole input cycle, so a period within a quarter cycle
    of the ratio counts as right."""
    counts = _series(periods, "periods", least=0)
    ratio = _whole(ratio, "ratio")
    expected = _whole(expected, "expected periods")
    wrong = int(np.count_nonzero(np.abs(counts - ratio) > RATIO_TOLERANCE))
    return wrong + max(0, expected - counts.size)


# phase error

def phase_errors(ref_edges, fb_edges) -> tuple[np.ndarray, np.ndarray]:
    """For each reference edge, t_fb - t_ref to the nearest feedback edge (positive when fb lags)."""
    ref = _increasing(ref_edges, "ref edges", least=2)
    fb = _increasing(fb_edges, "fb edges", least=1)
    limit = np.median(np.diff(ref)) / 2

    # pick the nearest fb edge
    right = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    left = np.clip(right - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), fb[left], fb[right])
    errors = nearest - ref

    # refuse a missing or slipped edge
    lost = np.flatnonzero(np.abs(errors) > limit)
    if lost.size:
        raise MeasureError(f"no fb edge within {limit:.3e} s of the ref edge at {ref[lost[0]]:.6e} s")
    return ref, errors


def switch_point(t, fb, level, after, delay=1e-9, clearance=2e-9) -> tuple[float, float]:
    """A time `delay` after the first fb falling edge past `after`, and the first fb rising edge
    at least `clearance` later."""
    t, fb = _trace(t, fb)
    falling = edges(t, fb, level, "fall")
    falling = falling[falling > after]
    if not falling.size:
        raise MeasureError(f"no fb falling edge after {after:.6e} s")
    switch = float(falling[0] + delay)
    rising = edges(t, fb, level)
    rising = rising[rising > switch + clearance]
    if not rising.size:
        raise MeasureError(f"no fb rising edge after the switch at {switch:.6e} s")
    return switch, float(rising[0])


def hold_window(t, ref, fb, level, cycles, f_ref, after) -> tuple[float, np.ndarray, float]:
    """Phase errors over the last `cycles` reference periods of a run.

    Returns the window's start, the error at each reference edge in it, and the error at the first
    reference edge after `after` (positive when fb lags)."""
    t, ref = _trace(t, ref)
    _, fb = _trace(t, fb)
    cycles = _whole(cycles, "cycles")
    period = 1 / _positive(f_ref, "f_ref")
    reference = edges(t, ref, level)
    feedback = edges(t, fb, level)

    # pair every reference edge in the window with one fb edge
    start = t[-1] - cycles * period - 1e-12
    held = reference[reference >= start]
    if held.size < cycles:
        raise MeasureError(f"only {held.size} reference edges in the hold window, not {cycles}")
    nearby = feedback[(feedback > held[0] - period / 2) & (feedback < held[-1] + period / 2)]
    if nearby.size != held.size:
        raise MeasureError(f"{nearby.size} fb edges against {held.size} reference edges in the hold window")
    _, errors = phase_errors(held, nearby)

    # error at the first reference edge after the start
    later = reference[reference > after]
    if not later.size:
        raise MeasureError(f"no reference edge after {after:.6e} s")
    following = feedback[feedback > later[0] - period / 2]
    if not following.size:
        raise MeasureError(f"no fb edge near the reference edge at {later[0]:.6e} s")
    return float(start), errors, float(following[0] - later[0])


def settled_error(errors, count=40) -> float:
    """Largest |error| over the last count errors."""
    count = _whole(count, "count")
    errors = _series(errors, "errors", least=count)
    return float(np.max(np.abs(errors[-count:])))


# loop runs

def step_agreement(run_errors, model_errors, step, tail=8) -> float:
    """Largest difference between two phase-step responses, as a percentage of the step.

    Each response is taken from its own final static error, the mean of its last `tail` values."""
    run = _series(run_errors, "run errors", least=2)
    model = _series(model_errors, "model errors", least=2)
    step = _positive(step, "step")
    tail = _whole(tail, "tail")
    if run.size != model.size:
        raise MeasureError(f"{run.size} run errors against {model.size} model errors")
    if tail > run.size:
        raise MeasureError(f"tail of {tail} is longer than the {run.size} errors")
    difference = (run - run[-tail:].mean()) - (model - model[-tail:].mean())
    return float(np.max(np.abs(difference)) / step * 100)


def wrong_corrections(ref_moves, control_moves, kv) -> int:
    """Runs whose control voltage did not move against their reference's displacement.

    A reference edge moved early (a negative move) leaves fb late, so the oscillator must speed up:
    the control voltage's move times kv must be positive. A move of zero counts as wrong."""
    ref_moves = _series(ref_moves, "reference moves")
    control_moves = _series(control_moves, "control moves")
    kv = _number(kv, "kv")
    if ref_moves.size != control_moves.size:
        raise MeasureError(f"{ref_moves.size} reference moves against {control_moves.size} control moves")
    if np.any(ref_moves == 0):
        raise MeasureError("a reference move of zero asks for no correction")
    if kv == 0:
        raise MeasureError("kv is zero")
    return int(np.count_nonzero(control_moves * kv * -ref_moves <= 0))


# ripple and spur

def ripple_fundamental(t, v, f_ref, t_start, cycles) -> float:
    """Peak amplitude of the f_ref component of v over whole cycles from t_start, in volts."""
    t, v = _trace(t, v)
    f_ref = _positive(f_ref, "f_ref")
    t_start = _number(t_start, "t_start")
    cycles = _whole(cycles, "cycles")
    t_stop = t_start + cycles / f_ref
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:.6e} to {t_stop:.6e} s runs past the data")

    # resample uniformly, stopping one step short of t_stop
    count = cycles * POINTS_PER_CYCLE
    uniform = t_start + np.arange(count) / (POINTS_PER_CYCLE * f_ref)
    samples = np.interp(uniform, t, v)

    # project onto the fundamental
    phasor = np.exp(-2j * np.pi * np.arange(count) / POINTS_PER_CYCLE)
    return float(2 * abs(np.dot(samples, phasor)) / count)


def spur_dbc(kv_hz_per_v, ripple_peak_v, f_ref) -> float:
    """Narrow-band FM reference spur, 20 log10(kv dv / (2 f_ref)), in dBc."""
    kv = _positive(kv_hz_per_v, "kv")
    ripple = _positive(ripple_peak_v, "ripple")
    f_ref = _positive(f_ref, "f_ref")
    return 20 * math.log10(kv * ripple / (2 * f_ref))


# tuning curves

def kv_at(v, f, v0) -> float:
    """Slope df/dv of a tuning curve at v0, from the quadratic through the nearest three points, in Hz/V."""
    v, f = _trace(v, f, least=3)
    v0 = _number(v0, "v0")
    if not v[0] <= v0 <= v[-1]:
        raise MeasureError(f"v0 {v0} V lies outside the curve ({v[0]} to {v[-1]} V)")

    # differentiate the Lagrange quadratic
    x0, x1, x2 = v[np.sort(np.argsort(np.abs(v - v0), kind="stable")[:3])]
    y0, y1, y2 = np.interp([x0, x1, x2], v, f)
    return float(
        y0 * (2 * v0 - x1 - x2) / ((x0 - x1) * (x0 - x2))
        + y1 * (2 * v0 - x0 - x2) / ((x1 - x0) * (x1 - x2))
        + y2 * (2 * v0 - x0 - x1) / ((x2 - x0) * (x2 - x1))
    )


def gain_extremes(voltages, curves, window, span) -> dict[str, float]:
    """Least and greatest local gain over the tuning points where the loop can sit.

    curves holds one frequency list per band over voltages. A point counts when its voltage lies
    inside window and its frequency inside span, both inclusive. The gain at a point is kv_at's,
    in Hz/V; the gain over frequency is per volt."""
    voltages = _increasing(voltages, "voltages", least=3)
    v_low, v_high = _pair(window, "window")
    f_low, f_high = _pair(span, "span")
    gains = []
    for curve in curves:
        curve = _series(curve, "curve", least=voltages.size)
        if curve.size != voltages.size:
            raise MeasureError(f"a curve has {curve.size} points, the voltages {voltages.size}")
        for voltage, hertz in zip(voltages, curve):
            if v_low <= voltage <= v_high and f_low <= hertz <= f_high:
                gain = kv_at(voltages, curve, voltage)
                gains.append((gain, gain / hertz))
    if not gains:
        raise MeasureError("no tuning point lies inside both the window and the span")
    kv, kv_per_f = np.array(gains).T
    return {"kv_min": float(kv.min()), "kv_max": float(kv.max()),
            "kv_per_f_min": float(kv_per_f.min()), "kv_per_f_max": float(kv_per_f.max()),
            "points": len(gains)}


def voltage_for(v, f, f_target) -> float:
    """Control voltage giving f_target on a monotonic tuning curve, by linear interpolation."""
    v, f = _trace(v, f)
    f_target = _number(f_target, "f_target")
    steps = np.diff(f)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("tuning curve is not monotonic")
    if not f.min() <= f_target <= f.max():
        raise MeasureError(f"{f_target} Hz lies outside the curve ({f.min()} to {f.max()} Hz)")
    if steps[0] < 0:
        v, f = v[::-1], f[::-1]
    return float(np.interp(f_target, f, v))


def overlap_pct(bands) -> float:
    """Least overlap of adjacent bands, as a percentage of the slower band's span."""
    try:
        table = np.asarray(bands, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError("bands: not pairs of numbers") from error
    if table.ndim != 2 or table.shape[1] != 2:
        raise MeasureError("bands: not a sequence of (f_low, f_high) pairs")
    if table.shape[0] < 2:
        raise MeasureError(f"{table.shape[0]} bands, at least 2 needed")
    if not np.all(np.isfinite(table)):
        raise MeasureError("bands: contains NaN or infinity")
    low, high = table[:, 0], table[:, 1]
    if np.any(high <= low):
        raise MeasureError(f"band {int(np.flatnonzero(high <= low)[0])} is inverted")
    if np.any(np.diff(low) <= 0):
        raise MeasureError("bands are not in ascending order of f_low")

    overlaps = (high[:-1] - low[1:]) / (high[:-1] - low[:-1]) * 100
    return float(overlaps.min())


# pump charge balance

def _charge_line(skews, charges) -> tuple[np.ndarray, np.ndarray]:
    skews = _series(skews, "skews", least=2)
    charges = _series(charges, "charges", least=2)
    if skews.size != charges.size:
        raise MeasureError(f"{skews.size} skews but {charges.size} charges")
    return skews, charges


def charge_slope(skews, charges) -> float:
    """Slope of the least-squares line of charge against skew, in coulombs per second."""
    skews, charges = _charge_line(skews, charges)
    if np.ptp(skews) == 0:
        raise MeasureError("all skews are equal")
    dx, dy = skews - skews.mean(), charges - charges.mean()
    return float(np.dot(dx, dy) / np.dot(dx, dx))


def charge_zero_crossing(skews, charges) -> float:
    """Skew at which the least-squares line of charge against skew crosses zero, in seconds."""
    skews, charges = _charge_line(skews, charges)
    slope = charge_slope(skews, charges)
    if slope <= 0:
        raise MeasureError(f"charge falls with skew (slope {slope:.3e}): swapped edge or sign")
    return float(skews.mean() - charges.mean() / slope)


def deadzone_ratio(skews, charges, inner, outer) -> float:
    """Slope of charge against skew over |skew| <= inner, divided by the slope over |skew| >= outer.

    Near 1 when the pump answers small skews as it answers large ones; near 0 in a dead zone."""
    skews, charges = _charge_line(skews, charges)
    inner, outer = _positive(inner, "inner"), _positive(outer, "outer")
    if outer <= inner:
        raise MeasureError(f"outer skew {outer:.3e} s is not beyond inner skew {inner:.3e} s")

    # split the points, allowing for rounding in the skews
    slack = 1e-6 * inner
    near = np.abs(skews) <= inner + slack
    far = np.abs(skews) >= outer - slack
    for name, chosen in (("inner", near), ("outer", far)):
        if np.unique(skews[chosen]).size < 2:
            raise MeasureError(f"fewer than two distinct {name} skews")

    # large skews must move charge the right way
    far_slope = charge_slope(skews[far], charges[far])
    if far_slope <= 0:
        raise MeasureError(f"charge falls with skew (slope {far_slope:.3e}): swapped edge or sign")
    return charge_slope(skews[near], charges[near]) / far_slope


# pulses

def pulse_width(t, v, level, t_start, t_stop, polarity="high") -> float:
    """Width at level of the one pulse inside the window; a high pulse rises first, a low one falls first."""
    t, v = _trace(t, v)
    t_start, t_stop = _number(t_start, "t_start"), _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"window ends ({t_stop}) before it starts ({t_start})")
    if polarity == "high":
        leading, trailing = "rise", "fall"
    elif polarity == "low":
        leading, trailing = "fall", "rise"
    else:
        raise MeasureError(f"polarity must be 'high' or 'low', not {polarity!r}")

    # one edge of each kind
    found = []
    for direction in (leading, trailing):
        times = edges(t, v, level, direction)
        times = times[(times > t_start) & (times < t_stop)]
        if times.size != 1:
            raise MeasureError(f"{times.size} {direction} edges at {level} in the window, one needed")
        found.append(times[0])
    if found[1] <= found[0]:
        raise MeasureError(f"the {trailing} edge comes before the {leading} edge: not a {polarity} pulse")
    return float(found[1] - found[0])


# summaries

def worst(values, key=abs):
    """The value with the largest key."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    for value in values:
        _number(value, "value")
    return max(values, key=key)


def least(values) -> float:
    """The smallest value."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return min(_number(value, "value") for value in values)


def _window(t, i, t_start, t_stop) -> tuple[np.ndarray, np.ndarray]:
    """Samples clipped to the window, with interpolated values at its ends."""
    t, i = _trace(t, i)
    t_start, t_stop = _number(t_start, "t_start"), _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"window ends ({t_stop}) before it starts ({t_start})")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:.6e} to {t_stop:.6e} s lies outside the data")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    return times, np.interp(times, t, i)


def mean_value(t, v, t_start, t_stop) -> float:
    """Time average of v over the window by trapezoids."""
    times, values = _window(t, v, t_start, t_stop)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def mean_power(t, i, vdd, t_start, t_stop) -> float:
    """Average of vdd*|i| over the window by trapezoids, in watts."""
    vdd = _positive(vdd, "vdd")
    times, currents = _window(t, i, t_start, t_stop)
    return float(vdd * np.trapezoid(np.abs(currents), times) / (times[-1] - times[0]))


def charge(t, i, t_start, t_stop) -> float:
    """Signed integral of a current over the window, in coulombs."""
    times, currents = _window(t, i, t_start, t_stop)
    return float(np.trapezoid(currents, times))


# output clock

def duty_cycle(t, v, level, t_start, t_stop) -> float:
    """Mean share of each whole period spent above level, over the periods that start and end inside
    the window. A period runs from one rising crossing to the next."""
    t, v = _trace(t, v)
    t_start, t_stop = _pair((t_start, t_stop), "window")
    rising = edges(t, v, level, "rise")
    falling = edges(t, v, level, "fall")
    rising = rising[(rising >= t_start) & (rising <= t_stop)]
    if rising.size < 3:
        raise MeasureError(f"{rising.size} rising edges in the window, at least 3 needed")

    # refuse a missing pulse, which doubles one period
    periods = np.diff(rising)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise MeasureError("the periods in the window differ by more than a quarter: a pulse is missing")

    # one falling edge inside each period
    shares = []
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges between the rising edges at {start:.6e} and {end:.6e} s")
        shares.append((inside[0] - start) / (end - start))
    return float(np.mean(shares))


def transition_times(t, v, low, high, t_start, t_stop, direction="rise") -> np.ndarray:
    """Time from one level to the other of every edge whose mid-level crossing lies in the window.

    A rising edge runs from its last low crossing to its first high crossing, a falling edge from its
    last high crossing to its first low crossing."""
    t, v = _trace(t, v)
    low, high = _pair((low, high), "levels")
    t_start, t_stop = _pair((t_start, t_stop), "window")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")
    first, last = (low, high) if direction == "rise" else (high, low)
    middle = edges(t, v, (low + high) / 2, direction)
    middle = middle[(middle >= t_start) & (middle <= t_stop)]
    if not middle.size:
        raise MeasureError(f"no {direction} edge in the window")
    starts = edges(t, v, first, direction)
    ends = edges(t, v, last, direction)

    # pair the level crossings either side of each mid crossing
    times = []
    for centre in middle:
        before, after = starts[starts <= centre], ends[ends >= centre]
        if not before.size or not after.size:
            raise MeasureError(f"the {direction} edge at {centre:.6e} s does not cross both levels")
        times.append(after[0] - before[-1])
    times = np.array(times)
    period = np.median(np.diff(middle)) if middle.size > 1 else np.inf
    if np.any(times > period / 2):
        raise MeasureError(f"a {direction} edge takes more than half a period between the levels")
    return times


def settling_time(t, v, final, tolerance, start) -> float:
    """Time from start until v enters the band final +- tolerance for good, interpolated."""
    t, v = _trace(t, v)
    final = _number(final, "final")
    tolerance = _positive(tolerance, "tolerance")
    start = _number(start, "start")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:.6e} s lies outside the data ({t[0]:.6e} to {t[-1]:.6e} s)")
    distance = np.abs(v - final) - tolerance
    if distance[-1] > 0:
        raise MeasureError(f"the trace ends {distance[-1] + tolerance:.3e} from {final}, outside the tolerance")

    # last sample outside the band, then the crossing after it
    outside = np.flatnonzero(distance > 0)
    if not outside.size or t[outside[-1]] < start:
        return 0.0
    index = outside[-1]
    share = distance[index] / (distance[index] - distance[index + 1])
    return float(max(t[index] + share * (t[index + 1] - t[index]), start) - start)


def frequency_error_ppm(edge_times, ratio, target) -> float:
    """Mean frequency of the edges times ratio, against target, in parts per million."""
    ratio = _positive(ratio, "ratio")
    target = _positive(target, "target")
    return float((frequency(edge_times) * ratio / target - 1) * 1e6)
