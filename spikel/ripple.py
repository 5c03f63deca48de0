# Ripple on the control voltage in lock

import cmath
import math

from spikel.parameters import ModelError, Parameters

REF_HZ = 50e6
SKEW_LIMIT = 5e-9


def pulse_charge(amplitude: float, width: float, rise: float, fall: float) -> float:
    """Charge of a pump pulse that rises as 1 - exp(-t/rise) for width, then falls as exp(-t/fall)."""
    if width <= 0:
        return 0.0
    reached = -math.expm1(-width / rise)
    return amplitude * (width - rise * reached) + amplitude * reached * fall


def pulse_fundamental(amplitude: float, start: float, width: float, rise: float, fall: float,
                      period: float) -> complex:
    """Peak phasor of the pulse's component at 1/period, (2/T) times its integral against exp(-jwt)."""
    if width <= 0:
        return 0j
    a = 2j * math.pi / period
    end = start + width
    reached = -math.expm1(-width / rise)
    flat = (cmath.exp(-a * start) - cmath.exp(-a * end)) / a
    rising = cmath.exp(-a * start) * (1 - cmath.exp(-(1 / rise + a) * width)) / (1 / rise + a)
    tail = reached * cmath.exp(-a * end) / (1 / fall + a)
    return 2 / period * amplitude * (flat - rising + tail)


def _pulses(skew: float, timing: dict) -> tuple[tuple[float, float], tuple[float, float]]:
    """Start and width of the UP and DN pulses when fb lags ref by skew."""
    later = max(skew, 0.0)
    up_start = timing["up_on"]
    down_start = skew + timing["down_on"]
    up_width = later + timing["up_off"] - up_start
    down_width = later + timing["down_off"] - down_start
    return (up_start, up_width), (down_start, down_width)


def lock_skew(up: float, down: float, leakage: float, timing: dict, period: float) -> float:
    """fb minus ref at which the net charge per period is zero, from Section III-A (equations 14 to 19)
    of "An Accurate Analytical Spur Model for an Integer-N Phase-Locked Loop"."""

    def net(skew):
        (_, up_width), (_, down_width) = _pulses(skew, timing)
        return (pulse_charge(up, up_width, timing["up_rise"], timing["up_fall"])
                - pulse_charge(down, down_width, timing["down_rise"], timing["down_fall"])
                + leakage * period)

    low, high = -SKEW_LIMIT, SKEW_LIMIT
    if not net(low) < 0 < net(high):
        raise ModelError("no skew within 5 ns balances the pump's charge: the pump cannot hold lock")
    for _ in range(100):
        middle = (low + high) / 2
        if net(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def net_fundamental(up: float, down: float, leakage: float, timing: dict, period: float) -> tuple[complex, float]:
    """Peak phasor of the net pump current's fundamental in lock, and the skew that holds lock."""
    skew = lock_skew(up, down, leakage, timing, period)
    (up_start, up_width), (down_start, down_width) = _pulses(skew, timing)
    current = (pulse_fundamental(up, up_start, up_width, timing["up_rise"], timing["up_fall"], period)
               - pulse_fundamental(down, down_start, down_width, timing["down_rise"], timing["down_fall"], period))
    return current, skew


def timing_of(parameters: Parameters) -> dict:
    return {key: parameters[f"pump_{name}"] for key, name in (
        ("up_on", "up_on"), ("down_on", "down_on"), ("up_off", "up_off"), ("down_off", "down_off"),
        ("up_rise", "up_rise"), ("up_fall", "up_fall"), ("down_rise", "down_rise"), ("down_fall", "down_fall"))}


def ripple_details(parameters: Parameters, n: int, vctrl: float, temperature_c: float,
                   feedthrough: bool = False) -> dict:
    """The locked loop's ripple: skew, net current fundamental and the control voltage's fundamental.

    With feedthrough, the current at cpout that no switch channel carries, taken from the pump's
    aligned cycle, is added to the channel currents of Section III-C (equations 21 and 22) of "An
    Accurate Analytical Spur Model for an Integer-N Phase-Locked Loop", and its net charge to the lock
    balance. Section III of that paper leaves clock feedthrough out."""
    from spikel.model import Filter, Pump, over_temperature, over_voltage

    parameters.require("pump", "filter")
    if isinstance(n, bool) or not isinstance(n, int) or n % 2 or not 12 <= n <= 20:
        raise ModelError(f"n must be even from 12 to 20, not {n!r}")
    units = n // 2
    up, down = Pump(parameters, temperature_c, parameters["vdd"]).currents(vctrl)
    table = over_temperature(parameters["filter_temperatures"], parameters["leakage"], temperature_c, "leakage")
    leakage = over_voltage(parameters["leakage_voltages"], table, vctrl)
    period = 1 / REF_HZ
    extra = parameters["pump_feedthrough_charge"] / period if feedthrough else 0.0
    current, skew = net_fundamental(units * up, units * down, leakage + extra, timing_of(parameters), period)
    if feedthrough:
        real, imaginary = parameters["pump_feedthrough"]
        current += complex(real, imaginary)

    # Carry the current to vctrl through the whole filter. Section III-E of "An Accurate Analytical Spur
    # Model for an Integer-N Phase-Locked Loop" keeps only C1 and R3 C3 (equations 28 to 33).
    network = Filter(parameters, temperature_c)
    impedance = network.transimpedance(2j * math.pi * REF_HZ)
    return {"skew": skew, "current": abs(current), "ripple": abs(current * impedance)}


def ripple_fundamental(parameters: Parameters, n: int, vctrl: float, temperature_c: float) -> float:
    """Peak of the control voltage ripple's fundamental in lock, in volts."""
    return ripple_details(parameters, n, vctrl, temperature_c)["ripple"]
