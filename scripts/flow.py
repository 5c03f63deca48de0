#!/usr/bin/env python3
"""Spikel flow bench: spikel_ctrl through the OpenROAD flow on sky130hd."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from spikel import environment  # noqa: E402
from spikel.flow_reports import (  # noqa: E402
    MeasureError,
    check_slacks,
    corner_slacks,
    drc_violations,
    metric,
    metrics,
    router_violations,
    worst_slacks,
)

DESIGN = "spikel_ctrl"
PLATFORM = "sky130hd"
CORNERS = ["slow", "fast"]
TOOLS = ["make", "yosys", "openroad", "klayout"]
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]

# two threads at most, as other benches share the machine
CORES = 2


def cpu_minutes() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run_make(flow_home: Path, workdir: Path, target: str, log) -> None:
    # run from the work folder, because the final report writes a scratch file into the current folder
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={workdir}", f"NUM_CORES={CORES}", target]
    print(f"flow: make {target}", flush=True)
    log.write(f"$ {' '.join(command)}\n")
    log.flush()
    result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=workdir)
    if result.returncode != 0:
        raise RuntimeError(f"make {target} failed with exit {result.returncode} (see {log.name})")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path, help="run folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()
    wall = time.monotonic()

    # check the tools and the kit
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    flow_home = environment.flow_home()
    kit = environment.pdk_root()
    if not (flow_home / "Makefile").is_file():
        missing.append(f"the OpenROAD flow at {flow_home}")
    if not (kit / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib").is_dir():
        missing.append(f"sky130_fd_sc_hd under {kit}")
    if missing:
        print(f"flow: missing {', '.join(missing)}", file=sys.stderr)
        return 1

    # empty the flow's folders so that no old report can be read
    workdir = args.workdir or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(workdir / folder, ignore_errors=True)
    print(f"flow: working in {workdir}", flush=True)

    # run the flow, then its DRC
    log_path = workdir / "flow.log"
    try:
        with open(log_path, "w") as log:
            run_make(flow_home, workdir, "finish", log)
            print(f"flow: routed, {cpu_minutes():.1f} CPU minutes so far", flush=True)
            run_make(flow_home, workdir, "drc", log)
    except RuntimeError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # read the figures
    reports = workdir / "reports" / PLATFORM / DESIGN / "base"
    logs = workdir / "logs" / PLATFORM / DESIGN / "base"
    try:
        slacks = corner_slacks(reports / "6_corner_slack.rpt", CORNERS)
        worst = worst_slacks(slacks)
        final = metrics(logs / "6_report.json")
        check_slacks(worst, final, logs / "6_report.json")
        router = router_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
        drc = drc_violations(reports / "6_drc_count.rpt", reports / "6_drc.lyrdb")
        cells = metric(final, "finish__design__instance__count__stdcell", logs / "6_report.json")
        taps = metric(final, "finish__design__instance__count__class:tap_cell", logs / "6_report.json")
        cell_area = metric(final, "finish__design__instance__area__stdcell", logs / "6_report.json")
        core_area = metric(final, "finish__design__core__area", logs / "6_report.json")
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # report
    for corner, figures in slacks.items():
        print(f"flow: {corner} corner, setup slack {figures['setup']:.3f} ns, hold slack {figures['hold']:.3f} ns")
    print(f"flow: {int(cells)} cells ({int(taps)} of them taps, fill not counted), {cell_area:.0f} um^2 "
          f"of cells in a core of {core_area:.0f} um^2")
    print(f"flow: {router} violations after detailed routing, {drc} in the KLayout DRC")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    print(f"route_violations = {router + drc}")
    print(f"flow: {cpu_minutes():.1f} CPU minutes, {(time.monotonic() - wall) / 60:.1f} minutes of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
