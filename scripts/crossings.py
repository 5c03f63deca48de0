#!/usr/bin/env python3
"""Crossing corners, outside CI."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from dataclasses import asdict, dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from spikel import runs  # noqa: E402

PYTHON = str(ROOT / ".venv" / "bin" / "python")
OUT = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
SLOTS = 3

CROSSINGS = {
    "ss_1v71_m40C": "slow devices and high R and C, cold",
    "ff_1v71_125C": "fast devices and low R and C, hot, at low supply",
}

# the model and gain benches run their block fits two at a time, so each takes two slots
BENCHES = {
    "model": (["scripts/characterise.py", "model"], 2),
    "gain": (["scripts/characterise.py", "gain"], 2),
    "oscillator": (["scripts/oscillator.py"], 1),
    "pump": (["scripts/pump.py"], 1),
}
BLOCK_DECKS = ["bias", "preset", "window_comparator", "pfd_cp", "vco", "dividers"]
EXTRACTED = {"pfd_cp"}

# failure notes, by title, on what these runs found
NOTES = {
    "model": ["Model bench: ramps stepped one way only at fast and hot, low supply"],
    "gain": ["Model: bandwidth and margin with the passives against the process"],
}
MENDS = [
    "The band drivers' slow-mode limiters took their bias through an NMOS pass device, which could not pass "
    "the islew diode's voltage at ss_1v71_m40C, so no band step ended. A PMOS now completes the pass gate "
    "(failure note: VCO: band drivers stalled at slow and cold).",
    "The model's tuning runs measure band 6 as well as bands 0, 4 and 7, because the period ran up to 3.9% off "
    "the straight line between bands 4 and 7 at ss_1v71_m40C. A ramp plan whose bands step back and forth now "
    "fails instead of hanging (failure note: Model: the period is not linear in the band units).",
    "Where the ramps at N = 12 and 20 step one way only, the model bench adds a ramp at another legal N that "
    "steps the other way, and a ramp starts at least 10 mV inside the window where a band allows it "
    "(failure note: Model bench: ramps stepped one way only at fast and hot, low supply).",
    "The VCO block deck measures from 1 us, after the bias block has started at every corner "
    "(failure note: VCO block deck: measured before the bias had started at slow and cold).",
    "The oscillator's base current followed 1/R of the bias block's resistors, so its gain fell with low R and C. "
    "Each pin current now crosses a res_high_po above an lvt diode, so the base holds over the resistor corner, and "
    "the loop filter's C2 has 18 units (failure note: VCO gain against the resistor corner).",
]

CONFIGURATIONS = [ROOT / "signoff" / "spikel.toml", ROOT / "signoff" / "pfd_cp.toml"]


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
# marks a table's lines, which are never wrapped
TABLE = "\0"


@dataclass
class Check:
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    magnitude: bool = False
    about: str = ""
    unit: str = ""


# The block decks carry no rows of their own. These checks ask only whether the block does its job at
# the corner, and the pump deck's offsets are held to the specification's static phase error.
BLOCK_CHECKS = {
    "bias": [
        Check("startup_us", maximum=1.7, unit="us", about="icp within 1% after pd falls, before the deck's averages open"),
        Check("preset_us", maximum=1.0, unit="us", about="preset load within 10 mV of vmid after cal rises"),
        Check("icp_ua", minimum=4.0, unit="uA", about="pump unit current, at least half of its 8 uA"),
    ],
    "preset": [
        Check("preset_cpout_us", maximum=2.8, unit="us", about="cpout within 10 mV of vmid before the run ends"),
    ],
    "window_comparator": [
        Check("decisions_wrong", maximum=0, about="wrong decisions at 5 mV overdrive"),
        Check("output_glitches", maximum=0, about="pulses against the expected output"),
    ],
    "pfd_cp": [
        Check("offset_ps at 0.40 V", maximum=120, magnitude=True, unit="ps", about="charge zero crossing"),
        Check("offset_ps at 0.85 V", maximum=120, magnitude=True, unit="ps", about="charge zero crossing"),
        Check("offset_ps at 1.30 V", maximum=120, magnitude=True, unit="ps", about="charge zero crossing"),
        Check("up_ua at 0.85 V", minimum=40.0, unit="uA", about="UP current into the filter, at least half of 10 units"),
        Check("dn_ua at 0.85 V", minimum=40.0, unit="uA", about="DN current out of the filter, at least half of 10 units"),
    ],
    "vco": [
        Check("freq_mhz", minimum=100.0, unit="MHz", about="ring oscillates at band 4 and 0.85 V"),
    ],
    "dividers": [
        Check("fb_period_error_ps", maximum=50, magnitude=True, unit="ps", about="fb period against 20 ns"),
        Check("fb_period_min_ns", minimum=19.95, unit="ns", about="no short fb period"),
        Check("fb_period_max_ns", maximum=20.05, unit="ns", about="no long fb period"),
        Check("pre_period_ns", minimum=1.99, maximum=2.01, unit="ns", about="prescaler divides by 2"),
    ],
}


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    skipped: str = ""


@dataclass
class Result:
    corner: str
    run: str
    command: list[str]
    exit_code: int
    cpu_seconds: float
    figures: dict[str, float] = field(default_factory=dict)
    finished: str = ""
    log: str = ""


def parse_figures(text: str) -> dict[str, float]:
    """Every `name = value` line, the last one winning. A `vc = X` line names the control voltage of
    the figures after it, as the pump deck prints them. A value that is not a number is kept as NaN,
    so that it can never pass."""
    figures, level = {}, None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if name == "vc":
            level = word
            continue
        figures[f"{name} at {level} V" if level else name] = value
    return figures


RAMP_LINE = re.compile(r"^ramp: N = \d+ from the \w+ edge: .*slips (\d+), lock drops (\d+), peak error ([-+0-9.eE]+) ns")
LOCK_LINE = re.compile(r"^lock: N = \d+ at \S+ C: locked in ([-+0-9.eE]+) us")


def logic_lines(text: str) -> dict[str, float]:
    """The ramp and lock figures summed or taken worst over the model bench's per-run lines, which it
    prints even when a later check of the runs fails and the bench gives no figures of its own."""
    ramps = [match.groups() for line in text.splitlines() if (match := RAMP_LINE.match(line))]
    locks = [float(match.group(1)) for line in text.splitlines() if (match := LOCK_LINE.match(line))]
    found = {}
    if ramps:
        found["ramp_slips"] = sum(int(slips) for slips, _, _ in ramps)
        found["ramp_lock_drops"] = sum(int(drops) for _, drops, _ in ramps)
        found["ramp_error_ns"] = max(float(error) for _, _, error in ramps)
    if locks:
        found["lock_time_us"] = max(locks)
    return found


def judge(value: float | None, minimum: float | None, maximum: float | None, magnitude: bool = False) -> str:
    """'met', 'missed', or 'missing' for a figure that was not measured or is not a number."""
    if value is None or not math.isfinite(value):
        return "missing"
    if magnitude:
        value = abs(value)
    if minimum is not None and value < minimum:
        return "missed"
    if maximum is not None and value > maximum:
        return "missed"
    return "met"


def limit_text(minimum: float | None, maximum: float | None, unit: str, magnitude: bool = False) -> str:
    sign = "magnitude " if magnitude else ""
    unit = f" {unit}" if unit else ""
    if minimum is not None and maximum is not None:
        return f"{sign}{minimum:g} to {maximum:g}{unit}"
    if minimum is not None:
        return f"{sign}at least {minimum:g}{unit}"
    return f"{sign}at most {maximum:g}{unit}"


def load_rows(configurations: list[Path], benches) -> list[Row]:
    """The [[spec]] rows of the configurations and the files they include that name a figure of the
    given benches. A row held to named corners or run over mismatch samples does not apply here."""
    rows, seen = [], set()

    def read(path: Path):
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            yield from read(ROOT / name)
        yield from data.get("spec", [])

    for configuration in configurations:
        for spec in read(configuration):
            bench, _, figure = spec["figure"].partition(".")
            if bench not in benches or spec["name"] in seen:
                continue
            seen.add(spec["name"])
            skipped = ""
            if "samples" in spec:
                skipped = f"run over {spec['samples']} mismatch samples at the CI corners only"
            elif "corners" in spec:
                skipped = "held to " + ", ".join(spec["corners"]) + " only"
            rows.append(Row(spec["name"], bench, figure, spec.get("unit", ""), spec.get("min"), spec.get("max"),
                            bool(spec.get("stretch")), skipped))
    return rows


def command_for(corner: str, run: str) -> tuple[list[str], int]:
    if run in BENCHES:
        script, weight = BENCHES[run]
        return [PYTHON, *script, "--corner", corner], weight
    deck = ROOT / "benches" / "blocks" / f"{run}.sp"
    command = [PYTHON, "scripts/run_deck.py", str(deck), "--corner", corner, "--out", str(OUT / corner / run)]
    if run in EXTRACTED:
        command.append("--extracted")
    return command, 1


def start_up_folder() -> Path:
    """A start-up file with the settings that the benches get under signoff."""
    return runs.start_up_folder(OUT / "spice")


def run_one(corner: str, run: str, command: list[str]) -> Result:
    """Run a bench as a child process and take its CPU, children included, from wait4."""
    log = OUT / "logs" / f"{corner}__{run}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1",
                   "SPICE_USERINIT_DIR": str(start_up_folder())}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_SEED"):
        environment.pop(name, None)
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    return Result(corner, run, command, process.returncode, usage.ru_utime + usage.ru_stime, parse_figures(text),
                  datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                  str(log.relative_to(ROOT)))


def result_path(corner: str, run: str) -> Path:
    return OUT / "results" / f"{corner}__{run}.json"


def run_all(jobs: list[tuple[str, str]], slots: int) -> list[Result]:
    """Start the jobs in order, each as soon as its slots are free."""
    free = slots
    start_up_folder()
    waiting = [(corner, run, *command_for(corner, run)) for corner, run in jobs]
    condition = threading.Condition()
    results, threads = [], []

    def worker(corner, run, command, weight):
        nonlocal free
        result = run_one(corner, run, command)
        path = result_path(corner, run)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(result), indent=1))
        with condition:
            results.append(result)
            free += weight
            state = "finished" if result.exit_code == 0 else f"FAILED with exit {result.exit_code}"
            print(f"{run} at {corner} {state}, {result.cpu_seconds / 60:.1f} CPU minutes "
                  f"({len(results)} of {len(jobs)} done)", flush=True)
            condition.notify_all()

    with condition:
        while waiting:
            job = next((job for job in waiting if job[3] <= free), None)
            if job is None:
                condition.wait()
                continue
            waiting.remove(job)
            free -= job[3]
            print(f"starting {job[1]} at {job[0]} ({job[3]} of {slots} slots)", flush=True)
            thread = threading.Thread(target=worker, args=job)
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()
    return results


def load_result(corner: str, run: str) -> Result | None:
    path = result_path(corner, run)
    if not path.is_file():
        return None
    result = Result(**json.loads(path.read_text()))

    # read the figures again from the log, so that a change of the parser needs no new run
    log = ROOT / result.log
    if log.is_file():
        text = log.read_text(errors="replace")
        result.figures = parse_figures(text)
    return result


def failure_reason(log: Path) -> str:
    """The last line in which a bench says why it failed, without its leading words."""
    if not log.is_file():
        return ""
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
             if re.search(r"\bfailed: |\bfailed with\b|ngspice reported an error", line)]
    if not lines:
        return ""
    return re.sub(r"^.*?failed: ", "", lines[-1]).replace("``", "")


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()  # noqa: E731
    return [TABLE + text for text in (rule, line(header), rule, *[line(row) for row in rows], rule)] + [""]


def wrap(line: str) -> str:
    """Prose and list items at 100 columns; tables, titles and comments as they are."""
    if line.startswith(TABLE):
        return line[len(TABLE):]
    if len(line) <= 100 or line.startswith(".."):
        return line
    indent = "  " if line.startswith("- ") else ""
    return textwrap.fill(line, 100, subsequent_indent=indent, break_long_words=False, break_on_hyphens=False)


def number(value: float | None) -> str:
    if value is None:
        return "none"
    if not math.isfinite(value):
        return "not a number"
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.1e}"
    return f"{value:.4g}"


def kind_of(run: str) -> str:
    if run in ("model", "gain"):
        return "model, extracted pfd_cp"
    if run in ("pump", "pfd_cp"):
        return "extracted pfd_cp"
    return "schematic"


def assess(corner: str, rows: list[Row]):
    """Lines of the corner's figure table, its run table, its open items, and whether every run ran
    and every figure was measured."""
    figure_lines, run_lines, open_items, complete = [], [], [], True
    for run in [*BENCHES, *BLOCK_DECKS]:
        result = load_result(corner, run)
        checks = [(row.name + (" (stretch)" if row.stretch else ""), row.figure, row.minimum, row.maximum,
                   False, row.unit, row.stretch)
                  for row in rows if row.bench == run and not row.skipped]
        checks += [(check.figure, check.figure, check.minimum, check.maximum, check.magnitude, check.unit, False)
                   for check in BLOCK_CHECKS.get(run, [])]
        if result is None:
            complete = False
            run_lines.append([run, kind_of(run), "not run", "", "", "", "no"])
            open_items.append(f"``{run}`` was not run at {corner}.")
            continue
        works = result.exit_code == 0
        if result.exit_code != 0:
            complete = False
            reason = failure_reason(ROOT / result.log)
            open_items.append(f"``{run}`` failed at {corner} with exit status {result.exit_code}"
                              + (f" ({reason})" if reason else "") + f", log ``{result.log}``.")
        fallback = logic_lines((ROOT / result.log).read_text(errors="replace")) \
            if run == "model" and (ROOT / result.log).is_file() else {}
        for label, figure, minimum, maximum, magnitude, unit, stretch in checks:
            value = result.figures.get(figure)
            verdict = judge(value, minimum, maximum, magnitude)
            shown = f"{number(value)} {unit}".strip()
            if verdict == "missing":
                complete = False

                # show what the runs' own lines held, still counted as missing
                if figure in fallback:
                    shown = f"{number(fallback[figure])} {unit} in its runs".strip()
            if verdict != "met" and not stretch:
                works = False
                open_items.append(f"``{run}`` {label}: {shown} against "
                                  f"{limit_text(minimum, maximum, unit, magnitude)} ({verdict}) at {corner}.")
            figure_lines.append([run, label, shown, limit_text(minimum, maximum, unit, magnitude), verdict])
        run_lines.append([run, kind_of(run), str(result.exit_code), f"{result.cpu_seconds / 60:.2f}",
                          result.finished, "yes" if works else "no"])
    return figure_lines, run_lines, open_items, complete


def write_document(rows: list[Row], total_cpu: dict | None) -> bool:
    """Write doc/crossings.rst from the recorded results; True when every run ran and measured."""
    dates = sorted({result.finished[:10] for corner in CROSSINGS for run in [*BENCHES, *BLOCK_DECKS]
                    if (result := load_result(corner, run)) is not None})
    lines = [
        "Crossing corners",
        "================",
        "",
        ".. This file is generated by scripts/crossings.py (make crossings). Edit the script, not this file.",
        "",
        f"This document is generated by ``scripts/crossings.py`` (``make crossings``) from its runs of "
        f"{', '.join(dates) or 'no date'}. CI runs the benches at ``tt_1v80_25C``, ``ss_1v71_125C`` (high R "
        "and C) and ``ff_1v89_m40C`` (low R and C). The corners below cross process, supply, temperature and "
        "the passives in ways that the specification's ranges allow but CI does not run. Each block's "
        "shortest bench runs once at each of them, outside CI.",
        "",
        "You can repeat every run with ``make crossings``, or one of them with "
        "``.venv/bin/python scripts/crossings.py --corner NAME --run RUN``, after ``make extract``. The "
        "header of each corner is built by ``scripts/header.py`` from its name, and a suffix ``_rlow`` or "
        "``_rhigh`` sets the passives against the process.",
        "",
        *table(["Corner", "Crossing"], [[f"``{name}``", about] for name, about in CROSSINGS.items()]),
        "The model and gain benches, the oscillator bench and the pump bench's nominal run are judged against every row "
        "of the specification and every project row that names one of their figures. Stretch rows are "
        "printed and gate nothing. The block decks in ``benches/blocks/`` have no rows, so each is judged "
        "by whether the block does its job, and the pump deck's offsets are held to the specification's "
        "static phase error. ``pfd_cp`` is simulated from its extraction in the pump bench, the pump deck "
        "and the model and gain benches, and every other block from its schematic. Figures of those two benches "
        "come from the model fitted at the corner, and the jitter is an estimate from ``.noise`` and the "
        "impulse sensitivity function.",
        "",
        "Every run reads a start-up file with the settings that the benches get under signoff (one thread and "
        "``ngbehavior=hsa``), so that its figures compare with CI's. A run that crashed, or a figure that was "
        "not measured, is marked as such and is never a pass.",
        "",
        "The block decks are judged by these checks:",
        "",
        *table(["Deck", "Figure", "Limit", "Meaning"],
               [[run, check.figure, limit_text(check.minimum, check.maximum, check.unit, check.magnitude), check.about]
                for run, checks in BLOCK_CHECKS.items() for check in checks]),
    ]

    # rows that the crossings do not run
    skipped = [row for row in rows if row.skipped]
    if skipped:
        lines += ["Rows that these runs do not judge: "
                  + ", ".join(f"``{row.name}`` ({row.skipped})" for row in skipped)
                  + ". The loop bench is not run at the crossings.", ""]

    complete, every_item, total_runs = True, [], 0.0
    for corner, about in CROSSINGS.items():
        figure_lines, run_lines, open_items, corner_complete = assess(corner, rows)
        complete &= corner_complete
        every_item += open_items
        total_runs += sum(float(line[3]) for line in run_lines if line[3])
        title = f"{corner}: {about}"
        lines += [title, "-" * len(title), "",
                  *table(["Run", "Figure", "Value", "Limit", "Result"], figure_lines),
                  *table(["Run", "Netlist", "Exit", "CPU (min)", "Finished", "Works"], run_lines)]

    lines += ["CPU", "---", "",
              f"The runs above took {total_runs:.1f} CPU minutes in all, ngspice and Python together. "
              f"Every run simulated all that it reports."]
    if total_cpu is not None:
        lines[-1] += (f" The last whole ``make crossings``, which ended {total_cpu['finished']}, took "
                      f"{total_cpu['cpu_seconds'] / 60:.1f} CPU minutes.")
    lines += ["", "Mends", "-----", "",
              "These changes were made after the first runs at the crossings, and the runs above were made "
              "after them.", ""]
    lines += [f"- {mend}" for mend in MENDS]
    lines += ["", "Open items", "----------", ""]
    if every_item:
        notes = sorted({note for run, titles in NOTES.items() for note in titles
                        if any(item.startswith(f"``{run}``") for item in every_item)})
        quoted = [f'"{note}"' for note in notes]
        named = " and ".join([", ".join(quoted[:-1]), quoted[-1]] if len(quoted) > 1 else quoted)
        lines += [f"These are not mended. The failure notes {named} give the causes." if notes else
                  "These are not mended.", ""]
    lines += [f"- {item}" for item in every_item] or ["Every row and check above is met."]
    DOCUMENT.write_text("\n".join(wrap(line) for line in lines).rstrip() + "\n")
    return complete


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(CROSSINGS), help="one crossing (repeatable)")
    parser.add_argument("--run", action="append", choices=[*BENCHES, *BLOCK_DECKS], help="one run (repeatable)")
    parser.add_argument("--document-only", action="store_true", help="write the document from the recorded results")
    parser.add_argument("--slots", type=int, default=SLOTS, help="ngspice processes at once")
    args = parser.parse_args()

    rows = load_rows(CONFIGURATIONS, BENCHES)
    whole = not args.corner and not args.run and not args.document_only
    total_cpu = None
    if not args.document_only:
        corners = args.corner or list(CROSSINGS)
        runs = args.run or [*BENCHES, *BLOCK_DECKS]

        # the long runs first
        jobs = [(corner, run) for run in runs for corner in corners]
        started = time.time()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_all(jobs, args.slots)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"{len(jobs)} runs took {cpu / 60:.1f} CPU minutes in {(time.time() - started) / 60:.1f} minutes",
              flush=True)
        if whole:
            total_cpu = {"cpu_seconds": cpu, "finished": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
            (OUT / "total_cpu.json").write_text(json.dumps(total_cpu))
    if total_cpu is None and (OUT / "total_cpu.json").is_file():
        total_cpu = json.loads((OUT / "total_cpu.json").read_text())

    complete = write_document(rows, total_cpu)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}", flush=True)
    if not complete:
        print("a run crashed, was not run, or left a figure unmeasured; see the document's open items",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
