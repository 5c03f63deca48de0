#!/usr/bin/env python3
"""Spikel behavioural loop bench."""

import argparse
import dataclasses
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import decks, measure  # noqa: E402
from spikel.runs import BLOCKS, ROOT, RunError, corner_from_environment, run_deck  # noqa: E402

MODELS = ROOT / "benches" / "behavioural" / "blocks.sp"
REF_HZ = 50e6
MODULUS = 10
TARGET_HZ = 2 * MODULUS * REF_HZ
BAND = 6
CONTROL_GUESS = 0.762
GAIN_GUESS = 640e6
PRESET_TOLERANCE = 0.0005
PRESET_TRIES = 6
PHASE_STEP = 1e-9
SETTLE = 1.0e-6
START_RUN = 80e-9
START_SETTLE = 40e-9
START_WINDOW = 15e-9
HOLD_CYCLES = 40
STEP = 10e-12
EDGE = 150e-12

# The behavioural edges carry no breakpoints, so the local truncation error is held tighter
# than the default. At the default trtol of 7 the fb period of an open-loop chain wandered by
# several ps from cycle to cycle, against tens of fs at 1.
ACCURACY = ".options trtol=1"


def behavioural_models() -> dict[str, str]:
    text = MODELS.read_text()
    found = re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return {match.group(1).lower(): match.group(0) for match in found}


def assemble(transistors) -> str:
    """Block definitions for one run: the real netlists of the blocks named, the stand-ins for the rest."""
    unknown = sorted(set(transistors) - set(BLOCKS))
    if unknown:
        raise ValueError(f"unknown block {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}")
    models = behavioural_models()
    missing = [block for block in BLOCKS if block not in models]
    if missing:
        raise ValueError(f"{MODELS} has no stand-in for {', '.join(missing)}")

    parts = []
    for block in BLOCKS:
        if block in transistors:
            parts.append(f"* {block}: transistors\n" + (ROOT / "spice" / f"{block}.spice").read_text())
        else:
            parts.append(f"* {block}: behavioural\n" + models[block] + "\n")
    return "\n".join(parts)


def bench_corner(name: str | None, transistors):
    """The corner with its own work folder and block file for this choice of blocks."""
    blocks = assemble(transistors)
    base = corner_from_environment(name, "behavioural")
    label = "+".join(block for block in BLOCKS if block in transistors) or "behavioural"
    workdir = base.workdir / label
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / "cells.spice"
    netlist.write_text(blocks)
    return dataclasses.replace(base, netlist=netlist, workdir=workdir)


def loop(band: int, preset: float, switch_at: float, ref_delay: float) -> str:
    """The loop at a preset control voltage, with ideal sources for the codes and the reference.

    Until switch_at the reference is fb itself, so the detector sees matched edges while the
    oscillator and the dividers start. Then it is a 50 MHz clock whose first edge is at ref_delay."""
    nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "clk_out": "clk_out", "fb": "fb",
            "above": "above", "below": "below", "cal": "cal",
            **decks.tied({**decks.band_bits(band), "band_fast": 0, "pd": 0,
                          **decks.binary_bits("m", MODULUS), **decks.binary_bits("cp", MODULUS)})}
    ports = " ".join(nets[port] for port in decks.PLL_PORTS)
    high = decks.REF_PERIOD / 2 - EDGE
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vtie_high tie_high 0 {vdd}",
        "vtie_low tie_low 0 0",
        f"vcal cal 0 pwl(0 {{vdd}} {decks.CAL_HOLD:.4e} {{vdd}} {decks.CAL_HOLD + 100e-12:.4e} 0)",
        "* reference: fb until the switch, then the clock",
        f"vclock clock 0 pulse(0 {{vdd}} {ref_delay:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {decks.REF_PERIOD:.6e})",
        f"vselect select 0 pwl(0 0 {switch_at:.6e} 0 {switch_at + 100e-12:.6e} 1)",
        "bref ref 0 v = v(fb)*(1 - v(select)) + v(clock)*v(select)",
        f"xpll {ports} spikel_pll",
        "cload clk_out 0 0.5p",
        ".ic " + " ".join(f"v(xpll.{node})={preset:.6f}" for node in decks.PRESET_NODES),
    ])


# wrdata keeps 9 digits by default, which repeated time stamps where the step fell to 10 fs
# at a reference edge, so numdgt asks for 14.
def transient(stop: float, vectors: list[str]) -> str:
    saved = " ".join(vectors)
    return f"""
{decks.SOLVER}
{ACCURACY}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=14
save {saved}
tran {STEP:.3e} {stop:.6e}
wrdata waves.txt {saved}
.endc
"""


def start(corner, band: int, control: float) -> tuple[float, float, float]:
    """Run the start-up with ref following fb; return the switch, the first fb edge after it, and
    the output frequency before it."""
    vectors = ["v(fb)", "v(xpll.vctrl)", "v(clk_out)"]
    body = loop(band, control, START_RUN, START_RUN) + transient(START_RUN, vectors)
    folder = run_deck(corner, "loop_start", body, circuit="loop")
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    if abs(waves["v(xpll.vctrl)"][0] - control) > 1e-3:
        raise RunError(f"control voltage starts at {waves['v(xpll.vctrl)'][0]:.4f} V, not the preset")

    # switch while fb is low, after the oscillator and dividers have started
    level = corner.vdd / 2
    switch_at, feedback = measure.switch_point(time, waves["v(fb)"], level, START_SETTLE)

    output = measure.edges(time, waves["v(clk_out)"], level)
    hertz = measure.frequency(output, switch_at - START_WINDOW, switch_at)
    return switch_at, feedback, hertz


def preset(corner, band: int) -> tuple[float, float, float]:
    """Control voltage whose start-up run gives the target, by secant steps from the typical curve."""
    points = {}
    control = CONTROL_GUESS
    for _ in range(PRESET_TRIES):
        switch_at, feedback, hertz = start(corner, band, control)
        points[control] = hertz
        print(f"  start at {control:.5f} V gives {hertz / 1e6:.3f} MHz before the switch", flush=True)
        if abs(hertz / TARGET_HZ - 1) < PRESET_TOLERANCE:
            return control, switch_at, feedback

        # step along the secant through the two nearest points
        nearest = sorted(points, key=lambda v: abs(v - control))[:2]
        slope = GAIN_GUESS
        if len(nearest) == 2:
            slope = (points[nearest[0]] - points[nearest[1]]) / (nearest[0] - nearest[1])
        if slope <= 0:
            raise RunError(f"tuning slope not positive near {control:.4f} V")
        control = round(min(max(control + (TARGET_HZ - hertz) / slope, 0.40), 1.30), 5)
    raise RunError("the start-up run did not reach the target within 0.05%")


def loop_bench(corner, band: int) -> dict[str, float]:
    control, switch_at, feedback = preset(corner, band)

    # place the first clock edge one step ahead of the first fb edge after the switch
    source_edge = feedback - PHASE_STEP - EDGE / 2
    if source_edge <= switch_at:
        raise RunError("the first clock edge would come before the switch")
    print(f"  switch at {switch_at * 1e9:.2f} ns, first clock edge at {source_edge * 1e9:.2f} ns", flush=True)

    # run the loop to lock and hold
    stop = source_edge + SETTLE + HOLD_CYCLES / REF_HZ + 2e-9
    vectors = ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.vctrl)"]
    body = loop(band, control, switch_at, source_edge) + transient(stop, vectors)
    folder = run_deck(corner, "loop", body, circuit="loop")
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]

    # phase error at the detector over the hold window
    hold_start, errors, first_error = measure.hold_window(
        time, waves["v(ref)"], waves["v(fb)"], corner.vdd / 2, HOLD_CYCLES, REF_HZ, source_edge)

    # output frequency over the same window
    output = measure.edges(time, waves["v(clk_out)"], corner.vdd / 2)
    vco_hz = measure.frequency(output, t_start=hold_start)

    return {
        "settled_error_ps": measure.settled_error(errors, HOLD_CYCLES) * 1e12,
        "vco_mhz": vco_hz / 1e6,
        "first_error_ps": first_error * 1e12,
        "preset_v": control,
    }


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name for a run outside signoff")
    parser.add_argument("--transistors", nargs="*", default=[], metavar="BLOCK",
                        help=f"blocks to run from their transistor netlists: {', '.join(BLOCKS)}")
    parser.add_argument("--band", type=int, default=BAND, help="oscillator band, 0 to 7")
    args = parser.parse_args()

    try:
        corner = bench_corner(args.corner, args.transistors)
    except ValueError as error:
        parser.error(str(error))
    swapped = ", ".join(block for block in BLOCKS if block in args.transistors) or "none"
    print(f"behavioural loop at {corner.name}, {corner.vdd} V, {corner.temp} C, "
          f"transistor blocks: {swapped}", flush=True)
    try:
        figures = loop_bench(corner, args.band)
    except (RunError, measure.MeasureError) as error:
        print(f"behavioural loop failed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
