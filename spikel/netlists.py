# Which netlist a drawn block is simulated from

import re
from pathlib import Path

DRAWN = "pfd_cp"


class NetlistError(RuntimeError):
    pass


def subckt_body(text: str, cell: str) -> list[str]:
    """Lines between `.subckt CELL` and its `.ends`, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not inside:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                if found:
                    raise NetlistError(f"{cell} is defined twice")
                inside = found = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"{cell} has no .ends")
    return lines


def require_extracted(netlist: Path, cell: str = DRAWN) -> dict[str, float]:
    """Fail unless CELL in the netlist is a flat extraction: kit devices only, with wiring capacitance.
    A schematic calls the block's own subcircuits or kit logic cells, and an extraction holds neither."""
    if not netlist.is_file():
        raise NetlistError(f"netlist {netlist} is missing")
    body = subckt_body(netlist.read_text(), cell)
    devices, wiring = 0, 0.0
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            model = next((w for w in words[1:] if "=" not in w and w.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise NetlistError(f"{cell} is not extracted: {words[0]} is not a kit device")
            devices += 1
        elif kind == "c":
            if len(words) < 4:
                raise NetlistError(f"{cell}: unreadable capacitor line: {line}")
            wiring += float(re.sub(r"[a-zA-Z]+$", "", words[3])) * _scale(words[3])
        elif kind == "m":
            devices += 1
    if devices == 0:
        raise NetlistError(f"{cell} holds no devices")
    if wiring <= 0:
        raise NetlistError(f"{cell} holds no wiring capacitance, so it is not an extraction")
    return {"devices": devices, "wiring_fF": wiring * 1e15}


def _scale(value: str) -> float:
    suffix = re.search(r"[a-zA-Z]+$", value)
    if not suffix:
        return 1.0
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    letter = suffix.group(0).lower()
    if letter.startswith("meg"):
        return 1e6
    if letter[0] not in units:
        raise NetlistError(f"unknown suffix in {value}")
    return units[letter[0]]


def devices(netlist: Path, cell: str = DRAWN) -> list[tuple[str, list[str], str]]:
    """Name, nodes and model of each kit device or subcircuit call in CELL."""
    found = []
    for line in subckt_body(netlist.read_text(), cell):
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        plain = [w for w in words[1:] if "=" not in w]
        found.append((words[0].lower(), [w.lower() for w in plain[:-1]], plain[-1].lower()))
    return found


def switch_probes(netlist: Path, instance: str = "xpump") -> dict[str, list[tuple[str, float]]]:
    """Drain-current vectors of the UP and DN steering switches into cpout, with the sign that makes
    each positive into cpout's side as drawn. The switches are found by their nets, so the probes
    hold on the schematic and on an extraction, whose devices are renumbered and may be fingered."""
    wanted = {"up": ("sky130_fd_pr__pfet_01v8_lvt", "upb"), "down": ("sky130_fd_pr__nfet_01v8_lvt", "dn")}
    probes: dict[str, list[tuple[str, float]]] = {"up": [], "down": []}
    for name, nodes, model in devices(netlist):
        for side, (kind, gate) in wanted.items():
            if model != kind or len(nodes) != 4 or nodes[1] != gate or "cpout" not in (nodes[0], nodes[2]):
                continue
            sign = 1.0 if nodes[0] == "cpout" else -1.0
            probes[side].append((f"@m.{instance}.{name}.m{model}[id]", sign))
    for side, found in probes.items():
        if not found:
            raise NetlistError(f"no {side} steering switch on cpout in {DRAWN}")
    return probes


def probe_sum(probes: list[tuple[str, float]]) -> str:
    return " + ".join(f"({sign:g} * {vector})" for vector, sign in probes)


def buffer_sources(netlist: Path, instance: str = "xpump") -> list[str]:
    """Name prefixes of the dummy-node buffer's transistors in noise source names. On the schematic
    the buffer is one instance; on an extraction its transistors are those on its own nets or on ibuf.
    Its Miller capacitor has no noise source, so it is left out."""
    found = devices(netlist)
    if any(model == "pfd_cp_buffer" for _, _, model in found):
        return [f".{instance}.xbuf."]
    names = [f".{instance}.{name}." for name, nodes, model in found
             if "fet" in model and any(n.startswith("xbuf_") or n == "ibuf" for n in nodes)]
    if not names:
        raise NetlistError(f"no device of the dummy-node buffer in {DRAWN}")
    return names
