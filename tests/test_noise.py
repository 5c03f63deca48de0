# Noise estimate tests

import math
from pathlib import Path

import numpy as np
import pytest

from spikel import noise
from spikel.measure import MeasureError, edges

PS = 1e-12

# one stage's device, a filter resistor and their flicker parts, at 1 kHz, 1 MHz and 1 GHz
STAGE_NOISE = {
    "frequency": [1e3, 1e6, 1e9],
    "onoise_spectrum": [3e-20, 3e-23, 2e-24],
    "onoise.m.xstage.xn.msky130_fd_pr__nfet_01v8_lvt": [2e-20, 2e-23, 1e-24],
    "onoise.m.xstage.xn.msky130_fd_pr__nfet_01v8_lvt.1overf": [1.9e-20, 1.9e-23, 1.9e-26],
    "onoise_r.xfilter.xr2a.rbody": [1e-20, 1e-23, 1e-24],
    "onoise_r.xfilter.xr2a.rbody_1overf": [0.0, 0.0, 0.0],
}


def write_raw(path: Path, vectors: dict) -> Path:
    """An ngspice ASCII raw file of a real noise plot, laid out as ngspice writes it."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: stage noise case", "Date: written by the test",
             "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = f"frequency grid={points}" if name == "frequency" else "voltage^2-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(points):
        values = [f"{vectors[name][point]:.15e}" for name in names]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def stage_noise(tmp_path):
    return write_raw(tmp_path / "stage_noise.raw", STAGE_NOISE)


# integrated jitter

def flat_jitter(level_dbc, low=10e3, high=25e6, carrier=1e9):
    return math.sqrt(2 * 10 ** (level_dbc / 10) * (high - low)) / (2 * math.pi * carrier)


def test_flat_profile_gives_closed_form():
    print("flat -100 dBc/Hz from 10 kHz to 25 MHz at 1 GHz")
    frequency = np.logspace(3, 9, 7)
    jitter = noise.rms_jitter(frequency, np.full(7, -100.0))
    assert jitter == pytest.approx(flat_jitter(-100), rel=1e-6)
    assert jitter / PS == pytest.approx(11.2517, abs=0.0001)


def test_one_over_f_squared_profile_gives_closed_form():
    print("-80 dBc/Hz at 100 kHz falling 20 dB a decade")
    frequency = np.array([1e4, 3e5, 25e6])
    ssb = -80 - 20 * np.log10(frequency / 1e5)
    expected = math.sqrt(2 * 1e-8 * 1e10 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert noise.rms_jitter(frequency, ssb) == pytest.approx(expected, rel=1e-9)
    assert expected / PS == pytest.approx(22.503, abs=0.001)


def test_jitter_scales_with_carrier_and_level():
    frequency = np.logspace(3, 9, 7)
    base = noise.rms_jitter(frequency, np.full(7, -100.0))
    assert noise.rms_jitter(frequency, np.full(7, -97.0)) / base == pytest.approx(10 ** 0.15, rel=1e-9)
    assert noise.rms_jitter(frequency, np.full(7, -100.0), carrier=2e9) / base == pytest.approx(0.5)


def test_density_and_ssb_agree():
    density = np.array([2e-10, 2e-8])
    assert noise.ssb_dbc(density) == pytest.approx([-100.0, -80.0])


@pytest.mark.parametrize("frequency, ssb", [
    (np.logspace(3, 9, 7), 10 ** (np.full(7, -100.0) / 10)),
    (np.logspace(3, 9, 7), np.array([-100, -100, np.nan, -100, -100, -100, -100])),
    (np.logspace(3, 9, 7), np.full(6, -100.0)),
    (np.logspace(9, 3, 7), np.full(7, -100.0)),
    (np.logspace(5, 9, 5), np.full(5, -100.0)),
    (np.logspace(3, 7, 5), np.full(5, -100.0)),
    ([], []),
    ("garbled", "input"),
])
def test_bad_spectrum_fails(frequency, ssb):
    with pytest.raises(MeasureError):
        noise.rms_jitter(frequency, ssb)


# impulse sensitivity function of a sinusoid

PERIOD = 1e-9
STEP = PERIOD / 200


def kicked_sine(kicks, charges, amplitude_charge=1.0, power=1, stop=None):
    """A sine wave v = sin(theta) whose phase steps by cos(theta) q / q_max at each kick, the
    sensitivity of an ideal LC tank. power=2 makes the step grow with the square of the charge."""
    stop = stop or kicks[-1] + 6 * PERIOD
    time = np.arange(0, stop, STEP)
    omega = 2 * math.pi / PERIOD
    phase = omega * time
    for kick, charge in zip(kicks, charges):
        theta = omega * kick + phase[np.searchsorted(time, kick)] - omega * time[np.searchsorted(time, kick)]
        step = math.cos(theta) * math.copysign(abs(charge / amplitude_charge) ** power, charge)
        phase = np.where(time >= kick, phase + step, phase)
    return time, np.sin(phase)


def spread_kicks(count=24, spacing=5, start=10):
    fractions = np.arange(count) / count + 0.013
    return (start + spacing * np.arange(count) + fractions) * PERIOD


def test_sine_isf_is_cosine():
    print("24 kicks on a 1 GHz sine, one every 5 cycles, spread over the cycle")
    kicks = spread_kicks()
    time, wave = kicked_sine(kicks, np.full(kicks.size, 0.01))
    isf = noise.isf_from_kicks(edges(time, wave, 0.0), kicks, 0.01)
    mean, rms = isf.moments()
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.02)
    assert abs(mean) < 0.02
    assert isf.at([0.0])[0] == pytest.approx(1.0, abs=0.03)
    assert isf.at([math.pi])[0] == pytest.approx(-1.0, abs=0.03)
    assert isf.at([math.pi / 2])[0] == pytest.approx(0.0, abs=0.03)
    assert isf.period == pytest.approx(PERIOD, rel=1e-4)


def test_swapped_kick_sign_shows():
    print("the same kicks with the charge negated")
    kicks = spread_kicks()
    time, wave = kicked_sine(kicks, np.full(kicks.size, -0.01))
    rising = edges(time, wave, 0.0)
    assert noise.isf_from_kicks(rising, kicks, 0.01).at([0.0])[0] == pytest.approx(-1.0, abs=0.03)
    assert noise.isf_from_kicks(rising, kicks, -0.01).at([0.0])[0] == pytest.approx(1.0, abs=0.03)


def test_phase_shift_sign_follows_edge_time():
    edge_times = np.arange(20) * PERIOD
    edge_times[10:] += 2 * PS
    shifts, phases, periods = noise.kick_shifts(edge_times, [9.25 * PERIOD])
    assert shifts[0] == pytest.approx(2 * PS, rel=1e-6)
    assert phases[0] == pytest.approx(math.pi / 2, rel=1e-6)
    isf = noise.isf_from_kicks(edge_times, [9.25 * PERIOD], 1e-15)
    assert isf.sensitivity[0] < 0


def test_doubled_kicks_check_linearity():
    print("doubled kicks on a linear and on a square-law phase response")
    doubled_kicks = (10 + 5 * np.arange(25, 31) + np.arange(6) / 6 + 0.013) * PERIOD
    kicks = np.concatenate([spread_kicks(), doubled_kicks])
    charges = np.where(np.arange(30) < 24, 0.01, 0.02)
    for power, expected in ((1, 1.0), (2, 2.0)):
        time, wave = kicked_sine(kicks, charges, power=power)
        every = noise.isf_from_kicks(edges(time, wave, 0.0), kicks, charges)
        single = noise.Isf(every.phases[:24], every.sensitivity[:24], every.period)
        doubled = noise.Isf(every.phases[24:], every.sensitivity[24:], every.period)
        assert noise.linearity(single, doubled) == pytest.approx(expected, rel=0.05)


def test_kick_without_clear_edges_fails():
    edge_times = np.arange(20) * PERIOD
    with pytest.raises(MeasureError):
        noise.kick_shifts(edge_times, [9.25 * PERIOD, 10.25 * PERIOD])
    with pytest.raises(MeasureError):
        noise.kick_shifts(edge_times[::-1], [9.25 * PERIOD])
    with pytest.raises(MeasureError):
        noise.isf_from_kicks(edge_times, [9.25 * PERIOD], 0.0)
    with pytest.raises(MeasureError):
        noise.kick_shifts([], [9.25 * PERIOD])


# ring phase noise

def test_ring_white_noise_through_constant_sensitivity():
    isf = noise.Isf(np.linspace(0, 2 * math.pi, 8, endpoint=False), np.full(8, 3e13), PERIOD)
    grid = np.array([1e5, 1e6])
    phases = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    density = noise.ring_density(isf, phases, {"xn": np.full(12, 1e-24)}, {"xn": np.zeros((12, 2))}, grid)
    assert density == pytest.approx(3 * 9e26 * 1e-24 / (2 * math.pi * grid) ** 2, rel=1e-9)


def test_ring_flicker_follows_the_sensitivity_mean():
    print("flicker over the whole cycle, then over the positive and the negative half")
    phases = np.linspace(0, 2 * math.pi, 48, endpoint=False)
    isf = noise.Isf(phases, 1e13 * np.cos(phases), PERIOD)
    grid = np.array([1e5])
    white = {"xp": np.zeros(48)}

    # flicker present over the whole cycle cancels, over the positive half it does not
    whole = noise.ring_density(isf, phases, white, {"xp": np.full((48, 1), 1e-20)}, grid)
    half = np.where(np.cos(phases) > 0, 1e-20, 0.0)[:, None]
    positive = noise.ring_density(isf, phases, white, {"xp": half}, grid)
    negative = noise.ring_density(isf, phases, white, {"xp": np.roll(half, 24, axis=0)}, grid)
    assert whole[0] < 1e-3 * positive[0]
    assert positive[0] == pytest.approx(negative[0], rel=1e-6)
    expected = 3 * (1e13 * 1e-10 / math.pi) ** 2 / (2 * math.pi * 1e5) ** 2
    assert positive[0] == pytest.approx(expected, rel=0.01)


# pump gating

def test_gated_white_noise_scales_with_share():
    print("white noise on for 1% of each reference cycle")
    frequency = np.logspace(3, 10, 71)
    grid = np.logspace(4, 7, 4)
    result = noise.gated(frequency, np.full(71, 1e-22), 0.01, grid)
    assert result == pytest.approx(np.full(4, 1e-24), rel=0.01)


def test_gated_slow_noise_scales_with_share_squared():
    frequency = np.logspace(3, 10, 71)
    density = 1e-16 / frequency ** 2
    grid = np.array([1e4])
    result = noise.gated(frequency, density, 0.01, grid)
    assert result[0] == pytest.approx(1e-4 * 1e-16 / 1e8, rel=0.01)
    with pytest.raises(MeasureError):
        noise.gated(frequency, density, 1.5, grid)


# ngspice noise output

def test_raw_file_and_source_groups(stage_noise):
    vectors = noise.read_raw(stage_noise)
    assert vectors["frequency"] == pytest.approx([1e3, 1e6, 1e9])
    assert noise._totals(vectors) == ["onoise.m.xstage.xn.msky130_fd_pr__nfet_01v8_lvt",
                                      "onoise_r.xfilter.xr2a.rbody"]
    total, flicker = noise._group(vectors, ".xstage.")
    assert total == pytest.approx([2e-20, 2e-23, 1e-24])
    assert flicker == pytest.approx([1.9e-20, 1.9e-23, 1.9e-26])
    white, parts = noise.split_noise(vectors["frequency"], total, flicker, (1e5, 1e7))
    assert white == pytest.approx(1e-24)
    resistor = noise._group(vectors, ".xfilter.")[0]
    assert resistor == pytest.approx([1e-20, 1e-23, 1e-24])
    with pytest.raises(noise.NoiseError):
        noise._group(vectors, ".xpump.")


def control_vectors(first, second):
    """Two fingers of one reference instance, one mirror, a resistor and a replica, at two frequencies."""
    sources = {
        "onoise.m.xctl.xnb1.xf1.msky130_fd_pr__nfet_01v8": [first, 1.0],
        "onoise.m.xctl.xnb1.xf2.msky130_fd_pr__nfet_01v8": [first, 1.0],
        "onoise.m.xctl.xsum_base.msky130_fd_pr__pfet_01v8_lvt": [second, 1.0],
        "onoise_r.xctl.xrf1.rbody": [1.0, 1.0],
        "onoise.m.xsense_bot.msky130_fd_pr__nfet_01v8": [50.0, 1.0],
    }
    vectors = {"frequency": np.array([1e6, 1e7])}
    vectors.update({name: np.array(values) for name, values in sources.items()})
    vectors["onoise.m.xctl.xnb1.xf1.msky130_fd_pr__nfet_01v8.1overf"] = np.array([first, 0.5])
    vectors["onoise_spectrum"] = sum(np.array(values) for values in sources.values())
    return vectors


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_largest_groups_fingers_and_leaves_out_replicas(first, second):
    vectors = control_vectors(first, second)
    shares = dict(noise.largest(vectors, 1e6, 3, leave_out=".xsense_"))
    own = 2 * first + second + 1.0
    assert shares == pytest.approx({"xctl.xnb1": 2 * first / own, "xctl.xsum_base": second / own,
                                    "xctl.xrf1": 1.0 / own})
    order = [name for name, _ in noise.largest(vectors, 1e6, 2, leave_out=".xsense_")]
    assert order == (["xctl.xnb1", "xctl.xsum_base"] if 2 * first > second else ["xctl.xsum_base", "xctl.xnb1"])
    assert noise.largest(vectors, 1e6, 1)[0][0] == "xsense_bot"


def test_largest_with_nothing_left_fails():
    vectors = control_vectors(0.0, 0.0)
    vectors["onoise_r.xctl.xrf1.rbody"] = np.array([0.0, 1.0])
    with pytest.raises(noise.NoiseError):
        noise.largest(vectors, 1e6, leave_out=".xsense_")


def test_garbled_raw_file_fails(tmp_path, stage_noise):
    text = stage_noise.read_text()
    with pytest.raises(MeasureError):
        noise.read_raw(tmp_path / "missing.raw")
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(MeasureError):
        noise.read_raw(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("3.000000000000000e-23", "three"))
    with pytest.raises(MeasureError):
        noise.read_raw(garbled)
    complex_plot = tmp_path / "complex.raw"
    complex_plot.write_text(text.replace("Flags: real", "Flags: complex"))
    with pytest.raises(MeasureError):
        noise.read_raw(complex_plot)


# closed loop

def test_closed_loop_shapes_each_source():
    print("open loop 1e4 at 10 kHz and 1e-4 at 100 MHz")
    grid = np.array([1e4, 1e8])
    open_loop = np.array([1e4 + 0j, 1e-4 + 0j])
    loop = noise.LoopPoint(6, 0.7, 25.0, 4e8, 8e-5, open_loop, np.array([1e4 + 0j, 1e2 + 0j]))
    flat = np.ones(2)
    densities = noise.output_densities(loop, grid, {"ring": flat}, 1e-24 * flat, 1e-16 * flat, 1e-14 * flat)

    # the VCO's own noise passes far above the bandwidth and not below it
    assert densities["ring"][1] == pytest.approx(1.0, rel=1e-3)
    assert densities["ring"][0] < 1e-7

    # the reference is multiplied by N squared inside the bandwidth
    assert densities["reference"][0] == pytest.approx(400e-14, rel=1e-3)
    assert densities["reference"][1] == pytest.approx(400e-14 * 1e-8, rel=1e-3)
    vco = (2 * math.pi * 4e8 / (2 * math.pi * grid[1])) ** 2
    assert densities["filter"][1] == pytest.approx(1e-16 * vco, rel=1e-3)
    assert densities["pump"][1] == pytest.approx(1e-24 * 1e4 * vco, rel=1e-3)
