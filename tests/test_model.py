# Loop model tests

import cmath
import json
import math

import numpy as np
import pytest

from cases import nominal
from spikel import model, ripple
from spikel.model import Loop, ModelError, Parameters

REF = 20e-9


def second_order(**changes):
    """Nominal pump and tuning with a filter that is nearly R2 and C2 alone."""
    values = dict(c1=[3e-12] * 3, r2=[1.81e3] * 3, c2=[300e-12] * 3, r3=[100.0] * 3, c3=[10e-15] * 3)
    values.update(changes)
    return nominal.parameters(**values)


def locked_voltage(parameters, band=6, temperature=25.0, hertz=1e9):
    return model.Tuning(parameters).voltage_for(hertz, band, temperature)


# loop dynamics

def test_phase_step_follows_the_second_order_closed_form():
    parameters = second_order()
    control = locked_voltage(parameters)
    gain = model.Tuning(parameters).gain(control, 6, 25.0)
    step = 200e-12
    loop = Loop(parameters, 25.0, vctrl=control, band=6, phase_error=step, n=20)
    errors = [loop.cycle(0, 0, 10, 10, 6, 0, 25.0).phase_error for _ in range(300)]

    def closed_form(current):
        total = 3e-12 + 300e-12 + 10e-15
        natural = math.sqrt(current * gain / (20 * total))
        damping = 1.81e3 * 300e-12 * natural / 2
        damped = natural * math.sqrt(1 - damping ** 2)
        return [step * math.exp(-damping * natural * k * REF)
                * (math.cos(damped * k * REF) - damping * natural / damped * math.sin(damped * k * REF))
                for k in range(300)]

    right = closed_form(80e-6)
    worst = max(abs(a - b) for a, b in zip(errors, right))
    print(f"largest difference from the closed form: {worst * 1e12:.2f} ps of a {step * 1e12:.0f} ps step")
    assert worst < 0.05 * step

    # a pump of twice the current would be caught
    wrong = closed_form(160e-6)
    assert max(abs(a - b) for a, b in zip(errors, wrong)) > 0.15 * step


def test_phase_error_sign_follows_the_feedback_edge():
    parameters = second_order()
    control = locked_voltage(parameters)
    late = Loop(parameters, 25.0, vctrl=control, band=6, phase_error=300e-12, n=20).cycle(0, 0, 10, 10, 6, 0, 25.0)
    early = Loop(parameters, 25.0, vctrl=control, band=6, phase_error=-300e-12, n=20).cycle(0, 0, 10, 10, 6, 0, 25.0)
    assert late.phase_error == pytest.approx(300e-12, abs=1e-13)
    assert early.phase_error == pytest.approx(-300e-12, abs=1e-13)
    assert late.vctrl > control > early.vctrl
    assert late.fb_rises[0] == pytest.approx(300e-12, abs=1e-13)


def test_bandwidth_and_margin_match_the_hand_calculation():
    parameters = second_order()
    control = locked_voltage(parameters)
    gain = model.Tuning(parameters).gain(control, 6, 25.0)
    bandwidth, margin = model.bandwidth_and_margin(parameters, 20, 6, control, 25.0)

    # |K (1 + s tau) / (s^2 C)| = 1, with K = Icp Kv / N
    scale = 80e-6 * gain / 20 / (303.01e-12)
    tau = 1.81e3 * 300e-12
    omega = math.sqrt((scale ** 2 * tau ** 2 + math.sqrt(scale ** 4 * tau ** 4 + 4 * scale ** 2)) / 2)
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=0.03)
    assert margin == pytest.approx(math.degrees(math.atan(omega * tau)), abs=2.0)


@pytest.mark.parametrize("n, band, temperature", [(20, 6, 25.0), (12, 1, -40.0), (16, 3, 125.0)])
def test_bandwidth_and_margin_agree_with_fracpll(n, band, temperature):
    from fracpll import stability, third_order_impedance

    # unequal UP and DN over the control voltage, at the voltage where the band reaches N x 50 MHz
    parameters = nominal.parameters(pump_up=[[8.4e-6, 8.2e-6, 7.6e-6]] * 3, pump_down=[[7.5e-6, 7.9e-6, 8.3e-6]] * 3)
    control = locked_voltage(parameters, band, temperature, hertz=n * 50e6)
    assert control is not None
    gain = model.Tuning(parameters).gain(control, band, temperature)
    up, down = model.Pump(parameters, temperature, parameters["vdd"]).currents(control)
    current = n // 2 * (up + down) / 2
    network = model.Filter(parameters, temperature)
    delay = parameters["divider_rise_delay"] + (parameters["pump_up_on"] + parameters["pump_down_on"]) / 2
    print(f"N = {n}, band {band}, {temperature} C: {control:.3f} V, Kv {gain / 1e6:.1f} MHz/V, "
          f"Icp {current * 1e6:.1f} uA, delay {delay * 1e9:.2f} ns")

    def impedance(omega):
        parts = (network.c1, network.r2, network.c2, network.r3, network.c3)
        return third_order_impedance(omega, *parts) * np.exp(-1j * omega * delay)

    outside = stability(current, gain, n, impedance, 50e6)
    bandwidth, margin = model.bandwidth_and_margin(parameters, n, band, control, temperature)
    print(f"model {bandwidth / 1e6:.4f} MHz, {margin:.3f} deg; fracpll {outside['f_crossover_hz'] / 1e6:.4f} MHz, "
          f"{outside['phase_margin_deg']:.3f} deg")
    assert bandwidth == pytest.approx(outside["f_crossover_hz"], rel=1e-6)
    assert margin == pytest.approx(outside["phase_margin_deg"], abs=1e-3)


def test_band_step_moves_the_frequency_slowly_in_tracking_mode():
    parameters = nominal.parameters()
    tuning = model.Tuning(parameters)
    held = parameters["vmid"]
    loop = Loop(parameters, 25.0, vctrl=held, band=3, n=20)
    before = tuning.frequency(held, 3, 25.0)
    after = tuning.frequency(held, 4, 25.0)
    seen = []
    for _ in range(250):
        seen.append(loop.cycle(0, 1, 10, 10, 4, 0, 25.0).frequency)
    assert before < seen[50] < after
    assert seen[-1] == pytest.approx(after, rel=1e-6)


def test_preset_brings_cpout_to_vmid():
    parameters = nominal.parameters()
    loop = Loop(parameters, 25.0)
    first = loop.cycle(1, 0, 10, 10, 0, 1, 25.0)
    assert first.frequency == 0 and first.fb_rises == ()
    for _ in range(100):
        cycle = loop.cycle(0, 1, 10, 10, 0, 1, 25.0)
    assert cycle.vctrl == pytest.approx(parameters["vmid"], abs=0.01)
    assert cycle.frequency > 0


# ripple and spur

def test_ripple_matches_a_hand_worked_mismatch():
    parameters = nominal.parameters(
        pump_up=[[11e-6] * 3] * 3, pump_down=[[10e-6] * 3] * 3,
        pump_up_on=0.3e-9, pump_down_on=0.3e-9, pump_up_off=0.6e-9, pump_down_off=0.6e-9,
        pump_up_rise=1e-16, pump_up_fall=1e-16, pump_down_rise=1e-16, pump_down_fall=1e-16,
        c1=[2e-12] * 3, r2=[1e3] * 3, c2=[1e-18] * 3, r3=[10e3] * 3, c3=[0.2e-12] * 3)
    details = ripple.ripple_details(parameters, 20, 0.85, 25.0)

    # equation 16: DN runs longer by t_PFD (I_up / I_dn - 1)
    assert details["skew"] == pytest.approx(-0.3e-9 * 0.1, rel=1e-6)

    # -100 uA from 0.27 to 0.3 ns, +10 uA from 0.3 to 0.6 ns
    omega = 2 * math.pi / REF

    def block(amplitude, start, end):
        return amplitude * (cmath.exp(-1j * omega * start) - cmath.exp(-1j * omega * end)) / (1j * omega)

    current = 2 / REF * (block(-100e-6, 0.27e-9, 0.3e-9) + block(10e-6, 0.3e-9, 0.6e-9))
    impedance = 1 / (omega * abs(2.2e-12 + 1j * omega * 2e-12 * 10e3 * 0.2e-12))
    assert details["current"] == pytest.approx(abs(current), rel=1e-3)
    assert details["ripple"] == pytest.approx(abs(current) * impedance, rel=5e-3)


def square_pump(up, down, **changes):
    """Pump units of up and down amperes with sharp edges, both on from 0.3 to 0.6 ns, and a filter
    whose impedance at 50 MHz is easy to write down."""
    values = dict(
        pump_up=[[up] * 3] * 3, pump_down=[[down] * 3] * 3,
        pump_up_on=0.3e-9, pump_down_on=0.3e-9, pump_up_off=0.6e-9, pump_down_off=0.6e-9,
        pump_up_rise=1e-16, pump_up_fall=1e-16, pump_down_rise=1e-16, pump_down_fall=1e-16,
        c1=[2e-12] * 3, r2=[1e3] * 3, c2=[1e-18] * 3, r3=[10e3] * 3, c3=[0.2e-12] * 3)
    values.update(changes)
    return nominal.parameters(**values)


def block_phasor(amplitude, start, end):
    """Peak phasor at 50 MHz of a rectangular current from start to end."""
    omega = 2 * math.pi / REF
    return 2 / REF * amplitude * (cmath.exp(-1j * omega * start) - cmath.exp(-1j * omega * end)) / (1j * omega)


def square_filter_impedance():
    omega = 2 * math.pi / REF
    return 1 / (omega * abs(2.2e-12 + 1j * omega * 2e-12 * 10e3 * 0.2e-12))


def test_ripple_with_down_stronger_flips_the_skew():
    print("DN unit 11 uA against UP 10 uA, N = 20")
    details = ripple.ripple_details(square_pump(10e-6, 11e-6), 20, 0.85, 25.0)

    # equation 18: fb lags so that UP runs longer by t_PFD (I_dn / I_up - 1)
    assert details["skew"] == pytest.approx(+0.3e-9 * 0.1, rel=1e-6)

    # +100 uA from 0.30 to 0.33 ns, then -10 uA from 0.33 to 0.63 ns
    current = block_phasor(100e-6, 0.3e-9, 0.33e-9) + block_phasor(-10e-6, 0.33e-9, 0.63e-9)
    assert details["current"] == pytest.approx(abs(current), rel=1e-3)
    assert details["ripple"] == pytest.approx(abs(current) * square_filter_impedance(), rel=5e-3)


def test_ripple_with_no_balancing_skew_fails():
    # DN lasts at most 5 ns + 0.3 ns, so an UP unit 18 times DN's outweighs it in its 0.3 ns, and 17 does not
    print("UP 17 and 18 times DN, with the skew held within 5 ns")
    details = ripple.ripple_details(square_pump(17e-6, 1e-6), 20, 0.85, 25.0)
    assert details["skew"] == pytest.approx(-0.3e-9 * 16, rel=1e-6)
    with pytest.raises(ModelError, match="no skew"):
        ripple.ripple_details(square_pump(18e-6, 1e-6), 20, 0.85, 25.0)

    # a leakage that outweighs either channel cannot be balanced
    with pytest.raises(ModelError, match="no skew"):
        ripple.ripple_details(square_pump(10e-6, 10e-6, leakage=[[-1e-3] * 3] * 3), 20, 0.85, 25.0)


@pytest.mark.parametrize("n", [10, 11, 13, 19, 22, 20.0, True, "20", None])
def test_ripple_refuses_an_illegal_n(n):
    print(f"N = {n!r}")
    with pytest.raises(ModelError, match="n must be even"):
        ripple.ripple_details(square_pump(10e-6, 10e-6), n, 0.85, 25.0)


def test_ripple_feedthrough_adds_its_charge_and_current():
    # equal channels hold lock at zero skew until 3 fC a cycle of feedthrough makes DN run 30 ps longer
    charge = 3e-15
    coupled = (2e-7, -1.5e-7)
    parameters = square_pump(10e-6, 10e-6, pump_feedthrough_charge=charge, pump_feedthrough=list(coupled))

    print("feedthrough left out")
    plain = ripple.ripple_details(parameters, 20, 0.85, 25.0)
    assert plain["skew"] == pytest.approx(0.0, abs=1e-15)
    assert plain["current"] == pytest.approx(0.0, abs=1e-12)

    print("feedthrough of 3 fC and (0.20 - 0.15j) uA")
    details = ripple.ripple_details(parameters, 20, 0.85, 25.0, feedthrough=True)
    assert details["skew"] == pytest.approx(-charge / 100e-6, rel=1e-6)

    # -100 uA from 0.27 to 0.30 ns on the channels, plus the coupled phasor
    current = block_phasor(-100e-6, 0.27e-9, 0.3e-9) + complex(*coupled)
    assert details["current"] == pytest.approx(abs(current), rel=1e-3)
    assert details["ripple"] == pytest.approx(abs(current) * square_filter_impedance(), rel=5e-3)

    # a swapped sign of the coupled current would read at least 20% apart
    swapped = block_phasor(-100e-6, 0.27e-9, 0.3e-9) - complex(*coupled)
    assert abs(abs(swapped) / abs(current) - 1) > 0.2


def test_rectangular_pulse_fundamental():
    amplitude, width = 100e-6, 1e-9
    found = ripple.pulse_fundamental(amplitude, 0.0, width, 1e-18, 1e-18, REF)
    assert abs(found) == pytest.approx(2 * amplitude / math.pi * math.sin(math.pi * width / REF), rel=1e-6)


def test_spur_formula():
    assert model.spur_dbc(400e6, 1e-3, 50e6) == pytest.approx(20 * math.log10(0.004), abs=1e-9)
    assert model.spur_dbc(400e6, 2e-3, 50e6) - model.spur_dbc(400e6, 1e-3, 50e6) == pytest.approx(6.0206, abs=1e-3)
    assert model.spur_dbc(400e6, 1e-3, 100e6) - model.spur_dbc(400e6, 1e-3, 50e6) == pytest.approx(-6.0206, abs=1e-3)
    for bad in ((0.0, 1e-3, 50e6), (400e6, -1e-3, 50e6), (400e6, float("nan"), 50e6), ("x", 1e-3, 50e6)):
        with pytest.raises(ModelError):
            model.spur_dbc(*bad)


# parameters

def test_parameters_survive_a_file(tmp_path):
    parameters = nominal.parameters()
    parameters.to_json(tmp_path / "parameters.json")
    again = Parameters.from_json(tmp_path / "parameters.json")
    assert again.names() == parameters.names()
    assert again["tuning_hz"] == parameters["tuning_hz"]
    assert again.run("c1") == "test case"


def _edited(tmp_path, change):
    nominal.parameters().to_json(tmp_path / "parameters.json")
    data = json.loads((tmp_path / "parameters.json").read_text())
    change(data)
    (tmp_path / "parameters.json").write_text(json.dumps(data))
    return tmp_path / "parameters.json"


@pytest.mark.parametrize("change", [
    lambda data: data.pop("c2"),
    lambda data: data.update(c4=data["c2"]),
    lambda data: data["r2"].update(value=[9.5e3, "nan", 10e3]),
    lambda data: data["r2"].update(value=[9.5e3, float("nan"), 10e3]),
    lambda data: data["r2"].update(value=[9.5e3, 10e3]),
    lambda data: data["r2"].update(value=[9.5e3, -1.0, 10e3]),
    lambda data: data["r2"].update(unit="kohm"),
    lambda data: data["r2"].pop("run"),
    lambda data: data["tuning_bands"].update(value=[0, 7.5]),
    lambda data: data["tuning_hz"]["value"][1][0].reverse(),
    lambda data: data["pump_voltages"].update(value=[0.85, 0.4, 1.3]),
    lambda data: data["pump_up"].update(value=[[8e-6] * 3] * 2),
    lambda data: data.pop("vdd"),
])
def test_garbled_or_missing_parameters_are_refused(tmp_path, change):
    with pytest.raises(ModelError):
        Parameters.from_json(_edited(tmp_path, change))


def test_unreadable_file_is_refused(tmp_path):
    (tmp_path / "parameters.json").write_text("{not json")
    with pytest.raises(ModelError):
        Parameters.from_json(tmp_path / "parameters.json")
    with pytest.raises(ModelError):
        Parameters.from_json(tmp_path / "missing.json")


def test_loop_refuses_bad_inputs():
    parameters = nominal.parameters()
    with pytest.raises(ModelError):
        Loop(parameters, 150.0)
    loop = Loop(parameters, 25.0, vctrl=0.85, band=3, n=20)
    for bad in ((0, 0, 11, 10, 3, 0, 25.0), (0, 0, 10, 10, 8, 0, 25.0), (0, 2, 10, 10, 3, 0, 25.0),
                (0, 0, 10, 16, 3, 0, 25.0), (0, 0, 10, 10, 3, 0, float("nan"))):
        with pytest.raises(ModelError):
            loop.cycle(*bad)
    with pytest.raises(ModelError):
        Loop(parameters, 25.0, vctrl=0.85, band=3)
    with pytest.raises(ModelError):
        Loop(parameters, 25.0, vctrl=0.85, band=3, n=21)


def test_loop_needs_its_parts():
    values = nominal.entries()
    for name in ("c1", "r2", "c2", "r3", "c3", "filter_temperatures", "leakage_voltages", "leakage", "buffer_offset"):
        values.pop(name)
    with pytest.raises(ModelError):
        Loop(Parameters(values), 25.0)


def test_tuning_passes_through_its_points_and_follows_a_line():
    parameters = nominal.parameters()
    tuning = model.Tuning(parameters)
    voltages = parameters["tuning_voltages"]
    measured = parameters["tuning_hz"][1]
    for band, row in zip(parameters["tuning_bands"], measured):
        for voltage, hertz in zip(voltages, row):
            assert tuning.frequency(voltage, band, 25.0) == pytest.approx(hertz, rel=1e-12)

    # the nominal curves are straight lines, so the slope is their gain everywhere
    assert tuning.gain(0.7, 0, 25.0) == pytest.approx(455e6 * 0.4, rel=1e-9)
    assert tuning.gain(1.0, 7, 25.0) == pytest.approx(2.2 * 455e6 * 0.4, rel=1e-9)

    # between temperatures, and flat outside the fitted range
    between = tuning.frequency(0.85, 0, 75.0)
    assert tuning.frequency(0.85, 0, 25.0) < between < tuning.frequency(0.85, 0, 125.0)
    assert tuning.gain(1.35, 0, 25.0) == 0.0
    assert tuning.frequency(1.35, 0, 25.0) == pytest.approx(tuning.frequency(1.30, 0, 25.0))


def test_new_modulus_takes_effect_at_the_next_feedback_edge():
    parameters = nominal.parameters()
    control = locked_voltage(parameters)
    loop = Loop(parameters, 25.0, vctrl=control, band=6, n=20)
    rises = []
    for k in range(6):
        cycle = loop.cycle(0, 0, 10 if k < 2 else 6, 0, 6, 0, 25.0)
        rises += [k * REF + t for t in cycle.fb_rises]
    periods = np.diff(rises)
    assert periods[0] == pytest.approx(20e-9, rel=1e-3)
    assert periods[-1] == pytest.approx(12e-9, rel=1e-3)


def test_wrong_band_slips_and_the_window_sees_the_rail():
    parameters = nominal.parameters()
    loop = Loop(parameters, 25.0, vctrl=0.85, band=7, n=12)
    for _ in range(60):
        cycle = loop.cycle(0, 0, 6, 6, 7, 0, 25.0)
    assert cycle.slips > 0
    assert cycle.below and not cycle.above


def test_power_down_stops_the_oscillator():
    parameters = nominal.parameters()
    loop = Loop(parameters, 25.0, vctrl=0.85, band=3, n=20)
    loop.cycle(0, 0, 10, 10, 3, 0, 25.0)
    cycle = loop.cycle(1, 0, 10, 10, 3, 0, 25.0)
    cycle = loop.cycle(1, 0, 10, 10, 3, 0, 25.0)
    assert cycle.frequency == 0 and cycle.fb_rises == () and cycle.above is False and cycle.below is False


# filter step, compiled and in Python

def step_cases():
    """Filter step inputs over both pumps' branches, short and long steps and the preset's conductance."""
    network = model.Filter(nominal.parameters(), 25.0)
    random = np.random.default_rng(7)
    cases = []
    for modes in (model.Modes(network), model.Modes(network, 1 / 2.5e3)):
        for k in range(400):
            state = [float(v) for v in random.uniform(0.3, 1.4, 3)]
            currents = tuple(float(v) for v in random.choice([0.0, 1.0], 2) * random.uniform(0, 90e-6, 2))
            targets = tuple(float(v) for v in random.choice([0.0, 1.0], 2) * random.uniform(0, 90e-6, 2))
            taus = tuple(float(v) for v in random.uniform(5e-12, 12e-12, 2))
            t = float(10 ** random.uniform(-16, -7.5)) if k % 40 else 0.0
            cases.append((modes, state, currents, targets, taus, float(random.uniform(-20e-12, 20e-12)), t))
    return network, cases


def charge(network, state) -> float:
    return network.c1 * state[0] + network.c2 * state[1] + network.c3 * state[2]


@pytest.mark.parametrize("step", ["python", "compiled"])
def test_filter_step_keeps_the_pumped_charge(step):
    if step == "compiled":
        assert model.COMPILED, "the compiled filter step is not built (make kernel)"
    propagate = model.python_propagate if step == "python" else model.propagate
    network = model.Filter(nominal.parameters(), 25.0)
    modes = model.Modes(network)
    start = [0.8, 0.8, 0.8]

    # a steady UP current of 80 uA for 500 ps leaves 40 fC on the filter
    state, currents, _ = propagate(modes, start, (80e-6, 0.0), (80e-6, 0.0), (9e-12, 9e-12), 0.0, 500e-12)
    assert charge(network, state) - charge(network, start) == pytest.approx(40e-15, rel=1e-9)
    assert currents == (80e-6, 0.0)

    # a DN current of 80 uA that decays with 10 ps leaves 0.8 fC less, and itself fades to e^-3
    state, currents, _ = propagate(modes, start, (0.0, 80e-6), (0.0, 0.0), (9e-12, 10e-12), 0.0, 30e-12)
    assert charge(network, state) - charge(network, start) == pytest.approx(-0.8e-15 * (1 - math.exp(-3)), rel=1e-9)
    assert currents[1] == pytest.approx(80e-6 * math.exp(-3), rel=1e-12)

    # with no current and no leakage the state holds, and the area under vctrl is vctrl times t
    state, _, area = propagate(modes, start, (0.0, 0.0), (0.0, 0.0), (9e-12, 9e-12), 0.0, 1e-9)
    assert state == pytest.approx(start, abs=1e-12)
    assert area == pytest.approx(0.8e-9, rel=1e-9)


def test_compiled_filter_step_rounds_as_the_python_step():
    assert model.COMPILED, "the compiled filter step is not built (make kernel)"
    _, cases = step_cases()
    differ = [case for case in cases if model.propagate(*case) != model.python_propagate(*case)]
    print(f"{len(cases)} steps, {len(differ)} differ in any bit")
    assert not differ


@pytest.mark.parametrize("change", ["tau", "state", "pair", "count"])
def test_both_filter_steps_refuse_garbled_inputs(change):
    assert model.COMPILED, "the compiled filter step is not built (make kernel)"
    _, cases = step_cases()
    modes, state, _, targets, taus, constant, t = cases[1]
    arguments = [modes, state, (50e-6, 0.0), targets, taus, constant, t]
    expected = {"tau": ZeroDivisionError, "state": ValueError, "pair": (ValueError, TypeError), "count": TypeError}
    if change == "tau":
        arguments[4] = (0.0, taus[1])
    elif change == "state":
        arguments[1] = state[:2]
    elif change == "pair":
        arguments[2] = (50e-6,)
    else:
        arguments = arguments[:6]
    for step in (model.python_propagate, model.propagate):
        with pytest.raises(expected[change]):
            step(*arguments)


# look-ups shared between bands and between the pump's directions

def test_period_matches_each_band_on_its_own():
    parameters = nominal.parameters(tuning_bands=[0, 3, 7], tuning_hz=[
        [[scale * 455e6 * s * (1 + 0.4 * (v - 0.4) + 0.1 * (v - 0.85) ** 2) for v in nominal.TUNING_VOLTAGES]
         for scale in (1.0, 1.5, 2.2)] for s in (0.95, 1.0, 1.05)])
    tuning = model.Tuning(parameters)
    random = np.random.default_rng(3)
    samples = zip(random.uniform(0.3, 1.4, 300), random.uniform(0, 7, 300), random.uniform(-40, 125, 300))
    for k, (control, units, temperature) in enumerate(samples):
        control, temperature = float(control), float(temperature)
        units = float(round(units)) if k % 2 else float(units)

        # each band through its own Hermite step, then the line between the bands
        clamped = min(max(control, tuning.low), tuning.high)
        curves = tuning._curves_at(temperature)
        second = 1 if units >= 4 else 2
        first = second - 1
        p1, d1 = tuning._band_period(curves[first], clamped, clamped == control)
        p2, d2 = tuning._band_period(curves[second], clamped, clamped == control)
        share = (units - tuning.ins[first]) / (tuning.ins[second] - tuning.ins[first])
        expected = (p1 + share * (p2 - p1), d1 + share * (d2 - d1), (p2 - p1) / (tuning.ins[second] - tuning.ins[first]))
        assert tuning.period(control, units, temperature) == expected

    # a known point: band 3 at 0.85 V and 25 C
    assert tuning.frequency(0.85, 3, 25.0) == pytest.approx(1.5 * 455e6 * 1.18, rel=1e-12)


def test_voltage_for_answers_each_point_on_its_own():
    tuning = model.Tuning(nominal.parameters())
    first = tuning.voltage_for(500e6, 0, 25.0)
    assert first == pytest.approx(0.4 + (500 / 455 - 1) / 0.4, rel=1e-9)

    # asked again, or of a fresh curve, the answer is the same to the bit
    assert tuning.voltage_for(500e6, 0, 25.0) == first
    assert model.Tuning(nominal.parameters()).voltage_for(500e6, 0, 25.0) == first

    # another temperature, frequency or band is solved afresh
    assert tuning.voltage_for(500e6, 0, 125.0) < first < tuning.voltage_for(510e6, 0, 25.0)
    assert tuning.voltage_for(500e6, 7, 25.0) is None


def test_pump_currents_match_each_table():
    parameters = nominal.parameters(pump_up=[[9e-6, 8e-6, 7e-6]] * 3, pump_down=[[7.5e-6, 8.2e-6, 8.1e-6]] * 3)
    pump = model.Pump(parameters, 25.0, 1.8)
    for cpout in np.linspace(0.0, 1.8, 181):
        cpout = float(cpout)
        up, down = pump.up_table.at(cpout), pump.down_table.at(cpout)
        if cpout > 1.30:
            up *= max(0.0, (1.8 - cpout) / (1.8 - 1.30))
        if cpout < 0.40:
            down *= max(0.0, cpout / 0.40)
        assert pump.currents(cpout) == (max(up, 0.0), max(down, 0.0))
    assert pump.currents(0.625) == pytest.approx((8.5e-6, 7.85e-6), rel=1e-12)


def test_cycle_takes_flags_and_numpy_whole_numbers_as_plain_ints():
    parameters = nominal.parameters()
    control = locked_voltage(parameters)
    plain = Loop(parameters, 25.0, vctrl=control, band=6, n=20)
    other = Loop(parameters, 25.0, vctrl=control, band=6, n=20)
    for _ in range(20):
        assert plain.cycle(0, 0, 10, 10, 6, 0, 25.0) == other.cycle(False, np.int64(0), np.int32(10), np.int64(10),
                                                                    np.int8(6), np.bool_(False), 25.0)


# passive stretches against piece-by-piece

def scripted_inputs():
    """Power-up, preset with a fast search, acquisition, a tracking band step, a temperature ramp and a
    new modulus, as (pd, cal, m, cp_code, band, band_fast, temperature) for each cycle."""
    script = [(1, 0, 10, 10, 4, 0, 25.0)] * 5
    script += [(0, 1, 10, 10, band, 1, 25.0) for band in [4] * 30 + [6] * 20 + [5] * 20 + [6] * 20]
    script += [(0, 0, 10, 10, 6, 0, 25.0)] * 400
    script += [(0, 0, 10, 10, 5, 0, 25.0)] * 600
    script += [(0, 0, 10, 10, 5, 0, 25.0 + 0.1 * k) for k in range(300)]
    script += [(0, 0, 9, 9, 5, 0, 55.0)] * 300
    return script


def test_passive_stretches_match_the_general_path(monkeypatch):
    # a pump mismatch and a sloped leakage keep the lock off the cycle's ends and the stretches unequal
    parameters = nominal.parameters(pump_up=[[8.4e-6] * 3] * 3, leakage=[[-3e-12, -1e-12, 2e-12]] * 3)
    merged = Loop(parameters, 25.0)
    general = Loop(parameters, 25.0)
    general.merge_passive = False
    edges = ([], [])
    worst = {"vctrl": 0.0, "error": 0.0}

    # count the closed-form evaluations of each path
    evaluations = [0]
    propagate = model.propagate

    def counted(*arguments):
        evaluations[0] += 1
        return propagate(*arguments)

    monkeypatch.setattr(model, "propagate", counted)
    counts = [0, 0]
    for k, inputs in enumerate(scripted_inputs()):
        start = evaluations[0]
        a = merged.cycle(*inputs)
        counts[0] += evaluations[0] - start
        start = evaluations[0]
        b = general.cycle(*inputs)
        counts[1] += evaluations[0] - start
        assert (a.above, a.below, a.slips) == (b.above, b.below, b.slips), f"cycle {k}"
        for found, cycle in zip(edges, (a, b)):
            found += [k * REF + t for t in cycle.fb_rises] + [-(k * REF + t) for t in cycle.fb_falls]
        worst["vctrl"] = max(worst["vctrl"], abs(a.vctrl - b.vctrl))
        worst["error"] = max(worst["error"], abs(a.phase_error - b.phase_error))

    # both paths give the same edges, control voltage and phase error
    assert len(edges[0]) == len(edges[1])
    worst["edge"] = max(abs(x - y) for x, y in zip(*edges))
    print(f"{len(edges[0])} fb edges; largest differences: vctrl {worst['vctrl']:.2e} V, "
          f"fb edge {worst['edge']:.2e} s, phase error {worst['error']:.2e} s; "
          f"{counts[0]} and {counts[1]} evaluations")
    assert counts[0] < 0.7 * counts[1]
    assert worst["vctrl"] < 1e-8 and worst["edge"] < 1e-15 and worst["error"] < 1e-15
    assert max(abs(x - y) for x, y in zip(merged.state, general.state)) < 1e-8
