# Bench runs in ngspice

import dataclasses
import os
from datetime import datetime, timezone
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
BLOCKS = ["bias", "pfd_cp", "loop_filter", "vco", "out_buffer", "prescaler", "counter", "window_comparator"]

sys.path.insert(0, str(ROOT / "scripts"))
import header as corner_header  # noqa: E402
from spikel.environment import pdk_root  # noqa: E402
from spikel.netlists import DRAWN  # noqa: E402


# The settings that the benches get from signoff's start-up file. Without ngbehavior=hsa ngspice reads
# nf on the VCO's reference devices differently, and the tuning curves move by a few percent.
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class RunError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path
    under_signoff: bool


def corner_from_environment(name: str | None, bench: str) -> Corner:
    """Take the corner from signoff's variables, or build it for a run by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]), workdir, True)

    # give runs by hand signoff's start-up settings
    os.environ.setdefault("SPICE_USERINIT_DIR", str(start_up_folder(ROOT / "build" / "spice")))

    # build header and netlist from the sources
    name = name or "tt_1v80_25C"
    parsed = corner_header.parse(name)
    workdir = ROOT / "build" / bench / name
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(corner_header.header(name))
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(block_source(block).read_text() + "\n" for block in BLOCKS))
    return Corner(name, parsed["vdd"], parsed["temp"], header, netlist, workdir, False)


def start_up_folder(folder: Path) -> Path:
    """A folder whose .spiceinit holds START_UP, written only when it differs so that no run reads
    it half written."""
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(START_UP) + "\n"
    path = folder / ".spiceinit"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return folder


def earlier_run(path: Path, command: str) -> Path:
    """Name the earlier run whose output a script reads, and when it was written."""
    if not path.is_file():
        raise RunError(f"no {path}: run {command} first")
    written = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"reading {path}, written by {command} at {written}; nothing here simulates it again", flush=True)
    return path


def block_source(block: str) -> Path:
    """A drawn block's extraction once `signoff extract` has written it, else its schematic."""
    extracted = ROOT / "build" / "extracted" / f"{block}.spice"
    if block == DRAWN and extracted.is_file():
        return extracted
    if block == DRAWN:
        print(f"note: {extracted} is missing, so {block} is simulated from its schematic "
              "(make extract draws and extracts it)", flush=True)
    return ROOT / "spice" / f"{block}.spice"


def with_schematic_loads(corner: Corner, loads: list[str]) -> Corner:
    """The corner with the named blocks' schematics added to its netlist, for a configuration that
    holds only the block under test. A load that the netlist already defines is an error, so that
    this never replaces a block that signoff supplies."""
    text = corner.netlist.read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    clash = [block for block in loads if block in defined]
    if clash:
        raise RunError(f"{', '.join(clash)} already in {corner.netlist}; the loads must come from one place")
    parts = [text] + [(ROOT / "spice" / f"{block}.spice").read_text() for block in loads]
    netlist = corner.workdir / "cells_with_loads.spice"
    netlist.write_text("\n".join(parts) + "\n")
    return dataclasses.replace(corner, netlist=netlist)


def kit_cells(deck: str, netlist: Path) -> str:
    """Subcircuits of the kit cells that the deck or the blocks use and the netlist lacks."""
    text = netlist.read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", deck + text))
    path = pdk_root() / KIT_CELLS
    library = path.read_text()
    parts = []
    for name in sorted(used):
        if name in defined:
            continue
        match = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.MULTILINE | re.DOTALL)
        if not match:
            raise RunError(f"kit cell {name} not found in {path}")
        parts.append(match.group(0))
    return "\n".join(parts) + "\n"


# a transient fallback of two steps only, so that a probe that fails ends at once
SHORT_FALLBACK = "optran 1 1 1 1e-12 2e-12 0"
SOLVERS = [
    ".options method=trap",
    ".options method=trap klu",
    # a 1 Tohm shunt at every node draws at most 2 pA, far below the pump's 8 uA units
    ".options method=trap rshunt=1e12",
    ".options method=trap klu rshunt=1e12",
    ".options method=trap itl1=500",
    ".options method=trap klu gminsteps=50 srcsteps=50",
    ".options method=trap gminsteps=50 srcsteps=50",
]


# what ngspice prints on stderr when its operating point gives up and a transient from zero, which
# drops .ic, takes its place
FALLBACK = "Transient op started"


def _write_and_run(corner: Corner, folder: Path, name: str, body: str,
                   stop_on_fallback: bool = False) -> subprocess.CompletedProcess:
    """Write the deck and run it; its stdout and stderr make run.log. With stop_on_fallback the run
    is stopped as soon as its operating point falls back, and that is not an error."""
    deck = "\n".join([
        f"{name} at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        kit_cells(body, corner.netlist),
        f".include {ROOT / 'spice' / 'spikel_pll.spice'}" if "spikel_pll" in body else "",
        body,
        ".end",
    ])
    (folder / "run.sp").write_text(deck)

    with tempfile.TemporaryFile("w+") as out:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                                   stderr=subprocess.PIPE, text=True)
        errors = []
        stopped = False
        for line in process.stderr:
            errors.append(line)
            if stop_on_fallback and FALLBACK in line:
                process.kill()
                stopped = True
                break
        process.stderr.close()
        returncode = process.wait()
        out.seek(0)
        log = out.read() + "".join(errors)
    (folder / "run.log").write_text(log)
    if stopped:
        return subprocess.CompletedProcess(["ngspice", "-b", "run.sp"], returncode, log, "")
    bad = re.search(r"^Error|^ERROR|failed!|simulation\(s\) aborted|Timestep too small", log, re.MULTILINE)
    if returncode != 0 or bad:
        raise RunError(f"ngspice failed in {folder} ({bad.group(0) if bad else returncode})")
    return subprocess.CompletedProcess(["ngspice", "-b", "run.sp"], 0, log, "")


def _solver_for(body: str, solver: str) -> str:
    body = re.sub(r"^\.options method=trap.*$", solver, body, flags=re.MULTILINE)
    return body.replace(".control\n", ".control\n" + SHORT_FALLBACK + "\n", 1)


def run_deck(corner: Corner, name: str, body: str, circuit: str | None = None,
             first: str = SOLVERS[0]) -> Path:
    """Write a deck in its own folder under the corner's work folder, run it, return the folder.

    A deck with .ic needs an operating point that converges, or ngspice drops .ic. The setting
    `first` is tried in the run itself. When its operating point falls back, the run is stopped
    there and the others are tried in turn, each in the whole run, so that no setting's operating
    point is solved twice. Decks that name the same circuit reuse the setting that was found."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    print(f"  running {name}", flush=True)
    if ".ic " not in body:
        _write_and_run(corner, folder, name, body)
        return folder
    chosen = _CHOSEN.get((corner.workdir, circuit), first)
    for solver in [chosen] + [setting for setting in SOLVERS if setting != chosen]:
        result = _write_and_run(corner, folder, name, _solver_for(body, solver), stop_on_fallback=True)
        if FALLBACK not in result.stdout:
            break
        print(f"  {solver}: operating point fell back to a transient; run stopped", flush=True)
    else:
        raise RunError(f"no solver setting gives an operating point that keeps .ic, in {folder}")
    if circuit:
        _CHOSEN[(corner.workdir, circuit)] = solver
    return folder


# solver settings found for a circuit at a corner, so that later runs of it skip the probe
_CHOSEN: dict[tuple[Path, str], str] = {}
