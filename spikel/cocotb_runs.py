"""cocotb runs of spikel_ctrl in Icarus or Verilator."""

import json
import shutil
import sys
import threading
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from spikel.environment import simulations_at_once

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH_DIR = ROOT / "benches" / "logic"
TOP = "spikel_bench"
RESULTS_VARIABLE = "SPIKEL_RESULTS"
SETTINGS_VARIABLE = "SPIKEL_SETTINGS"


class CocotbRunError(RuntimeError):
    pass


def sources(rtl_dir: Path = RTL) -> list[Path]:
    found = sorted(Path(rtl_dir).glob("*.sv"))
    if not found:
        raise CocotbRunError(f"no SystemVerilog sources in {rtl_dir}")
    return found + [BENCH_DIR / "spikel_bench.sv"]


TOOLS = {"icarus": ("iverilog", "vvp"), "verilator": ("verilator",)}
BUILD_ARGUMENTS = {"icarus": [], "verilator": ["--timing", "--sched-zero-delay"]}
# compile jobs at once in a run by hand, as cocotb sets them (at most 4)
BUILD_JOBS = 4


def build(build_dir: Path, simulator: str = "icarus", rtl_dir: Path = RTL) -> Path:
    """Compile the bench once; runs can share the folder."""
    if simulator not in TOOLS:
        raise CocotbRunError(f"unknown simulator {simulator}")
    missing = [tool for tool in TOOLS[simulator] if shutil.which(tool) is None]
    if missing:
        raise CocotbRunError(f"{simulator} is not installed (no {', '.join(missing)})")
    from cocotb_tools import runner as runners
    from cocotb_tools.runner import get_runner

    # Verilator's compile runs at most as many jobs at once as the bench may run simulations
    runners.MAX_PARALLEL_BUILD_JOBS = simulations_at_once(BUILD_JOBS)
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner(simulator)
    try:
        runner.build(sources=sources(rtl_dir), hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     build_args=BUILD_ARGUMENTS[simulator], timescale=("1ps", "1ps"),
                     log_file=build_dir / "build.log")
    except (SystemExit, RuntimeError) as stop:
        raise CocotbRunError(f"{simulator} could not build the bench ({stop}); see {build_dir / 'build.log'}") from None
    return build_dir


def _follow(log: Path, done: threading.Event) -> None:
    """Echo the test modules' own lines of a simulation log as they appear.

    cocotb's own log lines and tracebacks are indented and stay in the log only, so that no source line
    of a traceback reads as a figure."""
    position = 0
    while True:
        finished = done.is_set()
        if log.is_file():
            with log.open(errors="replace") as stream:
                stream.seek(position)
                while True:
                    line = stream.readline()
                    if not line.endswith("\n") and not finished:
                        break
                    if not line:
                        break
                    position = stream.tell()
                    if line[:1].strip() and not line.startswith("Traceback"):
                        print(line, end="", flush=True)
        if finished:
            return
        time.sleep(0.2)


def read_junit(path: Path) -> list[tuple[str, bool]]:
    """Test names and pass flags from cocotb's results file."""
    if not path.is_file():
        raise CocotbRunError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise CocotbRunError(f"unreadable results file {path}: {error}") from error
    cases = []
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name", "?"), not failed))
    if not cases:
        raise CocotbRunError(f"results file {path} lists no test")
    return cases


def run(module: str, workdir: Path, module_dir: Path = BENCH_DIR, testcase: str | None = None,
        settings: dict | None = None, rtl_dir: Path = RTL, simulator: str = "icarus",
        build_dir: Path | None = None) -> tuple[list[tuple[str, bool]], dict]:
    """Run one cocotb test module in its own folder, on a bench built there or in build_dir; return the
    test verdicts and the figures that the module wrote."""
    workdir = Path(workdir).resolve()
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    if build_dir is None:
        build_dir = build(workdir / "build", simulator, rtl_dir)
    results_json = workdir / "figures.json"
    settings_json = workdir / "settings.json"
    settings_json.write_text(json.dumps(settings or {}))
    junit = workdir / "results.xml"

    # the runner hands this process's sys.path to the simulator's Python
    for folder in (str(Path(module_dir).resolve()), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    environment = {
        RESULTS_VARIABLE: str(results_json),
        SETTINGS_VARIABLE: str(settings_json),
        "COCOTB_ANSI_OUTPUT": "0",
    }

    from cocotb_tools.runner import get_runner

    runner = get_runner(simulator)
    log = workdir / "sim.log"
    done = threading.Event()
    follower = threading.Thread(target=_follow, args=(log, done), daemon=True)
    follower.start()
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build_dir,
                    test_dir=workdir, results_xml=str(junit), extra_env=environment, testcase=testcase, seed=1,
                    log_file=log)
    except (SystemExit, RuntimeError) as stop:
        # the runner exits on a failed test under pytest; the verdicts are read below
        if not junit.is_file():
            raise CocotbRunError(f"simulation of {module} stopped: {stop}; see {log}") from None
    finally:
        done.set()
        follower.join()

    cases = read_junit(junit)
    figures = json.loads(results_json.read_text()) if results_json.is_file() else {}
    return cases, figures


# runs for the model bench

RAMP_CYCLES = 250_000
LOCK_RUNS = ((12, -40.0), (12, 125.0), (20, -40.0), (20, 125.0))
LOCK_LIMIT_US = 40.0


def _model_run(test: str, workdir: Path, settings: dict, simulator: str, build_dir: Path | None) -> dict:
    cases, figures = run("model_runs", workdir, testcase=test, settings=settings, simulator=simulator,
                         build_dir=build_dir)
    figures["passed"] = cases == [(test, True)]
    return figures


def lock_from_reset(parameters_json: Path, workdir: Path, n: int, temperature_c: float,
                    simulator: str = "icarus", build_dir: Path | None = None, trace: Path | None = None) -> dict:
    """Reset, program N and start with tracking on; the figures include lock_time_us, or None. With
    trace, every reference cycle from the release of reset is written there as CSV."""
    settings = {"parameters": str(parameters_json), "n": n, "temperature": temperature_c}
    if trace is not None:
        settings["trace"] = str(Path(trace).resolve())
    return _model_run("lock_from_reset", workdir, settings, simulator, build_dir)


def temperature_ramp(parameters_json: Path, workdir: Path, n: int, band: int, cycles: int = RAMP_CYCLES,
                     temperatures=(-40.0, 125.0), simulator: str = "icarus",
                     build_dir: Path | None = None) -> dict:
    """Lock at the band at the low temperature, hand the band to the tracker, then ramp to the high
    temperature and back over the cycles."""
    return _model_run("temperature_ramp", workdir,
                      {"parameters": str(parameters_json), "n": n, "band": band, "cycles": cycles,
                       "temperatures": list(temperatures)}, simulator, build_dir)


def model_bench_runs(parameters, parameters_json: Path, workdir: Path, workers: int | None = None,
                     cycles: int = RAMP_CYCLES, simulator: str = "verilator") -> dict:
    """Lock from reset at N = 12 and 20 at both temperature ends, and the temperature ramps at N = 12 and
    20 from near each window edge. Prints every run and returns the bench's figures. A direction of
    band step that no ramp plan can make is printed and recorded in the figures, and so is a largest band
    step in use that no ramp can make, in which case the largest step that a ramp can make is judged in
    its place. Raises CocotbRunError, after printing, if a run did not run to its end or a band step it
    was set up for did not occur."""
    from concurrent.futures import ThreadPoolExecutor

    from spikel.model import Tuning
    from spikel.scenarios import covering_plans, largest_ramp_step, nearest_approach

    workdir = Path(workdir)
    window = (parameters["window_low"] + parameters["window_low_offset"],
              parameters["window_high"] + parameters["window_high_offset"])
    tuning = Tuning(parameters)
    plans, unreachable = covering_plans(tuning, window)
    in_use, big, extra = largest_ramp_step(tuning, window, plans)
    print(f"ramp plan: the largest band step in use at this corner is between bands {in_use[0]} and {in_use[1]}",
          flush=True)
    if big != in_use:
        judged = f"the largest that a ramp can make is between bands {big[0]} and {big[1]}" if big else \
            "no ramp can make any band step"
        print(f"ramp plan: no start band at a legal N predicts the step between bands {in_use[0]} and {in_use[1]} "
              f"between -40 and 125 C, so that step is unreachable at this corner and is not judged; {judged}",
              flush=True)
    if extra is not None:
        plans = [*plans, extra]
    for plan in plans:
        expected = ", ".join(f"{a} to {b} near {t:.0f} C" for t, a, b in plan.steps) or "none"
        start, turn = plan.temperatures
        print(f"ramp plan: N = {plan.n}, {plan.edge} edge: band {plan.band} at {plan.control:.3f} V and {start:g} C, "
              f"to {turn:g} C and back; expected steps {expected}", flush=True)
    for direction in unreachable:
        print(unreachable_line(direction, nearest_approach(tuning, window, direction == "up")), flush=True)

    # one build serves every run; two runs at once by hand, the cores that signoff holds under it
    workers = simulations_at_once(2) if workers is None else workers
    shared = build(workdir / f"build_{simulator}", simulator)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        locks = [pool.submit(lock_from_reset, parameters_json, workdir / f"lock_n{n}_{temperature:g}C", n,
                             temperature, simulator, shared) for n, temperature in LOCK_RUNS]
        ramps = [pool.submit(temperature_ramp, parameters_json, workdir / f"ramp{k}_n{plan.n}_{plan.edge}", plan.n,
                             plan.band, cycles, plan.temperatures, simulator, shared)
                 for k, plan in enumerate(plans)]
        lock_results = [job.result() for job in locks]
        ramp_results = [job.result() for job in ramps]

    # lock from reset
    problems = []
    times = []
    for (n, temperature), result in zip(LOCK_RUNS, lock_results):
        if "lock_time_us" not in result:
            problems.append(f"lock run N = {n} at {temperature:g} C did not run to its end")
        elif result["lock_time_us"] is None or not result["passed"]:
            print(f"lock: N = {n} at {temperature:g} C did not lock within {LOCK_LIMIT_US:g} us")
            times.append(LOCK_LIMIT_US)
        else:
            times.append(result["lock_time_us"])

    # ramps, and the steps they were set up for
    steps = 0
    directions = set()
    big_step = False
    for plan, result in zip(plans, ramp_results):
        if not result["passed"] or "ramp_slips" not in result:
            problems.append(f"ramp N = {plan.n} from the {plan.edge} edge did not run to its end")
            continue
        up = sum(1 for _, a, b in plan.steps if b > a)
        down = len(plan.steps) - up
        steps += result["steps_up"] + result["steps_down"]
        directions |= {"up"} if result["steps_up"] else set()
        directions |= {"down"} if result["steps_down"] else set()
        big_step |= big is not None and any({a, b} == set(big) for _, a, b in result["steps"])
        print(f"ramp: N = {plan.n} from the {plan.edge} edge: steps up {result['steps_up']} "
              f"(expected {up}), down {result['steps_down']} (expected {down}), "
              f"slips {result['ramp_slips']}, lock drops {result['ramp_lock_drops']}, "
              f"peak error {result['ramp_error_ns']:.3f} ns, {result['cpu_seconds']:.0f} s of simulator CPU")
        if result["steps_up"] < up or result["steps_down"] < down or result["jumps"]:
            problems.append(f"ramp N = {plan.n} from the {plan.edge} edge missed the steps it was set up for")
    missed = {"up", "down"} - set(unreachable) - directions
    if missed:
        problems.append(f"the ramps made no band step {' or '.join(sorted(missed))}")
    if big is not None and not big_step:
        problems.append(f"no ramp made the step between bands {big[0]} and {big[1]}")

    if problems:
        for problem in problems:
            print(f"logic runs: {problem}")
        raise CocotbRunError("; ".join(problems))
    return {
        "lock_time_us": max(times),
        "ramp_band_steps": steps,
        "ramp_slips": sum(result["ramp_slips"] for result in ramp_results),
        "ramp_lock_drops": sum(result["ramp_lock_drops"] for result in ramp_results),
        "ramp_error_ns": max(result["ramp_error_ns"] for result in ramp_results),
        "ramp_up_unreachable": int("up" in unreachable),
        "ramp_down_unreachable": int("down" in unreachable),
        "ramp_largest_step_unreachable": int(big != in_use),
    }


def unreachable_line(direction: str, approach) -> str:
    """The record of a band step direction that no ramp plan can make, with the nearest lock voltage."""
    from spikel.scenarios import START_MARGIN

    edge = "upper" if direction == "up" else "lower"
    return (f"ramp plan: no start band at a legal N predicts a band step {direction} between -40 and 125 C, "
            f"so that direction is unreachable at this corner and is not judged; nearest from a start at least "
            f"{START_MARGIN * 1e3:.0f} mV inside the window is N = {approach.n}, "
            f"band {approach.band}, locked at {approach.control:.4f} V at {approach.temperature:.0f} C against "
            f"the window's {edge} edge at {approach.edge:.4f} V")
