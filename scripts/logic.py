#!/usr/bin/env python3
"""Spikel logic bench: the reset test and the cases around the model."""

import argparse
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import cocotb_runs  # noqa: E402
from spikel.runs import corner_from_environment  # noqa: E402

CASES = ["cal_cannot_succeed", "end_band_beyond", "band_boundary", "n_rewritten", "relock_off_frequency",
         "drift_past_last_band", "illegal_n", "soft_reset_mid_search", "band_override",
         "lock_at_temperature_ends", "bringup_n12", "bringup_n16", "bringup_n20", "bringup_rerun",
         "bringup_cal_fail"]

# cases that fail today and are listed, with the reason, so that they do not count in failures
LISTED_MISSES: dict[str, str] = {}


def cpu_minutes() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v80_25C", help="corner of the block runs when run by hand")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args()
    wall = time.monotonic()

    corner = corner_from_environment(args.corner, "logic")
    workdir = corner.workdir
    print(f"logic: working in {workdir}", flush=True)

    # reset test, which needs no model
    print("logic: reset test in Icarus", flush=True)
    cases, figures = cocotb_runs.run("reset_check", workdir / "reset")
    if cases != [("reset_outputs", True)] and "unknown_outputs" not in figures:
        print("logic: the reset test did not run", file=sys.stderr)
        return 1
    unknown = figures["unknown_outputs"]

    # model parameters from this corner's block runs
    from spikel.fit import fit
    print(f"logic: fitting the model at {corner.name}", flush=True)
    parameters = fit(corner)
    parameters_json = workdir / "parameters.json"
    parameters.to_json(parameters_json)
    print(f"logic: model fitted, {cpu_minutes():.1f} CPU minutes so far", flush=True)

    # the cases, one Icarus run
    chosen = args.case or CASES
    unknown_cases = sorted(set(chosen) - set(CASES))
    if unknown_cases:
        print(f"logic: no case {', '.join(unknown_cases)}", file=sys.stderr)
        return 2

    # the bring-up routine, built from source
    if any(name.startswith("bringup") for name in chosen):
        from spikel import bringup
        try:
            library = bringup.build()
        except bringup.BringupError as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
        print(f"logic: built {library.relative_to(bringup.ROOT)}", flush=True)

    from spikel.model import COMPILED
    step = "compiled" if COMPILED else "in Python (make kernel builds the compiled one)"
    print(f"logic: {len(chosen)} cases around the model, with its filter step {step}", flush=True)
    verdicts, figures = cocotb_runs.run("loop_cases", workdir / "cases", testcase=",".join(chosen),
                                        settings={"parameters": str(parameters_json)})
    ran = dict(verdicts)
    failures = 0
    errors = 0
    for name in chosen:
        result = figures.get(f"case_{name}", "error" if name in ran else "not run")
        if result == "pass" and not ran.get(name, False):
            result = "fail"
        listed = name in LISTED_MISSES and result == "fail"
        print(f"case {name}: {result}" + (f" (listed miss: {LISTED_MISSES[name]})" if listed else ""))
        if result == "fail" and not listed:
            failures += 1
        elif result not in ("pass", "fail"):
            errors += 1

    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    print(f"logic: {cpu_minutes():.2f} CPU minutes, {time.monotonic() - wall:.0f} s")
    if errors:
        print(f"logic: {errors} cases could not run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
