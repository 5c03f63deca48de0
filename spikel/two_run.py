# Loop bench in two runs

import dataclasses
import math
import re
import resource
import sys

import numpy as np

from spikel import decks, fit, measure, model, netlists, ripple
from spikel.parameters import ModelError
from spikel.runs import ROOT, SOLVERS, RunError, run_deck

REF_HZ = 50e6
MODULUS = 10
TARGET_HZ = 2 * MODULUS * REF_HZ
EDGE = 150e-12
STAND_INS = ROOT / "benches" / "loop" / "stand_ins.sp"
STOOD_IN = ("vco", "out_buffer", "prescaler", "counter")

# The fit runs and the transistor runs share one step, so the ring's numerical frequency error is
# the same in both and does not show up as a preset shift.
STEP = 20e-12

# KLU is tried first on the whole loop. At tt_1v80_25C its operating point converged where the
# plain setting's fell back, and a ten-cycle run took 11% less CPU.
LOOP_SOLVER = SOLVERS[1]

# fit runs
WINDOW_LOW = 10 / 36
WINDOW_HIGH = 24 / 36
WINDOW_POINTS = 5
BAND_RATIO = 1.12
FIT_STOP = 30e-9
FIT_SETTLE = 10e-9
DIVIDER_STOP = 45e-9
DIVIDER_EDGE = 50e-12
PRESET_TOLERANCE = 0.0005
PRESET_TRIES = 4
NEAREST_POINT = 10e-3

# settling run
PHASE_STEP = 1e-9
# The pump's cascode gate lines take about 150 ns to settle after the code comes on (schematic,
# ss_1v71_125C, 2026-12-21), so the reference runs in step with fb for seven cycles before the
# phase step.
LEAD_IN_CYCLES = 7
SETTLING_CYCLES = 100
HOLD_CYCLES = 40
SETTLING_MAX_STEP = 200e-12
STAND_IN_TOLERANCE = 1e-4

# start runs
START_TOLERANCE = 0.001
START_RUN = 55e-9
START_SETTLE = 20e-9
START_WINDOW = 10e-9

# transistor runs
RUN_CYCLES = 8
REF_MOVE = 300e-12

# model
MODEL_PARTS = ("tuning", "pump", "filter", "dividers")
AGREEMENT_TAIL = 8


# runs

def _cpu_minutes() -> float:
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def timed_run(corner, name: str, body: str, circuit: str | None = None, first: str = SOLVERS[0]):
    """run_deck, printing the CPU time that the run took."""
    before = _cpu_minutes()
    folder = run_deck(corner, name, body, circuit, first)
    print(f"  {name}: {(_cpu_minutes() - before) * 60:.0f} s of CPU", flush=True)
    return folder


# tuning curve

class TuningCurve:
    """Monotone piecewise-cubic frequency against control voltage through measured points,
    continued in straight lines beyond the end points."""

    def __init__(self, voltages, hertz):
        order = np.argsort(voltages)
        v = np.asarray(voltages, dtype=float)[order]
        f = np.asarray(hertz, dtype=float)[order]
        if v.size < 2 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(f)):
            raise measure.MeasureError("a tuning curve needs two or more finite points")
        if np.any(np.diff(v) <= 0):
            raise measure.MeasureError("two tuning points share a control voltage")
        steps = np.diff(f)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise measure.MeasureError("the tuning points are not monotonic")
        self.voltages, self.hertz = v, f
        self.slopes = _monotone_slopes(v, f)

    def _pieces(self):
        """Each segment's lower voltage and the coefficients of its cubic in (x - lower)."""
        v, f, d = self.voltages, self.hertz, self.slopes
        for k in range(v.size - 1):
            width = v[k + 1] - v[k]
            secant = (f[k + 1] - f[k]) / width
            yield v[k], (f[k], d[k], (3 * secant - 2 * d[k] - d[k + 1]) / width,
                         (d[k] + d[k + 1] - 2 * secant) / width ** 2)

    def __call__(self, x: float) -> float:
        return self._evaluate(float(x))[0]

    def slope(self, x: float) -> float:
        return self._evaluate(float(x))[1]

    def _evaluate(self, x: float) -> tuple[float, float]:
        v, f, d = self.voltages, self.hertz, self.slopes
        if x <= v[0]:
            return f[0] + d[0] * (x - v[0]), d[0]
        if x >= v[-1]:
            return f[-1] + d[-1] * (x - v[-1]), d[-1]
        for lower, (c0, c1, c2, c3) in self._pieces():
            if x >= lower:
                s = x - lower
                value = c0 + s * (c1 + s * (c2 + s * c3))
                gradient = c1 + s * (2 * c2 + 3 * s * c3)
        return value, gradient

    def voltage_for(self, target: float) -> float:
        """The control voltage inside the points' span that gives target, by bisection."""
        low, high = self.voltages[0], self.voltages[-1]
        rising = self.hertz[-1] > self.hertz[0]
        if not min(self.hertz[0], self.hertz[-1]) <= target <= max(self.hertz[0], self.hertz[-1]):
            raise measure.MeasureError(f"{target / 1e6:.1f} MHz lies outside the tuning points "
                                       f"({self.hertz[0] / 1e6:.1f} to {self.hertz[-1] / 1e6:.1f} MHz)")
        for _ in range(60):
            middle = (low + high) / 2
            if (self(middle) < target) == rising:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def spice(self, name: str = "tuning_hz") -> str:
        """The curve as an ngspice function of one argument, x."""
        v, f, d = self.voltages, self.hertz, self.slopes
        text = f"({_spice(f[-1])} + {_spice(d[-1])}*(x - {_spice(v[-1])}))"
        for lower, coefficients in reversed(list(self._pieces())):
            c0, c1, c2, c3 = (_spice(c) for c in coefficients)
            s = f"(x - {_spice(lower)})"
            piece = f"({c0} + {s}*({c1} + {s}*({c2} + {s}*{c3})))"
            upper = v[np.searchsorted(v, lower) + 1]
            text = f"(x < {_spice(upper)} ? {piece} : {text})"
        text = f"(x < {_spice(v[0])} ? ({_spice(f[0])} + {_spice(d[0])}*(x - {_spice(v[0])})) : {text})"
        return f".func {name}(x) {{{text}}}"


def _spice(value: float) -> str:
    return f"{value:.12g}" if value >= 0 else f"({value:.12g})"


def _monotone_slopes(v: np.ndarray, f: np.ndarray) -> np.ndarray:
    """Fritsch-Carlson end-point and interior slopes, which keep the cubic pieces monotone."""
    width = np.diff(v)
    secant = np.diff(f) / width
    if v.size == 2:
        return np.full(2, secant[0])

    # weighted harmonic mean inside
    slopes = np.zeros(v.size)
    for k in range(1, v.size - 1):
        if secant[k - 1] * secant[k] > 0:
            left, right = 2 * width[k] + width[k - 1], width[k] + 2 * width[k - 1]
            slopes[k] = (left + right) / (left / secant[k - 1] + right / secant[k])

    # three-point ends, limited to keep the end pieces monotone
    for end, (h0, h1, s0, s1) in ((0, (width[0], width[1], secant[0], secant[1])),
                                  (-1, (width[-1], width[-2], secant[-1], secant[-2]))):
        slope = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1)
        if slope * s0 <= 0:
            slope = 0.0
        elif s0 * s1 <= 0 and abs(slope) > 3 * abs(s0):
            slope = 3 * s0
        slopes[end] = slope
    return slopes


# fit runs

@dataclasses.dataclass
class StandIns:
    band: int
    curve: TuningCurve
    preset: float
    buffer_delay: float
    prescaler_delay: float
    counter_delay: float
    fb_edge: float

    @property
    def kv(self) -> float:
        return self.curve.slope(self.preset)


def oscillator_body(band: int, voltages: list[float], vectors: list[str]) -> str:
    """One ngspice run of the oscillator deck at one band, the control voltage stepped with alter
    between transients."""
    saved = " ".join(vectors)
    lines = [decks.oscillator(band, voltages[0]), decks.SOLVER, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {saved}"]
    for index, voltage in enumerate(voltages):
        lines += [f"alter vcontrol dc = {voltage:.6f}", f"tran {STEP:.3e} {FIT_STOP:.3e}",
                  f"wrdata point{index}.txt {saved}", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


# The counter is clocked from a kit buffer here and not by the ring, because the operating point of
# the ring, prescaler and counter together did not converge (tt_1v80_25C, band 6 at 0.50 V).
def divider_body(period: float) -> str:
    """Prescaler and counter clocked at the oscillator's period, fb loaded as in the loop."""
    nets = decks.tied(decks.binary_bits("m", MODULUS))
    modulus = " ".join(nets[f"m{i}"] for i in range(4))
    return "\n".join([
        decks.supplies(),
        decks.ties(),
        decks.clock_driver("tap", period, period / 2, DIVIDER_EDGE),
        "xpre vdd 0 tap tie_low half prescaler",
        f"xcount vdd 0 half {modulus} tie_low fb counter",
        "* fb into the detector's flop and the logic's buffer",
        "xdetector fb vdd vdd 0 0 vdd vdd detector_q sky130_fd_sc_hd__dfrtp_1",
        f"xfbload fb 0 0 vdrv vdrv fb_logic {decks.BUFFER}",
        "* wire estimates of the top level",
        "cw_tap tap 0 5f",
        "cw_half half 0 5f",
        "cw_fb fb 0 10f",
        decks.SOLVER,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(tap) v(half) v(fb)",
        f"tran {STEP:.3e} {DIVIDER_STOP:.3e}",
        "wrdata waves.txt v(tap) v(half) v(fb)",
        ".endc",
    ])


def oscillator_points(corner, band: int, voltages: list[float], name: str,
                      vectors=("v(clk_out)",)) -> list[dict[str, np.ndarray]]:
    folder = timed_run(corner, name, oscillator_body(band, voltages, list(vectors)))
    return [measure.read_wrdata(folder / f"point{index}.txt") for index in range(len(voltages))]


def output_hertz(corner, waves: dict[str, np.ndarray]) -> float:
    rising = measure.edges(waves["time"], waves["v(clk_out)"], corner.vdd / 2)
    return measure.frequency(rising, t_start=FIT_SETTLE)


def oscillator_frequencies(corner, band: int, voltages: list[float], name: str) -> list[float]:
    hertz = [output_hertz(corner, waves) for waves in oscillator_points(corner, band, voltages, name)]
    for voltage, value in zip(voltages, hertz):
        print(f"  band {band} at {voltage:.5f} V: {value / 1e6:.3f} MHz", flush=True)
    return hertz


def preset_band(corner, centre: float) -> tuple[int, float]:
    """The band nearest the target at the window's centre, with its frequency there.

    The search assumes that the frequency rises with the band, and it fails if it finds otherwise."""
    measured = {}
    band = 4
    for _ in range(8):
        measured[band] = oscillator_frequencies(corner, band, [centre], f"fit_band{band}")[0]
        below = max((b for b in measured if measured[b] < TARGET_HZ), default=None)
        above = min((b for b in measured if measured[b] >= TARGET_HZ), default=None)
        if below is not None and above is not None and above - below == 1:
            break
        if below == 7 and above is None or above == 0 and below is None:
            break

        # guess from the nearer side, inside the bands still open
        sides = [b for b in (below, above) if b is not None]
        nearest = min(sides, key=lambda b: abs(math.log(measured[b] / TARGET_HZ)))
        guess = nearest + round(math.log(TARGET_HZ / measured[nearest]) / math.log(BAND_RATIO))
        band = min(max(guess, 0 if below is None else below + 1), 7 if above is None else above - 1)
        if band in measured:
            raise RunError(f"the bands are not in order of frequency at {centre:.4f} V: "
                           + ", ".join(f"band {b} {measured[b] / 1e6:.1f} MHz" for b in sorted(measured)))
    sides = [b for b in (below, above) if b is not None]
    chosen = min(sides, key=lambda b: abs(measured[b] - TARGET_HZ))
    return chosen, measured[chosen]


def preset_point(corner, band: int, control: float, name: str) -> tuple[float, float]:
    """Frequency at the preset, and the output chain's delay from ring to tap."""
    waves = oscillator_points(corner, band, [control], name, ("v(clk_out)", "v(ring)", "v(tap)"))[0]
    level = corner.vdd / 2
    tap = measure.edges(waves["time"], waves["v(tap)"], level)[-1]
    delay = measure.delay_from_latest(measure.edges(waves["time"], waves["v(ring)"], level), tap)
    return output_hertz(corner, waves), delay


def divider_delays(corner, period: float) -> tuple[float, float, float]:
    """Prescaler and counter delays, and the 20 to 80% time of fb, at the last fb edge of a run."""
    folder = timed_run(corner, "fit_divider", divider_body(period))
    waves = measure.read_wrdata(folder / "waves.txt")
    time, level = waves["time"], corner.vdd / 2
    fb = measure.edges(time, waves["v(fb)"], level)[-1]
    counter = measure.delay_from_latest(measure.edges(time, waves["v(half)"], level), fb)
    prescaler = measure.delay_from_latest(measure.edges(time, waves["v(tap)"], level), fb - counter)
    edge = measure.rise_time(time, waves["v(fb)"], 0.2 * corner.vdd, 0.8 * corner.vdd, fb)
    return prescaler, counter, edge


def fit_blocks(corner) -> StandIns:
    """Tuning curve over the window at the preset band, and the divider, from short transistor runs."""
    grid = list(np.round(np.linspace(WINDOW_LOW, WINDOW_HIGH, WINDOW_POINTS) * corner.vdd, 5))
    centre = grid[WINDOW_POINTS // 2]
    band, centre_hz = preset_band(corner, centre)
    print(f"  band {band} is nearest {TARGET_HZ / 1e6:.0f} MHz at {centre:.5f} V", flush=True)

    # the window at that band
    others = [v for v in grid if v != centre]
    points = dict(zip(others, oscillator_frequencies(corner, band, others, "fit_window")))
    points[centre] = centre_hz

    # the preset from the curve, checked with a run that also times the output chain
    for attempt in range(PRESET_TRIES):
        curve = TuningCurve(list(points), list(points.values()))
        preset = round(curve.voltage_for(TARGET_HZ), 5)
        hertz, buffer_delay = preset_point(corner, band, preset, f"fit_preset{attempt}")
        print(f"  band {band} at {preset:.5f} V: {hertz / 1e6:.3f} MHz", flush=True)
        for voltage in [v for v in points if abs(v - preset) < NEAREST_POINT]:
            del points[voltage]
        points[preset] = hertz
        if abs(hertz / TARGET_HZ - 1) < PRESET_TOLERANCE:
            break
    else:
        raise RunError(f"the preset did not reach {TARGET_HZ / 1e6:.0f} MHz within "
                       f"{PRESET_TOLERANCE:.2%} in {PRESET_TRIES} tries")

    prescaler_delay, counter_delay, fb_edge = divider_delays(corner, 1 / hertz)
    curve = TuningCurve(list(points), list(points.values()))
    return StandIns(band, curve, preset, buffer_delay, prescaler_delay, counter_delay, fb_edge)


# stand-ins

def stand_in_corner(corner, fitted: StandIns):
    """The corner with a block file of its own: the real pump, filter, bias and comparators, and
    the fitted stand-ins for the oscillator, output chain and divider."""
    text = corner.netlist.read_text()
    for block in STOOD_IN:
        text, count = re.subn(rf"^\.subckt\s+{block}\s.*?^\.ends\b[^\n]*\n?", "", text,
                              flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if count != 1:
            raise RunError(f"{corner.netlist} holds {count} definitions of {block}, not one")
    workdir = corner.workdir / "settling"
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / "blocks.spice"
    netlist.write_text("\n".join([
        text,
        "* fitted at this corner by the loop bench",
        fitted.curve.spice(),
        f".param frame_hz={TARGET_HZ:.6g} buffer_delay={fitted.buffer_delay:.6e} "
        f"prescaler_delay={fitted.prescaler_delay:.6e} counter_delay={fitted.counter_delay:.6e} "
        f"fb_edge={fitted.fb_edge:.6e}",
        STAND_INS.read_text(),
    ]))
    return dataclasses.replace(corner, netlist=netlist, workdir=workdir)


# start runs

def transient(stop: float, vectors: list[str], max_step: float = STEP, accuracy: str = "",
              dump_at: float | None = None) -> str:
    """The analysis lines. With dump_at, every node's voltage is written to state.txt at the first
    time step past it and the run goes on."""
    saved = " ".join(vectors)
    analysis = f"tran {STEP:.3e} {stop:.6e} 0 {max_step:.3e}"
    if dump_at is not None:
        analysis = "\n".join([f"stop when time > {dump_at:.6e}", analysis, "wrnodev state.txt",
                               "delete all", "resume"])
    return f"""
{decks.SOLVER}
{accuracy}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=14
save {saved}
{analysis}
wrdata waves.txt {saved}
.endc
"""


def resumed_runs(runs: list[tuple[str, float, str]], vectors: list[str]) -> str:
    """The analysis lines of runs that each start from the written state (uic), one after another
    in one ngspice session, so the netlist is read once. Each run is (label, stop, control lines
    that set it up) and writes waves_<label>.txt."""
    saved = " ".join(vectors)
    analyses = []
    for label, stop, setup in runs:
        analyses += [setup, f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e} uic", f"wrdata waves_{label}.txt {saved}"]
    return "\n".join(["", decks.SOLVER, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "set numdgt=14", f"save {saved}", *analyses, ".endc", ""])


def read_state(path) -> tuple[float, list[str]]:
    """The time and the .ic lines of a state that ngspice's wrnodev wrote."""
    text = path.read_text() if path.is_file() else ""
    recorded = re.search(r"^\* Recorded at simulation time: (\S+)$", text, re.MULTILINE)
    lines = [line for line in text.splitlines() if line.startswith(".ic v(")]
    if not recorded or not any(line.startswith(".ic v(xpll.vctrl)") for line in lines):
        raise RunError(f"{path} holds no state with vctrl")
    return float(recorded.group(1)), lines


def resumed(deck: str, lines: list[str]) -> str:
    """A deck whose .ic presets give way to every node's voltage from a written state."""
    kept = [line for line in deck.splitlines() if not line.startswith(".ic ")]
    return "\n".join(kept + lines)


@dataclasses.dataclass
class Start:
    switch_at: float
    feedback: float
    driver_delay: float
    hertz: float
    control: float
    folder: object


def start(corner, band: int, state: dict[str, float], name: str, stand_ins: bool) -> Start:
    """Run the start-up with the reference following the divider and the pump off, and choose the
    switch.

    The output frequency is taken before the switch, from clk_out on transistors or from the
    stand-in oscillator's phase. On transistors the run also writes its state at START_SETTLE, from
    which the transistor runs go on."""
    probe = "v(xpll.ring)" if stand_ins else "v(clk_out)"
    vectors = ["v(ref)", "v(fb)", "v(fb_logic)", "v(xpll.vctrl)", probe]
    deck = decks.loop(band, state["vctrl"], START_RUN, START_RUN, MODULUS, state=state, pump_on=START_RUN)
    if stand_ins:
        body = transient(START_RUN, vectors, SETTLING_MAX_STEP, ".options trtol=1")
    else:
        body = transient(START_RUN, vectors, dump_at=START_SETTLE)
    folder = timed_run(corner, name, deck + body, "settling" if stand_ins else "loop", LOOP_SOLVER)
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    if abs(waves["v(xpll.vctrl)"][0] - state["vctrl"]) > 1e-3:
        raise RunError(f"vctrl starts at {waves['v(xpll.vctrl)'][0]:.4f} V, not at its preset "
                       f"{state['vctrl']:.4f} V")

    # switch while fb is low, after the oscillator and the counter have started
    level = corner.vdd / 2
    switch_at, feedback = measure.switch_point(time, waves["v(fb)"], level, START_SETTLE)

    # delay of the mux and clock buffer, from fb_logic to ref
    sources = measure.edges(time, waves["v(fb_logic)"], level)
    outputs = measure.edges(time, waves["v(ref)"], level)
    delays = [outputs[outputs > s][0] - s for s in sources[sources > START_SETTLE] if np.any(outputs > s)]
    if not delays:
        raise RunError(f"no ref edge follows fb_logic in {folder}")

    # output frequency and control voltage before the switch
    window = (switch_at - START_WINDOW, switch_at)
    if stand_ins:
        phase = np.interp(window, time, waves[probe])
        hertz = TARGET_HZ + (phase[1] - phase[0]) / START_WINDOW
    else:
        hertz = measure.frequency(measure.edges(time, waves[probe], level), *window)
    control = measure.mean_value(time, waves["v(xpll.vctrl)"], *window)
    return Start(switch_at, feedback, float(np.median(delays)), hertz, control, folder)


def source_edge(begun: Start, error: float, clock_delay: float | None = None) -> float:
    """Time of the clock source's first edge that puts ref `error` ahead of fb at the detector.

    Without a measured delay through the mux's clock input, the delay through its fb_logic input
    stands in."""
    delay = begun.driver_delay if clock_delay is None else clock_delay
    edge = begun.feedback - error - delay - EDGE / 2
    if edge <= begun.switch_at:
        raise RunError("the first clock edge would come before the switch")
    return edge


# settling run

def lead_in_shift(curve: TuningCurve, preset: float, control: float) -> float:
    """The frequency at `control`, the control voltage at the phase step, against the preset's, as a
    fraction. The lead-in moves vctrl by the pump's net charge while its bias settles; the model starts
    from the voltage at the step, so the step must lie inside the stand-in's measured tuning points."""
    if not math.isfinite(control):
        raise RunError(f"no control voltage at the phase step ({control})")
    low, high = float(curve.voltages[0]), float(curve.voltages[-1])
    if not low <= control <= high:
        raise RunError(f"vctrl is {control:.5f} V at the phase step, outside the stand-in's tuning points "
                       f"from {low:.5f} to {high:.5f} V")
    return curve(control) / curve(preset) - 1


@dataclasses.dataclass
class Settled:
    state: dict[str, float]
    errors: np.ndarray
    final_error: float
    settled_error: float
    first_error: float
    clock_delay: float
    step_control: float
    lead_in_shift: float


def settling_run(corner, fitted: StandIns) -> Settled:
    """The loop on stand-ins, from the preset with a phase step, settled and held."""
    state = {node: fitted.preset for node in decks.PRESET_NODES}
    begun = start(corner, fitted.band, state, "settling_start", stand_ins=True)
    print(f"  start at {fitted.preset:.5f} V gives {begun.hertz / 1e6:.3f} MHz at {begun.control:.5f} V "
          "before the switch", flush=True)
    if abs(begun.hertz / fitted.curve(begun.control) - 1) >= STAND_IN_TOLERANCE:
        raise RunError(f"the stand-ins run at {begun.hertz / 1e6:.4f} MHz at {begun.control:.5f} V, "
                       f"against {fitted.curve(begun.control) / 1e6:.4f} MHz fitted")

    # run the clock in step with fb while the pump settles, then step its phase
    first = source_edge(begun, 0.0)
    stepped = first + LEAD_IN_CYCLES / REF_HZ - PHASE_STEP
    stop = stepped + SETTLING_CYCLES / REF_HZ - 1e-9
    print(f"  switch and pump on at {begun.switch_at * 1e9:.2f} ns, first clock edge at {first * 1e9:.2f} ns, "
          f"phase step at {stepped * 1e9:.2f} ns", flush=True)
    nodes = [f"v(xpll.{node})" for node in decks.PRESET_NODES]
    vectors = ["v(ref)", "v(fb)", *nodes]
    deck = decks.loop(fitted.band, fitted.preset, begun.switch_at, first, MODULUS, state=state,
                      pump_on=begun.switch_at, lead_in=LEAD_IN_CYCLES, advance=PHASE_STEP,
                      stepped_edges=SETTLING_CYCLES + 1)
    # KLU: against Sparse 1.3 on the same deck, the same iterations in 28% less CPU, and phase errors
    # within 6.7 ps of a 900 ps step (ss_1v71_125C, extracted pump, 2026-12-21)
    folder = timed_run(corner, "settling", deck + transient(stop, vectors, SETTLING_MAX_STEP, ".options trtol=1"),
                       "settling", LOOP_SOLVER)
    waves = measure.read_wrdata(folder / "waves.txt")
    time, level = waves["time"], corner.vdd / 2

    # phase error at every reference edge after the step
    reference = measure.edges(time, waves["v(ref)"], level)
    reference = reference[reference > stepped]
    if not reference.size:
        raise RunError(f"no reference edge after the phase step in {folder}")
    _, errors = measure.phase_errors(reference, measure.edges(time, waves["v(fb)"], level))
    if errors.size != SETTLING_CYCLES:
        raise RunError(f"{errors.size} reference edges after the step, not {SETTLING_CYCLES}")

    # control voltage at the step against the preset
    control = float(np.interp(reference[0], time, waves["v(xpll.vctrl)"]))
    shift = lead_in_shift(fitted.curve, fitted.preset, control)
    print(f"  vctrl at the first stepped edge {control:.5f} V, {shift:+.3%} from the preset in frequency",
          flush=True)

    # delay from the clock source's mid-point to ref, through the mux's clock input
    sources = stepped + EDGE / 2 + np.arange(SETTLING_CYCLES) / REF_HZ
    return Settled(
        state={node: float(waves[f"v(xpll.{node})"][-1]) for node in decks.PRESET_NODES},
        errors=errors,
        final_error=float(errors[-1]),
        settled_error=measure.settled_error(errors, HOLD_CYCLES),
        first_error=float(errors[0]),
        clock_delay=float(np.median(reference - sources)),
        step_control=control,
        lead_in_shift=shift,
    )


# transistor runs

def transistor_runs(corner, fitted: StandIns, settled: Settled) -> dict[str, float]:
    """Every block on transistors from the settled state: undisturbed, and ref early and late."""
    state = dict(settled.state)
    shift = None
    for attempt in range(PRESET_TRIES):
        begun = start(corner, fitted.band, state, f"transistor_start{attempt}", stand_ins=False)
        if shift is None:
            shift = begun.hertz / fitted.curve(begun.control) - 1
        print(f"  start at {state['vctrl']:.5f} V gives {begun.hertz / 1e6:.3f} MHz at {begun.control:.5f} V "
              "before the switch", flush=True)
        if abs(begun.hertz / TARGET_HZ - 1) < START_TOLERANCE:
            break

        # move the whole filter by the frequency error
        step = (TARGET_HZ - begun.hertz) / fitted.kv
        state = {node: voltage + step for node, voltage in state.items()}
    else:
        raise RunError(f"the transistor start did not reach {TARGET_HZ / 1e6:.0f} MHz within "
                       f"{START_TOLERANCE:.1%} in {PRESET_TRIES} tries")

    # three runs from the start's state, the reference placed at the settled error and moved either way
    # Each run goes on from the state that the start run wrote before its switch, so it makes no
    # operating point and does not repeat the start-up. Its times are counted from that state, and it
    # takes KLU whichever setting the start's operating point needed.
    first = source_edge(begun, settled.final_error, settled.clock_delay)
    origin, lines = read_state(begun.folder / "state.txt")
    vectors = ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.vctrl)", "i(vdd)"]
    deck = decks.loop(fitted.band, state["vctrl"], begun.switch_at - origin, first - origin, MODULUS,
                      state=state, pump_on=begun.switch_at - origin)
    # The three runs differ only in the clock's first edge, so they share one ngspice session, and the
    # netlist, which takes about 20 s of CPU to read, is read once (ff_1v89_m40C, 2026-12-22).
    runs = [(label, first + move + RUN_CYCLES / REF_HZ + 2e-9 - origin,
             decks.clock_alter(first + move - origin, corner.vdd))
            for label, move in (("undisturbed", 0.0), ("early", -REF_MOVE), ("late", REF_MOVE))]
    folder = timed_run(corner, "transistor_runs", resumed(deck, lines) + resumed_runs(runs, vectors), None,
                       LOOP_SOLVER)
    waves = {}
    for label, _, _ in runs:
        waves[label] = measure.read_wrdata(folder / f"waves_{label}.txt")
        waves[label]["time"] = waves[label]["time"] + origin

    # count, ripple and power over the undisturbed run's cycles
    run = waves["undisturbed"]
    time, level = run["time"], corner.vdd / 2
    reference = measure.edges(time, run["v(ref)"], level)
    reference = reference[reference > first][:RUN_CYCLES + 1]
    if reference.size != RUN_CYCLES + 1:
        raise RunError(f"{reference.size} reference edges in the undisturbed run, not {RUN_CYCLES + 1}")
    counts = measure.cycles_per_reference(reference, measure.edges(time, run["v(clk_out)"], level))
    kv = fitted.curve.slope(settled.state["vctrl"])
    ripple = measure.ripple_fundamental(time, run["v(xpll.vctrl)"], REF_HZ, reference[0], RUN_CYCLES)
    power = measure.mean_power(time, run["i(vdd)"], corner.vdd, reference[0], reference[-1])
    _, errors = measure.phase_errors(reference, measure.edges(time, run["v(fb)"], level))

    # control voltage over the eight cycles, each moved run against the undisturbed one
    # The mean over the cycles is the correction that the loop made, and the sign of the last
    # cycle's alone follows the overshoot of the phase response.
    window = (reference[0] - decks.REF_PERIOD / 2, reference[-1] - decks.REF_PERIOD / 2)
    undisturbed = measure.mean_value(time, run["v(xpll.vctrl)"], *window)
    moves = {label: measure.mean_value(waves[label]["time"], waves[label]["v(xpll.vctrl)"], *window) - undisturbed
             for label in ("early", "late")}
    wrong = measure.wrong_corrections([-REF_MOVE, REF_MOVE], [moves["early"], moves["late"]], kv)

    return {
        "preset_shift_pct": shift * 100,
        "vco_mhz": counts.mean() * REF_HZ / 1e6,
        "spur_dbc": measure.spur_dbc(kv, ripple, REF_HZ),
        "power_mw": power * 1e3,
        "correction_sign": wrong,
        "early_vctrl_mv": moves["early"] * 1e3,
        "late_vctrl_mv": moves["late"] * 1e3,
        "start_error_ps": errors[0] * 1e12,
        "end_error_ps": errors[-1] * 1e12,
        "ripple_uv": ripple * 1e6,
        "kv_mhz_per_v": kv / 1e6,
        "start_vctrl_v": state["vctrl"],
    }


# model

def model_comparison(corner, fitted: StandIns, settled: Settled, spur_dbc: float) -> dict[str, float]:
    """The model fitted at the corner for the preset band, started from the settling run's state,
    against the settling run's phase errors and the undisturbed run's spur."""
    # fit this band, pump, filter and divider at the corner's temperature alone, the only one the
    # comparison reads
    parameters = fit.fit(corner, parts=MODEL_PARTS, bands=(fitted.band,), temperatures=(corner.temp,))
    parameters.to_json(corner.workdir / "model_parameters.json")

    # step response from the settling run's control voltage and phase error at the first stepped edge
    loop = model.Loop(parameters, corner.temp, vctrl=settled.step_control, band=fitted.band,
                      phase_error=settled.first_error, n=2 * MODULUS)
    cycles = [loop.cycle(pd=0, cal=0, m=MODULUS, cp_code=MODULUS, band=fitted.band, band_fast=0,
                         temperature_c=corner.temp) for _ in range(SETTLING_CYCLES)]
    errors = np.array([cycle.phase_error for cycle in cycles])

    # spur at the model's own lock point for the target
    tuning = model.Tuning(parameters)
    control = tuning.voltage_for(TARGET_HZ, fitted.band, corner.temp)
    if control is None:
        raise ModelError(f"the model's band {fitted.band} does not reach {TARGET_HZ / 1e6:.0f} MHz")
    ripple_v = ripple.ripple_fundamental(parameters, 2 * MODULUS, control, corner.temp)
    predicted = model.spur_dbc(tuning.gain(control, fitted.band, corner.temp), ripple_v, REF_HZ)

    return {
        "agreement_pct": measure.step_agreement(settled.errors, errors, PHASE_STEP, AGREEMENT_TAIL),
        "model_start_mhz": cycles[0].frequency / 1e6,
        "model_final_error_ps": errors[-1] * 1e12,
        "model_spur_dbc": predicted,
        "spur_error_db": abs(predicted - spur_dbc),
    }


# bench

def _report(title: str, figures: dict[str, float]) -> None:
    print(f"# {title}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(corner) -> int:
    """Run the bench at one corner, print its figures under the run that made each, and return the
    exit status."""
    started = _cpu_minutes()
    try:
        # the spur row holds the drawn pump, so a schematic pfd_cp fails the bench
        drawn = netlists.require_extracted(corner.netlist)
        print(f"{netlists.DRAWN} from its extraction: {drawn['devices']} devices, "
              f"{drawn['wiring_fF']:.0f} fF of wiring", flush=True)

        print("fit runs: oscillator, output chain and divider on transistors", flush=True)
        fitted = fit_blocks(corner)
        fit_cpu = _cpu_minutes() - started
        print(f"  stand-ins: band {fitted.band}, {fitted.preset:.5f} V, Kv {fitted.kv / 1e6:.1f} MHz/V, "
              f"delays {fitted.buffer_delay * 1e12:.1f}, {fitted.prescaler_delay * 1e12:.1f} and "
              f"{fitted.counter_delay * 1e12:.1f} ps, fb edge {fitted.fb_edge * 1e12:.1f} ps", flush=True)

        print("settling run: pfd_cp, loop_filter, bias and window_comparator on transistors, "
              "the oscillator and divider stood in", flush=True)
        settled = settling_run(stand_in_corner(corner, fitted), fitted)
        settling_cpu = _cpu_minutes() - started - fit_cpu

        print("transistor runs: every block on transistors, from the settled state", flush=True)
        transistor = transistor_runs(corner, fitted, settled)
        transistor_cpu = _cpu_minutes() - started - fit_cpu - settling_cpu

        print("model: fitted for the preset band, started from the settling run's state", flush=True)
        compared = model_comparison(corner, fitted, settled, transistor["spur_dbc"])
        model_cpu = _cpu_minutes() - started - fit_cpu - settling_cpu - transistor_cpu
    except (RunError, fit.FitError, ModelError, measure.MeasureError, netlists.NetlistError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    _report("fit runs (transistors)", {
        "preset_band": fitted.band,
        "preset_v": fitted.preset,
        "divider_delay_ps": (fitted.buffer_delay + fitted.prescaler_delay + fitted.counter_delay) * 1e12,
        "fit_cpu_minutes": fit_cpu,
    })
    _report("settling run (stand-in oscillator and divider)", {
        "settled_error_ps": settled.settled_error * 1e12,
        "first_error_ps": settled.first_error * 1e12,
        "step_vctrl_v": settled.step_control,
        "lead_in_shift_pct": settled.lead_in_shift * 100,
        "final_error_ps": settled.final_error * 1e12,
        "settling_cpu_minutes": settling_cpu,
    })
    _report("transistor runs (every block on transistors)",
            {**transistor, "transistor_cpu_minutes": transistor_cpu})
    _report("model against the settling run and the undisturbed transistor run (model)",
            {**compared, "model_cpu_minutes": model_cpu})
    _report("whole bench", {"cpu_minutes": _cpu_minutes() - started})
    return 0
