# Block runs that fit the loop model

import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from spikel import decks, measure, netlists
from spikel.environment import simulations_at_once
from spikel.parameters import MODULI, ModelError, Parameter, Parameters
from spikel.runs import Corner, kit_cells

PARTS = ("tuning", "band_step", "pump", "filter", "dividers", "window", "startup")
TEMPERATURES = (-40.0, 25.0, 125.0)
# band 6 is measured because the period runs up to 3.9% short of the straight line between bands 4
# and 7 there (ss_1v71_m40C, schematic)
TUNING_BANDS = (0, 4, 6, 7)
RANGE = (0.40, 1.30)
WINDOW = (0.50 / 1.8, 0.85 / 1.8, 1.20 / 1.8)
MODULUS = 10
STEPPED_BAND = 3
UNITS = 7
# simulations at once in a run by hand; under signoff, the cores that it holds for the bench's run
WORKERS = 2

# ring runs
# A point's frequency is fitted through both edge kinds over 6 to 17 ns. Over the oscillator bench's
# 154 points at ff_1v89_m40C and ss_1v71_125C, both temperature ends, that reads within 0.022% rms
# (0.065% at most) of a fit over 8 to 22 ns, as closely as the first and last rising edges over 6 to
# 22 ns did (0.022% rms, 0.073% at most), in 5 ns less of each run.
RING_STOP = 17e-9
RING_WINDOW = (6e-9, 17e-9)
RING_STEP = 20e-12
GATE_LEVELS = (1.0, 0.8, 0.7, 0.6, 0.5, 0.35, 0.0)

# band driver run
TRACKING_WINDOW = 15e-6
FAST_WINDOW = 200e-9
TRACKING_POINTS = 121
FAST_POINTS = 81

# pump runs
PLATEAU = 15e-9
SKEW = 2e-9

SOLVER = ".options method=trap"
FAST_SOLVER = ".options method=trap klu"
# Every operating point of the ring, pump and filter decks fails ngspice's first Newton attempt (100
# iterations) and is then found by gmin stepping, so noopiter skips the attempt. The ring decks' solutions
# stay the same to the bit, and the filter's leakages move by 0.013% at most.
STEPPED_SOLVER = ".options method=trap noopiter"
RING_SOLVER = FAST_SOLVER + " noopiter"
ERRORS = re.compile(r"^Error|^ERROR|failed!|simulation\(s\) aborted|Timestep too small|Transient op started", re.MULTILINE)


def workers() -> int:
    """Simulations at once: WORKERS by hand, the cores that signoff holds for the run under it."""
    return simulations_at_once(WORKERS)


class FitError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    folder: Path
    cpu: float
    notes: list = field(default_factory=list)


class Runs:
    """ngspice runs of one fit, at most workers() at a time, with the CPU time of each."""

    def __init__(self, corner: Corner):
        self.corner = corner
        self.done: list[Run] = []
        self.lock = threading.Lock()

    def source(self, name: str) -> str:
        return f"run {name} at {self.corner.name}"

    def run(self, name: str, body: str) -> Run:
        folder = self.corner.workdir / "fit" / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = "\n".join([
            f"{name} at {self.corner.name}",
            f".include {self.corner.header}",
            f".include {self.corner.netlist}",
            kit_cells(body, self.corner.netlist),
            body,
            ".end",
        ])
        (folder / "run.sp").write_text(deck)
        print(f"  running {name}", flush=True)
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            returncode = os.waitstatus_to_exitcode(status)
        text = (folder / "run.log").read_text()
        bad = ERRORS.search(text)
        cpu = usage.ru_utime + usage.ru_stime
        if returncode != 0 or bad:
            raise FitError(f"ngspice failed in {folder} ({bad.group(0) if bad else returncode})")

        result = Run(name, folder, cpu)
        with self.lock:
            self.done.append(result)
        print(f"  {name} done, {cpu:.1f} s CPU", flush=True)
        return result


def _printed(run: Run) -> dict[str, float]:
    """Values that the deck printed as name = number."""
    text = (run.folder / "run.log").read_text()
    return {name.lower(): float(value) for name, value in
            re.findall(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def _level(corner: Corner, share: float) -> str:
    return f"{share * corner.vdd:.6g}"


def _control(corner: Corner) -> tuple[float, float, float]:
    return tuple(round(share * corner.vdd, 4) for share in WINDOW)


def _temperatures(corner: Corner, temperatures) -> list[float]:
    chosen = TEMPERATURES if temperatures is None else tuple(float(t) for t in temperatures)
    if not chosen:
        raise FitError("no temperature chosen")
    return sorted(set(chosen))


# oscillator runs

def oscillator_body(corner: Corner, band: int, control: float, extra: list[str] | None = None,
                    vco_pd: str = "tie_low", loads: bool = True, stepped: str | None = None,
                    fast: str = "tie_low") -> list[str]:
    """The VCO with its bias, its filter as source impedance and its real loads.

    Every band bit has its own source, so that alter can change the band between transients."""
    bits = decks.band_bits(band)
    lines = [decks.supplies(), decks.ties()]
    for index in range(UNITS):
        pin = f"bt{index}"
        if pin == stepped:
            continue
        lines += [f"vsrc_{pin} src_{pin} 0 {_level(corner, bits[pin])}",
                  f"xdrv_{pin} src_{pin} 0 0 vdrv vdrv {pin} {decks.BUFFER}"]
    lines += [
        f"vcontrol cpin 0 {control:.5f}",
        "xbias vdd 0 tie_low icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias",
        "* the pump's reference inputs stood in by their mirror diodes",
        "xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xfilter cpin vctrl 0 loop_filter",
        f"xvco vdd 0 vctrl bt0 bt1 bt2 bt3 bt4 bt5 bt6 {fast} {vco_pd} iptat ictat islew ring vco",
    ]
    if loads:
        lines += [
            "* start the ring from a node held low, not from its balanced operating point",
            ".ic v(xvco.n0)=0",
            "xout vdd 0 ring tap clk_out out_buffer",
            "cload clk_out 0 0.5p",
            f"xpre vdd 0 tap {vco_pd} half prescaler",
            "* the counter's clock input",
            "xcountload half 0 0 vdd vdd half_load sky130_fd_sc_hd__clkbuf_2",
        ]
    return lines + (extra or [])


def ring_points(corner: Corner, points: list[dict], first_band: int, extra: list[str] | None = None) -> str:
    """One run over many points; each point sets sources with alter and runs a short transient."""
    lines = oscillator_body(corner, first_band, points[0].get("vcontrol", 0.85), extra)
    lines += [RING_SOLVER, ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "save v(clk_out)"]
    temperature = None
    for index, point in enumerate(points):
        if point["temperature"] != temperature:
            temperature = point["temperature"]
            lines.append(f"option temp={temperature:g}")
        for source, value in point.items():
            if source != "temperature":
                lines.append(f"alter {source} dc = {value:.6g}")
        lines += [f"tran {RING_STEP:.3e} {RING_STOP:.4e}", f"wrdata point{index}.txt v(clk_out)", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def ring_frequency(corner: Corner, run: Run, index: int) -> float:
    waves = measure.read_wrdata(run.folder / f"point{index}.txt")
    rising, falling = (measure.edges(waves["time"], waves["v(clk_out)"], corner.vdd / 2, direction)
                       for direction in ("rise", "fall"))
    return measure.fitted_frequency(rising, falling, *RING_WINDOW)


def band_sources(corner: Corner, band: int) -> dict[str, float]:
    return {f"vsrc_bt{i}": bit * corner.vdd for i, bit in enumerate(decks.band_bits(band).values())}


def tuning_runs(runs: Runs, pool, temperatures, bands) -> dict:
    corner = runs.corner
    voltages = [RANGE[0], *_control(corner), RANGE[1]]
    jobs = {}
    for temperature in temperatures:
        points = [{"temperature": temperature, **band_sources(corner, band), "vcontrol": voltage}
                  for band in bands for voltage in voltages]
        name = f"tuning_{_temperature_name(temperature)}"
        jobs[temperature] = (name, pool.submit(runs.run, name, ring_points(corner, points, bands[0])))
    return {"voltages": voltages, "bands": list(bands), "jobs": jobs}


def _temperature_name(temperature: float) -> str:
    return f"m{-temperature:g}C" if temperature < 0 else f"{temperature:g}C"


def tuning_parameters(runs: Runs, plan: dict, temperatures) -> dict[str, Parameter]:
    corner = runs.corner
    voltages, bands = plan["voltages"], plan["bands"]
    curves, sources = [], []
    for temperature in temperatures:
        name, job = plan["jobs"][temperature]
        run = job.result()
        sources.append(runs.source(name))
        rows = []
        for b, band in enumerate(bands):
            hertz = [ring_frequency(corner, run, b * len(voltages) + k) for k in range(len(voltages))]
            if any(later <= earlier for earlier, later in zip(hertz, hertz[1:])):
                raise FitError(f"band {band} at {temperature} C does not rise with vctrl: {hertz}")
            print(f"  tuning {temperature:g} C band {band}: "
                  + ", ".join(f"{f / 1e6:.2f} MHz at {v:.3f} V" for v, f in zip(voltages, hertz)), flush=True)
            rows.append(hertz)
        curves.append(rows)
    source = ", ".join(sources)
    return {
        "tuning_temperatures": Parameter(list(temperatures), "C", source),
        "tuning_bands": Parameter(list(bands), "", source),
        "tuning_voltages": Parameter(list(voltages), "V", source),
        "tuning_hz": Parameter(curves, "Hz", source),
    }


# band step

def unit_gates(corner: Corner, unit: int) -> list[str]:
    """The gate nodes of one band unit's switch parts, from the driver that band bit feeds in the VCO."""
    text = corner.netlist.read_text()
    found = re.search(r"^\.subckt\s+vco\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise FitError(f"{corner.netlist} holds no vco subcircuit")
    for line in found.group(0).splitlines():
        nodes = line.split()
        if len(nodes) > 2 and nodes[0].lower().startswith("x") and nodes[1] == f"bt{unit}":
            gates = []
            for node in nodes[2:]:
                if not node.startswith("g"):
                    break
                gates.append(node)
            if gates:
                return gates
    raise FitError(f"no driver of bt{unit} with gate outputs in the vco subcircuit")


def band_step_ring(runs: Runs, pool):
    """Ring runs with the gates of one band unit's switch parts held at each level."""
    corner = runs.corner
    centre = _control(corner)[1]
    gates = unit_gates(corner, STEPPED_BAND)
    forcing = [f"vgate{j} xvco.{gate} 0 {corner.vdd:.4f}" for j, gate in enumerate(gates)]
    points = []
    for share in GATE_LEVELS:
        point = {"temperature": corner.temp, "vcontrol": centre}
        point.update({f"vgate{j}": share * corner.vdd for j in range(len(gates))})
        points.append(point)
    name = "band_step_ring"
    return name, pool.submit(runs.run, name, ring_points(corner, points, STEPPED_BAND, forcing))


def band_step_drivers(runs: Runs, pool):
    """The unit's gate drivers with the ring off, through a step out and in, slow then fast."""
    corner = runs.corner
    vdd = corner.vdd
    out_slow = 0.1e-6
    in_slow = out_slow + TRACKING_WINDOW
    fast_on = in_slow + TRACKING_WINDOW
    out_fast = fast_on + 0.1e-6
    in_fast = out_fast + FAST_WINDOW
    stop = in_fast + FAST_WINDOW
    edge = 100e-12

    def pwl(times_levels):
        return " ".join(f"{t:.6e} {v:.4f}" for t, v in times_levels)

    bit = f"bt{STEPPED_BAND}"
    steps = pwl([(0, 0), (out_slow, 0), (out_slow + edge, vdd), (in_slow, vdd), (in_slow + edge, 0),
                 (out_fast, 0), (out_fast + edge, vdd), (in_fast, vdd), (in_fast + edge, 0)])
    fast = pwl([(0, 0), (fast_on, 0), (fast_on + edge, vdd)])
    extra = [
        f"vsrc_{bit} src_{bit} 0 pwl({steps})",
        f"xdrv_{bit} src_{bit} 0 0 vdrv vdrv {bit} {decks.BUFFER}",
        f"vsrc_fast src_fast 0 pwl({fast})",
        f"xdrv_fast src_fast 0 0 vdrv vdrv band_fast {decks.BUFFER}",
    ]
    lines = oscillator_body(corner, STEPPED_BAND, _control(corner)[1], extra, vco_pd="tie_high", loads=False,
                            stepped=bit, fast="band_fast")
    gates = " ".join(f"v(xvco.{gate})" for gate in unit_gates(corner, STEPPED_BAND))
    lines += [SOLVER, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save v({bit}) {gates}", f"tran 1n {stop:.6e} 0 20n", f"wrdata gates.txt v({bit}) {gates}", ".endc"]
    name = "band_step_drivers"
    times = {"out_tracking": out_slow, "in_tracking": in_slow, "out_fast": out_fast, "in_fast": in_fast}
    return name, pool.submit(runs.run, name, "\n".join(lines)), times


def band_step_parameters(runs: Runs, ring, drivers) -> dict[str, Parameter]:
    corner = runs.corner
    ring_name, ring_job = ring
    driver_name, driver_job, times = drivers

    # share of the unit's load that is switched in at each gate level
    run = ring_job.result()
    hertz = [ring_frequency(corner, run, k) for k in range(len(GATE_LEVELS))]
    periods = 1 / np.asarray(hertz)
    inside, outside = periods[0], periods[-1]
    if not inside > outside:
        raise FitError(f"the band unit does not slow the ring: {hertz}")
    levels = np.asarray(GATE_LEVELS)[::-1] * corner.vdd
    shares = np.clip(((periods - outside) / (inside - outside))[::-1], 0, 1)
    shares = np.maximum.accumulate(shares)
    print("  switch share against gate: " + " ".join(f"{v:.3f} V {s:.3f}" for v, s in zip(levels, shares)),
          flush=True)

    # gate ramps, and the unit's share against time after each step
    run = driver_job.result()
    waves = measure.read_wrdata(run.folder / "gates.txt")
    time = waves["time"]
    bit = waves[f"v(bt{STEPPED_BAND})"]
    rising = measure.edges(time, bit, corner.vdd / 2, "rise")
    falling = measure.edges(time, bit, corner.vdd / 2, "fall")
    if rising.size != 2 or falling.size != 2:
        raise FitError(f"expected two rising and two falling band bit edges, found {rising.size} and {falling.size}")
    starts = {"out_tracking": rising[0], "in_tracking": falling[0], "out_fast": rising[1], "in_fast": falling[1]}
    tables = {}
    for mode, window, count in (("tracking", TRACKING_WINDOW, TRACKING_POINTS), ("fast", FAST_WINDOW, FAST_POINTS)):
        grid = np.linspace(0, window * 0.98, count)
        tables[f"unit_time_{mode}"] = grid
        for direction in ("out", "in"):
            start = starts[f"{direction}_{mode}"]
            share = np.zeros_like(grid)
            gates = unit_gates(corner, STEPPED_BAND)
            for gate in gates:
                voltage = np.interp(start + grid, time, waves[f"v(xvco.{gate})"])
                share += np.interp(voltage, levels, shares) / len(gates)
            final = 1.0 if direction == "in" else 0.0
            if abs(share[-1] - final) > 0.02:
                raise FitError(f"the unit's {direction} ramp in {mode} mode has not ended within {window:.3g} s "
                               f"(share {share[-1]:.3f})")
            share = np.maximum.accumulate(share) if direction == "in" else np.minimum.accumulate(share)
            share[0], share[-1] = 1.0 - final, final
            tables[f"unit_{direction}_{mode}"] = share
            middle = float(np.interp(0.5, share if direction == "in" else share[::-1],
                                     grid if direction == "in" else grid[::-1]))
            low, high = (0.1, 0.9) if direction == "in" else (0.9, 0.1)
            order = share if direction == "in" else share[::-1]
            span_grid = grid if direction == "in" else grid[::-1]
            ten = float(np.interp(min(low, high), order, span_grid))
            ninety = float(np.interp(max(low, high), order, span_grid))
            print(f"  unit {direction}, {mode}: half way at {middle * 1e9:.1f} ns, 10 to 90% over "
                  f"{abs(ninety - ten) * 1e9:.1f} ns", flush=True)

    source = f"{runs.source(ring_name)} and {runs.source(driver_name)}"
    entries = {
        "switch_gate": Parameter([float(v) for v in levels], "V", runs.source(ring_name)),
        "switch_share": Parameter([float(s) for s in shares], "", runs.source(ring_name)),
    }
    for name, values in tables.items():
        unit = "s" if name.startswith("unit_time") else ""
        entries[name] = Parameter([float(v) for v in values], unit, source)
    return entries


# pump

def _pump_stage(corner: Corner, cpout: str, ref: str, fb: str, vco_input: bool = False) -> list[str]:
    nets = decks.tied({**decks.binary_bits("cp", MODULUS), "cal": 0, "pd": 0})
    codes = " ".join(nets[f"cp{i}"] for i in range(4))
    lines = [
        decks.supplies(),
        decks.ties(),
        "xbias vdd 0 tie_low icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias",
        f"xpump vdd 0 {ref} {fb} {codes} {nets['cal']} {nets['pd']} icp ibuf vmid {cpout} vbuf pfd_cp",
        "* the window comparators' input filters on vbuf",
        "cvbuf vbuf 0 20f",
        "* the slew drivers' diode loads islew",
        "xnslew islew islew 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=1",
    ]
    if vco_input:
        return lines + ["* the VCO's own input stage, powered as in the loop",
                        "xvctl vdd 0 vctrl tie_low iptat ictat pbias nbias vco_control"]
    return lines + ["* the VCO's reference diodes load the bias outputs",
                    "xnptat iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
                    "xnctat ictat ictat 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1"]


def _clock_pwl(corner: Corner, pin: str, edges: list[tuple[float, int]]) -> list[str]:
    """A logic level that changes at the given times, through a kit clock buffer."""
    points = ["0 0"]
    level = 0
    for time, new in edges:
        points.append(f"{time:.6e} {level * corner.vdd:.4f}")
        points.append(f"{time + 100e-12:.6e} {new * corner.vdd:.4f}")
        level = new
    return [f"vsrc_{pin} src_{pin} 0 pwl({' '.join(points)})",
            f"xdrv_{pin} src_{pin} 0 0 vdrv vdrv {pin} {decks.CLOCK_BUFFER}"]


def pump_currents_run(runs: Runs, pool, temperatures):
    """UP held on, then DN held on, each with cpout forced through three voltages."""
    corner = runs.corner
    voltages = [RANGE[0], _control(corner)[1], RANGE[1]]
    down_phase = 3 * PLATEAU + 5e-9
    stop = down_phase + 3 * PLATEAU + 4e-9
    ref = _clock_pwl(corner, "ref", [(2e-9, 1), (down_phase + 3 * PLATEAU, 0), (down_phase + 3 * PLATEAU + 2e-9, 1)])
    fb = _clock_pwl(corner, "fb", [(3 * PLATEAU + 1e-9, 1), (3 * PLATEAU + 3e-9, 0), (down_phase + 1e-9, 1)])

    # forced cpout: three plateaus in each phase, 1 ns transitions
    points = [(0.0, voltages[0])]
    samples = {"up": [], "down": []}
    for phase, start in (("up", 0.0), ("down", down_phase)):
        for k, voltage in enumerate(voltages):
            begin = start + k * PLATEAU
            if begin > 0:
                points += [(begin, points[-1][1]), (begin + 1e-9, voltage)]
            samples[phase].append(begin + PLATEAU - 1e-9)
    forced = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    lines = _pump_stage(corner, "pout", "ref", "fb") + ref + fb + [
        "vsense pout cpout 0",
        f"vforce cpout 0 pwl({forced})",
        STEPPED_SOLVER, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save i(vsense) v(cpout)",
    ]
    for index, temperature in enumerate(temperatures):
        lines += [f"option temp={temperature:g}", f"tran 0.1n {stop:.6e} 0 0.5n",
                  f"wrdata currents{index}.txt i(vsense) v(cpout)", "destroy all"]
    lines.append(".endc")
    name = "pump_currents"
    return name, pool.submit(runs.run, name, "\n".join(lines)), voltages, samples


def pump_timing_run(runs: Runs, pool):
    """Three detector cycles at the centre of the window: aligned, fb 2 ns late, fb 2 ns early."""
    corner = runs.corner
    period = decks.REF_PERIOD
    first = 2e-9
    ref_edges, fb_edges = [], []
    for k, skew in enumerate((0.0, SKEW, -SKEW)):
        ref_edges += [(first + k * period, 1), (first + k * period + period / 2, 0)]
        fb_edges += [(first + k * period + skew, 1), (first + k * period + skew + 5e-9, 0)]
    probes = netlists.switch_probes(corner.netlist)
    vectors = " ".join(vector for side in probes.values() for vector, _ in side)
    stop = first + 2 * period + 4e-9
    lines = _pump_stage(corner, "pout", "ref", "fb") + _clock_pwl(corner, "ref", ref_edges) \
        + _clock_pwl(corner, "fb", sorted(fb_edges)) + [
        "vsense pout cpout 0",
        f"vforce cpout 0 {_control(corner)[1]:.4f}",
        STEPPED_SOLVER, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save v(ref) v(fb) i(vsense) {vectors}",
        f"tran 5p {stop:.6e} 0 20p",
        "let up = " + netlists.probe_sum(probes["up"]),
        "let down = " + netlists.probe_sum(probes["down"]),
        "wrdata timing.txt v(ref) v(fb) i(vsense) up down",
        ".endc",
    ]
    name = "pump_timing"
    cycles = [(first + k * period, first + k * period + skew) for k, skew in enumerate((0.0, SKEW, -SKEW))]
    return name, pool.submit(runs.run, name, "\n".join(lines)), cycles


def _crossing(time, values, level, after, direction) -> float:
    found = measure.edges(time, values, level, direction)
    found = found[found > after]
    if not found.size:
        raise FitError(f"no {direction} crossing of {level:.3e} after {after:.3e} s")
    return float(found[0])


def _pulse_timing(time, current, on_edge, later_edge, plateau_from, plateau_to):
    """Plateau, start and rise time constant, and end and fall time constant of one pump pulse."""
    window = (time >= plateau_from) & (time <= plateau_to)
    if not np.any(window):
        raise FitError("no samples on the pulse's plateau")
    plateau = float(np.median(current[window]))
    half_up = _crossing(time, current, 0.5 * plateau, on_edge, "rise")
    most_up = _crossing(time, current, 0.9 * plateau, half_up, "rise")
    rise = (most_up - half_up) / math.log(5)
    half_down = _crossing(time, current, 0.5 * plateau, later_edge, "fall")
    least_down = _crossing(time, current, 0.1 * plateau, half_down, "fall")
    fall = (least_down - half_down) / math.log(5)
    start = half_up - rise * math.log(2)
    end = half_down - fall * math.log(2)
    return plateau, start - on_edge, rise, end - later_edge, fall


def pump_parameters(runs: Runs, currents, timing, temperatures) -> dict[str, Parameter]:
    corner = runs.corner
    name, job, voltages, samples = currents
    run = job.result()
    ups, downs = [], []
    for index, temperature in enumerate(temperatures):
        waves = measure.read_wrdata(run.folder / f"currents{index}.txt")
        up = [float(np.interp(t, waves["time"], waves["i(vsense)"])) / MODULUS for t in samples["up"]]
        down = [-float(np.interp(t, waves["time"], waves["i(vsense)"])) / MODULUS for t in samples["down"]]
        forced = [float(np.interp(t, waves["time"], waves["v(cpout)"])) for t in samples["up"] + samples["down"]]
        if max(abs(f - v) for f, v in zip(forced, voltages * 2)) > 1e-3:
            raise FitError(f"cpout was not at the planned voltages at the samples: {forced}")
        if min(up + down) <= 0:
            raise FitError(f"pump currents at {temperature} C are not all positive: up {up}, down {down}")
        print(f"  pump unit at {temperature:g} C: up " + " ".join(f"{u * 1e6:.3f}" for u in up)
              + " uA, down " + " ".join(f"{d * 1e6:.3f}" for d in down) + " uA", flush=True)
        ups.append(up)
        downs.append(down)
    source = runs.source(name)
    entries = {
        "pump_temperatures": Parameter(list(temperatures), "C", source),
        "pump_voltages": Parameter(list(voltages), "V", source),
        "pump_up": Parameter(ups, "A", source),
        "pump_down": Parameter(downs, "A", source),
    }

    # pulse timing
    name, job, cycles = timing
    run = job.result()
    waves = measure.read_wrdata(run.folder / "timing.txt")
    time = waves["time"]
    half = corner.vdd / 2
    ref_edges = measure.edges(time, waves["v(ref)"], half, "rise")
    fb_edges = measure.edges(time, waves["v(fb)"], half, "rise")
    if ref_edges.size != 3 or fb_edges.size != 3:
        raise FitError(f"expected three ref and three fb edges, found {ref_edges.size} and {fb_edges.size}")
    ref_late, fb_late = ref_edges[1], fb_edges[1]
    ref_early, fb_early = ref_edges[2], fb_edges[2]
    up = _pulse_timing(time, waves["up"], ref_late, fb_late, ref_late + 1.2e-9, fb_late)
    down = _pulse_timing(time, waves["down"], fb_early, ref_early, fb_early + 1.2e-9, ref_early)
    source = runs.source(name)
    values = {"pump_up_on": up[1], "pump_up_rise": up[2], "pump_up_off": up[3], "pump_up_fall": up[4],
              "pump_down_on": down[1], "pump_down_rise": down[2], "pump_down_off": down[3],
              "pump_down_fall": down[4]}
    for key, value in values.items():
        entries[key] = Parameter(float(value), "s", source)
    print("  pump timing: " + ", ".join(f"{k[5:]} {v * 1e12:.1f} ps" for k, v in values.items()), flush=True)

    # compare the fitted pulses with the simulated charge of each
    from spikel.ripple import pulse_charge
    for label, wave, on_edge, later, key in (("up", "up", ref_late, fb_late, "up"),
                                             ("down", "down", fb_early, ref_early, "down")):
        plateau = up[0] if key == "up" else down[0]
        begin, finish = on_edge - 0.5e-9, later + 3e-9
        simulated = measure.charge(time, waves[wave], begin, finish)
        width = later + values[f"pump_{key}_off"] - on_edge - values[f"pump_{key}_on"]
        fitted = pulse_charge(plateau, width, values[f"pump_{key}_rise"], values[f"pump_{key}_fall"])
        print(f"  {label} pulse charge: simulated {simulated * 1e15:.2f} fC, fitted {fitted * 1e15:.2f} fC", flush=True)

    # current at cpout that no switch channel carries, over the aligned cycle
    aligned = ref_edges[0]
    period = decks.REF_PERIOD
    inside = (time >= aligned - 1e-9) & (time <= aligned - 1e-9 + period)
    residual = waves["i(vsense)"] - waves["up"] + waves["down"]
    phasor = 2 / period * np.trapezoid(residual[inside] * np.exp(-2j * np.pi * (time[inside] - aligned) / period),
                                       time[inside])
    charge = measure.charge(time, residual, aligned - 1e-9, aligned - 1e-9 + period)
    print(f"  feedthrough over the aligned cycle: {charge * 1e15:.2f} fC net, fundamental {abs(phasor) * 1e6:.3f} uA",
          flush=True)
    entries["pump_feedthrough"] = Parameter([float(phasor.real), float(phasor.imag)], "A", source)
    entries["pump_feedthrough_charge"] = Parameter(float(charge), "C", source)
    return entries


# filter, leakage and buffer

def filter_run(runs: Runs, pool, temperatures):
    """Operating point and AC of the filter with the idle pump and the VCO input at three voltages."""
    corner = runs.corner
    voltages = [RANGE[0], _control(corner)[1], RANGE[1]]
    lines = _pump_stage(corner, "cpout", "tie_low", "tie_low", vco_input=True) + [
        "xfilter cpout vctrl 0 loop_filter",
        "* a DC source that the AC sees as open: 1 MH in series",
        f"vset setnode 0 {voltages[1]:.4f}",
        "lset setnode cpout 1e6",
        "iac 0 cpout dc 0 ac 1",
        ".nodeset v(xpump.qup)=0 v(xpump.qdn)=0",
        STEPPED_SOLVER + " keepopinfo", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    ]
    for i, temperature in enumerate(temperatures):
        lines.append(f"option temp={temperature:g}")
        for k, voltage in enumerate(voltages):
            lines.append(f"alter vset dc = {voltage:.4f}")

            # read the centre's operating point from the plot that keepopinfo leaves ahead of the AC's
            if k == 1:
                lines += ["ac dec 10 10k 1g", f"wrdata ac{i}.txt v(cpout) v(vctrl)", "setplot previous"]
            else:
                lines.append("op")
            lines += [f"let leak_{i}_{k} = i(vset)", f"let offset_{i}_{k} = v(vbuf) - v(cpout)",
                      f"let flops_{i}_{k} = v(xpump.qup) + v(xpump.qdn)",
                      f"print leak_{i}_{k} offset_{i}_{k} flops_{i}_{k}"]
        lines.append("destroy all")
    lines.append(".endc")
    name = "filter_ac"
    return name, pool.submit(runs.run, name, "\n".join(lines)), voltages


def read_ac(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    table = np.array(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] < 5:
        raise FitError(f"{path}: expected frequency and two complex vectors")
    frequency = table[:, 0]
    first = table[:, 1] + 1j * table[:, 2]
    if table.shape[1] == 5:
        second = table[:, 3] + 1j * table[:, 4]
    else:
        second = table[:, 4] + 1j * table[:, 5]
    return frequency, first, second


def fit_filter(frequency, impedance, transfer) -> dict[str, float]:
    """C1, R2, C2, R3 and C3 of the third-order filter from its input impedance and transfer to vctrl."""
    omega = 2 * np.pi * frequency
    band = (frequency >= 1e5) & (frequency <= 1e8)
    tau3 = float(np.median((1 / transfer[band]).imag / omega[band]))
    admittance = 1 / impedance
    used = frequency <= 2e8

    def solve(tau2):
        s = 1j * omega[used]
        columns = np.stack([s, s / (1 + s * tau2), s / (1 + s * tau3)], axis=1)
        weight = 1 / np.abs(admittance[used])
        matrix = np.concatenate([(columns * weight[:, None]).real, (columns * weight[:, None]).imag])
        target = np.concatenate([(admittance[used] * weight).real, (admittance[used] * weight).imag])
        caps, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        error = np.linalg.norm(matrix @ caps - target)
        return caps, error

    # golden-section search over log tau2
    low, high = math.log(1e-10), math.log(1e-5)
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = solve(math.exp(a))[1], solve(math.exp(b))[1]
    for _ in range(80):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = solve(math.exp(a))[1]
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = solve(math.exp(b))[1]
    tau2 = math.exp((low + high) / 2)
    (c1, c2, c3), _ = solve(tau2)
    values = {"c1": float(c1), "r2": tau2 / float(c2), "c2": float(c2), "r3": tau3 / float(c3), "c3": float(c3)}
    if min(values.values()) <= 0:
        raise FitError(f"the filter fit gives a value that is not positive: {values}")

    # worst error of the fitted impedance over the band used
    s = 1j * omega[used]
    fitted = 1 / (s * c1 + s * c2 / (1 + s * tau2) + s * c3 / (1 + s * tau3))
    values["error_pct"] = float(np.max(np.abs(fitted / impedance[used] - 1)) * 100)
    return values


def filter_parameters(runs: Runs, job, temperatures) -> dict[str, Parameter]:
    name, future, voltages = job
    run = future.result()
    printed = _printed(run)
    values = {key: [] for key in ("c1", "r2", "c2", "r3", "c3")}
    leakage, offsets = [], []
    for i, temperature in enumerate(temperatures):
        try:
            leakage.append([printed[f"leak_{i}_{k}"] for k in range(len(voltages))])
            offsets.append([printed[f"offset_{i}_{k}"] for k in range(len(voltages))])
            flops = [printed[f"flops_{i}_{k}"] for k in range(len(voltages))]
        except KeyError as error:
            raise FitError(f"{run.folder}: the operating point did not print {error}") from error
        if max(flops) > 0.1:
            raise FitError(f"the detector's flip-flops were not reset in the operating point at {temperature} C")
        frequency, cpout, vctrl = read_ac(run.folder / f"ac{i}.txt")
        fitted = fit_filter(frequency, cpout, vctrl / cpout)
        for key in values:
            values[key].append(fitted[key])
        print(f"  filter at {temperature:g} C: C1 {fitted['c1'] * 1e12:.3f} pF, R2 {fitted['r2'] / 1e3:.3f} kohm, "
              f"C2 {fitted['c2'] * 1e12:.2f} pF, R3 {fitted['r3'] / 1e3:.3f} kohm, C3 {fitted['c3'] * 1e12:.3f} pF, "
              f"impedance within {fitted['error_pct']:.2f}%; leakage "
              + " ".join(f"{v * 1e12:.2f}" for v in leakage[-1]) + " pA; buffer offset "
              + " ".join(f"{v * 1e3:.2f}" for v in offsets[-1]) + " mV", flush=True)
    source = runs.source(name)
    entries = {"filter_temperatures": Parameter(list(temperatures), "C", source),
               "leakage_voltages": Parameter(list(voltages), "V", source),
               "leakage": Parameter(leakage, "A", source),
               "buffer_offset": Parameter(offsets, "V", source)}
    for key, unit in (("c1", "F"), ("r2", "ohm"), ("c2", "F"), ("r3", "ohm"), ("c3", "F")):
        entries[key] = Parameter(values[key], unit, source)
    return entries


# dividers

def dividers_run(runs: Runs, pool):
    """Output chain, prescaler and counter from a 1 GHz clock, the modulus stepped through 6 to 10."""
    corner = runs.corner
    clock = 1e-9
    order = [10, 6, 7, 8, 9]
    holds = [10e-9 + (4 * m + 2) * clock for m in order]
    changes = [sum(holds[:k]) for k in range(len(order) + 1)]
    lines = [decks.supplies(),
             f"vsrc_clock src_clock 0 pulse(0 {corner.vdd:.4f} {0.25 * clock:.4e} 30p 30p {0.5 * clock - 30e-12:.4e} {clock:.4e})",
             f"xdrv_clock src_clock 0 0 vdrv vdrv ring sky130_fd_sc_hd__clkbuf_1"]
    for bit in range(4):
        points = ["0", f"{((order[0] >> bit) & 1) * corner.vdd:.4f}"]
        for k, modulus in enumerate(order[1:], start=1):
            before = (order[k - 1] >> bit) & 1
            after = (modulus >> bit) & 1
            points += [f"{changes[k]:.6e}", f"{before * corner.vdd:.4f}",
                       f"{changes[k] + 100e-12:.6e}", f"{after * corner.vdd:.4f}"]
        lines += [f"vsrc_m{bit} src_m{bit} 0 pwl({' '.join(points)})",
                  f"xdrv_m{bit} src_m{bit} 0 0 vdrv vdrv m{bit} {decks.BUFFER}"]
    lines += [
        *decks.divider_chain(),
        SOLVER, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save v(ring) v(tap) v(half) v(fb)",
        f"tran 20p {changes[-1]:.6e}",
        "wrdata dividers.txt v(ring) v(tap) v(half) v(fb)",
        ".endc",
    ]
    name = "dividers"
    return name, pool.submit(runs.run, name, "\n".join(lines)), order, changes, clock


def _preceding_delay(sources, targets) -> float:
    """Median delay from each target edge back to the nearest source edge before it."""
    delays = []
    for edge in targets:
        before = sources[sources < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise FitError("no edge pairs to time")
    return float(np.median(delays))


def dividers_parameters(runs: Runs, job) -> dict[str, Parameter]:
    corner = runs.corner
    name, future, order, changes, clock = job
    run = future.result()
    waves = measure.read_wrdata(run.folder / "dividers.txt")
    time = waves["time"]
    half = corner.vdd / 2
    ring_up = measure.edges(time, waves["v(ring)"], half, "rise")
    tap_up = measure.edges(time, waves["v(tap)"], half, "rise")
    half_up = measure.edges(time, waves["v(half)"], half, "rise")
    fb_up = measure.edges(time, waves["v(fb)"], half, "rise")
    fb_down = measure.edges(time, waves["v(fb)"], half, "fall")
    to_tap = _preceding_delay(ring_up, tap_up)
    to_half = _preceding_delay(tap_up, half_up)
    rise_delay = to_tap + to_half + _preceding_delay(half_up, fb_up)
    fall_delay = to_tap + to_half + _preceding_delay(half_up, fb_down)

    # fb high time of each modulus, in ring cycles, once the counter has taken it
    high = {}
    for k, modulus in enumerate(order):
        start, end = changes[k] + 10e-9, changes[k + 1]
        rises = fb_up[(fb_up > start) & (fb_up < end)]
        if rises.size < 2:
            raise FitError(f"fewer than two fb periods at modulus {modulus}")
        period = float(np.median(np.diff(rises)))
        if abs(period / clock - 2 * modulus) > 0.1:
            raise FitError(f"fb period at modulus {modulus} is {period / clock:.2f} clock cycles, not {2 * modulus}")
        falls = fb_down[(fb_down > rises[0]) & (fb_down < rises[1])]
        if falls.size != 1:
            raise FitError(f"expected one fb fall in a period at modulus {modulus}, found {falls.size}")
        cycles = (falls[0] - rises[0] - (fall_delay - rise_delay)) / clock
        high[modulus] = float(2 * round(cycles / 2))
    print(f"  dividers: delay to fb rising {rise_delay * 1e12:.1f} ps, falling {fall_delay * 1e12:.1f} ps; "
          "fb high " + ", ".join(f"M {m}: {high[m]:g}" for m in MODULI) + " cycles", flush=True)
    source = runs.source(name)
    return {"divider_rise_delay": Parameter(rise_delay, "s", source),
            "divider_fall_delay": Parameter(fall_delay, "s", source),
            "fb_high_cycles": Parameter([high[m] for m in MODULI], "cycles", source)}


# window comparators

HIGH_TAP = 24 / 36
LOW_TAP = 10 / 36
OVERDRIVES = (-2.5e-3, -1.5e-3, -0.5e-3, 0.5e-3, 1.5e-3, 2.5e-3)


def window_taps_body() -> str:
    """The bias block alone, for the ladder taps that set the thresholds."""
    return "\n".join([
        decks.supplies(), decks.ties(),
        "xbias vdd 0 tie_low icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias",
        "xnicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xnibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xnptat iptat iptat 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
        "xnctat ictat ictat 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
        "xnslew islew islew 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=1",
        SOLVER, ".control", "set num_threads=1", "op",
        "let window_high = v(vwin_hi)", "let window_low = v(vwin_lo)", "print window_high window_low", ".endc",
    ])


def window_body(corner: Corner, high: float, low: float) -> str:
    """One strobe for each input level; the operating point settles the input filters first."""
    period = decks.REF_PERIOD
    lines = [
        decks.supplies(),
        "* the ladder taps as the bias block leaves them, through a tap's resistance and decoupling",
        f"vsrc_hi src_hi 0 {high:.6f}", "rhi src_hi vwin_hi 20k",
        "xchi vwin_hi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=25",
        f"vsrc_lo src_lo 0 {low:.6f}", "rlo src_lo vwin_lo 20k",
        "xclo vwin_lo 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=25",
        "* ref starts high, so the operating point is the precharge and the first falling edge strobes",
        f"vsrc_ref src_ref 0 pulse({{vdd}} 0 {5e-9:.3e} 150p 150p {period / 2 - 150e-12:.4e} {period:.4e})",
        f"xdrv_ref src_ref 0 0 vdrv vdrv ref {decks.CLOCK_BUFFER}",
        f"vsrc_vbuf src_vbuf 0 {high:.6f}",
        "* the pump buffer's output resistance",
        "rvbuf src_vbuf vbuf 5k",
        "xwindow vdd 0 ref vbuf vwin_hi vwin_lo above below window_comparator",
        f"xffa ref above 0 0 vdrv vdrv above_q {decks.FLOP}",
        f"xffb ref below 0 0 vdrv vdrv below_q {decks.FLOP}",
        SOLVER, ".control", "set num_threads=1",
    ]
    for key, tap in (("high", high), ("low", low)):
        for k, overdrive in enumerate(OVERDRIVES):
            lines += [f"alter vsrc_vbuf dc = {tap + overdrive:.6f}", "tran 20p 16n",
                      f"meas tran {key}_above_{k} find v(above) at=14n",
                      f"meas tran {key}_below_{k} find v(below) at=14n", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def window_run(runs: Runs, pool):
    def both():
        taps = runs.run("window_taps", window_taps_body())
        printed = _printed(taps)
        try:
            high, low = printed["window_high"], printed["window_low"]
        except KeyError as error:
            raise FitError(f"{taps.folder}: the taps were not printed") from error
        return high, low, runs.run("window", window_body(runs.corner, high, low))
    return "window_taps", "window", pool.submit(both)


def _threshold(decisions: list[bool], overdrives, rising: bool) -> float:
    """Offset of the threshold: the midpoint of the two overdrives between which the decision flips."""
    flips = [k for k in range(1, len(decisions)) if decisions[k] != decisions[k - 1]]
    if len(flips) != 1:
        raise FitError(f"the decision changed {len(flips)} times over the overdrives {overdrives}, not once")
    k = flips[0]
    if decisions[k] != rising:
        raise FitError("the decision changed in the wrong direction over the overdrives")
    return (overdrives[k - 1] + overdrives[k]) / 2


def window_parameters(runs: Runs, job) -> dict[str, Parameter]:
    corner = runs.corner
    taps_name, name, future = job
    high, low, run = future.result()
    printed = _printed(run)
    half = corner.vdd / 2
    try:
        above = [printed[f"high_above_{k}"] > half for k in range(len(OVERDRIVES))]
        below = [printed[f"low_below_{k}"] > half for k in range(len(OVERDRIVES))]
        wrong = [printed[f"high_below_{k}"] > half for k in range(len(OVERDRIVES))] + \
                [printed[f"low_above_{k}"] > half for k in range(len(OVERDRIVES))]
    except KeyError as error:
        raise FitError(f"{run.folder}: a decision was not measured ({error})") from error
    if any(wrong):
        raise FitError("a comparator decided for the wrong threshold")
    offset_high = _threshold(above, OVERDRIVES, True)
    offset_low = _threshold(below, OVERDRIVES, False)
    print(f"  window: vwin_hi {high:.4f} V, threshold {offset_high * 1e3:+.1f} mV from it; "
          f"vwin_lo {low:.4f} V, threshold {offset_low * 1e3:+.1f} mV from it (1 mV steps)", flush=True)
    taps = runs.source(taps_name)
    source = runs.source(name)
    return {"window_high": Parameter(high, "V", taps),
            "window_low": Parameter(low, "V", taps),
            "window_high_offset": Parameter(offset_high, "V", source),
            "window_low_offset": Parameter(offset_low, "V", source)}


# start-up and preset

def startup_run(runs: Runs, pool):
    """Bias, pump and filter from 0 V with cal held, pd released at 0.2 us."""
    corner = runs.corner
    release = 0.2e-6
    stop = 2.4e-6
    nets = decks.tied({**decks.binary_bits("cp", MODULUS), "cal": 1})
    codes = " ".join(nets[f"cp{i}"] for i in range(4))
    nodes = ["cpout", "pout", "vctrl", "xfilter.zero", "xfilter.r2mid", "xfilter.r3a", "xfilter.r3b"]
    lines = [
        decks.supplies(), decks.ties(),
        decks.step_driver("pd", 1, release),
        "xbias vdd 0 pd icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias",
        f"xpump vdd 0 tie_low tie_low {codes} {nets['cal']} pd icp ibuf vmid pout vbuf pfd_cp",
        "vsense pout cpout 0",
        "xfilter cpout vctrl 0 loop_filter",
        "* the VCO, powered down, as the filter's load",
        "xvco vdd 0 vctrl tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_high iptat ictat "
        "islew ring vco",
        "cvbuf vbuf 0 20f",
        ".ic " + " ".join(f"v({node})=0" for node in nodes),
        SOLVER, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save v(pd) v(vmid) v(cpout) i(vsense)",
        f"tran 2n {stop:.4e} uic",
        "wrdata startup.txt v(pd) v(vmid) v(cpout) i(vsense)",
        ".endc",
    ]
    name = "startup"
    return name, pool.submit(runs.run, name, "\n".join(lines))


def settled_from(time, values, final: float, tolerance: float) -> float | None:
    """Time of the first sample after the wave last lay outside final ± tolerance, None when it ends
    outside."""
    outside = np.flatnonzero(np.abs(np.asarray(values) - final) > tolerance)
    if not outside.size:
        return float(time[0])
    if outside[-1] + 1 >= len(time):
        return None
    return float(time[outside[-1] + 1])


def startup_parameters(runs: Runs, job) -> dict[str, Parameter]:
    corner = runs.corner
    name, future = job
    run = future.result()
    waves = measure.read_wrdata(run.folder / "startup.txt")
    time, vmid, cpout, current = waves["time"], waves["v(vmid)"], waves["v(cpout)"], waves["i(vsense)"]
    released = _crossing(time, waves["v(pd)"], corner.vdd / 2, 0.0, "fall")
    final = float(np.mean(vmid[time > time[-1] - 0.2e-6]))
    outside = np.flatnonzero(np.abs(vmid - final) > 0.01 * final)
    if not outside.size or time[outside[-1]] > time[-1] - 0.3e-6:
        raise FitError("vmid has not settled within the start-up run")
    startup = float(time[outside[-1] + 1] - released)

    # preset current limit, the time it starts to flow, and the resistance in its linear range
    limit = float(np.max(np.abs(current[time > released])))
    flowing_from = _crossing(time, np.abs(current), 0.5 * limit, released, "rise") - released
    after = time > released + startup
    drive = final - cpout[after]
    flowing = current[after]
    linear = (np.abs(flowing) < 0.5 * limit) & (np.abs(drive) > 2e-3)
    if np.count_nonzero(linear) < 5:
        raise FitError("too few samples in the preset's linear range")
    resistance = float(np.dot(drive[linear], drive[linear]) / np.dot(drive[linear], flowing[linear]))
    if not resistance > 0:
        raise FitError(f"the preset path's resistance comes out as {resistance:.3e} ohm")
    settled = settled_from(time, cpout, final, 0.01)
    preset = (f"cpout within 10 mV {(settled - released) * 1e6:.3f} us after pd" if settled is not None
              else f"cpout not within 10 mV by the run's end, {(time[-1] - released) * 1e6:.3f} us after pd")
    print(f"  start-up: vmid {final:.4f} V within 1% {startup * 1e6:.3f} us after pd, preset current at half its "
          f"limit {flowing_from * 1e6:.3f} us after pd; preset limit "
          f"{limit * 1e6:.2f} uA, {resistance / 1e3:.2f} kohm; {preset}", flush=True)
    source = runs.source(name)
    return {"bias_startup": Parameter(flowing_from, "s", source), "vmid": Parameter(final, "V", source),
            "preset_resistance": Parameter(resistance, "ohm", source),
            "preset_current": Parameter(limit, "A", source)}


# the whole fit

def fit(corner: Corner, parts=None, bands=None, temperatures=None, records: list | None = None,
        tuning_temperatures=None) -> Parameters:
    """Make the block runs for the chosen parts at the corner and fit the model's parameters.

    bands and temperatures narrow the tuning runs (and the temperature sweeps of the pump and
    filter); by default bands 0, 4, 6 and 7 at -40, 25 and 125 C. tuning_temperatures, if given,
    narrows the tuning runs alone. records, if given, receives each run with its CPU time."""
    chosen = PARTS if parts is None else tuple(parts)
    unknown = sorted(set(chosen) - set(PARTS))
    if unknown:
        raise ModelError(f"unknown part {', '.join(unknown)}; the parts are {', '.join(PARTS)}")
    sweep = _temperatures(corner, temperatures)
    tuning_sweep = sweep if tuning_temperatures is None else _temperatures(corner, tuning_temperatures)
    tuning_bands = tuple(sorted(set(TUNING_BANDS if bands is None else bands)))
    if any(not 0 <= band <= 7 for band in tuning_bands):
        raise ModelError(f"bands must lie from 0 to 7: {tuning_bands}")

    runs = Runs(corner)
    print(f"fit at {corner.name}: parts {', '.join(chosen)}; temperatures "
          + ", ".join(f"{t:g}" for t in sweep) + " C"
          + ("" if tuning_sweep == sweep else ", tuning at " + ", ".join(f"{t:g}" for t in tuning_sweep) + " C"),
          flush=True)
    entries = {"vdd": Parameter(corner.vdd, "V", f"corner {corner.name}"),
               "temperature": Parameter(float(corner.temp), "C", f"corner {corner.name}")}
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        # the long ring runs first
        jobs = {}
        if "tuning" in chosen:
            jobs["tuning"] = tuning_runs(runs, pool, tuning_sweep, tuning_bands)
        if "band_step" in chosen:
            jobs["band_step"] = (band_step_ring(runs, pool), band_step_drivers(runs, pool))
        if "pump" in chosen:
            jobs["pump"] = (pump_currents_run(runs, pool, sweep), pump_timing_run(runs, pool))
        if "filter" in chosen:
            jobs["filter"] = filter_run(runs, pool, sweep)
        if "dividers" in chosen:
            jobs["dividers"] = dividers_run(runs, pool)
        if "window" in chosen:
            jobs["window"] = window_run(runs, pool)
        if "startup" in chosen:
            jobs["startup"] = startup_run(runs, pool)

        # collect in a fixed order
        try:
            if "tuning" in chosen:
                entries.update(tuning_parameters(runs, jobs["tuning"], tuning_sweep))
            if "band_step" in chosen:
                entries.update(band_step_parameters(runs, *jobs["band_step"]))
            if "pump" in chosen:
                entries.update(pump_parameters(runs, *jobs["pump"], sweep))
            if "filter" in chosen:
                entries.update(filter_parameters(runs, jobs["filter"], sweep))
            if "dividers" in chosen:
                entries.update(dividers_parameters(runs, jobs["dividers"]))
            if "window" in chosen:
                entries.update(window_parameters(runs, jobs["window"]))
            if "startup" in chosen:
                entries.update(startup_parameters(runs, jobs["startup"]))
        except measure.MeasureError as error:
            raise FitError(str(error)) from error
        finally:
            for future in [f for f in _futures(jobs)]:
                future.cancel()

    parameters = Parameters(entries)
    if records is not None:
        records.extend(runs.done)
    print("fit runs: " + ", ".join(f"{run.name} {run.cpu:.1f} s" for run in runs.done), flush=True)
    for line in parameters.lines():
        print("  " + line, flush=True)
    return parameters


def _futures(jobs):
    for value in jobs.values():
        yield from _walk(value)


def _walk(value):
    if hasattr(value, "cancel") and hasattr(value, "result"):
        yield value
    elif isinstance(value, dict):
        for item in value.values():
            yield from _walk(item)
    elif isinstance(value, (list, tuple)):
        for item in value:
            yield from _walk(item)
