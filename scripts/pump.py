#!/usr/bin/env python3
"""Pump bench: static phase offset, UP and DN overlap, and dead zone from net charge per cycle."""

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import decks, measure  # noqa: E402
from spikel.runs import SOLVERS, RunError, corner_from_environment, run_deck, with_schematic_loads  # noqa: E402
import header as corner_header  # noqa: E402

MODULUS = 10
LOADS = ["bias", "loop_filter", "vco", "window_comparator"]
PS = 1e-12
FIRST_EDGE = 2e-9
EDGE = 100e-12
PERIOD = decks.REF_PERIOD
OPEN_BEFORE = 5e-9

# fb skew of each measured cycle, positive when fb is late; a first cycle at the first skew settles
OFFSET_SKEWS = (-30 * PS, 30 * PS)
INNER = 10 * PS
OUTER = 100 * PS
DEADZONE_SKEWS = (-INNER, 0.0, INNER, -OUTER, OUTER)

# The measured quantity is the charge that a few ps of skew moves, so the input edges and the
# pump's pulses need steps near 20 ps, which the truncation error alone does not ask for. A
# bench-only source, tied to nothing, puts breakpoints every MARK_STEP from 0.3 ns before to 1.6 ns
# after each measured edge, and a 200 ps ceiling serves between edges. The net current is back
# under 2 uA by 1.20 ns after the source edge at the latest (ss_1v71_125C, schematic, 2026-12-21).
# Against a 5 ps ceiling everywhere (--step-cap 5) the figures agree to 0.7 ps of offset, 0.5 ps
# of overlap and 0.06 of dead-zone ratio at tt_1v80_25C and ss_1v71_125C (schematic). On the
# extracted pfd_cp at tt_1v80_25C a 5 ps ceiling without the marks agrees to 0.4 ps, 0.2 ps and 0.03.
STEP = 5e-12
MAX_STEP = 200e-12
MARK_STEP = 20e-12
MARK_FROM = -0.3e-9
MARK_TO = 1.6e-9
# KLU cuts the factor and solve time by a third, and the figures move by 0.3 ps at most
SOLVER = SOLVERS[1]

# A run of the offset cycles alone starts its marks 50 ps before the earlier source edge, since
# nothing moves before it, and takes a 1 ns ceiling between edges: 14% fewer iterations, and the
# offsets of sample 1 at tt_1v80_25C read within 0.4 ps of a 5 ps ceiling without marks (extracted,
# 2026-12-21). The full nominal run keeps the wider marks, because its dead-zone ratio moves by up to
# 0.06 with these.
OFFSET_MARK_FROM = min(OFFSET_SKEWS) - 50 * PS
OFFSET_MAX_STEP = 1e-9


def mismatch_sample() -> bool:
    """signoff sets SIGNOFF_SEED for a mismatch sample and leaves it empty for the nominal run."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def away_from_corner(corner) -> bool:
    """True for a run at a temperature other than the one in the corner's name.

    signoff moves the temperature only for rows with `at`, and at this bench those are the offset
    rows. A name that does not parse counts as the corner's own temperature, so the run measures
    everything."""
    try:
        own = corner_header.parse(corner.name)["temp"]
    except ValueError:
        return False
    return abs(corner.temp - own) > 0.5


def cycle_edge(cycle: int) -> float:
    return FIRST_EDGE + cycle * PERIOD


def cycle_window(cycle: int) -> tuple[float, float]:
    """From shortly before one ref edge to shortly before the next, once the comparators' kick has settled."""
    return cycle_edge(cycle) - OPEN_BEFORE, cycle_edge(cycle + 1) - OPEN_BEFORE


def step_marks(skews: tuple[float, ...], mark_from: float = MARK_FROM) -> str:
    """A source on its own node whose corners fall every MARK_STEP across the measured edges."""
    times = []
    count = round((MARK_TO - mark_from) / MARK_STEP)
    for cycle in range(1, len(skews) + 1):
        times += [cycle_edge(cycle) + mark_from + k * MARK_STEP for k in range(count + 1)]
    points = " ".join(f"{time:.5e} {k % 2}" for k, time in enumerate(times))
    return "\n".join(["* step marks: breakpoints only, this node reaches no device",
                      f"vmarks marks 0 pwl(0 0 {points})", "rmarks marks 0 1meg"])


def feedback_source(skews: tuple[float, ...]) -> str:
    """fb moved by each skew in turn, after a settling cycle at the first skew."""
    lines = ["vsrc_fb src_fb 0 pwl(0 0"]
    for cycle, skew in enumerate((skews[0],) + skews):
        start = cycle_edge(cycle) + skew
        lines.append(f"+ {start:.5e} 0 {start + EDGE:.5e} {{vdd}} {start + PERIOD / 2:.5e} {{vdd}} "
                     f"{start + PERIOD / 2 + EDGE:.5e} 0")
    lines[-1] += ")"
    return "\n".join(lines + [f"xdrv_fb src_fb 0 0 vdrv vdrv fb {decks.CLOCK_BUFFER}"])


def pump_body(controls: list[float], skews: tuple[float, ...], gates: bool, max_step: float,
              mark_from: float = MARK_FROM) -> str:
    """pfd_cp into the filter and the VCO's input, the filter preset to each voltage."""
    nets = decks.tied({**decks.binary_bits("cp", MODULUS), "cal": 0, "pd": 0})
    codes = " ".join(nets[f"cp{i}"] for i in range(4))
    stop = cycle_edge(len(skews) + 1) - OPEN_BEFORE + 1e-9
    saved = "i(vsense) v(xpump.upb) v(xpump.dn)" if gates else "i(vsense)"
    lines = [
        decks.supplies(),
        ".param control=0.85",
        decks.ties(),
        decks.clock_driver("ref", PERIOD, FIRST_EDGE, EDGE),
        feedback_source(skews),
        step_marks(skews, mark_from),
        f"xbias vdd 0 {nets['pd']} icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias",
        f"xpump vdd 0 ref fb {codes} {nets['cal']} {nets['pd']} icp ibuf vmid sense vbuf pfd_cp",
        "* current probe into the filter",
        "vsense sense cpout 0",
        "xfilter cpout vctrl 0 loop_filter",
        "* the VCO's own input stage, powered as in the loop; the ring behind it does not load vctrl",
        f"xvctl vdd 0 vctrl {nets['pd']} iptat ictat pbias nbias vco_control",
        "* the comparators are strobed from their own copy of ref so that ref and fb load alike",
        decks.clock_driver("ref_window", PERIOD, FIRST_EDGE, EDGE),
        "xwindow vdd 0 ref_window vbuf vwin_hi vwin_lo above below window_comparator",
        ".ic " + " ".join(f"v({node})={{control}}" for node in decks.PRESET_NODES),
        decks.SOLVER,
        ".options trtol=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    # one sample keeps its mismatch across alterparam and reset; reset drops the save list
    for index, control in enumerate(controls):
        lines += [f"alterparam control = {control:.5f}", "reset", f"save {saved}",
                  f"tran {STEP:.1e} {stop:.5e} 0 {max_step:.1e}", f"wrdata current{index}.txt {saved}"]
    lines.append(".endc")
    return "\n".join(lines)


def gate_widths(waves, cycle: int, vdd: float) -> tuple[float, float]:
    """UP and DN widths at the switch gates, at mid-swing: upb low and dn high."""
    start = cycle_edge(cycle) + MARK_FROM
    stop = cycle_edge(cycle) + PERIOD / 4
    up = measure.pulse_width(waves["time"], waves["v(xpump.upb)"], vdd / 2, start, stop, "low")
    down = measure.pulse_width(waves["time"], waves["v(xpump.dn)"], vdd / 2, start, stop, "high")
    return up, down


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name for a run outside signoff")
    parser.add_argument("--step-cap", type=float, help="one step cap in ps over the whole run, for checking the marks")
    parser.add_argument("--schematic-loads", action="store_true",
                        help="take bias, loop_filter, vco and window_comparator from spice/, where the "
                             "configuration holds pfd_cp alone")
    args = parser.parse_args()

    corner = corner_from_environment(args.corner, "pump")
    if args.schematic_loads:
        try:
            corner = with_schematic_loads(corner, LOADS)
        except RunError as error:
            print(f"pump bench failed: {error}", file=sys.stderr)
            return 1
        print(f"  loads from their schematics: {', '.join(LOADS)}", flush=True)
    controls = [0.40, round(0.85 / 1.8 * corner.vdd, 4), 1.30]

    # A mismatch sample and a nominal run at a temperature end feed only the offset rows, so they
    # run the two offset cycles alone. The overlap and dead-zone cycles would more than double them.
    sample = mismatch_sample()
    offset_only = sample or away_from_corner(corner)
    max_step = args.step_cap * PS if args.step_cap else (OFFSET_MAX_STEP if offset_only else MAX_STEP)
    mark_from = OFFSET_MARK_FROM if offset_only else MARK_FROM
    skews = OFFSET_SKEWS if offset_only else OFFSET_SKEWS + DEADZONE_SKEWS
    if sample:
        kind = f"mismatch sample {os.environ['SIGNOFF_SEED']}"
    else:
        kind = "nominal run, offset alone" if offset_only else "nominal run"
    print(f"pump bench at {corner.name}, {corner.vdd} V, {corner.temp} C, {kind}", flush=True)
    if args.step_cap:
        print(f"  step cap {args.step_cap} ps everywhere", flush=True)

    offsets, overlaps, ratios = [], [], []
    try:
        folder = run_deck(corner, "pump", pump_body(controls, skews, not offset_only, max_step, mark_from),
                         first=SOLVER)
        for index, control in enumerate(controls):
            waves = measure.read_wrdata(folder / f"current{index}.txt")

            # a positive probe current flows from the pump into the filter
            charges = [measure.charge(waves["time"], waves["i(vsense)"], *cycle_window(cycle))
                       for cycle in range(1, len(skews) + 1)]
            offset = measure.charge_zero_crossing(OFFSET_SKEWS, charges[:len(OFFSET_SKEWS)])
            offsets.append(offset)
            report = ", ".join(f"{charge * 1e15:+.3f} fC at {skew / PS:+.0f} ps" for skew, charge in zip(skews, charges))
            print(f"  {control:.3f} V: {report}", flush=True)
            print(f"    offset {offset / PS:+.1f} ps", flush=True)
            if offset_only:
                continue

            # overlap at zero skew, and the slope near zero against the slope far out
            up, down = gate_widths(waves, 1 + skews.index(0.0), corner.vdd)
            overlaps.append(measure.least([up, down]))
            ratio = measure.deadzone_ratio(skews, charges, INNER, OUTER)
            ratios.append(ratio)
            print(f"    UP {up / PS:.1f} ps, DN {down / PS:.1f} ps at zero skew, dead-zone ratio {ratio:.3f}",
                  flush=True)
    except (RunError, measure.MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1

    print(f"phase_offset_ps = {abs(measure.worst(offsets)) / PS:.4g}")
    if not offset_only:
        print(f"overlap_ps = {measure.least(overlaps) / PS:.4g}")
        print(f"deadzone_ratio = {measure.least(ratios):.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
