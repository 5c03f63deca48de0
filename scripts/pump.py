#!/usr/bin/env python3
"""Pump bench: static phase offset from the zero crossing of net charge per cycle."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import decks, measure  # noqa: E402
from spikel.runs import RunError, corner_from_environment, run_deck  # noqa: E402

MODULUS = 10
SKEW = 30e-12
FIRST_EDGE = 2e-9
EDGE = 100e-12
PERIOD = decks.REF_PERIOD
OPEN_BEFORE = 5e-9
STOP = FIRST_EDGE + 3 * PERIOD - OPEN_BEFORE + 1e-9

# The measured quantity is the charge that a 30 ps skew moves, so the input edges and the pump's
# pulses need steps near 20 ps, which the truncation error alone does not ask for: with a 100 ps
# ceiling everywhere, the offset at tt and 1.3 V read 12.3 ps against 18.7 ps with a 5 ps
# ceiling. A bench-only source, tied to nothing, puts breakpoints every MARK_STEP from 0.3 ns
# before to 1.6 ns after each measured edge, and a 200 ps ceiling serves between edges. The
# pulses (over 2 uA) run 0.41 to 0.86 ns after the edge at tt and 0.56 to 1.17 ns at
# ss_1v71_125C, where marks that ended at 1.0 ns read 3 ps off. Against the 5 ps ceiling, the
# three voltages read 8.6, 5.9 and 17.6 ps (against 9.6, 6.4, 18.7) at tt and 6.4, 0.1 and
# 21.9 ps (against 6.1, 0.3, 22.2) at ss_1v71_125C, in a fifth of the time.
STEP = 5e-12
MAX_STEP = 200e-12
MARK_STEP = 20e-12
MARK_FROM = -0.3e-9
MARK_TO = 1.6e-9


def step_marks() -> str:
    """A source on its own node whose corners fall every MARK_STEP across the measured edges."""
    times = []
    for cycle in (1, 2):
        edge = FIRST_EDGE + cycle * PERIOD
        count = round((MARK_TO - MARK_FROM) / MARK_STEP)
        times += [edge + MARK_FROM + k * MARK_STEP for k in range(count + 1)]
    points = " ".join(f"{time:.5e} {k % 2}" for k, time in enumerate(times))
    return "\n".join(["* step marks: breakpoints only, this node reaches no device",
                      f"vmarks marks 0 pwl(0 0 {points})", "rmarks marks 0 1meg"])


def feedback_source() -> str:
    """fb early by SKEW in the second cycle and late by SKEW in the third; the first settles."""
    lines = ["vsrc_fb src_fb 0 pwl(0 0"]
    for cycle, skew in enumerate((-SKEW, -SKEW, SKEW)):
        start = FIRST_EDGE + cycle * PERIOD + skew
        lines.append(f"+ {start:.5e} 0 {start + EDGE:.5e} {{vdd}} {start + PERIOD / 2:.5e} {{vdd}} "
                     f"{start + PERIOD / 2 + EDGE:.5e} 0")
    lines[-1] += ")"
    return "\n".join(lines + [f"xdrv_fb src_fb 0 0 vdrv vdrv fb {decks.CLOCK_BUFFER}"])


def pump_body(controls: list[float]) -> str:
    """pfd_cp into the filter and the VCO's input, the filter preset to each voltage."""
    nets = decks.tied({**decks.binary_bits("cp", MODULUS), "cal": 0, "pd": 0})
    codes = " ".join(nets[f"cp{i}"] for i in range(4))
    lines = [
        decks.supplies(),
        ".param control=0.85",
        decks.ties(),
        decks.clock_driver("ref", PERIOD, FIRST_EDGE, EDGE),
        feedback_source(),
        step_marks(),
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
        "save i(vsense)",
    ]

    # one sample keeps its mismatch across alterparam and reset
    for index, control in enumerate(controls):
        lines += [f"alterparam control = {control:.5f}", "reset",
                  f"tran {STEP:.1e} {STOP:.5e} 0 {MAX_STEP:.1e}", f"wrdata current{index}.txt i(vsense)"]
    lines.append(".endc")
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name for a run outside signoff")
    args = parser.parse_args()

    corner = corner_from_environment(args.corner, "pump")
    controls = [0.40, round(0.85 / 1.8 * corner.vdd, 4), 1.30]
    print(f"pump bench at {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # windows open shortly before a ref edge, once the comparators' kick has settled
    early = (FIRST_EDGE + PERIOD - OPEN_BEFORE, FIRST_EDGE + 2 * PERIOD - OPEN_BEFORE)
    late = (FIRST_EDGE + 2 * PERIOD - OPEN_BEFORE, FIRST_EDGE + 3 * PERIOD - OPEN_BEFORE)
    offsets = []
    try:
        folder = run_deck(corner, "pump", pump_body(controls))
        for index, control in enumerate(controls):
            waves = measure.read_wrdata(folder / f"current{index}.txt")

            # a positive probe current flows from the pump into the filter
            charges = [measure.charge(waves["time"], waves["i(vsense)"], *window) for window in (early, late)]
            offset = measure.charge_zero_crossing([-SKEW, SKEW], charges)
            offsets.append(offset)
            print(f"  {control:.3f} V: {charges[0] * 1e15:+.3f} fC at {-SKEW * 1e12:+.0f} ps, "
                  f"{charges[1] * 1e15:+.3f} fC at {SKEW * 1e12:+.0f} ps, offset {offset * 1e12:+.1f} ps",
                  flush=True)
    except (RunError, measure.MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1

    print(f"phase_offset_ps = {abs(measure.worst(offsets)) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
