#!/usr/bin/env python3
"""Load every block and the top level in ngspice and solve the operating point."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import decks  # noqa: E402
from spikel.runs import BLOCKS, ROOT, RunError, corner_from_environment, run_deck  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v80_25C")
    args = parser.parse_args()

    # every block file must define its own subcircuit and nothing uses m=
    for block in BLOCKS + ["spikel_pll"]:
        text = (ROOT / "spice" / f"{block}.spice").read_text()
        if not re.search(rf"^\.subckt\s+{block}\b", text, re.MULTILINE | re.IGNORECASE):
            print(f"spice/{block}.spice does not define {block}", file=sys.stderr)
            return 1
        if re.search(r"^[xX]\S*\s.*\bm\s*=", text, re.MULTILINE):
            print(f"spice/{block}.spice multiplies an instance with m=", file=sys.stderr)
            return 1
        print(f"  {block}: defined")

    # solve the whole IP at rest with the reference low
    corner = corner_from_environment(args.corner, "check_netlists")
    body = decks.loop(band=4, preset=0.85, switch_at=1.0, ref_delay=1.0) + """
.control
set num_threads=1
op
let supply_ua = -i(vdd) * 1e6
print supply_ua
.endc
"""
    try:
        folder = run_deck(corner, "operating_point", body)
    except RunError as error:
        print(f"operating point failed: {error}", file=sys.stderr)
        return 1
    match = re.search(r"supply_ua\s*=\s*(\S+)", (folder / "run.log").read_text())
    if not match:
        print("no supply current in the log", file=sys.stderr)
        return 1
    print(f"operating point at {corner.name}: {float(match.group(1)):.1f} uA from vdd")
    return 0


if __name__ == "__main__":
    sys.exit(main())
