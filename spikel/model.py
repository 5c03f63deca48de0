# Edge-by-edge loop model

import math
from bisect import bisect_left, insort
from dataclasses import dataclass
from operator import itemgetter

import numpy as np

from spikel import measure
from spikel.parameters import MODULI, ModelError, Parameter, Parameters  # noqa: F401

REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
STROBE = REF_PERIOD / 2
UNITS = 7
TEMPERATURE_TOLERANCE = 0.5
CACHE_STEP = 0.05

# The oscillator's frequency is taken as linear in vctrl over one piece of a cycle, and the pump's
# amplitude as fixed, so a piece is split until vctrl moves less than SWING and cpout less than
# CPOUT_SWING. A locked cycle never splits.
SWING = 0.02
CPOUT_SWING = 0.1
SHORTEST_PIECE = 1e-13

# a decayed pump current is set to its target once below this share of a unit
SETTLED = 1e-9

_event_time = itemgetter(0)

# events that leave the filter's inputs as they are
PASSIVE = frozenset(("ref", "fb_rise", "fb_fall", "strobe"))

# error in ring cycles allowed to a last Newton step that is not checked
UNCHECKED_STEP_ERROR = 1e-9


# interpolation

def over_temperature(temperatures, values, temperature: float, name: str):
    """Lagrange interpolation through one to three temperatures; refuses to extrapolate."""
    low, high = temperatures[0], temperatures[-1]
    if not low - TEMPERATURE_TOLERANCE <= temperature <= high + TEMPERATURE_TOLERANCE:
        raise ModelError(f"{name}: {temperature} C lies outside the fitted {low} to {high} C")
    if len(temperatures) == 1:
        return values[0]
    weights = []
    for i, ti in enumerate(temperatures):
        weight = 1.0
        for j, tj in enumerate(temperatures):
            if j != i:
                weight *= (temperature - tj) / (ti - tj)
        weights.append(weight)
    if isinstance(values[0], (list, tuple, np.ndarray)):
        # Form the product that np.tensordot(weights, table, axes=1) forms, with the same np.dot call,
        # to avoid its argument checks. This runs at every new temperature of a ramp.
        table = np.asarray(values, dtype=float)
        product = np.dot(np.asarray(weights).reshape(1, -1), table.reshape(len(weights), -1))
        return product.reshape(table.shape[1:])
    return sum(w * v for w, v in zip(weights, values))


def over_voltage(voltages, values, voltage: float) -> float:
    """Linear interpolation, held at the end values."""
    if voltage <= voltages[0]:
        return float(values[0])
    for k in range(1, len(voltages)):
        high = voltages[k]
        if voltage <= high:
            low = voltages[k - 1]
            before = values[k - 1]
            return float(before + (voltage - low) / (high - low) * (values[k] - before))
    return float(values[-1])


class _Table:
    """over_voltage with the segments' slopes worked out once."""

    def __init__(self, voltages, values):
        self.voltages = [float(v) for v in voltages]
        self.values = [float(v) for v in values]
        self.slopes = [(b - a) / (y - x) for x, y, a, b in zip(self.voltages, self.voltages[1:], self.values,
                                                               self.values[1:])]

    def at(self, voltage: float) -> float:
        k = bisect_left(self.voltages, voltage)
        if k == 0:
            return self.values[0]
        if k == len(self.voltages):
            return self.values[-1]
        return self.values[k - 1] + (voltage - self.voltages[k - 1]) * self.slopes[k - 1]


class _Segments:
    """over_voltage with each segment's width and rise worked out once; it rounds exactly as over_voltage."""

    def __init__(self, voltages, values):
        self.voltages = [float(v) for v in voltages]
        self.values = [float(v) for v in values]
        self.widths = [b - a for a, b in zip(self.voltages, self.voltages[1:])]
        self.rises = [b - a for a, b in zip(self.values, self.values[1:])]

    def at(self, voltage: float) -> float:
        k = bisect_left(self.voltages, voltage)
        if k == 0:
            return self.values[0]
        if k == len(self.voltages):
            return self.values[-1]
        return self.values[k - 1] + (voltage - self.voltages[k - 1]) / self.widths[k - 1] * self.rises[k - 1]


# tuning curves

def _pchip_slopes(x: list[float], y: list[float]) -> list[float]:
    """Knot slopes of the monotone piecewise cubic through the points (Fritsch and Carlson)."""
    h = [b - a for a, b in zip(x, x[1:])]
    delta = [(y[k + 1] - y[k]) / h[k] for k in range(len(h))]
    if len(x) == 2:
        return [delta[0], delta[0]]
    slopes = [0.0] * len(x)
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] <= 0:
            slopes[k] = 0.0
        else:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])

    def end(h0, h1, d0, d1):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if slope * d0 <= 0:
            return 0.0
        if d0 * d1 <= 0 and abs(slope) > abs(3 * d0):
            return 3 * d0
        return slope

    slopes[0] = end(h[0], h[1], delta[0], delta[1])
    slopes[-1] = end(h[-1], h[-2], delta[-1], delta[-2])
    return slopes


def _hermite(x: list[float], y: list[float], slopes: list[float], at: float) -> tuple[float, float]:
    """Value and slope of the piecewise cubic at a point inside the knots."""
    k = bisect_left(x, at, 1, len(x) - 1) - 1
    h = x[k + 1] - x[k]
    t = (at - x[k]) / h
    t2, t3 = t * t, t * t * t
    value = ((2 * t3 - 3 * t2 + 1) * y[k] + (t3 - 2 * t2 + t) * h * slopes[k]
             + (-2 * t3 + 3 * t2) * y[k + 1] + (t3 - t2) * h * slopes[k + 1])
    slope = ((6 * t2 - 6 * t) * y[k] / h + (3 * t2 - 4 * t + 1) * slopes[k]
             + (-6 * t2 + 6 * t) * y[k + 1] / h + (3 * t2 - 2 * t) * slopes[k + 1])
    return value, slope


class Tuning:
    """Ring frequency against vctrl through the measured points, with the period linear in the band
    units switched in between the measured bands."""

    def __init__(self, parameters: Parameters):
        self.temperatures = parameters["tuning_temperatures"]
        self.bands = parameters["tuning_bands"]
        self.voltages = parameters["tuning_voltages"]
        self.low, self.high = self.voltages[0], self.voltages[-1]
        self.hertz = parameters["tuning_hz"]
        self.slopes = [[_pchip_slopes(self.voltages, row) for row in curves] for curves in self.hertz]
        self.hertz_array = np.asarray(self.hertz, dtype=float)
        self.slopes_array = np.asarray(self.slopes, dtype=float)
        self.ins = [UNITS - band for band in self.bands]
        self._at = {}
        self._last_temperature = self._last_curves = None
        self._voltages = {}

    def _curves_at(self, temperature: float):
        """Each measured band's knot values and slopes at this temperature."""
        if temperature == self._last_temperature:
            return self._last_curves
        key = round(temperature, 2)
        if key not in self._at:
            values = over_temperature(self.temperatures, self.hertz_array, key, "tuning curve")
            slopes = over_temperature(self.temperatures, self.slopes_array, key, "tuning curve")
            curves = [(value.tolist(), slope.tolist()) for value, slope in zip(values, slopes)]
            if len(self._at) > 4000:
                self._at.clear()
            self._at[key] = curves
        self._last_temperature, self._last_curves = temperature, self._at[key]
        return self._last_curves

    def _temperature_weights(self, temperature: float):
        return self._curves_at(temperature)

    def _band_period(self, curve, control: float, inside: bool) -> tuple[float, float]:
        frequency, gain = _hermite(self.voltages, curve[0], curve[1], control)
        if frequency <= 0:
            raise ModelError(f"tuning curve gives {frequency:.3e} Hz at {control:.3f} V")
        return 1 / frequency, -gain / frequency ** 2 if inside else 0.0

    def period(self, control: float, units_in: float, temperature: float) -> tuple[float, float, float]:
        """Period, its slope against vctrl and its slope against the units switched in."""
        clamped = min(max(control, self.low), self.high)
        inside = clamped == control
        curves = self._curves_at(temperature)
        ins = self.ins

        # bracket the units switched in between measured bands
        if len(ins) == 1:
            if abs(units_in - ins[0]) > 1e-6:
                raise ModelError(f"band {UNITS - units_in:g} was not fitted; only band {self.bands[0]} was")
            period, slope = self._band_period(curves[0], clamped, inside)
            return period, slope, 0.0
        second = len(ins) - 1
        for k in range(1, second):
            if ins[k] <= units_in:
                second = k
                break
        first = second - 1

        # Both bands' curves share the knots, so the Hermite basis at the point is formed once. Each
        # product and sum is taken in the order that _hermite takes it, so the values round alike.
        x = self.voltages
        k = bisect_left(x, clamped, 1, len(x) - 1) - 1
        h = x[k + 1] - x[k]
        t = (clamped - x[k]) / h
        t2, t3 = t * t, t * t * t
        value_basis = (2 * t3 - 3 * t2 + 1, (t3 - 2 * t2 + t) * h, -2 * t3 + 3 * t2, (t3 - t2) * h)
        slope_basis = (6 * t2 - 6 * t, 3 * t2 - 4 * t + 1, -6 * t2 + 6 * t, 3 * t2 - 2 * t)
        p1, d1 = self._basis_period(curves[first], k, h, value_basis, slope_basis, clamped, inside)
        p2, d2 = self._basis_period(curves[second], k, h, value_basis, slope_basis, clamped, inside)
        share = (units_in - ins[first]) / (ins[second] - ins[first])
        period = p1 + share * (p2 - p1)
        if period <= 0:
            raise ModelError(f"tuning curve gives a period of {period:.3e} s at {control:.3f} V")
        return period, d1 + share * (d2 - d1), (p2 - p1) / (ins[second] - ins[first])

    @staticmethod
    def _basis_period(curve, k, h, value_basis, slope_basis, control, inside):
        """_band_period from a Hermite basis formed at the point."""
        y, slopes = curve
        a, b, c, d = value_basis
        frequency = a * y[k] + b * slopes[k] + c * y[k + 1] + d * slopes[k + 1]
        a, b, c, d = slope_basis
        gain = a * y[k] / h + b * slopes[k] + c * y[k + 1] / h + d * slopes[k + 1]
        if frequency <= 0:
            raise ModelError(f"tuning curve gives {frequency:.3e} Hz at {control:.3f} V")
        return 1 / frequency, -gain / frequency ** 2 if inside else 0.0

    def frequency(self, control: float, band: float, temperature: float) -> float:
        return 1 / self.period(control, UNITS - band, temperature)[0]

    def gain(self, control: float, band: float, temperature: float) -> float:
        """Kv in Hz/V: the local slope of the fitted curve."""
        period, slope, _ = self.period(control, UNITS - band, temperature)
        return -slope / period ** 2

    def voltage_for(self, frequency: float, band: float, temperature: float) -> float | None:
        """Control voltage inside the fitted range that gives the frequency, or None."""
        # the ramp plans ask again for the same points on their way back
        key = (frequency, band, temperature)
        if key not in self._voltages:
            if len(self._voltages) > 100_000:
                self._voltages.clear()
            self._voltages[key] = self._solve_voltage(frequency, band, temperature)
        return self._voltages[key]

    def _solve_voltage(self, frequency: float, band: float, temperature: float) -> float | None:
        low = self.frequency(self.low, band, temperature)
        high = self.frequency(self.high, band, temperature)
        if not min(low, high) <= frequency <= max(low, high):
            return None
        a, b = self.low, self.high
        for _ in range(60):
            middle = (a + b) / 2
            if (self.frequency(middle, band, temperature) - frequency) * (high - low) > 0:
                b = middle
            else:
                a = middle
        return (a + b) / 2


# filter

class Filter:
    """C1 at cpout, R2 in series with C2, R3 to vctrl with C3, at one temperature."""

    def __init__(self, parameters: Parameters, temperature: float):
        temperatures = parameters["filter_temperatures"]
        values = {name: over_temperature(temperatures, parameters[name], temperature, f"filter {name}")
                  for name in ("c1", "r2", "c2", "r3", "c3")}
        self.c1, self.r2, self.c2, self.r3, self.c3 = (float(values[n]) for n in ("c1", "r2", "c2", "r3", "c3"))
        if min(self.c1, self.r2, self.c2, self.r3, self.c3) <= 0:
            raise ModelError(f"filter values at {temperature} C are not all positive")

    def matrix(self, conductance: float = 0.0) -> np.ndarray:
        c1, r2, c2, r3, c3 = self.c1, self.r2, self.c2, self.r3, self.c3
        return np.array([
            [-(1 / r2 + 1 / r3 + conductance) / c1, 1 / (r2 * c1), 1 / (r3 * c1)],
            [1 / (r2 * c2), -1 / (r2 * c2), 0.0],
            [1 / (r3 * c3), 0.0, -1 / (r3 * c3)],
        ])

    def transimpedance(self, s):
        """vctrl over the pump current, in ohms."""
        tau2, tau3 = self.r2 * self.c2, self.r3 * self.c3
        inner = (self.c1 + self.c3 + s * self.c1 * tau3) * (1 + s * tau2) + self.c2 * (1 + s * tau3)
        return (1 + s * tau2) / (s * inner)

    def transimpedance_phase(self, omega: float) -> float:
        """Unwrapped phase of the transimpedance at omega, in radians."""
        tau2, tau3 = self.r2 * self.c2, self.r3 * self.c3
        # inner(s) = a0 + a1 s + a2 s^2, with real negative roots
        a0 = self.c1 + self.c2 + self.c3
        a1 = (self.c1 + self.c3) * tau2 + self.c1 * tau3 + self.c2 * tau3
        a2 = self.c1 * tau3 * tau2
        poles = np.roots([a2, a1, a0])
        lag = sum(math.atan2(omega, -pole.real) for pole in poles)
        return math.atan(omega * tau2) - math.pi / 2 - lag


class Modes:
    """Eigen-decomposition of the filter with an optional conductance to vmid at cpout."""

    def __init__(self, network: Filter, conductance: float = 0.0):
        values, vectors = np.linalg.eig(network.matrix(conductance))
        if np.max(np.abs(values.imag)) > 1e-6 * np.max(np.abs(values.real)):
            raise ModelError("the filter's modes are not real")
        self.rates = [float(v) for v in values.real]
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.input = [float(v) for v in self.inverse[:, 0] / network.c1]
        self.inverse_rows = [[float(v) for v in row] for row in self.inverse]
        self.rows = [[float(v) for v in row] for row in self.vectors]
        self.terms = [(rate, *row, drive, *column) for rate, row, drive, column in
                      zip(self.rates, self.inverse_rows, self.input, zip(*self.rows))]


def python_propagate(modes, state, currents, targets, taus, constant, t):
    """Filter state, pump currents and the integral of vctrl after t, in closed form."""
    up, down = currents
    up_target, down_target = targets
    c0 = up_target - down_target + constant
    cu = up - up_target
    cd = down_target - down
    x1, x2, x3 = state
    if cu:
        up_tau = taus[0]
        up_decay = math.exp(-t / up_tau)
        up_rest = up_tau * (1 - up_decay)
        up_rate = 1 / up_tau
    if cd:
        down_tau = taus[1]
        down_decay = math.exp(-t / down_tau)
        down_rest = down_tau * (1 - down_decay)
        down_rate = 1 / down_tau

    # Sum each mode into the outputs as it is found. The sums start from -0.0, which adds exactly,
    # so that they round as the three-term sums over the modes would.
    y1 = y2 = y3 = control_area = -0.0

    # each mode's response to its start, the constant and the two decaying currents
    for rate, i1, i2, i3, drive, r1, r2, r3 in modes.terms:
        start = i1 * x1 + i2 * x2 + i3 * x3
        x = rate * t
        if x > 1e-12 or x < -1e-12:
            growth = math.expm1(x)
            p1 = growth / rate
        else:
            growth = x
            p1 = t
        growth += 1.0
        if -1e-3 < x < 1e-3:
            p2 = t * t * (0.5 + x / 6 + x * x / 24 + x ** 3 / 120)
        else:
            p2 = (p1 - t) / rate
        pushed = drive * c0
        value = growth * start + pushed * p1
        total = start * p1 + pushed * p2
        if cu:
            kick = drive * cu
            sum_rate = rate + up_rate
            if -1e-9 < sum_rate * t < 1e-9:
                value += kick * t * growth
                total += kick * t * t / 2
            else:
                value += kick * (growth - up_decay) / sum_rate
                total += kick * (p1 - up_rest) / sum_rate
        if cd:
            kick = drive * cd
            sum_rate = rate + down_rate
            if -1e-9 < sum_rate * t < 1e-9:
                value += kick * t * growth
                total += kick * t * t / 2
            else:
                value += kick * (growth - down_decay) / sum_rate
                total += kick * (p1 - down_rest) / sum_rate
        y1 += r1 * value
        y2 += r2 * value
        y3 += r3 * value
        control_area += r3 * total

    new_up = up_target + cu * up_decay if cu else up_target
    new_down = down_target - cd * down_decay if cd else down_target
    return [y1, y2, y3], (new_up, new_down), control_area


# The same step compiled from propagate.c (make kernel) takes the same operations in the same order, so it
# rounds alike and runs several times faster. Without it the model runs on the Python step.
try:
    from spikel._propagate import propagate
except ImportError:
    propagate = python_propagate
COMPILED = propagate is not python_propagate


# pump, leakage and window

class Pump:
    def __init__(self, parameters: Parameters, temperature: float, vdd: float):
        temperatures = parameters["pump_temperatures"]
        self.voltages = parameters["pump_voltages"]
        self.up = [float(v) for v in over_temperature(temperatures, parameters["pump_up"], temperature, "pump current")]
        self.down = [float(v) for v in over_temperature(temperatures, parameters["pump_down"], temperature,
                                                        "pump current")]
        self.vdd = vdd
        self.up_table = _Segments(self.voltages, self.up)
        self.down_table = _Segments(self.voltages, self.down)
        self.voltages = self.up_table.voltages
        self.widths = self.up_table.widths
        self.top, self.bottom = self.voltages[-1], self.voltages[0]

    def currents(self, cpout: float) -> tuple[float, float]:
        """UP and DN current of one unit; each fades to zero at the rail it drives towards."""
        # both tables share the voltages, so they share the segment and its share of it
        voltages = self.voltages
        k = bisect_left(voltages, cpout)
        if k == 0:
            up, down = self.up_table.values[0], self.down_table.values[0]
        elif k == len(voltages):
            up, down = self.up_table.values[-1], self.down_table.values[-1]
        else:
            share = (cpout - voltages[k - 1]) / self.widths[k - 1]
            up = self.up[k - 1] + share * self.up_table.rises[k - 1]
            down = self.down[k - 1] + share * self.down_table.rises[k - 1]
        top, bottom = self.top, self.bottom
        if cpout > top:
            up *= max(0.0, (self.vdd - cpout) / (self.vdd - top))
        if cpout < bottom:
            down *= max(0.0, cpout / bottom)
        return max(up, 0.0), max(down, 0.0)


@dataclass
class Cycle:
    fb_rises: tuple
    fb_falls: tuple
    above: bool | None
    below: bool | None
    vctrl: float
    frequency: float
    phase_error: float
    slips: int


@dataclass
class _Unit:
    target: float
    mode: str = "tracking"
    start: float = -math.inf
    offset: float = 0.0


def _check_flag(value, name: str) -> bool:
    if isinstance(value, (bool, np.bool_)) or value in (0, 1):
        return bool(value)
    raise ModelError(f"{name} must be 0 or 1, not {value!r}")


def _check_whole(value, name: str, low: int, high: int) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ModelError(f"{name} must be a whole number from {low} to {high}, not {value!r}")
    return int(value)


def _check_temperature(temperature) -> float:
    try:
        value = float(temperature)
    except (TypeError, ValueError) as error:
        raise ModelError(f"temperature {temperature!r} is not a number") from error
    if not math.isfinite(value):
        raise ModelError(f"temperature {temperature!r} is not finite")
    return value


class _Stretch:
    """Part of a period with fixed filter inputs and no pump target, evaluated from its start."""

    __slots__ = ("start", "state", "currents", "modes", "targets", "taus", "constant", "frequency", "gain",
                 "base", "end", "end_state", "end_currents", "end_gained", "known", "solved", "synced",
                 "unchecked")

    def gained(self, s: float, area: float) -> float:
        return self.frequency * s + self.gain * (area - self.state[2] * s)

    def evaluate(self, s: float):
        return propagate(self.modes, self.state, self.currents, self.targets, self.taus, self.constant, s)

    def crossing(self, need: float) -> float:
        """Time after the start at which the phase gained reaches need, which it does before the end."""
        if self.solved is not None and self.solved[0] == need:
            return self.solved[1]

        # bracket between evaluated points, then guess with vctrl linear between them
        below = above = None
        for point in self.known:
            if point[1] < need:
                if below is None or point > below:
                    below = point
            elif above is None or point < above:
                above = point
        low, gained_low, control_low = below or (0.0, 0.0, self.state[2])
        high, gained_high = above[0], above[1]
        rate = self.frequency + self.gain * (control_low - self.state[2])
        width = high - low
        curvature = (gained_high - gained_low - rate * width) / (width * width)
        root = rate * rate + 4 * curvature * (need - gained_low)
        s = low + (2 * (need - gained_low) / (rate + math.sqrt(root)) if root > 0 else (need - gained_low) / rate)
        s = min(max(s, low), high)

        # Guarded Newton steps. A step of ds leaves an error of at most Kv (dvctrl/dt) ds^2 / 2, so a
        # step shorter than self.unchecked is taken without evaluating it.
        for _ in range(60):
            state, _, area = self.evaluate(s)
            value = self.gained(s, area) - need
            self.known.append((s, value + need, state[2]))
            if abs(value) < 1e-8:
                break
            slope = self.frequency + self.gain * (state[2] - self.state[2])
            if slope > 0 and abs(value) < slope * self.unchecked:
                s = min(max(s - value / slope, low), high)
                break
            if value > 0:
                high = s
            else:
                low = s
            if high - low < 1e-17:
                s = high
                break
            guess = s - value / slope if slope > 0 else (low + high) / 2
            s = guess if low < guess < high else (low + high) / 2
        self.solved = (need, s)
        return s


class Loop:
    """One PLL, advanced one reference period at a time from a rising ref edge.

    Times inside a period run from its ref edge. Pending events are kept in that frame and moved
    back by one period at its end; band ramps run on the absolute clock in self.origin."""

    # While both pump targets are zero, the state is carried from the last change of the filter's
    # inputs in one closed form and evaluated only where an event or a divider crossing needs it.
    # Leakage is then held at its value at the start of that stretch.
    merge_passive = True

    def __init__(self, parameters: Parameters, temperature_c: float, *, vctrl=None, band=None,
                 phase_error=None, n=None):
        if not isinstance(parameters, Parameters):
            raise ModelError("parameters must be a Parameters object")
        parameters.require("tuning", "pump", "filter", "dividers")
        self.p = parameters
        self.timing = {name: parameters[f"pump_{name}"] for name in (
            "up_on", "down_on", "up_off", "down_off", "up_rise", "up_fall", "down_rise", "down_fall")}
        self.up_rise, self.up_fall = self.timing["up_rise"], self.timing["up_fall"]
        self.down_rise, self.down_fall = self.timing["down_rise"], self.timing["down_fall"]
        self.rise_delay = parameters["divider_rise_delay"]
        self.fall_delay = parameters["divider_fall_delay"]
        self.fall_cycles = dict(zip(MODULI, parameters["fb_high_cycles"]))
        self.earliest_response = min(self.timing[name] for name in ("up_on", "down_on", "up_off", "down_off"))
        if "startup" in parameters.parts:
            self.vmid = parameters["vmid"]
            self.preset_conductance = 1 / parameters["preset_resistance"]
            self.preset_limit = parameters["preset_current"]
        self.leakage_voltages = parameters["leakage_voltages"]
        self.vdd = parameters["vdd"]
        self.window = "window" in parameters.parts
        if self.window:
            self.window_high = parameters["window_high"] + parameters["window_high_offset"]
            self.window_low = parameters["window_low"] + parameters["window_low_offset"]
        self.tuning = Tuning(parameters)
        self.temperature = self._temperature(temperature_c)
        self._caches = {}

        self.origin = 0.0
        self.t = 0.0
        self.currents = (0.0, 0.0)
        self.up_active = self.down_active = False
        self.up_set = self.down_set = False
        self.up_time = self.down_time = 0.0
        self.events = []
        self.slips = 0
        self.fb_level = False
        self.phase = 0.0
        self.fall_pending = False
        self.cal = False
        self.cp_code = 0
        self.preset_on = False
        self.moving = False
        self._vco_cache = None
        self.tuning_key = 0
        self._units_key = None
        self._units_total = 0.0
        self.band_setting = None
        self.stretch = None
        self._entry = None

        started = [value is not None for value in (vctrl, band, n)]
        if any(started) and not all(started):
            raise ModelError("a start from a state needs vctrl, band and n")
        if phase_error is not None and not all(started):
            raise ModelError("phase_error needs vctrl, band and n")

        if not any(started):
            self.state = [0.0, 0.0, 0.0]
            self.powered = self.ready = False
            self.units = [_Unit(1.0) for _ in range(UNITS)]
            self.m_latched = self.m_input = None
            return

        # start running from the given state
        try:
            control = float(vctrl)
            error = 0.0 if phase_error is None else float(phase_error)
        except (TypeError, ValueError) as failure:
            raise ModelError(f"vctrl {vctrl!r} or phase_error {phase_error!r} is not a number") from failure
        if not math.isfinite(control) or not 0 <= control <= self.vdd:
            raise ModelError(f"vctrl {vctrl!r} lies outside 0 to {self.vdd} V")
        if not math.isfinite(error) or abs(error) >= REF_PERIOD / 2:
            raise ModelError(f"phase_error {phase_error!r} must lie within half a reference period")
        band = _check_whole(band, "band", 0, UNITS)
        n = _check_whole(n, "n", 2 * MODULI[0], 2 * MODULI[-1])
        if n % 2:
            raise ModelError(f"n must be even, not {n}")
        self.state = [control] * 3
        self.powered = self.ready = True
        self.units = [_Unit(0.0 if i < band else 1.0) for i in range(UNITS)]
        self.m_latched = self.m_input = n // 2
        self.cp_code = n // 2
        self._place_divider(control, error)

    def _place_divider(self, control: float, error: float) -> None:
        """Divider count such that fb rises at phase_error, and the detector state that goes with it."""
        frequency = self.tuning.frequency(control, UNITS - self._units_in(0.0), self.temperature)
        cycles = 2 * self.m_latched
        crossing = error - self.p["divider_rise_delay"]
        if crossing >= 0:
            self.phase = cycles - crossing * frequency
            return
        self.phase = -crossing * frequency
        fall_crossing = crossing + self._fall_cycles() / frequency
        if self.phase < self._fall_cycles():
            self.fall_pending = True
        elif fall_crossing + self.p["divider_fall_delay"] >= 0:
            self.events.append((fall_crossing + self.p["divider_fall_delay"], "fb_fall"))
        if error >= 0:
            self.events.append((error, "fb_rise"))
        else:
            self.fb_level = self.phase < self._fall_cycles() or fall_crossing + self.p["divider_fall_delay"] >= 0
            self.down_set, self.down_time = True, error
            on = error + self.p["pump_down_on"]
            if on < 0:
                self.down_active = True
                amplitude = self._pump().currents(control)[1] * self.cp_code
                self.currents = (0.0, amplitude * -math.expm1(on / self.p["pump_down_rise"]))
            else:
                self.events.append((on, "down_on"))
        self.events.sort(key=lambda item: item[0])

    # helpers
    def _temperature(self, temperature) -> float:
        value = _check_temperature(temperature)
        self.tuning._temperature_weights(value)
        return value

    def _cache(self):
        """Filter modes, pump and leakage at the temperature, held over 0.05 C steps."""
        key = round(self.temperature / CACHE_STEP) * CACHE_STEP
        entry = self._caches.get(key)
        if entry is None:
            network = Filter(self.p, key)
            temperatures = self.p["filter_temperatures"]
            leakage = over_temperature(temperatures, self.p["leakage"], key, "leakage")
            offset = over_temperature(temperatures, self.p["buffer_offset"], key, "buffer offset")
            entry = {"network": network, "modes": Modes(network), "pump": Pump(self.p, key, self.vdd),
                     "leakage": [float(v) for v in leakage], "offset": [float(v) for v in offset]}
            entry["leakage_table"] = _Table(self.leakage_voltages, entry["leakage"])
            entry["offset_table"] = _Segments(self.leakage_voltages, entry["offset"])
            entry["slew_time"] = network.r3 * network.c3
            if len(self._caches) > 4000:
                self._caches.clear()
            self._caches[key] = entry
        return entry

    def _pump(self) -> Pump:
        return self._cache()["pump"]

    def _fall_cycles(self) -> float:
        return self.fall_cycles[self.m_latched]

    def _unit_table(self, target: float, mode: str):
        direction = "in" if target > 0.5 else "out"
        return self.p[f"unit_time_{mode}"], self.p[f"unit_{direction}_{mode}"]

    def _share(self, unit: _Unit, absolute: float) -> float:
        if unit.start == -math.inf:
            return unit.target
        times, shares = self._unit_table(unit.target, unit.mode)
        elapsed = absolute - unit.start + unit.offset
        if elapsed >= times[-1]:
            unit.start = -math.inf
            return unit.target
        return float(np.interp(elapsed, times, shares))

    def _moving(self) -> bool:
        if not self.moving:
            return False
        self.moving = any(unit.start != -math.inf for unit in self.units)
        return self.moving

    def _units_in(self, t: float) -> float:
        if not self._moving():
            # the targets change only where a ramp starts, which moves tuning_key
            if self._units_key != self.tuning_key:
                self._units_total = float(sum(unit.target for unit in self.units))
                self._units_key = self.tuning_key
            return self._units_total
        return sum(self._share(unit, self.origin + t) for unit in self.units)

    def _set_band(self, band: int, fast: bool) -> None:
        if (band, fast) == self.band_setting and not self.moving:
            return
        self.band_setting = (band, fast)
        mode = "fast" if fast else "tracking"
        for index, unit in enumerate(self.units):
            target = 0.0 if index < band else 1.0
            share = self._share(unit, self.origin)
            if unit.start == -math.inf and share == target:
                unit.target, unit.mode = target, mode
                continue
            if target == unit.target and mode == unit.mode:
                continue
            if "band_step" not in self.p.parts:
                raise ModelError("a band change needs the band_step part, which was not fitted")

            # start the new ramp from where the unit stands
            times, shares = self._unit_table(target, mode)
            order = np.argsort(shares, kind="stable")
            offset = float(np.interp(share, np.asarray(shares)[order], np.asarray(times)[order]))
            unit.target, unit.mode, unit.start, unit.offset = target, mode, self.origin, offset
            self.moving = True
            self.tuning_key += 1

    def _vco(self, t: float, control: float, step: float) -> tuple[float, float, float]:
        """Frequency, its slope against vctrl and its slope in time over the next step."""
        if not (self.powered and self.ready):
            return 0.0, 0.0, 0.0
        if not (self.moving and self._moving()):
            cached = self._vco_cache
            if cached and cached[0] == self.temperature and cached[1] == self.tuning_key:
                offset = control - cached[2]
                if abs(offset) < 1e-4:
                    return cached[3] + cached[4] * offset, cached[4], 0.0
        units = self._units_in(t)
        period, slope, per_unit = self.tuning.period(control, units, self.temperature)
        frequency = 1 / period
        gain = -slope * frequency ** 2
        drift = 0.0
        if self._moving() and step > 0:
            drift = -per_unit * frequency ** 2 * (self._units_in(t + step) - units) / step
        else:
            self._vco_cache = (self.temperature, self.tuning_key, control, frequency, gain)
        return frequency, gain, drift

    def _schedule(self, time: float, kind: str) -> None:
        insort(self.events, (time, kind), key=_event_time)

    # continuous part
    def _piece_inputs(self):
        entry = self._entry
        cpout = self.state[0]
        up_target = down_target = 0.0
        up_active, down_active = self.up_active, self.down_active
        if up_active or down_active:
            amplitude_up, amplitude_down = entry["pump"].currents(cpout)
            if up_active:
                up_target = amplitude_up * self.cp_code
            if down_active:
                down_target = amplitude_down * self.cp_code
        up, down = self.currents
        taus = (self.up_rise if up_target > up else self.up_fall,
                self.down_rise if down_target > down else self.down_fall)
        constant = entry["leakage_table"].at(cpout) if self.powered else 0.0
        modes = entry["modes"]
        saturated = False
        if self.preset_on:
            drive = (self.vmid - cpout) * self.preset_conductance
            if abs(drive) <= self.preset_limit:
                modes = entry.get("preset_modes")
                if modes is None:
                    modes = entry["preset_modes"] = Modes(entry["network"], self.preset_conductance)
                constant += self.vmid * self.preset_conductance
            else:
                constant += math.copysign(self.preset_limit, drive)
                saturated = True
        return modes, (up_target, down_target), taus, constant, saturated

    def _advance(self, until: float) -> None:
        """Run the continuous state to until, or stop just after a divider crossing."""
        if self.merge_passive:
            stretch = self.stretch
            if stretch is None and not (self.up_active or self.down_active or (self.moving and self._moving())):
                stretch = self._open_stretch()
            if stretch is not None:
                self._advance_stretch(stretch, until)
                return
        while self.t < until:
            step = until - self.t
            modes, targets, taus, constant, saturated = self._piece_inputs()
            start_state = self.state
            start_currents = self.currents
            start_control = start_state[2]
            frequency, gain, drift = self._vco(self.t, start_control, step)

            # shorten the piece until vctrl and cpout stay nearly linear over it
            while True:
                state, currents, area = propagate(modes, start_state, start_currents, targets, taus, constant, step)
                linear = abs(state[2] - start_control) <= SWING and abs(state[0] - start_state[0]) <= CPOUT_SWING
                if saturated:
                    linear = linear and abs(self.vmid - state[0]) >= self.preset_limit / self.preset_conductance
                if linear or step <= SHORTEST_PIECE:
                    break
                step /= 2
            if self.t + step > until:
                step = until - self.t
            if frequency <= 0:
                self._commit(state, currents, step)
                continue

            # stop at the next divider count that moves fb
            target = 2 * self.m_latched
            if self.fall_pending:
                target = min(target, self.fall_cycles[self.m_latched])
            need = target - self.phase
            gained = frequency * step + gain * (area - start_control * step) + drift * step * step / 2
            if gained >= need:
                state, currents, s = self._solve_crossing(modes, targets, taus, constant, need, step, gained,
                                                          frequency, gain, drift)
                self._commit(state, currents, s)
                self.phase = target
                self._crossing()
                return
            self._commit(state, currents, step)
            self.phase += gained

    def _open_stretch(self) -> _Stretch | None:
        """A stretch from now, or None. It is opened only with both pumps idle and no band ramp running."""
        # inputs with both pumps idle, as _piece_inputs gives them
        if self.preset_on:
            modes, targets, taus, constant, saturated = self._piece_inputs()
            if saturated:
                return None
        else:
            entry = self._entry
            up, down = self.currents
            targets = (0.0, 0.0)
            taus = (self.up_rise if 0.0 > up else self.up_fall, self.down_rise if 0.0 > down else self.down_fall)
            constant = entry["leakage_table"].at(self.state[0]) if self.powered else 0.0
            modes = entry["modes"]

        # the stretch ends at the next event that changes the inputs, or at the earliest time that a
        # pending detector edge can make one
        end = REF_PERIOD
        detector = self._detector_active()
        for time, kind in self.events:
            if time >= end:
                break
            if kind not in PASSIVE:
                end = time
                break
            if detector and (kind == "ref" or kind == "fb_rise"):
                end = min(end, time + self.earliest_response)
        start = self.t
        start_state = self.state
        currents = self.currents
        step = end - start
        state, end_currents, area = propagate(modes, start_state, currents, targets, taus, constant, step)
        cpout, control = start_state[0], start_state[2]
        if abs(state[2] - control) > SWING or abs(state[0] - cpout) > CPOUT_SWING:
            return None

        stretch = _Stretch()
        stretch.start, stretch.state, stretch.currents = start, start_state, currents
        stretch.modes, stretch.targets, stretch.taus, stretch.constant = modes, targets, taus, constant
        frequency, gain, _ = self._vco(start, control, step)
        stretch.frequency, stretch.gain = frequency, gain
        stretch.base = self.phase
        stretch.end, stretch.end_state, stretch.end_currents = end, state, end_currents
        end_gained = frequency * step + gain * (area - control * step) if frequency > 0 else 0.0
        stretch.end_gained = end_gained
        stretch.known = [(step, end_gained, state[2])]
        stretch.solved = None

        # vctrl slews at most (cpout - vctrl) / (R3 C3) while cpout stays within CPOUT_SWING
        bound = abs(gain) * (abs(cpout - control) + CPOUT_SWING) / self._entry["slew_time"]
        stretch.unchecked = math.sqrt(2 * UNCHECKED_STEP_ERROR / bound) if bound > 0 else math.inf
        stretch.synced = start
        self.stretch = stretch
        return stretch

    def _advance_stretch(self, stretch: _Stretch, until: float) -> None:
        """Move to until or the stretch's end, or stop just after a divider crossing before them."""
        end = stretch.end
        if until > end:
            until = end
        if stretch.frequency > 0:
            m = self.m_latched
            target = 2 * m
            if self.fall_pending and self.fall_cycles[m] < target:
                target = self.fall_cycles[m]
            need = target - stretch.base
            if stretch.end_gained >= need:
                solved = stretch.solved
                s = solved[1] if solved is not None and solved[0] == need else stretch.crossing(need)
                if stretch.start + s <= until:
                    self.t = stretch.start + s
                    self.phase = target
                    self._crossing()
                    stretch.base += self.phase - target
                    return
        self.t = until
        if until == end:
            self._sync()

    def _sync(self) -> None:
        """Evaluate the open stretch at the present time."""
        stretch = self.stretch
        t = self.t
        if stretch.synced == t:
            return
        s = t - stretch.start
        if t == stretch.end:
            state, currents = stretch.end_state, stretch.end_currents
            gained = stretch.end_gained
            self.stretch = None
        else:
            state, currents, area = stretch.evaluate(s)
            gained = stretch.gained(s, area) if stretch.frequency > 0 else 0.0
            stretch.known.append((s, gained, state[2]))
        self.state = state
        up, down = currents
        if not self.up_active and abs(up) < SETTLED * 8e-6:
            up = 0.0
        if not self.down_active and abs(down) < SETTLED * 8e-6:
            down = 0.0
        self.currents = (up, down)
        self.phase = stretch.base + gained
        stretch.synced = t

    def _commit(self, state, currents, step: float) -> None:
        self.state = state
        up, down = currents
        if not self.up_active and abs(up) < SETTLED * 8e-6:
            up = 0.0
        if not self.down_active and abs(down) < SETTLED * 8e-6:
            down = 0.0
        self.currents = (up, down)
        self.t += step

    def _solve_crossing(self, modes, targets, taus, constant, need, step, gained, frequency, gain, drift):
        """State, currents and time within the piece at which the divider's count reaches need.

        The first guess takes vctrl as linear over the piece; guarded Newton steps follow."""
        start_control = self.state[2]
        curvature = (gained - frequency * step) / (step * step)
        root = frequency * frequency + 4 * curvature * need
        if root > 0:
            s = 2 * need / (frequency + math.sqrt(root))
        else:
            s = need / frequency
        low, high = 0.0, step
        s = min(max(s, low), high)
        for _ in range(60):
            state, currents, area = propagate(modes, self.state, self.currents, targets, taus, constant, s)
            value = frequency * s + gain * (area - start_control * s) + drift * s * s / 2 - need
            if abs(value) < 1e-8:
                return state, currents, s
            if value > 0:
                high = s
            else:
                low = s
            if high - low < 1e-17:
                break
            rate = frequency + gain * (state[2] - start_control) + drift * s
            guess = s - value / rate if rate > 0 else (low + high) / 2
            s = guess if low < guess < high else (low + high) / 2
        state, currents, _ = propagate(modes, self.state, self.currents, targets, taus, constant, high)
        return state, currents, high

    def _crossing(self) -> None:
        """The divider reaches a count that moves fb."""
        if self.fall_pending and self.phase < 2 * self.m_latched:
            self.fall_pending = False
            self._schedule(self.t + self.fall_delay, "fb_fall")
            return
        self.phase -= 2 * self.m_latched
        self.m_latched = self.m_input
        self.fall_pending = True
        self._schedule(self.t + self.rise_delay, "fb_rise")

    # detector
    def _detector_active(self) -> bool:
        return self.powered and self.ready and not self.cal

    def _reset(self) -> None:
        self.error = self.down_time - self.up_time
        self.up_set = self.down_set = False
        self._schedule(self.t + self.timing["up_off"], "up_off")
        self._schedule(self.t + self.timing["down_off"], "down_off")

    def _event(self, kind: str) -> None:
        if kind == "ref":
            if not (self.powered and self.ready and not self.cal):
                return
            if self.up_set:
                self.slips += 1
                return
            self.up_set, self.up_time = True, self.t
            self._schedule(self.t + self.timing["up_on"], "up_on")
            if self.down_set:
                self._reset()
        elif kind == "fb_rise":
            self.fb_level = True
            self.rises.append(self.t)
            if not (self.powered and self.ready and not self.cal):
                return
            if self.down_set:
                self.slips += 1
                return
            self.down_set, self.down_time = True, self.t
            self._schedule(self.t + self.timing["down_on"], "down_on")
            if self.up_set:
                self._reset()
        elif kind == "fb_fall":
            self.fb_level = False
            self.falls.append(self.t)
        elif kind == "up_on":
            self.up_active = self.powered and self.ready and not self.cal
        elif kind == "down_on":
            self.down_active = self.powered and self.ready and not self.cal
        elif kind == "up_off":
            self.up_active = False
        elif kind == "down_off":
            self.down_active = False
        elif kind == "ready":
            self.ready = self.powered
        elif kind == "strobe":
            self.above, self.below = self._window()

    def _window(self) -> tuple[bool | None, bool | None]:
        if not self.window:
            return None, None
        if not (self.powered and self.ready):
            return False, False
        cpout = self.state[0]
        vbuf = cpout + self._entry["offset_table"].at(cpout)
        return bool(vbuf > self.window_high), bool(vbuf < self.window_low)

    # one reference period
    def cycle(self, pd, cal, m, cp_code, band, band_fast, temperature_c) -> Cycle:
        # check the inputs, plain ints in range first
        if type(pd) is int and type(cal) is int and type(m) is int and type(cp_code) is int and type(band) is int \
                and type(band_fast) is int and 0 <= pd <= 1 and 0 <= cal <= 1 and MODULI[0] <= m <= MODULI[-1] \
                and 0 <= cp_code <= 15 and 0 <= band <= UNITS and 0 <= band_fast <= 1:
            pd, cal, fast = pd == 1, cal == 1, band_fast == 1
        else:
            pd = _check_flag(pd, "pd")
            cal = _check_flag(cal, "cal")
            m = _check_whole(m, "m", MODULI[0], MODULI[-1])
            cp_code = _check_whole(cp_code, "cp_code", 0, 15)
            band = _check_whole(band, "band", 0, UNITS)
            fast = _check_flag(band_fast, "band_fast")
        if temperature_c != self.temperature or self._entry is None:
            self.temperature = self._temperature(temperature_c)
            self._entry = self._cache()
        if cal and not pd:
            self.p.require("startup")
        self.cal, self.cp_code = cal, cp_code
        self.t = 0.0
        self.rises, self.falls = [], []
        self.error = None
        self.above = self.below = None

        # power and bias
        if pd:
            self.powered = self.ready = False
            self.events = [(time, kind) for time, kind in self.events if kind != "ready"]
        elif not self.powered:
            self.p.require("startup")
            self.powered, self.ready = True, False
            self._schedule(self.p["bias_startup"], "ready")
        self.m_input = m
        if self.m_latched is None:
            self.m_latched = m

        # logic outputs as they stand at the ref edge
        self._set_band(band, fast)
        if cal or pd:
            self.up_set = self.down_set = False
            self.up_active = self.down_active = False
            self.events = [(time, kind) for time, kind in self.events if kind not in ("up_on", "down_on")]
        self._schedule(0.0, "ref")
        self._schedule(STROBE, "strobe")

        # run the period event by event
        events = self.events
        advance = self._advance
        self.preset_on = cal and self.powered and self.ready
        while True:
            next_time = events[0][0] if events else REF_PERIOD
            if next_time > REF_PERIOD:
                next_time = REF_PERIOD
            if self.t < next_time:
                advance(next_time)
                continue
            if next_time >= REF_PERIOD:
                break
            _, kind = events.pop(0)
            if self.stretch is not None and (kind == "strobe" or kind not in PASSIVE):
                self._sync()
                if kind != "strobe":
                    self.stretch = None
            self._event(kind)

            # the preset follows the bias, which only the ready event changes
            if kind == "ready":
                self.preset_on = cal and self.powered and self.ready
        if self.stretch is not None:
            self._sync()
            self.stretch = None

        # report
        if self.error is None:
            if self.up_set:
                self.error = REF_PERIOD - self.up_time
            elif self.down_set:
                self.error = -(REF_PERIOD - self.down_time)
            else:
                self.error = 0.0
        frequency = self._vco(REF_PERIOD, self.state[2], 0.0)[0]
        self.up_time -= REF_PERIOD
        self.down_time -= REF_PERIOD
        self.events = [(time - REF_PERIOD, kind) for time, kind in self.events]
        self.origin += REF_PERIOD
        return Cycle(tuple(self.rises), tuple(self.falls), self.above, self.below, float(self.state[2]),
                     float(frequency), float(self.error), self.slips)


# loop dynamics

def _operating_point(parameters: Parameters, n: int, band: float, vctrl: float, temperature_c: float):
    parameters.require("tuning", "pump", "filter")
    n = _check_whole(n, "n", 2 * MODULI[0], 2 * MODULI[-1])
    if n % 2:
        raise ModelError(f"n must be even, not {n}")
    temperature = _check_temperature(temperature_c)
    tuning = Tuning(parameters)
    if not tuning.low <= vctrl <= tuning.high:
        raise ModelError(f"vctrl {vctrl} V lies outside the fitted {tuning.low} to {tuning.high} V")
    gain = tuning.gain(vctrl, band, temperature)
    up, down = Pump(parameters, temperature, parameters["vdd"]).currents(vctrl)
    current = (n // 2) * (up + down) / 2
    delay = 0.0
    if "dividers" in parameters.parts:
        delay += parameters["divider_rise_delay"]
    delay += (parameters["pump_up_on"] + parameters["pump_down_on"]) / 2
    return Filter(parameters, temperature), gain, current, delay


def loop_response(parameters: Parameters, n: int, band: float, vctrl: float, temperature_c: float,
                  frequencies_hz) -> np.ndarray:
    """Open-loop gain Icp Kv Z(s) exp(-s d) / (N s) at each frequency, continuous-time."""
    network, gain, current, delay = _operating_point(parameters, n, band, vctrl, temperature_c)
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)
    return current * gain * network.transimpedance(s) * np.exp(-s * delay) / (n * s)


def bandwidth_and_margin(parameters: Parameters, n: int, band: float, vctrl: float,
                         temperature_c: float) -> tuple[float, float]:
    """Open-loop unity-gain frequency in Hz and phase margin in degrees."""
    network, gain, current, delay = _operating_point(parameters, n, band, vctrl, temperature_c)
    if gain <= 0:
        raise ModelError(f"Kv is {gain:.3e} Hz/V at {vctrl:.3f} V, band {band}: the loop has no gain")

    def magnitude(frequency):
        s = 2j * math.pi * frequency
        return abs(current * gain * network.transimpedance(s) / (n * s))

    low, high = 1e3, 1e10
    if not magnitude(low) > 1 > magnitude(high):
        raise ModelError("the open-loop gain does not cross unity between 1 kHz and 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    crossover = math.sqrt(low * high)
    omega = 2 * math.pi * crossover
    phase = network.transimpedance_phase(omega) - math.pi / 2 - omega * delay
    return crossover, 180 + math.degrees(phase)


def sampled_margin(parameters: Parameters, n: int, band: float, vctrl: float, temperature_c: float,
                   aliases: int = 200) -> tuple[float, float]:
    """Unity-gain frequency and phase margin of the sampled loop, from the sum over the reference's aliases."""
    network, gain, current, delay = _operating_point(parameters, n, band, vctrl, temperature_c)
    bandwidth, margin = bandwidth_and_margin(parameters, n, band, vctrl, temperature_c)
    shifts = 2j * math.pi * REF_HZ * np.arange(-aliases, aliases + 1)

    def sampled(frequency):
        s = 2j * math.pi * frequency + shifts
        terms = current * gain * network.transimpedance(s) * np.exp(-s * delay) / (n * s)
        centre = terms[aliases]
        return np.sum(terms), centre

    low, high = bandwidth / 4, min(bandwidth * 4, REF_HZ / 2 * 0.999)
    if not abs(sampled(low)[0]) > 1 > abs(sampled(high)[0]):
        raise ModelError("the sampled loop's gain does not cross unity below half the reference")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(sampled(middle)[0]) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    crossover = math.sqrt(low * high)
    total, centre = sampled(crossover)
    omega = 2 * math.pi * crossover
    continuous = network.transimpedance_phase(omega) - math.pi / 2 - omega * delay
    phase = continuous + np.angle(total / centre)
    return crossover, 180 + math.degrees(phase)


def spur_dbc(kv_hz_per_v, ripple_v, f_ref_hz) -> float:
    """Reference spur 20 log10(Kv dV / (2 f_ref)), Kv in Hz/V and dV the ripple's fundamental peak."""
    try:
        return measure.spur_dbc(kv_hz_per_v, ripple_v, f_ref_hz)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error


from spikel.ripple import ripple_fundamental  # noqa: E402,F401
