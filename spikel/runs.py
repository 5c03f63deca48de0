# Bench runs in ngspice

import dataclasses
import os
from datetime import datetime, timezone
import re
import subprocess
import sys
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


def _write_and_run(corner: Corner, folder: Path, name: str, body: str) -> subprocess.CompletedProcess:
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

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    bad = re.search(r"^Error|^ERROR|failed!|simulation\(s\) aborted|Timestep too small",
                    result.stdout + result.stderr, re.MULTILINE)
    if result.returncode != 0 or bad:
        raise RunError(f"ngspice failed in {folder} ({bad.group(0) if bad else result.returncode})")
    return subprocess.CompletedProcess(["ngspice", "-b", "run.sp"], 0, (folder / "run.log").read_text(), "")


def _solver_keeping_ic(corner: Corner, folder: Path, name: str, body: str, failed: str) -> str:
    """The first solver setting after `failed` whose operating point converges, so that .ic holds.

    When the operating point fails, ngspice falls back to a transient from zero that drops .ic,
    and which setting converges differs from one circuit to the next."""
    netlist, _, _ = body.partition(".control")
    for solver in [setting for setting in SOLVERS if setting != failed]:
        probe = re.sub(r"^\.options method=trap.*$", solver, netlist, flags=re.MULTILINE)
        probe += ".control\nset num_threads=1\n" + SHORT_FALLBACK + "\ntran 1e-12 2e-12\n.endc\n"
        result = _write_and_run(corner, folder, f"{name} operating point", probe)
        if "Transient op started" not in result.stdout + result.stderr:
            return solver
        print(f"  {solver}: operating point fell back to a transient", flush=True)
    raise RunError(f"no solver setting gives an operating point that keeps .ic, in {folder}")


def _solver_for(body: str, solver: str) -> str:
    body = re.sub(r"^\.options method=trap.*$", solver, body, flags=re.MULTILINE)
    return body.replace(".control\n", ".control\n" + SHORT_FALLBACK + "\n", 1)


def run_deck(corner: Corner, name: str, body: str, circuit: str | None = None,
             first: str = SOLVERS[0]) -> Path:
    """Write a deck in its own folder under the corner's work folder, run it, return the folder.

    A deck with .ic needs an operating point that converges, or ngspice drops .ic. The setting
    `first` is tried in the run itself; only when its operating point falls back are the others
    probed. Decks that name the same circuit reuse the setting that was found."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    print(f"  running {name}", flush=True)
    if ".ic " not in body:
        _write_and_run(corner, folder, name, body)
        return folder
    solver = _CHOSEN.get((corner.workdir, circuit), first)
    result = _write_and_run(corner, folder, name, _solver_for(body, solver))
    if "Transient op started" in result.stdout + result.stderr:
        print(f"  {solver}: operating point fell back to a transient; probing the others", flush=True)
        solver = _solver_keeping_ic(corner, folder, name, body, solver)
        result = _write_and_run(corner, folder, name, _solver_for(body, solver))
        if "Transient op started" in result.stdout + result.stderr:
            raise RunError(f"the operating point fell back to a transient, which drops .ic, in {folder}")
    if circuit:
        _CHOSEN[(corner.workdir, circuit)] = solver
    return folder


# solver settings found for a circuit at a corner, so that later runs of it skip the probe
_CHOSEN: dict[tuple[Path, str], str] = {}
