#!/usr/bin/env python3
"""Dividers bench: the fb period against the input clock at every modulus and input frequency."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import decks, measure  # noqa: E402
from spikel.runs import RunError, corner_from_environment, run_deck  # noqa: E402

MODULI = (6, 7, 8, 9, 10)

# The band search counts fb with cpout held at vmid, the window's centre, where band 7 runs at up to
# 1448 MHz (ff_1v89_m40C at -40 C, oscillator bench, schematic, clean-clone CI run of 2026-12-21).
# A miscount there picks the wrong band, so the top input is 10% above that at every corner. The
# lowest input is below the 600 MHz output.
INPUTS_HZ = (550e6, 1000e6, 1600e6)

# A new modulus takes within five counter clocks, ten input cycles. Two more, and 1 ns for the bit
# buffers and the chain's delay, pass before a period is judged.
JOIN_CYCLES = 12
JOIN_DELAY = 1e-9
JUDGED = 1
END_MARGIN = 1e-9

STEPS_PER_CYCLE = 50
STEP_MOST = 40e-12
CLOCK_EDGE = 30e-12


def schedule(hertz: float) -> list[tuple[int, float, float]]:
    """(modulus, start, end) of each modulus in turn, held for the join, one fb period for the
    first edge to come, and the judged periods."""
    cycle = 1 / hertz
    segments, start = [], 0.0
    for modulus in MODULI:
        hold = JOIN_CYCLES * cycle + JOIN_DELAY + 2 * modulus * (JUDGED + 1) * cycle + END_MARGIN
        segments.append((modulus, start, start + hold))
        start += hold
    return segments


def judged_window(start: float, end: float, hertz: float) -> tuple[float, float]:
    return start + JOIN_CYCLES / hertz + JOIN_DELAY, end


def modulus_sources(segments) -> list[str]:
    """Each modulus bit from a stepped source through its own kit buffer."""
    lines = []
    for bit in range(4):
        levels = ["{vdd}" if (modulus >> bit) & 1 else "0" for modulus, _, _ in segments]
        points = ["0", levels[0]]
        for index in range(1, len(segments)):
            change = segments[index][1]
            points += [f"{change:.6e}", levels[index - 1], f"{change + 100e-12:.6e}", levels[index]]
        lines += [f"vsrc_m{bit} src_m{bit} 0 pwl({' '.join(points)})",
                  f"xdrv_m{bit} src_m{bit} 0 0 vdrv vdrv m{bit} {decks.BUFFER}"]
    return lines


def step_for(hertz: float) -> float:
    return min(STEP_MOST, 1 / (STEPS_PER_CYCLE * hertz))


def body(hertz: float) -> str:
    """Output buffer, prescaler and counter, clocked through a kit buffer and loaded as in the loop."""
    segments = schedule(hertz)
    cycle = 1 / hertz
    high = cycle / 2 - CLOCK_EDGE
    lines = [
        decks.supplies(),
        "* the ring's restorer stood in by a kit clock buffer",
        f"vsrc_clock src_clock 0 pulse(0 {{vdd}} {0.25 * cycle:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
        f"{high:.6e} {cycle:.6e})",
        "xdrv_clock src_clock 0 0 vdrv vdrv ring sky130_fd_sc_hd__clkbuf_1",
        *modulus_sources(segments),
        *decks.divider_chain(),
        decks.SOLVER,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ring) v(fb)",
        f"tran {step_for(hertz):.3e} {segments[-1][2] + 2 * cycle:.6e}",
        "wrdata dividers.txt v(ring) v(fb)",
        ".endc",
    ]
    return "\n".join(lines)


def judge(corner, folder: Path, hertz: float) -> tuple[int, int, float]:
    """Wrong periods, judged periods and the largest departure from 2M, in input cycles."""
    waves = measure.read_wrdata(folder / "dividers.txt")
    time = waves["time"]
    level = corner.vdd / 2
    inputs = measure.edges(time, waves["v(ring)"], level, "rise")
    fb = measure.edges(time, waves["v(fb)"], level, "rise")

    # refuse an input clock that the kit buffer did not pass whole
    measured = measure.frequency(inputs)
    if abs(measured / hertz - 1) > 1e-3:
        raise measure.MeasureError(f"the input runs at {measured / 1e6:.2f} MHz, not {hertz / 1e6:.0f} MHz")

    wrong, judged, departure = 0, 0, 0.0
    for modulus, start, end in schedule(hertz):
        periods = measure.divided_periods(inputs, fb, *judged_window(start, end, hertz))
        wrong += measure.wrong_ratios(periods, 2 * modulus, JUDGED)
        judged += periods.size
        if periods.size:
            departure = max(departure, float(np.max(np.abs(periods - 2 * modulus))))
        shown = ", ".join(f"{count:.3f}" for count in periods) or "none"
        print(f"  {hertz / 1e6:.0f} MHz, M {modulus}: input cycles per fb period {shown} (want {2 * modulus})",
              flush=True)
    return wrong, judged, departure


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name for a run outside signoff, for example ss_1v71_125C")
    args = parser.parse_args()

    corner = corner_from_environment(args.corner, "dividers")
    print(f"dividers bench at {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)

    wrong, judged, departure = 0, 0, 0.0
    try:
        for hertz in INPUTS_HZ:
            before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            folder = run_deck(corner, f"input_{hertz / 1e6:.0f}mhz", body(hertz))
            seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
            print(f"  {hertz / 1e6:.0f} MHz: {seconds:.0f} s of CPU at steps up to {step_for(hertz) * 1e12:.1f} ps",
                  flush=True)
            counts = judge(corner, folder, hertz)
            wrong += counts[0]
            judged += counts[1]
            departure = max(departure, counts[2])
    except (RunError, measure.MeasureError) as error:
        print(f"dividers bench failed: {error}", file=sys.stderr)
        return 1
    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu_end.ru_utime + cpu_end.ru_stime - cpu_start.ru_utime - cpu_start.ru_stime

    figures = {
        "wrong_ratios": wrong,
        "periods_judged": judged,
        "ratio_departure_max": departure,
        "top_input_mhz": max(INPUTS_HZ) / 1e6,
        "cpu_seconds": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
