"""cocotb runs of spikel_ctrl in Icarus."""

import json
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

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


def _runner(build_dir: Path, rtl_dir: Path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise CocotbRunError("Icarus Verilog (iverilog, vvp) is not installed")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(rtl_dir), hdl_toplevel=TOP, build_dir=build_dir, always=True,
                 timescale=("1ps", "1ps"), log_file=build_dir / "build.log")
    return runner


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
        settings: dict | None = None, rtl_dir: Path = RTL) -> tuple[list[tuple[str, bool]], dict]:
    """Run one cocotb test module in its own folder; return the test verdicts and the figures it wrote."""
    workdir = Path(workdir).resolve()
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    build_dir = workdir / "build"
    build_dir.mkdir()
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

    runner = _runner(build_dir, rtl_dir)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=workdir,
                    results_xml=str(junit), extra_env=environment, testcase=testcase, seed=1)
    except (SystemExit, RuntimeError) as stop:
        # the runner exits on a failed test under pytest; the verdicts are read below
        if not junit.is_file():
            raise CocotbRunError(f"simulation of {module} stopped: {stop}") from None

    cases = read_junit(junit)
    figures = json.loads(results_json.read_text()) if results_json.is_file() else {}
    return cases, figures
