# Nominal loop parameters for tests

from spikel.parameters import Parameter, Parameters

TEMPERATURES = [-40.0, 25.0, 125.0]
VOLTAGES = [0.40, 0.85, 1.30]
TUNING_VOLTAGES = [0.40, 0.50, 0.85, 1.20, 1.30]


def tuning_hz(low_hz: float, gain_per_volt: float) -> list[list[float]]:
    """f = low_hz * (1 + gain_per_volt * (v - 0.4)) at the tuning voltages, bands 0 and 7 a bank of 2.2 apart."""
    return [[scale * low_hz * (1 + gain_per_volt * (v - 0.4)) for v in TUNING_VOLTAGES] for scale in (1.0, 2.2)]


def entries() -> dict:
    """Values near the typical corner's, for tests that need a whole set."""
    run = "test case"
    unit_time = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    fast_time = [0.0, 5e-9, 10e-9, 15e-9, 20e-9]
    return {
        "vdd": Parameter(1.8, "V", run),
        "temperature": Parameter(25.0, "C", run),
        "tuning_temperatures": Parameter(TEMPERATURES, "C", run),
        "tuning_bands": Parameter([0, 7], "", run),
        "tuning_voltages": Parameter(TUNING_VOLTAGES, "V", run),
        "tuning_hz": Parameter([tuning_hz(455e6 * s, 0.4) for s in (0.95, 1.0, 1.05)], "Hz", run),
        "switch_gate": Parameter([0.0, 0.4, 0.6, 0.8, 1.8], "V", run),
        "switch_share": Parameter([0.0, 0.1, 0.5, 0.9, 1.0], "", run),
        "unit_time_tracking": Parameter(unit_time, "s", run),
        "unit_in_tracking": Parameter([0.0, 0.1, 0.5, 0.9, 1.0], "", run),
        "unit_out_tracking": Parameter([1.0, 0.9, 0.5, 0.1, 0.0], "", run),
        "unit_time_fast": Parameter(fast_time, "s", run),
        "unit_in_fast": Parameter([0.0, 0.3, 0.7, 0.95, 1.0], "", run),
        "unit_out_fast": Parameter([1.0, 0.7, 0.3, 0.05, 0.0], "", run),
        "pump_temperatures": Parameter(TEMPERATURES, "C", run),
        "pump_voltages": Parameter(VOLTAGES, "V", run),
        "pump_up": Parameter([[8e-6] * 3] * 3, "A", run),
        "pump_down": Parameter([[8e-6] * 3] * 3, "A", run),
        "pump_up_on": Parameter(0.35e-9, "s", run),
        "pump_down_on": Parameter(0.35e-9, "s", run),
        "pump_up_off": Parameter(0.6e-9, "s", run),
        "pump_down_off": Parameter(0.6e-9, "s", run),
        "pump_up_rise": Parameter(5e-12, "s", run),
        "pump_up_fall": Parameter(5e-12, "s", run),
        "pump_down_rise": Parameter(5e-12, "s", run),
        "pump_down_fall": Parameter(5e-12, "s", run),
        "pump_feedthrough": Parameter([0.0, 0.0], "A", run),
        "pump_feedthrough_charge": Parameter(0.0, "C", run),
        "filter_temperatures": Parameter(TEMPERATURES, "C", run),
        "c1": Parameter([1.66e-12] * 3, "F", run),
        "r2": Parameter([9.5e3, 9.75e3, 10.3e3], "ohm", run),
        "c2": Parameter([32.7e-12] * 3, "F", run),
        "r3": Parameter([15.4e3, 16.0e3, 17.2e3], "ohm", run),
        "c3": Parameter([0.27e-12] * 3, "F", run),
        "leakage_voltages": Parameter(VOLTAGES, "V", run),
        "leakage": Parameter([[0.0] * 3] * 3, "A", run),
        "buffer_offset": Parameter([[0.0] * 3] * 3, "V", run),
        "divider_rise_delay": Parameter(0.49e-9, "s", run),
        "divider_fall_delay": Parameter(0.49e-9, "s", run),
        "fb_high_cycles": Parameter([6.0, 8.0, 6.0, 8.0, 10.0], "cycles", run),
        "window_high": Parameter(1.2, "V", run),
        "window_low": Parameter(0.5, "V", run),
        "window_high_offset": Parameter(0.0, "V", run),
        "window_low_offset": Parameter(0.0, "V", run),
        "bias_startup": Parameter(0.4e-6, "s", run),
        "vmid": Parameter(0.847, "V", run),
        "preset_resistance": Parameter(2.9e3, "ohm", run),
        "preset_current": Parameter(50e-6, "A", run),
    }


def parameters(**changes) -> Parameters:
    values = entries()
    for name, value in changes.items():
        values[name] = Parameter(value, values[name].unit, "test case")
    return Parameters(values)
