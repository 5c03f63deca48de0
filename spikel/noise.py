# Random jitter estimate

import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from spikel import decks, fit, measure, model, netlists
from spikel.measure import MeasureError
from spikel.parameters import ModelError, Parameters

REF_HZ = 50e6
N = 20
CARRIER_HZ = N * REF_HZ
BAND_HZ = (10e3, 25e6)
GRID_POINTS = 121
STAGES = 3

# ISF transient
ISF_STEP = 5e-12
ISF_LEAD = 12e-9
ISF_PERIOD_FROM = 7e-9
ISF_SPACING_CYCLES = 5
ISF_KICKS = 20
ISF_DOUBLED = 5
ISF_CHARGE = 1e-15
ISF_KICK_WIDTH = 20e-12
ISF_KICK_EDGE = 5e-12
SETTLE_CYCLES = 2
LINEARITY_TOLERANCE = 0.15
BIAS_POINTS = 12

# .noise sweeps
NOISE_SWEEP = "dec 10 1e3 1e10 1"
WHITE_BAND = (1e6, 1e8)

# the reference source's edge, as in the benches
REFERENCE_EDGE = 150e-12

SOURCES = ("ring", "vco_control", "pump", "filter", "reference")


class NoiseError(RuntimeError):
    pass


# phase noise and jitter

def _finite_series(values, name: str, least: int = 2) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers") from error
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name}: need a series of at least {least} values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _power_law_area(f1, f2, s1, s2) -> np.ndarray:
    """Integral of a density that follows a power law between each pair of points."""
    ratio = f2 / f1
    slope = np.log(s2 / s1) / np.log(ratio)
    exponent = slope + 1
    close = np.abs(exponent) < 1e-9
    safe = np.where(close, 1.0, exponent)
    return np.where(close, s1 * f1 * np.log(ratio), s1 * f1 / safe * (ratio ** safe - 1))


def integrated_phase(frequencies, density, band=BAND_HZ) -> float:
    """Integral of a one-sided phase density (rad^2/Hz) over the band, power law between points."""
    frequencies = _finite_series(frequencies, "frequencies")
    density = _finite_series(density, "phase density")
    if frequencies.size != density.size:
        raise MeasureError(f"{frequencies.size} frequencies against {density.size} densities")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive and strictly increasing")
    if np.any(density <= 0):
        raise MeasureError("phase density must be positive")
    low, high = band
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                           f"not the whole {low:.4g} to {high:.4g} Hz")

    # clip to the band on the log-log line
    inside = (frequencies > low) & (frequencies < high)
    ends = np.interp(np.log([low, high]), np.log(frequencies), np.log(density))
    f = np.concatenate([[low], frequencies[inside], [high]])
    s = np.concatenate([[math.exp(ends[0])], density[inside], [math.exp(ends[1])]])
    return float(np.sum(_power_law_area(f[:-1], f[1:], s[:-1], s[1:])))


def density_jitter(frequencies, density, carrier=CARRIER_HZ, band=BAND_HZ) -> float:
    """RMS jitter in seconds from a one-sided phase density in rad^2/Hz."""
    carrier = measure._positive(carrier, "carrier")
    return math.sqrt(integrated_phase(frequencies, density, band)) / (2 * math.pi * carrier)


def rms_jitter(frequencies, ssb_dbc, carrier=CARRIER_HZ, band=BAND_HZ) -> float:
    """RMS jitter in seconds from single-sideband phase noise L(f) in dBc/Hz."""
    ssb = _finite_series(ssb_dbc, "phase noise")
    if np.any(ssb >= 0):
        raise MeasureError("phase noise must be in dBc/Hz, below 0")
    return density_jitter(frequencies, 2 * 10 ** (ssb / 10), carrier, band)


def ssb_dbc(density) -> np.ndarray:
    """L(f) in dBc/Hz from a one-sided phase density in rad^2/Hz."""
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)


# impulse sensitivity function

@dataclass
class Isf:
    phases: np.ndarray
    sensitivity: np.ndarray
    period: float
    shifts: np.ndarray = field(default_factory=lambda: np.zeros(0))

    def at(self, phases) -> np.ndarray:
        """Sensitivity in rad/C, linear between kicks and periodic over the cycle."""
        order = np.argsort(self.phases)
        x, y = self.phases[order], self.sensitivity[order]
        x = np.concatenate([x[-1:] - 2 * math.pi, x, x[:1] + 2 * math.pi])
        y = np.concatenate([y[-1:], y, y[:1]])
        return np.interp(np.mod(phases, 2 * math.pi), x, y)

    def moments(self) -> tuple[float, float]:
        """Mean and rms of the sensitivity over a cycle, trapezoidal on the sorted phases."""
        order = np.argsort(self.phases)
        x = np.concatenate([self.phases[order], self.phases[order][:1] + 2 * math.pi])
        y = np.concatenate([self.sensitivity[order], self.sensitivity[order][:1]])
        mean = np.trapezoid(y, x) / (2 * math.pi)
        square = np.trapezoid(y * y, x) / (2 * math.pi)
        return float(mean), float(math.sqrt(square))


def kick_shifts(edge_times, kick_times, settle_cycles=SETTLE_CYCLES):
    """Time shift of the edge train at each kick, its phase in the cycle and the local period.

    The edges either side of a kick, clear of the kick before and of the settling after, are fitted
    with one period and a step at the kick. The first kick looks back as far as a later kick's
    settling allows, so that the start-up stays out of the fit. A positive shift means the edges
    came later."""
    edge_times = _finite_series(edge_times, "edges", 4)
    kick_times = _finite_series(kick_times, "kicks", 1)
    if np.any(np.diff(edge_times) <= 0):
        raise MeasureError("edges must be strictly increasing")
    if np.any(np.diff(kick_times) <= 0):
        raise MeasureError("kicks must be strictly increasing")
    period_guess = float(np.median(np.diff(edge_times)))
    settle = settle_cycles * period_guess
    index = np.arange(edge_times.size)
    shifts, phases, periods = [], [], []
    for k, kick in enumerate(kick_times):
        start = kick_times[k - 1] + settle if k else kick - settle - 2 * period_guess
        stop = kick_times[k + 1] if k + 1 < kick_times.size else edge_times[-1] + 1
        before = (edge_times > start) & (edge_times < kick - 0.5 * period_guess)
        after = (edge_times > kick + settle) & (edge_times < stop)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise MeasureError(f"kick {k} at {kick:.4e} s has fewer than two clear edges on a side")
        used = before | after
        matrix = np.stack([np.ones(np.count_nonzero(used)), index[used], after[used].astype(float)], axis=1)
        (offset, period, shift), *_ = np.linalg.lstsq(matrix, edge_times[used], rcond=None)
        last = index[before][-1]
        cycles = (kick - offset - period * last) / period
        shifts.append(shift)
        phases.append(2 * math.pi * (cycles - math.floor(cycles)))
        periods.append(period)
    return np.array(shifts), np.array(phases), np.array(periods)


def isf_from_kicks(edge_times, kick_times, charges, settle_cycles=SETTLE_CYCLES) -> Isf:
    """Phase shift per charge (rad/C) against the kick's phase, from edges of the kicked node."""
    charges = _finite_series(np.broadcast_to(np.asarray(charges, dtype=float), np.shape(kick_times)),
                             "charges", 1)
    if np.any(charges == 0):
        raise MeasureError("a kick carries no charge")
    shifts, phases, periods = kick_shifts(edge_times, kick_times, settle_cycles)
    sensitivity = -2 * math.pi * shifts / periods / charges
    return Isf(phases, sensitivity, float(np.median(periods)), shifts)


def linearity(single: Isf, doubled: Isf) -> float:
    """Least-squares ratio of the doubled kicks' sensitivity to the single kicks' at the same phase,
    1 when the phase shift follows the charge."""
    expected = single.at(doubled.phases)
    if not np.any(expected):
        raise MeasureError("the single kicks show no phase shift to compare with")
    return float(np.dot(doubled.sensitivity, expected) / np.dot(expected, expected))


# noise spectra from ngspice

def read_raw(path) -> dict[str, np.ndarray]:
    """Real vectors of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from error
    if "Flags: real" not in lines:
        raise MeasureError(f"{path}: not a real-valued plot")
    names = []
    for line in lines[start:start + count]:
        cells = line.split()
        if len(cells) < 2:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(cells[1])
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: a value is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: contains NaN or infinity")
    return {name: table[:, column] for column, name in enumerate(names)}


def split_noise(frequencies, total, flicker, white_band=WHITE_BAND) -> tuple[float, np.ndarray]:
    """White level (median of the non-flicker part over white_band) and the flicker density."""
    frequencies = _finite_series(frequencies, "frequencies")
    inside = (frequencies >= white_band[0]) & (frequencies <= white_band[1])
    if not np.any(inside):
        raise MeasureError("no sweep point in the white band")
    white = float(np.median((np.asarray(total) - np.asarray(flicker))[inside]))
    if white < 0:
        raise MeasureError("the white part of a spectrum is negative")
    return white, np.maximum(np.asarray(flicker, dtype=float), 0.0)


def on_grid(frequencies, density, grid) -> np.ndarray:
    """Log-log interpolation of a density onto the grid; zeros stay zero."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))


# ring phase noise through the ISF

def ring_density(isf: Isf, bias_phases, white, flicker, grid, stages=STAGES) -> np.ndarray:
    """One-sided phase density of the free-running ring from each device's noise at the bias points.

    white[device] holds the white density at each bias point (A^2/Hz), flicker[device] the flicker
    density at each bias point and grid frequency. The white noise reaches the phase through the
    rms of the sensitivity, weighted by each point's noise; the flicker noise through its mean, so
    each device's flicker is up-converted as one slowly varying source across the cycle."""
    sensitivity = isf.at(bias_phases)
    grid = np.asarray(grid, dtype=float)
    total = np.zeros_like(grid)
    for device in white:
        total += np.mean(sensitivity ** 2 * np.asarray(white[device]))
        root = np.sqrt(np.asarray(flicker[device]))
        total += np.mean(sensitivity[:, None] * root, axis=0) ** 2
    return stages * total / (2 * math.pi * grid) ** 2


# loop transfer

@dataclass
class LoopPoint:
    band: int
    vctrl: float
    temperature: float
    gain: float
    current: float
    open_loop: np.ndarray
    transimpedance: np.ndarray


def loop_point(parameters: Parameters, band: int, vctrl: float, grid) -> LoopPoint:
    temperature = parameters["temperature"]
    network, gain, current, _ = model._operating_point(parameters, N, band, vctrl, temperature)
    open_loop = model.loop_response(parameters, N, band, vctrl, temperature, grid)
    s = 2j * math.pi * np.asarray(grid)
    return LoopPoint(band, vctrl, temperature, gain, current, open_loop, network.transimpedance(s))


def output_densities(loop: LoopPoint, grid, free_running: dict, pump_current, vctrl_voltage,
                     reference_phase) -> dict[str, np.ndarray]:
    """Each source's phase density at the output in the closed loop.

    free_running holds the oscillator's own densities (rad^2/Hz), pump_current the noise current
    into cpout (A^2/Hz), vctrl_voltage the filter's open-loop noise at vctrl (V^2/Hz) and
    reference_phase the phase density at the detector's ref input (rad^2/Hz)."""
    s = 2j * math.pi * np.asarray(grid)
    high_pass = np.abs(1 / (1 + loop.open_loop)) ** 2
    low_pass = np.abs(loop.open_loop / (1 + loop.open_loop)) ** 2
    vco = np.abs(2 * math.pi * loop.gain / s) ** 2
    densities = {name: value * high_pass for name, value in free_running.items()}
    densities["pump"] = pump_current * np.abs(loop.transimpedance) ** 2 * vco * high_pass
    densities["filter"] = vctrl_voltage * vco * high_pass
    densities["reference"] = reference_phase * N ** 2 * low_pass
    return densities


# decks

def _control(lines: list[str]) -> list[str]:
    return [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii", *lines, ".endc"]


def _noise_lines(output: str, source: str, raw: str) -> list[str]:
    return [f"noise {output} {source} {NOISE_SWEEP}", "setplot noise1", f"write {raw}", "destroy all"]


def _ring_lines(corner, band: int, vctrl: float, extra: list[str], stop: float) -> str:
    vectors = "v(xvco.n0) v(xvco.n2) v(xvco.pbias) v(xvco.nbias) top"
    top = "@m.xvco.xst0.xtop.msky130_fd_pr__pfet_01v8_lvt[id]"
    return "\n".join(fit.oscillator_body(corner, band, vctrl) + extra + [
        fit.FAST_SOLVER,
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save v(xvco.n0) v(xvco.n2) v(xvco.pbias) v(xvco.nbias) {top}",
        f"tran {ISF_STEP:.3e} {stop:.6e} 0 {ISF_STEP:.3e}",
        f"let top = {top}",
        f"wrdata ring.txt {vectors}",
        ".endc",
    ])


def period_deck(corner, band: int, vctrl: float) -> str:
    """The oscillator at the loop's band and vctrl, undisturbed, for the period that places the kicks."""
    return _ring_lines(corner, band, vctrl, [], ISF_LEAD)


def kick_plan(period: float) -> tuple[np.ndarray, np.ndarray]:
    """Kick times and charges: single kicks spread evenly over the cycle, then doubled kicks at the
    phases of every fourth single kick."""
    cycles, fractions, charges = [], [], []
    for k in range(ISF_KICKS):
        cycles.append(k * ISF_SPACING_CYCLES)
        fractions.append(k / ISF_KICKS)
        charges.append(ISF_CHARGE)
    for j in range(ISF_DOUBLED):
        cycles.append((ISF_KICKS + j + 1) * ISF_SPACING_CYCLES)
        fractions.append(j / ISF_DOUBLED)
        charges.append(2 * ISF_CHARGE)
    times = ISF_LEAD + (np.array(cycles) + np.array(fractions)) * period
    return times, np.array(charges)


def isf_deck(corner, band: int, vctrl: float, period: float) -> tuple[str, np.ndarray, np.ndarray]:
    """The same oscillator, kicked on xvco.n0."""
    times, charges = kick_plan(period)
    points = ["0 0"]
    half = (ISF_KICK_WIDTH + ISF_KICK_EDGE) / 2
    for time, charge in zip(times, charges):
        level = charge / ISF_KICK_WIDTH
        for moment, value in ((-half, 0), (-half + ISF_KICK_EDGE, level), (half - ISF_KICK_EDGE, level),
                              (half, 0)):
            points.append(f"{time + moment:.6e} {value:.6e}")
    stop = times[-1] + ISF_SPACING_CYCLES * period
    extra = ["* charge kicks into one ring node", f"ikick 0 xvco.n0 pwl({' '.join(points)})"]
    return _ring_lines(corner, band, vctrl, extra, stop), times, charges


def ring_period(corner, run) -> float:
    waves = measure.read_wrdata(run.folder / "ring.txt")
    rising = measure.edges(waves["time"], waves["v(xvco.n0)"], corner.vdd / 2)
    rising = rising[rising > ISF_PERIOD_FROM]
    if rising.size < 4:
        raise NoiseError(f"{rising.size} ring edges after {ISF_PERIOD_FROM * 1e9:g} ns in the period run")
    return float(np.median(np.diff(rising)))


def stage_devices(corner) -> list[tuple[str, str]]:
    """Instance and model of each transistor in vco_stage."""
    text = corner.netlist.read_text()
    found = re.search(r"^\.subckt\s+vco_stage\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise NoiseError(f"{corner.netlist} holds no vco_stage subcircuit")
    devices = re.findall(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\w+fet\w*)", found.group(0),
                         re.MULTILINE | re.IGNORECASE)
    if not devices:
        raise NoiseError("no transistor found in vco_stage")
    return [(name.lower(), kind) for name, kind in devices]


def stage_deck(corner, points: list[tuple[float, float]], pbias: float, nbias: float) -> str:
    """One ring stage with its input and output held at each bias point of the cycle."""
    lines = [
        decks.supplies(),
        f"vin in 0 dc {points[0][0]:.6f} ac 1",
        f"vout hold 0 {points[0][1]:.6f}",
        "vmeas out hold 0",
        "hsense sense 0 vmeas 1",
        f"vpbias pbias 0 {pbias:.6f}",
        f"vnbias nbias 0 {nbias:.6f}",
        "xstage in out pbias nbias vdd 0 vco_stage",
        fit.SOLVER,
    ]
    control = []
    for index, (input_level, output_level) in enumerate(points):
        control += [f"alter vin dc = {input_level:.6f}", f"alter vout dc = {output_level:.6f}"]
        control += _noise_lines("v(sense)", "vin", f"stage{index}.raw")
    return "\n".join(lines + _control(control))


def control_deck(corner, vctrl: float) -> str:
    """The V-to-I and its bias references, with replica starvers that sense the ring's currents.

    The replicas' currents, each as a share of its own DC current and weighted by a half, sum at
    v(sense), which then tracks the ring's relative frequency change."""
    half = corner.vdd / 2
    lines = [
        decks.supplies(), decks.ties(),
        f"vcontrol vctrl 0 dc {vctrl:.6f} ac 1",
        "xbias vdd 0 tie_low icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias",
        "* the pump's and the slew drivers' reference inputs stood in by their diodes",
        "xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xislew islew islew 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=1",
        "xctl vdd 0 vctrl tie_low iptat ictat pbias nbias vco_control",
        "* the three stages load the bias lines",
        f"vstage mid 0 {half:.4f}",
        *[f"xst{k} mid mid pbias nbias vdd 0 vco_stage" for k in range(STAGES)],
        "cw_nbias nbias 0 5f",
        "cw_pbias pbias 0 5f",
        "* replica starvers, drains held at mid-supply",
        "xsense_top top_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35",
        "xsense_bot bot_d nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3",
        "vtop top_d top_hold 0",
        f"vtop_hold top_hold 0 {half:.4f}",
        "vbot bot_d bot_hold 0",
        f"vbot_hold bot_hold 0 {half:.4f}",
        "htop partial 0 vtop 1",
        "hbot sense partial vbot 1",
        fit.SOLVER,
    ]
    control = ["op", "let top_current = i(vtop)", "let bottom_current = i(vbot)", "print top_current bottom_current",
               "let top_gain = 0.5 / top_current", "let bottom_gain = 0.5 / bottom_current",
               "alter htop gain = top_gain", "alter hbot gain = bottom_gain",
               *_noise_lines("v(sense)", "vcontrol", "control.raw")]
    return "\n".join(lines + _control(control))


def pump_deck(corner, vctrl: float) -> str:
    """pfd_cp with UP and DN both steered to cpout, which is held at vctrl.

    The four switch gates are forced, because the detector never rests with both outputs set."""
    lines = fit._pump_stage(corner, "pout", "tie_low", "tie_low") + [
        "vmeas pout hold 0",
        f"vhold hold 0 dc {vctrl:.6f} ac 1",
        "hsense sense 0 vmeas 1",
        "* both steering switches on to cpout, both dummy switches off",
        "vforce_upb xpump.upb 0 0",
        "vforce_upd xpump.upd 0 {vdd}",
        "vforce_dn xpump.dn 0 {vdd}",
        "vforce_dnb xpump.dnb 0 0",
        fit.SOLVER,
    ]
    probes = netlists.switch_probes(corner.netlist)
    control = ["op", f"let up_current = {netlists.probe_sum(probes['up'])}",
               f"let down_current = {netlists.probe_sum(probes['down'])}",
               "print up_current down_current", *_noise_lines("v(sense)", "vhold", "pump.raw")]
    return "\n".join(lines + _control(control))


def filter_deck(corner, vctrl: float) -> str:
    """The filter between the idle pump and the VCO's input; cpout held at DC only, through 1 MH."""
    lines = fit._pump_stage(corner, "cpout", "tie_low", "tie_low", vco_input=True) + [
        "xfilter cpout vctrl 0 loop_filter",
        f"vset setnode 0 dc {vctrl:.6f} ac 1",
        "lset setnode cpout 1e6",
        ".nodeset v(xpump.qup)=0 v(xpump.qdn)=0",
        fit.SOLVER,
    ]
    return "\n".join(lines + _control(["op", *_noise_lines("v(vctrl)", "vset", "filter.raw")]))


def reference_deck(corner) -> str:
    """The reference's kit buffer at the point where its output crosses mid-supply, with its loads."""
    half = corner.vdd / 2
    lines = [
        decks.supplies(),
        f"vsrc_ref src_ref 0 dc {half:.4f} ac 1",
        f"xdrv_ref src_ref 0 0 vdrv vdrv ref {decks.CLOCK_BUFFER}",
        "* the detector's flip-flop and the window comparators",
        "xload_ff ref vdd vdd 0 0 vdd vdd load_q sky130_fd_sc_hd__dfrtp_1",
        f"vload_vbuf load_vbuf 0 {half:.4f}",
        "xload_window vdd 0 ref load_vbuf load_vbuf load_vbuf above below window_comparator",
        "cw_ref ref 0 5f",
        fit.SOLVER,
    ]
    control = [f"dc vsrc_ref 0 {corner.vdd:.4f} 20m", f"meas dc coarse when v(ref)={half:.4f} rise=1",
               "let low = coarse - 0.025", "let high = coarse + 0.025", "dc vsrc_ref $&low $&high 0.25m",
               f"meas dc switching when v(ref)={half:.4f} rise=1", "alter vsrc_ref dc = switching",
               "print switching", "destroy all", *_noise_lines("v(ref)", "vsrc_ref", "reference.raw")]
    return "\n".join(lines + _control(control))


# analysis of each run

def _printed(run, *names) -> list[float]:
    values = fit._printed(run)
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError(f"{run.folder}: {', '.join(missing)} not printed")
    return [values[name] for name in names]


def isf_analysis(corner, run, times, charges):
    waves = measure.read_wrdata(run.folder / "ring.txt")
    time = waves["time"]
    rising = measure.edges(time, waves["v(xvco.n0)"], corner.vdd / 2)
    single = charges == charges[0]
    every = isf_from_kicks(rising, times, charges)
    first = Isf(every.phases[single], every.sensitivity[single], every.period, every.shifts[single])
    doubled = Isf(every.phases[~single], every.sensitivity[~single], every.period, every.shifts[~single])
    ratio = linearity(first, doubled)

    # one undisturbed cycle before the first kick
    before = rising[rising < times[0] - 0.5 / CARRIER_HZ]
    if before.size < 3:
        raise NoiseError("fewer than three ring cycles before the first kick")
    start, end = before[-2], before[-1]
    inside = (time >= start) & (time <= end)
    charge = measure.charge(time, np.abs(waves["top"]), start, end)
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = start + (end - start) * phases / (2 * math.pi)
    points = [(float(np.interp(t, time, waves["v(xvco.n2)"])), float(np.interp(t, time, waves["v(xvco.n0)"])))
              for t in moments]
    pbias = float(np.mean(waves["v(xvco.pbias)"][inside]))
    nbias = float(np.mean(waves["v(xvco.nbias)"][inside]))
    return first, ratio, charge, phases, points, pbias, nbias


def stage_analysis(corner, run, grid) -> tuple[dict, dict]:
    white, flicker = {}, {}
    names = [name for name, _ in stage_devices(corner)]
    for index in range(BIAS_POINTS):
        vectors = read_raw(run.folder / f"stage{index}.raw")
        frequency = vectors["frequency"]
        for name, kind in stage_devices(corner):
            key = f"onoise.m.xstage.{name}.m{kind.lower()}"
            if key not in vectors or f"{key}.1overf" not in vectors:
                raise NoiseError(f"{run.folder}: no noise vector for {name} ({key})")
            level, parts = split_noise(frequency, vectors[key], vectors[f"{key}.1overf"])
            white.setdefault(name, []).append(level)
            flicker.setdefault(name, []).append(on_grid(frequency, parts, grid))
    return ({name: np.array(white[name]) for name in names},
            {name: np.array(flicker[name]) for name in names})


def _totals(vectors: dict) -> list[str]:
    """Names of each noise source's own density, leaving out its parts (MOS ".1overf", ".id"; resistor
    "_1overf", "_thermal")."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    totals = []
    for name in names:
        parent = [name[:k] for k in range(len(name)) if name[k] in "._" and name[:k] in known]
        if not parent:
            totals.append(name)
    return totals


def _group(vectors: dict, contains: str) -> tuple[np.ndarray, np.ndarray]:
    """Total and flicker density of every noise source whose name holds `contains`."""
    total = np.zeros_like(vectors["frequency"])
    flicker = np.zeros_like(total)
    chosen = [name for name in _totals(vectors) if contains in name]
    if not chosen:
        raise NoiseError(f"no noise source whose name holds {contains!r}")
    for name in chosen:
        total += vectors[name]
        flicker += vectors.get(name + ".1overf", vectors.get(name + "_1overf", 0.0))
    return total, flicker


def _instance(name: str) -> str:
    """The first two instance names in a noise source's name, so that a subcircuit's devices group."""
    path = [part for part in name.split(".")[1:] if part.startswith("x")]
    return ".".join(path[:2]) if path else name


def largest(vectors: dict, frequency: float, count: int = 3, leave_out: str | None = None) -> list[tuple[str, float]]:
    """The instances with the largest share of the output density at a frequency, each with every
    device inside it. Sources whose name holds leave_out count in neither the shares nor the total."""
    index = int(np.argmin(np.abs(np.log(vectors["frequency"] / frequency))))
    kept = [name for name in _totals(vectors) if not (leave_out and leave_out in name)]
    total = sum(vectors[name][index] for name in kept)
    if not total > 0:
        raise NoiseError(f"no noise left at {frequency:.4g} Hz to share out")
    shares: dict[str, float] = {}
    for name in kept:
        shares[_instance(name)] = shares.get(_instance(name), 0.0) + vectors[name][index] / total
    return sorted(shares.items(), key=lambda item: -item[1])[:count]


def gated(frequencies, density, share, grid, period=1 / REF_HZ) -> np.ndarray:
    """Density of a noise current that reaches the output only for a share of each period.

    A window of that share, repeated at the reference rate, folds every band k f_ref onto f with
    weight share^2 sinc^2(k share); beyond the sweep the density is held at its last value."""
    frequencies = _finite_series(frequencies, "frequencies")
    density = _finite_series(density, "density")
    share = measure._positive(share, "share")
    if share >= 1:
        raise MeasureError(f"share {share} is not below 1")
    harmonics = np.arange(1, int(100 / share) + 1)
    bands = harmonics / period
    inside = on_grid(frequencies, density, np.minimum(bands, frequencies[-1]))
    levels = np.where(bands >= frequencies[-1], density[-1], inside)
    folded = np.sum(2 * np.sinc(harmonics * share) ** 2 * levels)
    return share ** 2 * (on_grid(frequencies, density, grid) + folded)


def control_analysis(run, grid) -> tuple[np.ndarray, list]:
    """Input-referred noise at vctrl (V^2/Hz) of the V-to-I, its references and the bias block, and
    its largest sources at 1 MHz."""
    vectors = read_raw(run.folder / "control.raw")
    frequency = vectors["frequency"]
    output, replicas = vectors["onoise_spectrum"], _group(vectors, ".xsense_")[0]
    own = np.maximum(output - replicas, 0.0)
    return (on_grid(frequency, own * vectors["inoise_spectrum"] / output, grid),
            largest(vectors, 1e6, 4, leave_out=".xsense_"))


def pump_analysis(run, grid, share, buffer_names) -> tuple[np.ndarray, float]:
    """Noise current into cpout averaged over the reference cycle, and the buffer's share at 1 MHz."""
    vectors = read_raw(run.folder / "pump.raw")
    frequency = vectors["frequency"]
    total = vectors["onoise_spectrum"]
    buffer = sum(_group(vectors, name)[0] for name in buffer_names)
    return gated(frequency, total, share, grid), float(np.interp(6.0, np.log10(frequency), buffer / total))


def filter_analysis(run, grid) -> tuple[np.ndarray, float]:
    """Open-loop noise at vctrl with the pump idle, and the filter's own share of it at 1 MHz."""
    vectors = read_raw(run.folder / "filter.raw")
    frequency = vectors["frequency"]
    total = vectors["onoise_spectrum"]
    own = _group(vectors, ".xfilter.")[0]
    return on_grid(frequency, total, grid), float(np.interp(6.0, np.log10(frequency), own / total))


def reference_analysis(corner, run, grid) -> tuple[np.ndarray, float]:
    """Phase density at ref (rad^2/Hz) and the rms timing error of one edge from white noise.

    The input-referred noise becomes a timing error through the source's edge rate, and its white
    part is taken over the bandwidth of one edge, 1/(2 t_edge)."""
    vectors = read_raw(run.folder / "reference.raw")
    frequency = vectors["frequency"]
    total, flicker = _group(vectors, "")
    referred = vectors["inoise_spectrum"] / vectors["onoise_spectrum"]

    # take the white level below 10 MHz, where the buffer's gain has not yet fallen
    white, flicker = split_noise(frequency, total * referred, flicker * referred, (1e5, 1e7))
    slope = corner.vdd / REFERENCE_EDGE
    edge_variance = white / (2 * REFERENCE_EDGE) / slope ** 2
    timing = edge_variance / (REF_HZ / 2) + on_grid(frequency, flicker, grid) / slope ** 2
    return (2 * math.pi * REF_HZ) ** 2 * timing, math.sqrt(edge_variance)


# the estimate

@dataclass
class Estimate:
    grid: np.ndarray
    densities: dict
    free_running: dict
    figures: dict
    notes: list


def run(corner, parameters: Parameters, band: int, vctrl: float, records: list | None = None) -> Estimate:
    """The noise runs at the loop's 1 GHz operating point, and the jitter they give."""
    runs = fit.Runs(corner)
    grid = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), GRID_POINTS)
    print(f"noise runs at {corner.name}: band {band}, vctrl {vctrl:.4f} V, N {N}", flush=True)
    with ThreadPoolExecutor(max_workers=fit.workers()) as pool:
        period_job = pool.submit(runs.run, "noise_period", period_deck(corner, band, vctrl))
        jobs = {name: pool.submit(runs.run, f"noise_{name}", body) for name, body in (
            ("control", control_deck(corner, vctrl)), ("pump", pump_deck(corner, vctrl)),
            ("filter", filter_deck(corner, vctrl)), ("reference", reference_deck(corner)))}
        try:
            period = ring_period(corner, period_job.result())
            isf_body, times, charges = isf_deck(corner, band, vctrl, period)
            isf_run = pool.submit(runs.run, "noise_isf", isf_body).result()
            isf, ratio, qmax, bias_phases, points, pbias, nbias = isf_analysis(corner, isf_run, times, charges)
        except MeasureError as error:
            raise NoiseError(f"ISF run: {error}") from error
        stage_job = pool.submit(runs.run, "noise_stage", stage_deck(corner, points, pbias, nbias))
        finished = {name: job.result() for name, job in jobs.items()}
        stage_run = stage_job.result()
    if records is not None:
        records.extend(runs.done)

    # ring devices through the ISF
    mean, rms = isf.moments()
    print(f"  ISF from {isf.phases.size} kicks of {ISF_CHARGE * 1e15:g} fC on xvco.n0, period "
          f"{isf.period * 1e12:.2f} ps: phase shift per charge mean {mean:.4g} rad/C, rms {rms:.4g} rad/C; "
          f"charge per cycle through the top starver {qmax * 1e15:.2f} fC", flush=True)
    print("  ISF (rad/fC) at " + ", ".join(f"{x:.2f} rad {g * 1e-15:+.4f}" for x, g in
                                          sorted(zip(isf.phases, isf.sensitivity))), flush=True)
    print(f"  doubling the kick's charge multiplied its phase shift by {2 * ratio:.3f}", flush=True)
    if abs(ratio - 1) > LINEARITY_TOLERANCE:
        raise NoiseError(f"doubling the kick's charge multiplied its phase shift by {2 * ratio:.3f}, not 2")
    white, flicker = stage_analysis(corner, stage_run, grid)
    ring = ring_density(isf, bias_phases, white, flicker, grid)
    for name in white:
        print(f"  ring device {name}: white " + " ".join(f"{w:.3g}" for w in white[name]) + " A^2/Hz over the cycle",
              flush=True)

    # V-to-I and references, pump, filter, reference buffer
    loop = loop_point(parameters, band, vctrl, grid)
    referred, sources = control_analysis(finished["control"], grid)
    control = referred * loop.gain ** 2 / grid ** 2
    print("  V-to-I and references: " + ", ".join(f"{name} {part * 100:.0f}%" for name, part in sources)
          + " of the noise at 1 MHz", flush=True)
    up_on = parameters["pump_up_off"] - parameters["pump_up_on"]
    down_on = parameters["pump_down_off"] - parameters["pump_down_on"]
    share = (up_on + down_on) / 2 * REF_HZ
    if not 0 < share < 0.5:
        raise NoiseError(f"pump on-time share {share:.4g} from the fitted delays is not plausible")
    up_current, down_current = _printed(finished["pump"], "up_current", "down_current")
    expected = loop.current
    if min(abs(up_current), abs(down_current)) < 0.5 * expected:
        raise NoiseError(f"the pump is not on in its noise run: UP {up_current:.3e} A, DN {down_current:.3e} A")
    pump, buffer_share = pump_analysis(finished["pump"], grid, share,
                                       netlists.buffer_sources(corner.netlist))
    filter_noise, filter_share = filter_analysis(finished["filter"], grid)
    reference_phase, edge_jitter = reference_analysis(corner, finished["reference"], grid)
    print(f"  pump: UP {up_current * 1e6:.1f} uA, DN {down_current * 1e6:.1f} uA into cpout in the noise run; "
          f"on {up_on * 1e12:.0f} and {down_on * 1e12:.0f} ps a cycle, share {share:.4f}; "
          f"dummy-node buffer {buffer_share * 100:.2g}% of the on-state noise at 1 MHz", flush=True)
    print(f"  filter: its own resistors give {filter_share * 100:.1f}% of the open-loop noise at vctrl at 1 MHz",
          flush=True)
    print(f"  reference buffer: {edge_jitter * 1e15:.1f} fs rms a ref edge from its white noise", flush=True)

    # closed loop
    free_running = {"ring": ring, "vco_control": control}
    densities = output_densities(loop, grid, free_running, pump, filter_noise, reference_phase)
    figures = {}
    total = sum(densities.values())
    figures["jitter_ps"] = density_jitter(grid, total) * 1e12
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = density_jitter(grid, densities[name]) * 1e12
    free = ring + control
    at_1mhz = float(np.interp(6.0, np.log10(grid), np.log10(free)))
    figures.update({
        "isf_gamma_rms": rms * qmax,
        "isf_gamma_dc": mean * qmax,
        "isf_qmax_fc": qmax * 1e15,
        "isf_doubled_shift_ratio": 2 * ratio,
        "free_running_1mhz_dbc": 10 * at_1mhz - 10 * math.log10(2),
        "phase_noise_1mhz_dbc": float(ssb_dbc(np.interp(1e6, grid, total))),
    })
    notes = [f"loop at N {N}, band {band}, vctrl {vctrl:.4f} V, {loop.temperature:g} C: "
             f"Kv {loop.gain / 1e6:.1f} MHz/V, Icp {loop.current * 1e6:.1f} uA"]
    estimate = Estimate(grid, densities, free_running, figures, notes)
    write_csv(corner.workdir / "noise" / "phase_noise.csv", estimate)
    return estimate


def write_csv(path: Path, estimate: Estimate) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    total = sum(estimate.densities.values())
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *[f"{name}_dbc" for name in SOURCES], "total_dbc", "free_running_dbc"])
        free = sum(estimate.free_running.values())
        for k, frequency in enumerate(estimate.grid):
            writer.writerow([f"{frequency:.6g}", *[f"{ssb_dbc(estimate.densities[name][k]):.3f}" for name in SOURCES],
                             f"{ssb_dbc(total[k]):.3f}", f"{ssb_dbc(free[k]):.3f}"])
