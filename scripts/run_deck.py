#!/usr/bin/env python3
"""Run a plain bench deck at a named corner, outside signoff."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from header import header  # noqa: E402
from spikel.environment import pdk_root  # noqa: E402
from spikel.runs import start_up_folder  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DRAWN = "pfd_cp"
CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def assemble(deck: Path, corner: str, extracted: bool = False) -> str:
    lines = deck.read_text().splitlines()
    title, body = lines[0], lines[1:]
    blocks = sorted((ROOT / "spice").glob("*.spice"))

    # swap the drawn block's schematic for its extraction
    if extracted:
        extraction = ROOT / "build" / "extracted" / f"{DRAWN}.spice"
        if not extraction.is_file():
            raise FileNotFoundError(f"{extraction} is missing (make extract draws and extracts it)")
        blocks = [extraction if block.stem == DRAWN else block for block in blocks]
    parts = [title, header(corner), f".include {pdk_root() / CELLS}"]
    parts += [f".include {block}" for block in blocks]
    parts += body
    return "\n".join(parts) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_1v80_25C")
    parser.add_argument("--out", default=None)
    parser.add_argument("--extracted", action="store_true",
                        help=f"simulate {DRAWN} from build/extracted/{DRAWN}.spice instead of its schematic")
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    out = Path(args.out or ROOT / "build/bench" / deck.stem / args.corner)
    out.mkdir(parents=True, exist_ok=True)
    try:
        (out / "run.sp").write_text(assemble(deck, args.corner, args.extracted))
    except FileNotFoundError as error:
        print(f"cannot assemble {deck.name}: {error}", file=sys.stderr)
        return 1

    # run in the bench's own folder so that written files stay there, with signoff's start-up settings
    print(f"running {deck.name} at {args.corner} in {out}", flush=True)
    environment = {**os.environ}
    environment.setdefault("SPICE_USERINIT_DIR", str(start_up_folder(ROOT / "build" / "spice")))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True, env=environment)
    (out / "run.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            print(f"{match.group(1)} = {match.group(2)}")
    failed = result.returncode != 0 or re.search(r"^Error|failed!|simulation\(s\) aborted",
                                                 result.stdout, re.MULTILINE)
    if failed:
        print(f"ngspice reported an error; see {out / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
