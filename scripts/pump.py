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
    """pfd_cp into the filter and the powered-down VCO's input, the filter preset to each voltage."""
    nets = decks.tied({**decks.binary_bits("cp", MODULUS), "cal": 0, "pd": 0,
                       **decks.band_bits(4), "band_fast": 0, "vco_pd": 1})
    codes = " ".join(nets[f"cp{i}"] for i in range(4))
    bits = " ".join(nets[f"bt{i}"] for i in range(7))
    lines = [
        decks.supplies(),
        ".param control=0.85",
        decks.ties(),
        decks.clock_driver("ref", PERIOD, FIRST_EDGE, EDGE),
        feedback_source(),
        f"xbias vdd 0 {nets['pd']} icp ibuf iptat ictat islew vmid vwin_hi vwin_lo bias",
        f"xpump vdd 0 ref fb {codes} {nets['cal']} {nets['pd']} icp ibuf vmid sense vbuf pfd_cp",
        "* current probe into the filter",
        "vsense sense cpout 0",
        "xfilter cpout vctrl 0 loop_filter",
        f"xvco vdd 0 vctrl {bits} {nets['band_fast']} {nets['vco_pd']} iptat ictat islew ring vco",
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
                  f"tran 5p {STOP:.5e} 0 20p", f"wrdata current{index}.txt i(vsense)"]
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
