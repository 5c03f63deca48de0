#!/usr/bin/env python3
"""Model header for a named corner, for design runs outside signoff."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel.environment import pdk_root  # noqa: E402

# passives follow the process unless the name says otherwise
DEFAULT_PASSIVES = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}


def parse(name: str) -> dict:
    match = re.fullmatch(r"(tt|ss|ff|sf|fs)_(\d)v(\d+)_(m?\d+)C(?:_r(high|low|typical))?", name)
    if not match:
        raise ValueError(f"corner name not understood: {name} (example: ss_1v71_125C_rlow)")
    process, volts, fraction, temp, passives = match.groups()
    return {
        "process": process,
        "vdd": float(f"{volts}.{fraction}"),
        "temp": -int(temp[1:]) if temp.startswith("m") else int(temp),
        "passives": passives or DEFAULT_PASSIVES[process],
    }


def header(name: str) -> str:
    corner = parse(name)
    process, passives = corner["process"], corner["passives"]
    res_file = {"typical": "nom", "high": "high", "low": "low"}[passives]
    rescap = f"res_{passives}__cap_{passives}"
    kit = pdk_root() / "sky130A/libs.tech/combined"
    lines = [
        f"* corner {name}: {process}, {corner['vdd']} V, {corner['temp']} C, passives {passives}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res_file}.spice",
        f".include {kit}/continuous/parameters_cap_{res_file}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: header.py CORNER")
    sys.stdout.write(header(sys.argv[1]))
