"""Tests of the operating points found for the logic's cases and ramps."""

import pytest

from cases import nominal
from spikel import scenarios
from spikel.model import Tuning


class LinearTuning:
    """Bands 12% apart, 40% a volt, a drift of `drift` per degree from 25 C."""

    low, high = 0.4, 1.3

    def __init__(self, drift=-0.0005, base=500e6):
        self.drift = drift
        self.base = base

    def centre(self, band, temperature):
        return self.base * 1.12**band * (1 + self.drift * (temperature - 25))

    def frequency(self, control, band, temperature):
        control = min(max(control, self.low), self.high)
        return self.centre(band, temperature) * (1 + 0.4 * (control - 0.85))

    def voltage_for(self, frequency, band, temperature):
        control = 0.85 + (frequency / self.centre(band, temperature) - 1) / 0.4
        return control if self.low <= control <= self.high else None


WINDOW = (0.5, 1.2)


def test_count_at():
    tuning = LinearTuning(drift=0)
    assert scenarios.count_at(tuning, 0, 20, 25, 0.85) == pytest.approx(16.0)
    assert scenarios.count_at(tuning, 0, 10 + 2, 25, 0.85) == pytest.approx(32 * 500 / 600)


def test_band_boundary():
    tuning = LinearTuning()
    point = scenarios.band_boundary(tuning, 0.85)
    below = scenarios.count_at(tuning, point.band, point.n, point.temperature, 0.85)
    above = scenarios.count_at(tuning, point.band + 1, point.n, point.temperature, 0.85)
    assert below + above == pytest.approx(64, abs=1e-6)
    assert below < 32 < above


def test_end_band_beyond_holds_units_when_needed():
    tuning = LinearTuning()
    point = scenarios.end_band_beyond(tuning, 0.85, 0.08)
    band = point.held.get("highest", point.held.get("lowest", point.band))
    frequency = tuning.frequency(0.85, band, point.temperature)
    target = point.n * 50e6
    if point.band == 7:
        assert target / frequency == pytest.approx(1.08, abs=1e-6)
    else:
        assert frequency / target == pytest.approx(1.08, abs=1e-6)
    assert -40 <= point.temperature <= 125


def test_end_band_far_short():
    tuning = LinearTuning(drift=0)
    point = scenarios.end_band_far_short(tuning, 0.85, 20, 25.0, 6)
    # band 5 counts 28.2 and band 4 counts 25.2
    assert point.held == {"highest": 4} and point.band == 7
    with pytest.raises(scenarios.ScenarioError):
        scenarios.end_band_far_short(LinearTuning(drift=0, base=2e9), 0.85, 20, 25.0, 6)


def test_saturation():
    tuning = LinearTuning()
    point, temperature = scenarios.saturation(tuning, 0.005)
    target = point.n * 50e6
    top = tuning.frequency(tuning.high, point.band, temperature)
    bottom = tuning.frequency(tuning.low, point.band, temperature)
    assert min(abs(top / target - 0.995), abs(bottom / target - 1.005)) < 1e-6
    assert tuning.voltage_for(target, point.band, point.temperature) is not None
    assert abs(point.temperature - temperature) > 20


def test_last_band_drift():
    tuning = LinearTuning()
    point, hot = scenarios.last_band_drift(tuning, WINDOW[1])
    band = point.held.get("highest", 7)
    target = point.n * 50e6
    assert tuning.voltage_for(target, band, point.temperature) < WINDOW[1] - 0.1
    assert tuning.voltage_for(target, band, hot) > WINDOW[1] + 0.02


def test_predict_steps_both_ways():
    tuning = LinearTuning(drift=-0.002)
    temperatures = scenarios.triangle_temperatures(-40, 125)
    # falling frequency with heat pushes the lock voltage up: band 3 leaves the window's top near 25.5 C
    # and band 4 near 79 C; cooling, band 5 leaves its bottom near -2.8 C
    steps = scenarios.predict_steps(tuning, 16, 3, WINDOW, temperatures)
    assert [(a, b) for _, a, b in steps] == [(3, 4), (4, 5), (5, 4)]
    assert [t for t, _, _ in steps] == pytest.approx([25.5, 79.0, -2.8], abs=0.5)


def test_predict_steps_fails_on_a_gap_between_bands():
    # bands 40% apart reach only 33% over the window, so 950 MHz lies between band 1's top and band 2's bottom
    class GappedTuning(LinearTuning):
        def centre(self, band, temperature):
            return 580e6 * 1.4**band

    with pytest.raises(scenarios.ScenarioError, match="steps back"):
        scenarios.predict_steps(GappedTuning(), 19, 1, WINDOW, [25.0])
    assert scenarios.predict_steps(LinearTuning(), 16, 3, WINDOW, [25.0]) == []


def test_ramp_plans_start_at_the_edges():
    tuning = LinearTuning()
    plans = scenarios.ramp_plans(tuning, WINDOW)
    assert [(plan.n, plan.edge) for plan in plans] == [(12, "upper"), (12, "lower"), (20, "upper"), (20, "lower")]
    for plan in plans:
        start = plan.temperatures[0]
        assert WINDOW[0] <= plan.control <= WINDOW[1]
        assert tuning.voltage_for(plan.n * 50e6, plan.band, start) == pytest.approx(plan.control)
    upper, lower = plans[2], plans[3]
    assert upper.band < lower.band
    with pytest.raises(scenarios.ScenarioError):
        scenarios.ramp_plans(LinearTuning(base=5e9), WINDOW)


@pytest.mark.parametrize("drift, upper_start, lower_start", [(-0.002, -40.0, 125.0), (0.002, 125.0, -40.0)])
def test_ramp_plans_move_the_voltage_towards_their_edge(drift, upper_start, lower_start):
    # falling frequency with heat pushes the lock voltage up while heating, rising frequency while cooling
    tuning = LinearTuning(drift=drift)
    plans = scenarios.ramp_plans(tuning, WINDOW)
    for plan in plans:
        start = upper_start if plan.edge == "upper" else lower_start
        assert plan.temperatures == (start, 125.0 if start < 0 else -40.0)
        first = plan.steps[0]
        assert (first[2] > first[1]) == (plan.edge == "upper"), plan


def test_largest_step_in_use_is_into_the_fastest_band_that_locks_in_the_window():
    # base 500 MHz: band 7 (1105 MHz at 25 C) locks 1 GHz at 0.61 V, inside the window
    assert scenarios.largest_step_in_use(LinearTuning(), WINDOW) == (6, 7)
    # base 600 MHz: band 7 would need 0.24 V; band 6 reaches 1 GHz at 0.57 V only when hot
    assert scenarios.largest_step_in_use(LinearTuning(base=600e6), WINDOW) == (5, 6)
    assert scenarios.largest_step_in_use(LinearTuning(base=600e6), WINDOW, temperatures=(-40.0, 25.0)) == (4, 5)
    with pytest.raises(scenarios.ScenarioError):
        scenarios.largest_step_in_use(LinearTuning(base=5e9), WINDOW)


def test_plan_for_step_finds_a_ramp_that_makes_the_step():
    # base 400 MHz, slower when hot: band 6 starts cold near the upper edge at N = 18 and steps up
    plan = scenarios.plan_for_step(LinearTuning(base=400e6), WINDOW, (6, 7))
    assert (plan.n, plan.band, plan.edge, plan.temperatures) == (18, 6, "upper", (-40.0, 125.0))
    assert (6, 7) in [(a, b) for _, a, b in plan.steps]
    assert WINDOW[0] + scenarios.START_MARGIN <= plan.control <= WINDOW[1] - scenarios.START_MARGIN
    # faster when hot: the same step needs the hot start
    plan = scenarios.plan_for_step(LinearTuning(base=400e6, drift=0.0005), WINDOW, (6, 7))
    assert (plan.n, plan.band, plan.temperatures) == (18, 6, (125.0, -40.0))
    # the step's bands in either order
    assert scenarios.plan_for_step(LinearTuning(base=400e6), WINDOW, (7, 6)) is not None


def test_plan_for_step_none_without_drift():
    assert scenarios.plan_for_step(LinearTuning(drift=0), WINDOW, (6, 7)) is None


def test_largest_ramp_step_comes_down_to_a_step_a_ramp_can_make():
    # base 500 MHz: band 7 locks inside the window, but band 6 never crosses an edge between -40 and 125 C
    tuning = LinearTuning()
    plans, _ = scenarios.covering_plans(tuning, WINDOW)
    in_use, step, extra = scenarios.largest_ramp_step(tuning, WINDOW, plans)
    assert (in_use, step, extra) == ((6, 7), (5, 6), None)
    # without the plans, the search supplies one that makes the step
    in_use, step, extra = scenarios.largest_ramp_step(tuning, WINDOW, [])
    assert step == (5, 6) and {5, 6} in [{a, b} for _, a, b in extra.steps]


def test_largest_ramp_step_adds_a_plan_for_the_step_in_use():
    tuning = LinearTuning(base=400e6)
    plans, _ = scenarios.covering_plans(tuning, WINDOW)
    assert all({6, 7} not in [{a, b} for _, a, b in plan.steps] for plan in plans)
    in_use, step, extra = scenarios.largest_ramp_step(tuning, WINDOW, plans)
    assert in_use == step == (6, 7)
    assert {6, 7} in [{a, b} for _, a, b in extra.steps]


def test_largest_ramp_step_none_without_drift():
    in_use, step, extra = scenarios.largest_ramp_step(LinearTuning(drift=0), WINDOW, [])
    assert (in_use, step, extra) == ((6, 7), None, None)


def test_shifted_tuning_scales_frequency_and_inverts():
    tuning = LinearTuning()
    shifted = scenarios.ShiftedTuning(tuning, 0.98)
    assert shifted.frequency(0.9, 3, 60) == pytest.approx(0.98 * tuning.frequency(0.9, 3, 60), rel=1e-12)
    control = shifted.voltage_for(700e6, 3, 60)
    assert shifted.frequency(control, 3, 60) == pytest.approx(700e6, rel=1e-12)
    assert control != pytest.approx(tuning.voltage_for(700e6, 3, 60), abs=1e-3)
    assert (shifted.low, shifted.high) == (tuning.low, tuning.high)


def test_process_shift_found_where_temperature_alone_cannot():
    print("bands with a drift of -50 ppm/C: no target is midway at any temperature until scaled")
    tuning = LinearTuning(drift=-0.00005)
    with pytest.raises(scenarios.ScenarioError):
        scenarios.band_boundary(tuning, 0.85)
    point, factor = scenarios.with_process_shift(scenarios.band_boundary, tuning, 0.85)
    assert factor != 1.0 and 0.95 <= factor <= 1.05
    shifted = scenarios.ShiftedTuning(tuning, factor)
    below = scenarios.count_at(shifted, point.band, point.n, point.temperature, 0.85)
    above = scenarios.count_at(shifted, point.band + 1, point.n, point.temperature, 0.85)
    assert below + above == pytest.approx(64, abs=1e-6)
    # the nearest shift is taken: none nearer 1 finds a point
    for nearer in scenarios.PROCESS_SHIFTS[:scenarios.PROCESS_SHIFTS.index(factor)]:
        with pytest.raises(scenarios.ScenarioError):
            scenarios.band_boundary(scenarios.ShiftedTuning(tuning, nearer), 0.85)


def test_no_shift_when_temperature_suffices():
    tuning = LinearTuning()
    point, factor = scenarios.with_process_shift(scenarios.band_boundary, tuning, 0.85)
    assert factor == 1.0
    assert point == scenarios.band_boundary(tuning, 0.85)


def test_process_shift_gives_up_past_five_percent():
    tuning = LinearTuning(drift=0)
    with pytest.raises(scenarios.ScenarioError, match="process shift"):
        scenarios.with_process_shift(scenarios.end_band_beyond, tuning, 0.85, 0.5)


def test_shifted_parameters_scale_the_oscillator_alone():
    parameters = nominal.parameters()
    shifted = scenarios.shifted_parameters(parameters, 1.03)
    assert scenarios.shifted_parameters(parameters, 1.0) is parameters
    before, after = Tuning(parameters), Tuning(shifted)
    for band, control in ((0, 0.5), (6, 0.85), (7, 1.2)):
        assert after.frequency(control, band, 25.0) == pytest.approx(1.03 * before.frequency(control, band, 25.0),
                                                                      rel=1e-9)
    for name in parameters.names():
        if name != "tuning_hz":
            assert shifted[name] == parameters[name]
    assert "process shift" in shifted.run("tuning_hz")


def fake_plans(steps_by_n):
    """ramp_plans that gives one plan a modulus with the listed (from, to) band steps."""
    def plans(tuning, window, moduli=(12, 20)):
        return [scenarios.RampPlan(n, "upper", 3, 0.8, [(25.0, a, b) for a, b in steps_by_n[n]]) for n in moduli]
    return plans


def test_covering_plans_add_the_missing_direction(monkeypatch):
    steps = {12: [], 14: [(3, 2)], 16: [(1, 2)], 18: [(2, 3)], 20: [(6, 5)]}
    monkeypatch.setattr(scenarios, "ramp_plans", fake_plans(steps))
    plans, unreachable = scenarios.covering_plans(None, WINDOW)
    assert [plan.n for plan in plans] == [12, 20, 16]
    assert unreachable == []


def test_covering_plans_add_nothing_when_both_ways_are_stepped(monkeypatch):
    steps = {12: [(2, 3)], 14: [], 16: [(1, 2)], 18: [], 20: [(6, 5)]}
    monkeypatch.setattr(scenarios, "ramp_plans", fake_plans(steps))
    plans, unreachable = scenarios.covering_plans(None, WINDOW)
    assert [plan.n for plan in plans] == [12, 20] and unreachable == []

    # down missing, found at the last N tried
    steps = {12: [(2, 3)], 14: [], 16: [(1, 2)], 18: [(5, 4)], 20: [(6, 7)]}
    monkeypatch.setattr(scenarios, "ramp_plans", fake_plans(steps))
    plans, unreachable = scenarios.covering_plans(None, WINDOW)
    assert [plan.n for plan in plans] == [12, 20, 18] and unreachable == []


@pytest.mark.parametrize("steps, unreachable", [
    ({12: [(5, 4)], 14: [(4, 3)], 16: [], 18: [(7, 6)], 20: [(6, 5)]}, ["up"]),
    ({12: [], 14: [(2, 3)], 16: [], 18: [], 20: [(6, 7)]}, ["down"]),
    ({12: [], 14: [], 16: [], 18: [], 20: []}, ["up", "down"]),
])
def test_covering_plans_record_an_unreachable_direction(monkeypatch, steps, unreachable):
    monkeypatch.setattr(scenarios, "ramp_plans", fake_plans(steps))
    plans, found = scenarios.covering_plans(None, WINDOW)
    assert found == unreachable
    assert [plan.n for plan in plans][:2] == [12, 20]


def test_cold_start_on_the_slower_band_near_the_upper_edge_is_chosen():
    print("frequency falling 0.02% a degree with heat: a cold start near the upper edge steps up on heating")
    tuning = LinearTuning(drift=-0.0002)
    target = 16 * 50e6
    inside = {band: tuning.voltage_for(target, band, -40.0) for band in range(8)}
    inside = {band: v for band, v in inside.items() if v is not None and WINDOW[0] <= v <= WINDOW[1]}
    assert len(inside) >= 2
    plans, unreachable = scenarios.covering_plans(tuning, WINDOW, moduli=(16,))
    upper = [plan for plan in plans if plan.edge == "upper"][0]
    assert upper.temperatures == (-40.0, 125.0)
    assert upper.band == min(inside) and upper.control == pytest.approx(inside[min(inside)])
    assert upper.control <= WINDOW[1] - scenarios.START_MARGIN
    assert upper.steps[0][1:] == (upper.band, upper.band + 1)
    assert "up" not in unreachable


def test_cold_start_keeps_its_margin_from_the_upper_edge():
    print("the slower band placed 4 mV inside the upper edge at -40 C: the faster one starts instead")
    target = 16 * 50e6
    base = target / (1 + 0.4 * (WINDOW[1] - 0.004 - 0.85)) / 1.12**3 / (1 - 0.0002 * (-40 - 25))
    tuning = LinearTuning(drift=-0.0002, base=base)
    assert tuning.voltage_for(target, 3, -40) == pytest.approx(WINDOW[1] - 0.004)
    upper = [plan for plan in scenarios.ramp_plans(tuning, WINDOW, moduli=(16,)) if plan.edge == "upper"][0]
    assert upper.band == 4 and upper.control <= WINDOW[1] - scenarios.START_MARGIN


def test_no_upward_step_without_drift_is_unreachable():
    plans, unreachable = scenarios.covering_plans(LinearTuning(drift=0), WINDOW)
    assert unreachable == ["up", "down"]
    assert all(plan.steps == [] for plan in plans)


@pytest.mark.parametrize("upward", [True, False])
def test_nearest_approach_to_each_edge(upward):
    tuning = LinearTuning(drift=0)
    controls = [(tuning.voltage_for(n * 50e6, band, 25.0), n, band) for n in scenarios.MODULI for band in range(8)]
    margin = scenarios.START_MARGIN
    controls = [entry for entry in controls
                if entry[0] is not None and WINDOW[0] + margin <= entry[0] <= WINDOW[1] - margin]
    control, n, band = max(controls) if upward else min(controls)
    approach = scenarios.nearest_approach(tuning, WINDOW, upward)
    assert (approach.n, approach.band) == (n, band)
    assert approach.control == pytest.approx(control)
    assert approach.edge == (WINDOW[1] if upward else WINDOW[0])


def test_nearest_approach_follows_the_drift():
    print("frequency rising with heat: the lock voltage is highest cold, lowest hot")
    tuning = LinearTuning(drift=0.0002)
    assert scenarios.nearest_approach(tuning, WINDOW, True).temperature == pytest.approx(-40.0)
    assert scenarios.nearest_approach(tuning, WINDOW, False).temperature == pytest.approx(125.0)


def test_nearest_approach_leaves_out_a_start_inside_the_margin():
    # without drift, band 4 at N = 16 locks 2 mV inside the lower edge at every temperature, too near it
    # for a ramp's start; band 3 is the nearest start
    target = 16 * 50e6
    base = target / (1 + 0.4 * (WINDOW[0] + 0.002 - 0.85)) / 1.12**4
    tuning = LinearTuning(drift=0, base=base)
    assert tuning.voltage_for(target, 4, 125.0) == pytest.approx(WINDOW[0] + 0.002)
    approach = scenarios.nearest_approach(tuning, WINDOW, False, moduli=(16,))
    assert approach.band == 3
    assert approach.control == pytest.approx(tuning.voltage_for(target, 3, 25.0))


def test_nearest_approach_needs_a_band_in_the_window():
    with pytest.raises(scenarios.ScenarioError):
        scenarios.nearest_approach(LinearTuning(base=5e9), WINDOW, True)


def test_ramp_plans_keep_their_start_clear_of_the_edge():
    tuning = LinearTuning()
    target = 16 * 50e6
    # place band 4 2 mV inside the lower edge at -40 C, with band 3 well inside
    base = target / (1 + 0.4 * (WINDOW[0] + 0.002 - 0.85)) / 1.12**4 / (1 - 0.0005 * (-40 - 25))
    tuning = LinearTuning(base=base)
    assert tuning.voltage_for(target, 4, -40) == pytest.approx(WINDOW[0] + 0.002)
    lower = [plan for plan in scenarios.ramp_plans(tuning, WINDOW, moduli=(16,)) if plan.edge == "lower"][0]
    assert lower.control - WINDOW[0] >= scenarios.START_MARGIN
