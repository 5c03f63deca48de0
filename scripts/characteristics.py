#!/usr/bin/env python3
"""Clock user's figures for the datasheet, at the three corners, written to doc/characteristics.rst."""

import argparse
import csv
import datetime
import json
import resource
import statistics
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import cocotb_runs, decks, fit, measure, model  # noqa: E402
from spikel.netlists import NetlistError  # noqa: E402
from spikel.parameters import ModelError, Parameters  # noqa: E402
from spikel.runs import SOLVERS, RunError, corner_from_environment, run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "characteristics.rst"
CORNERS = ("tt_1v80_25C", "ss_1v71_125C", "ff_1v89_m40C")
TYPICAL = "tt_1v80_25C"
# leakage is worst hot, so power-down is also run at 125 C at the corners that are not hot already
HOT = {"tt_1v80_25C": "tt_1v80_125C", "ff_1v89_m40C": "ff_1v89_125C"}
BENCH = "characteristics"
REF_HZ = 50e6

# output clock runs
CLOCK_TARGETS = (600e6, 1000e6)
CLOCK_BANDS = range(8)
# the run ends 1 ns after the window so that an edge at its end is whole
CLOCK_STOP = 41e-9
CLOCK_WINDOW = (15e-9, 40e-9)
CLOCK_STEP = 2e-12
CLOCK_TOLERANCE = 0.03
LOW_SHARE, HIGH_SHARE = 0.2, 0.8
WINDOW_CENTRE = 0.85 / 1.8

# power-down run
PD_STOP = 70e-9
PD_STEP = 0.1e-9
PD_FIRST_EDGE = 10e-9
PD_STATIC = (2e-9, 9e-9)
PD_CLOCKED = (30e-9, 70e-9)
PD_BAND = 4
PD_MODULUS = 10
PD_STEADY = 0.01

# preset run
PRESET_DECK = ROOT / "benches" / "blocks" / "preset.sp"
PRESET_TOLERANCE = 0.01
VMID_SHARE = 0.01
CAL_STATES = ("BIAS", "SEARCH", "PARK")

# model runs
LOCK_RUNS = cocotb_runs.LOCK_RUNS
ACCURACY_N = (12, 20)
ACCURACY_SETTLE = 1000
ACCURACY_CYCLES = 50000
START_ERROR = 1e-9


# quoted from other runs and from the failure notes
NOTES = [
    "Frequency on transistors",
    "------------------------",
    "",
    "The locked stretches above are the model's. No transistor run is long enough to give a locked mean. The",
    "loop bench's ten-cycle runs with every block on transistors (N = 20, extracted pfd_cp, clean-clone CI run",
    "of 2026-12-21, quoted from the README and not rerun here) counted 1000.91 MHz at tt_1v80_25C, 1000.64 MHz",
    "at ss_1v71_125C and 1000.54 MHz at ff_1v89_m40C over their last eight cycles, that is 910, 640 and 540 ppm",
    "above 1 GHz. Those runs start in lock but do not wait for the pump's bias lines to settle after its code",
    "turns on, and their output frequency is still rising by 0.06% to 0.11% over the eight cycles, so they show",
    "the count and the sign of the correction, not the locked accuracy.",
    "",
    "Power-down",
    "----------",
    "",
    "With ``pd`` high the ring stops with ``tap`` low, and the prescaler and the counter hold each of their",
    "dynamic nodes at a rail, so every block is static and the static current is leakage. It is largest at",
    "ff_1v89_125C, where the output buffer's wide devices draw about half of it (the power-down deck with an",
    "ammeter on each block's supply, extracted pfd_cp, 2026-12-21). The reference is not gated by ``pd``, so",
    "the window comparator's strobe and the detector's flip-flops draw the difference between the two",
    "power-down rows for as long as the reference runs.",
    "",
]


@dataclass
class Figure:
    """One measured value, or the reason that it is missing."""

    value: float | None
    corner: str
    run: str
    kind: str
    condition: str = ""
    failure: str | None = None


@dataclass
class Characteristic:
    name: str
    condition: str
    unit: str
    digits: int
    split: bool = False
    figures: list = field(default_factory=list)


class Results:
    """Every figure under its characteristic, in the order they are declared."""

    def __init__(self):
        self.items: dict[str, Characteristic] = {}
        self.failures: list[str] = []

    def declare(self, key: str, name: str, condition: str, unit: str, digits: int, split: bool = False):
        self.items[key] = Characteristic(name, condition, unit, digits, split)

    def add(self, key: str, figure: Figure):
        self.items[key].figures.append(figure)
        if figure.failure is not None:
            failure = f"{self.items[key].name}, {figure.corner}" + (f", {figure.condition}" if figure.condition else "")
            self.failures.append(f"{failure}: {figure.failure}")
            print(f"  failed: {self.failures[-1]}", flush=True)
        else:
            value = format_value(figure.value, self.items[key].digits)
            at = " ".join(part for part in (figure.corner, figure.condition) if part)
            print(f"  {self.items[key].name} at {at}: {value} {self.items[key].unit}", flush=True)

    def fail(self, keys, corner: str, run: str, kind: str, condition: str, reason: str):
        for key in keys:
            self.add(key, Figure(None, corner, run, kind, condition, reason))


def format_value(value: float, digits: int) -> str:
    return f"{value:.{digits}f}"


def summary(figures: list[Figure], typical: str = TYPICAL) -> tuple[Figure | None, Figure | None, Figure | None]:
    """Least, typical and greatest figure. The typical one is the mean of the typical corner's
    figures when every one of them was measured; a missing figure leaves every column missing."""
    if not figures or any(figure.failure is not None for figure in figures):
        return None, None, None
    low = min(figures, key=lambda figure: figure.value)
    high = max(figures, key=lambda figure: figure.value)
    at_typical = [figure.value for figure in figures if figure.corner == typical]
    middle = None
    if at_typical:
        middle = Figure(statistics.fmean(at_typical), typical, "", "")
    return low, middle, high


def pump_kind() -> str:
    """Kind of a run that holds pfd_cp, which is simulated from its extraction once that exists."""
    return "extracted pfd_cp" if (ROOT / "build" / "extracted" / "pfd_cp.spice").is_file() else "schematic"


def simulate(corner, name: str, body: str, **options) -> Path:
    """run_deck, with the CPU time of its ngspice runs printed."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = run_deck(corner, name, body, **options)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"  {name}: {spent:.1f} s of CPU", flush=True)
    return folder


# output clock

def clock_band(tuning: model.Tuning, target: float, temperature: float, vdd: float) -> tuple[int, float]:
    """The band whose control voltage for the target lies nearest the window's centre on the fitted curves."""
    centre = WINDOW_CENTRE * vdd
    choices = []
    for band in CLOCK_BANDS:
        control = tuning.voltage_for(target, band, temperature)
        if control is not None:
            choices.append((abs(control - centre), band, control))
    if not choices:
        raise ModelError(f"no fitted band reaches {target / 1e6:g} MHz at {temperature:g} C")
    _, band, control = min(choices)
    return band, control


def clock_body(band: int, control: float) -> str:
    return "\n".join([
        decks.oscillator(band, control, kick=True),
        decks.SOLVER,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk_out)",
        f"tran {CLOCK_STEP:.3e} {CLOCK_STOP:.3e}",
        "wrdata clock.txt v(clk_out)",
        ".endc",
    ])


def clock_figures(corner, band: int, control: float, name: str) -> dict[str, float]:
    folder = simulate(corner, name, clock_body(band, control), first=SOLVERS[1])
    waves = measure.read_wrdata(folder / "clock.txt")
    t, v = waves["time"], waves["v(clk_out)"]
    low, high = LOW_SHARE * corner.vdd, HIGH_SHARE * corner.vdd
    rising = measure.edges(t, v, corner.vdd / 2, "rise")
    falling = measure.edges(t, v, corner.vdd / 2, "fall")
    inside = (t >= CLOCK_WINDOW[0]) & (t <= CLOCK_WINDOW[1])
    return {
        "frequency": measure.fitted_frequency(rising, falling, *CLOCK_WINDOW),
        "duty": measure.duty_cycle(t, v, corner.vdd / 2, *CLOCK_WINDOW) * 100,
        "rise": float(measure.transition_times(t, v, low, high, *CLOCK_WINDOW, "rise").mean()),
        "fall": float(measure.transition_times(t, v, low, high, *CLOCK_WINDOW, "fall").mean()),
        "swing_low": float(v[inside].min()),
        "swing_high": float(v[inside].max()),
    }


def output_clock(results: Results, corner, tuning: model.Tuning):
    """Duty cycle and 20% to 80% edges of clk_out into 0.5 pF at 600 MHz and 1 GHz."""
    for target in CLOCK_TARGETS:
        condition = f"{target / 1e6:.0f} MHz"
        run = f"clock run at {condition}"
        keys = ("clock_frequency", "duty", "rise", "fall")
        try:
            band, control = clock_band(tuning, target, corner.temp, corner.vdd)
            name = f"clock_{target / 1e6:.0f}"
            figures = clock_figures(corner, band, control, name)

            # correct the control voltage once from the fitted gain when the run lands off target
            if abs(figures["frequency"] / target - 1) > CLOCK_TOLERANCE:
                gain = tuning.gain(control, band, corner.temp)
                control += (target - figures["frequency"]) / gain
                print(f"  {condition}: {figures['frequency'] / 1e6:.1f} MHz at band {band}, "
                      f"rerunning at {control:.4f} V", flush=True)
                figures = clock_figures(corner, band, control, name + "_corrected")
                if abs(figures["frequency"] / target - 1) > CLOCK_TOLERANCE:
                    raise measure.MeasureError(f"the corrected run gives {figures['frequency'] / 1e6:.1f} MHz")
        except (RunError, measure.MeasureError, ModelError) as error:
            results.fail(keys, corner.name, run, "schematic", condition, str(error))
            continue

        run = f"clock run, band {band} at {control:.4f} V"
        for key, value in (("clock_frequency", figures["frequency"] / 1e6), ("duty", figures["duty"]),
                           ("rise", figures["rise"] * 1e12), ("fall", figures["fall"] * 1e12)):
            results.add(key, Figure(value, corner.name, run, "schematic", condition))
        print(f"  {condition}: clk_out swings {figures['swing_low']:.3f} to {figures['swing_high']:.3f} V",
              flush=True)


# power-down

def power_down_body() -> str:
    """The whole top level with pd high and the reference running, its first edge after PD_STATIC."""
    nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "clk_out": "clk_out", "fb": "fb",
            "above": "above", "below": "below",
            **decks.tied({**decks.band_bits(PD_BAND), "band_fast": 0, "cal": 0, "pd": 1,
                          **decks.binary_bits("m", PD_MODULUS), **decks.binary_bits("cp", PD_MODULUS)})}
    ports = " ".join(nets[port] for port in decks.PLL_PORTS)
    return "\n".join([
        decks.supplies(),
        decks.ties(),
        decks.clock_driver("ref", decks.REF_PERIOD, PD_FIRST_EDGE),
        f"xpll {ports} spikel_pll",
        "cload clk_out 0 0.5p",
        "* the logic's inputs",
        f"xfbload fb 0 0 vdrv vdrv fb_logic {decks.BUFFER}",
        f"xabove ref above 0 0 vdrv vdrv above_q {decks.FLOP}",
        f"xbelow ref below 0 0 vdrv vdrv below_q {decks.FLOP}",
        decks.SOLVER,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(vdd) v(ref)",
        f"tran {PD_STEP:.3e} {PD_STOP:.3e}",
        "wrdata supply.txt i(vdd) v(ref)",
        ".endc",
    ])


def power_down(results: Results, corner, label: str):
    """Mean supply current with pd high, before the first reference edge and over two reference cycles."""
    keys = ("pd_static", "pd_clocked")
    run = "power-down run"
    try:
        folder = simulate(corner, "power_down", power_down_body())

        # Accept an operating point from ngspice's transient ramp, because the current must still
        # hold steady over the static window. The run's label names it.
        if "Transient op finished successfully" in (folder / "run.log").read_text():
            run = "power-down run, operating point by transient ramp"
        waves = measure.read_wrdata(folder / "supply.txt")
        t, current = waves["time"], -waves["i(vdd)"]
        first = measure.edges(t, waves["v(ref)"], corner.vdd / 2, "rise")
        if not first.size or first[0] < PD_STATIC[1]:
            raise measure.MeasureError("a reference edge falls inside the static window")
        middle = sum(PD_STATIC) / 2
        halves = [measure.mean_value(t, current, *window) for window in ((PD_STATIC[0], middle), (middle, PD_STATIC[1]))]
        if abs(halves[1] - halves[0]) > PD_STEADY * max(abs(value) for value in halves):
            raise measure.MeasureError(f"the static current moves from {halves[0]:.4e} to {halves[1]:.4e} A")
        static = measure.mean_value(t, current, *PD_STATIC)
        clocked = measure.mean_value(t, current, *PD_CLOCKED)
    except (RunError, measure.MeasureError) as error:
        results.fail(keys, label, run, pump_kind(), "", str(error))
        return
    results.add("pd_static", Figure(static * 1e6, label, run, pump_kind()))
    results.add("pd_clocked", Figure(clocked * 1e6, label, run, pump_kind()))


# start-up

def preset_body() -> str:
    """The preset bench's deck without its title and end line, for the corner's header and netlist."""
    lines = PRESET_DECK.read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def preset(results: Results, corner) -> float | None:
    """Time from pd falling until vmid, cpout and C2 (xfilter.zero) have settled; None when it failed."""
    keys = ("vmid_settle", "preset_settle")
    try:
        folder = simulate(corner, "preset", preset_body())
        waves = measure.read_wrdata(folder / "preset.txt")
        t = waves["time"]
        released = measure.edges(t, waves["v(pd)"], corner.vdd / 2, "fall")
        if released.size != 1:
            raise measure.MeasureError(f"pd falls {released.size} times in the preset run, once expected")
        vmid = waves["v(vmid)"]
        final = float(vmid[-1])
        bias = measure.settling_time(t, vmid, final, VMID_SHARE * final, released[0])
        preset_times = [measure.settling_time(t, waves[node] - vmid, 0.0, PRESET_TOLERANCE, released[0])
                        for node in ("v(cpout)", "v(xfilter.zero)")]
    except (RunError, measure.MeasureError, KeyError) as error:
        results.fail(keys, corner.name, "preset run", pump_kind(), "", str(error))
        return None
    settled = max(preset_times)
    results.add("vmid_settle", Figure(bias * 1e6, corner.name, "preset run", pump_kind()))
    results.add("preset_settle", Figure(settled * 1e6, corner.name, "preset run", pump_kind()))
    return settled


def start_up(trace: Path, preset_settle_us: float) -> tuple[float, float]:
    """Start-up time from pd falling to the lock flag, and the time for which cal is held after pd falls, in us.

    pd falls as the sequencer enters BIAS, and cal is held through BIAS and SEARCH. The model carries
    the fitted preset, so a transistor preset that settles within the cal time adds nothing; beyond it,
    the excess is added."""
    try:
        with open(trace, newline="") as handle:
            rows = [(float(row["time_us"]), row["state"], int(row["locked"])) for row in csv.DictReader(handle)]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"{trace}: unreadable trace ({error})") from error
    if not rows:
        raise measure.MeasureError(f"{trace}: no cycles")

    # pd falls, cal ends, the flag rises
    started = next((time for time, state, _ in rows if state != "OFF"), None)
    if started is None or next(state for _, state, _ in rows if state != "OFF") != "BIAS":
        raise measure.MeasureError(f"{trace}: the sequencer never enters BIAS")
    released = next((time for time, state, _ in rows if time > started and state not in CAL_STATES), None)
    locked = next((time for time, _, flag in rows if flag), None)
    if released is None or locked is None or locked < released:
        raise measure.MeasureError(f"{trace}: no release of cal before the lock flag")
    held = released - started
    return locked - started + max(0.0, preset_settle_us - held), held


def lock_runs(results: Results, corner, parameters_json: Path, settled: float | None, build_dir: Path):
    """Lock from reset in the model with the RTL, and the start-up time from pd falling."""
    for n, temperature in LOCK_RUNS:
        condition = f"N = {n}, {temperature:g} C"
        run = "lock from reset (model and RTL)"
        workdir = corner.workdir / f"lock_n{n}_{temperature:g}C"
        trace = corner.workdir / f"lock_n{n}_{temperature:g}C.csv"
        try:
            figures = cocotb_runs.lock_from_reset(parameters_json, workdir, n, temperature, "icarus", build_dir,
                                                  trace=trace)
            if figures.get("lock_time_us") is None or not figures.get("passed"):
                raise cocotb_runs.CocotbRunError("the run did not lock, or its flag did not hold")
        except cocotb_runs.CocotbRunError as error:
            results.fail(("lock", "startup"), corner.name, run, "model", condition, str(error))
            continue
        results.add("lock", Figure(figures["lock_time_us"], corner.name, run, "model", condition))
        if settled is None:
            results.add("startup", Figure(None, corner.name, run, "model", condition, "the preset run failed"))
            continue
        try:
            total, held = start_up(trace, settled * 1e6)
        except measure.MeasureError as error:
            results.fail(("startup",), corner.name, run, "model", condition, str(error))
            continue
        print(f"  cal held {held:.2f} us after pd falls, preset settled in {settled * 1e6:.2f} us", flush=True)
        results.add("startup", Figure(total, corner.name, "lock from reset and preset run",
                                      f"model, preset {pump_kind()}", condition))


# frequency accuracy

def locked_stretch(parameters: Parameters, n: int, temperature: float, cycles: int = ACCURACY_CYCLES,
                   settle: int = ACCURACY_SETTLE) -> tuple[float, int]:
    """Mean output frequency error in ppm over a locked stretch of the model, and its slips.

    The loop starts at the search's band and its lock voltage with a phase error, and settles before
    the stretch. Codes stay fixed, as the logic holds them once locked at a steady temperature."""
    tuning = model.Tuning(parameters)
    target = n * REF_HZ
    vmid = parameters["vmid"]
    band = min(range(8), key=lambda b: abs(tuning.frequency(vmid, b, temperature) - target))
    control = tuning.voltage_for(target, band, temperature)
    if control is None:
        raise ModelError(f"band {band} does not reach {target / 1e6:g} MHz at {temperature:g} C")
    loop = model.Loop(parameters, temperature, vctrl=control, band=band, n=n, phase_error=START_ERROR)

    # settle, then collect fb rising edges on one clock
    rises = []
    slips_before = 0
    for index in range(settle + cycles):
        cycle = loop.cycle(pd=0, cal=0, m=n // 2, cp_code=n // 2, band=band, band_fast=0,
                           temperature_c=temperature)
        if index == settle - 1:
            slips_before = cycle.slips
        if index >= settle:
            rises.extend(index * model.REF_PERIOD + rise for rise in cycle.fb_rises)
    return measure.frequency_error_ppm(rises, n, target), cycle.slips - slips_before


def accuracy(results: Results, corner, parameters: Parameters):
    for n in ACCURACY_N:
        condition = f"N = {n}"
        run = f"locked stretch at {corner.temp:g} C"
        try:
            error, slips = locked_stretch(parameters, n, corner.temp)
            if slips:
                raise measure.MeasureError(f"{slips} cycle slips in the locked stretch")
        except (ModelError, measure.MeasureError) as failure:
            results.fail(("accuracy",), corner.name, run, "model", condition, str(failure))
            continue
        results.add("accuracy", Figure(error, corner.name, run, "model", condition))


# the document

def declare(results: Results):
    results.declare("clock_frequency", "Output frequency of the clock run", "band and control voltage from the "
                    "fitted tuning curves", "MHz", 1, split=True)
    results.declare("duty", "Output duty cycle", "clk_out at VDD/2, 0.5 pF", "%", 2, split=True)
    results.declare("rise", "Output rise time", "20% to 80% of VDD, 0.5 pF", "ps", 1, split=True)
    results.declare("fall", "Output fall time", "80% to 20% of VDD, 0.5 pF", "ps", 1, split=True)
    results.declare("pd_static", "Supply current in power-down", "pd high, ref stopped low", "uA", 3)
    results.declare("pd_clocked", "Supply current in power-down", "pd high, ref running at 50 MHz", "uA", 3)
    results.declare("vmid_settle", "Bias settling", "vmid within 1% of its final value, from pd falling", "us", 3)
    results.declare("preset_settle", "Filter preset settling", "cpout and C2 within 10 mV of vmid, from pd falling",
                    "us", 3)
    results.declare("lock", "Lock time from reset", "band search included, N = 12 and 20, -40 and 125 C", "us", 2)
    results.declare("startup", "Start-up time", "pd falling to the lock flag, N = 12 and 20, -40 and 125 C", "us", 2)
    results.declare("accuracy", "Mean output frequency error when locked",
                    f"against N x 50 MHz over {ACCURACY_CYCLES} reference cycles at the corner's temperature", "ppm", 4,
                    split=True)


def cell(figure: Figure | None, digits: int) -> str:
    if figure is None:
        return "missing"
    text = format_value(figure.value, digits)
    return f"{text} ({figure.corner})" if figure.corner != TYPICAL else text


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def document(results: Results, date: str, cpu_minutes: float, corners: list[str]) -> str:
    title = "Electrical characteristics"
    lines = [
        ".. Generated by scripts/characteristics.py (make characteristics). Do not edit by hand.",
        "",
        title,
        "=" * len(title),
        "",
        f"This document is generated by ``scripts/characteristics.py`` (``make characteristics``) from its runs "
        f"of {date}, at the corners {', '.join(corners)}. The whole target took {cpu_minutes:.1f} CPU minutes.",
        "",
        "Each figure names its run and its kind. A schematic figure comes from ngspice on the blocks' schematics "
        "with junction areas and estimated wire loads, and an extracted pfd_cp figure has the drawn detector and "
        "pump extracted (capacitance only) with the other blocks on schematics. A model figure comes from the loop "
        "model fitted to block runs at the same corner. The typical column is the typical corner's figure, or the "
        "mean of its figures where it has several. Min and max name their corner when it is not the typical one.",
        "",
    ]
    if results.failures:
        lines += ["Some runs failed, so their figures are missing:", ""]
        lines += [f"* {failure}" for failure in results.failures] + [""]

    # summary
    heading = "Summary"
    lines += [heading, "-" * len(heading), ""]
    rows = []
    for item in results.items.values():
        groups = {"": item.figures}
        if item.split:
            groups = {}
            for figure in item.figures:
                groups.setdefault(figure.condition, []).append(figure)
        for condition, figures in groups.items():
            low, typical, high = summary(figures)
            rows.append([item.name, ", ".join(part for part in (item.condition, condition) if part),
                         cell(low, item.digits), cell(typical, item.digits), cell(high, item.digits), item.unit])
    lines += table(["Characteristic", "Conditions", "Min", "Typ", "Max", "Unit"], rows)

    # every figure
    heading = "Figures by corner"
    lines += [heading, "-" * len(heading), ""]
    for item in results.items.values():
        lines += [f"{item.name}, {item.condition} ({item.unit}):", ""]
        rows = []
        for figure in item.figures:
            value = "failed" if figure.failure is not None else format_value(figure.value, item.digits)
            rows.append([figure.corner, figure.condition or "-", value, figure.kind, figure.run])
        lines += table(["Corner", "Condition", "Value", "Kind", "Run"], rows)
    lines += NOTES
    return "\n".join(lines).rstrip() + "\n"


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise(results: Results, name: str, build_dir: Path):
    corner = corner_from_environment(name, BENCH)
    print(f"characteristics at {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)
    started = cpu_seconds()

    # fit the model
    parameters_json = corner.workdir / "parameters.json"
    try:
        parameters = fit.fit(corner)
        parameters.to_json(parameters_json)
        tuning = model.Tuning(parameters)
    except (fit.FitError, ModelError, NetlistError, RunError) as error:
        reason = f"the model's fit failed: {error}"
        results.fail(("clock_frequency", "duty", "rise", "fall"), corner.name, "clock run", "schematic", "", reason)
        results.fail(("lock", "startup", "accuracy"), corner.name, "model", "model", "", reason)
        parameters = None

    # transistor runs
    print("output clock", flush=True)
    if parameters is not None:
        output_clock(results, corner, tuning)
    print("power-down", flush=True)
    power_down(results, corner, corner.name)
    if corner.name in HOT:
        power_down(results, corner_from_environment(HOT[corner.name], BENCH), HOT[corner.name])
    print("preset from pd", flush=True)
    settled = preset(results, corner)

    # model runs
    if parameters is not None:
        print("lock from reset", flush=True)
        lock_runs(results, corner, parameters_json, settled, build_dir)
        print("locked stretches", flush=True)
        accuracy(results, corner, parameters)
    print(f"{corner.name}: {(cpu_seconds() - started) / 60:.1f} CPU minutes", flush=True)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners to run")
    parser.add_argument("--out", type=Path, default=DOCUMENT, help="document to write")
    args = parser.parse_args()

    # keep to one ngspice process at a time
    fit.WORKERS = 1
    started = cpu_seconds()
    results = Results()
    declare(results)
    build_dir = ROOT / "build" / BENCH / "logic_build"
    try:
        cocotb_runs.build(build_dir, "icarus")
    except cocotb_runs.CocotbRunError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1

    for name in args.corners:
        try:
            characterise(results, name, build_dir)
        except Exception as error:  # a crash is recorded as such and fails the run
            traceback.print_exc()
            results.failures.append(f"{name}: the run crashed ({type(error).__name__}: {error})")

    # every characteristic needs a figure or a failure at every corner
    for name in args.corners:
        for item in results.items.values():
            if not any(figure.corner == name for figure in item.figures):
                results.fail([key for key, value in results.items.items() if value is item], name, "none", "none",
                             "", "no figure was recorded")

    # summarise
    cpu_minutes = (cpu_seconds() - started) / 60
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    args.out.write_text(document(results, date, cpu_minutes, args.corners))
    (ROOT / "build" / BENCH / "figures.json").write_text(json.dumps(
        {key: [vars(figure) for figure in item.figures] for key, item in results.items.items()}, indent=1))
    print(f"wrote {args.out}", flush=True)
    print(f"cpu_minutes = {cpu_minutes:.2f}", flush=True)
    for failure in results.failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if results.failures else 0


if __name__ == "__main__":
    sys.exit(main())
