#!/usr/bin/env python3
"""Oscillator bench: tuning curves of every band and the free-running creep, at one corner and temperature."""

import argparse
import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import decks, measure  # noqa: E402
from spikel.runs import SOLVERS, RunError, corner_from_environment, run_deck  # noqa: E402

BANDS = range(8)
RANGE_LOW = 0.40
RANGE_HIGH = 1.30
LOCK_SPAN = (600e6, 1000e6)

# A point's frequency is fitted through both edge kinds over 8 to 22 ns, which reads as steadily as
# the first and last rising edges over 12 to 32 ns did, in 10 ns less of each run.
POINT_STOP = 22e-9
POINT_WINDOW = (8e-9, 22e-9)
CREEP_STOP = 1e-6
CREEP_EARLY = (30e-9, 50e-9)
CREEP_LATE = (950e-9, 1000e-9)
CREEP_BANDS = (7, 0)

STEPS_PER_CYCLE = 50
STEP_LEAST = 20e-12
STEP_MOST = 40e-12
# Band 0's points keep the 25 ps step that they shared with its creep run, so its curve reads as
# before. The creep run itself takes 50 steps a cycle at the centre point's frequency. That cut it by
# a third at ss_1v71_125C, where it is 40 ps, and costs about the same at ff_1v89_m40C (31.6 ps).
BAND0_POINT_STEP = 25e-12
# KLU factors and solves this deck's matrix in about three quarters of Sparse 1.3's time
SOLVER = SOLVERS[1]


def control_points(vdd: float) -> dict[str, float]:
    """Range ends and the drift window, whose edges follow the supply."""
    return {
        "range_low": RANGE_LOW,
        "window_low": round(0.50 / 1.8 * vdd, 4),
        "centre": round(0.85 / 1.8 * vdd, 4),
        "window_high": round(1.20 / 1.8 * vdd, 4),
        "range_high": RANGE_HIGH,
    }


def step_for(hertz: float) -> float:
    """About 50 steps a cycle, never finer than 20 ps nor coarser than 40 ps."""
    return min(STEP_MOST, max(STEP_LEAST, 1 / (STEPS_PER_CYCLE * hertz)))


def band_body(band: int, voltages: list[float], step: float, creep_at: float | None) -> str:
    """One ngspice run per band. The control voltage is stepped with alter between transients;
    a creep run, when asked for, comes first and lasts 1 us."""
    first = creep_at if creep_at is not None else voltages[0]
    lines = [decks.oscillator(band, first, kick=True), decks.SOLVER, ".control",
             "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(clk_out)"]
    if creep_at is not None:
        lines += [f"alter vcontrol dc = {creep_at:.5f}", f"tran {step:.3e} {CREEP_STOP:.3e}",
                  "wrdata creep.txt v(clk_out)", "destroy all"]
    for index, voltage in enumerate(voltages):
        lines += [f"alter vcontrol dc = {voltage:.5f}", f"tran {step:.3e} {POINT_STOP:.3e}",
                  f"wrdata point{index}.txt v(clk_out)", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def clock_edges(corner, path: Path) -> tuple:
    """Rising and falling edges of clk_out."""
    waves = measure.read_wrdata(path)
    return tuple(measure.edges(waves["time"], waves["v(clk_out)"], corner.vdd / 2, direction)
                 for direction in ("rise", "fall"))


def point_frequency(corner, path: Path) -> float:
    return measure.fitted_frequency(*clock_edges(corner, path), *POINT_WINDOW)


def run_band(corner, band: int, voltages: list[float], step: float, creep_at: float | None, suffix: str = ""):
    """Frequencies at the voltages, and the creep run's edges when there is one."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    folder = run_deck(corner, f"band{band}{suffix}", band_body(band, voltages, step, creep_at), first=SOLVER)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"  band {band}: {seconds:.0f} s of CPU at steps up to {step * 1e12:.1f} ps", flush=True)
    hertz = [point_frequency(corner, folder / f"point{index}.txt") for index in range(len(voltages))]
    creep_edges = clock_edges(corner, folder / "creep.txt") if creep_at is not None else None
    return hertz, creep_edges


def estimate(band: int, fastest: float, slowest: float) -> float:
    """A band's frequency between the end bands, with 1/f linear in the band as for equal units."""
    return 1 / (1 / fastest + (7 - band) / 7 * (1 / slowest - 1 / fastest))


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name for a run outside signoff, for example ss_1v71_m40C")
    args = parser.parse_args()

    corner = corner_from_environment(args.corner, "oscillator")
    points = control_points(corner.vdd)
    voltages = list(points.values())
    others = [v for v in voltages if v != points["centre"]]
    print(f"oscillator bench at {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    curves, creep = {}, {}
    try:
        # run band 7's creep run at the centre, then its other points
        hertz, creep_edges = run_band(corner, 7, others, STEP_LEAST, points["centre"])
        curves[7] = hertz[:2] + [measure.fitted_frequency(*creep_edges, *CREEP_LATE)] + hertz[2:]
        creep[7] = measure.creep_pct(*creep_edges, CREEP_EARLY, CREEP_LATE)

        # run band 0's points, then its creep run at the step that its centre point allows
        curves[0], _ = run_band(corner, 0, voltages, BAND0_POINT_STEP, None)
        _, creep_edges = run_band(corner, 0, [], step_for(curves[0][2]), points["centre"], "_creep")
        creep[0] = measure.creep_pct(*creep_edges, CREEP_EARLY, CREEP_LATE)
        centre = {band: curves[band][2] for band in CREEP_BANDS}
        for band in CREEP_BANDS:
            print(f"  band {band}: creep {creep[band]:+.4f}% at {points['centre']} V", flush=True)

        # run the other bands with steps from their estimated frequency
        for band in BANDS:
            if band not in curves:
                step = step_for(estimate(band, centre[7], centre[0]))
                curves[band], _ = run_band(corner, band, voltages, step, None)
        for band in BANDS:
            print(f"  band {band}: " + " ".join(f"{f / 1e6:.1f}" for f in curves[band]) + " MHz", flush=True)

        # measure range, overlap and gain
        overlap = measure.overlap_pct([(curves[b][0], curves[b][-1]) for b in BANDS])
        window = (points["window_low"], points["window_high"])
        gains = measure.gain_extremes(voltages, [curves[b] for b in BANDS], window, LOCK_SPAN)
        edge_gains = {name: [measure.kv_at(voltages, curves[b], points[name]) for b in BANDS]
                      for name in ("window_low", "centre", "window_high")}
    except (RunError, measure.MeasureError) as error:
        print(f"oscillator bench failed: {error}", file=sys.stderr)
        return 1
    cpu_minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start) / 60

    # keep the table beside the run
    with open(corner.workdir / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"f_mhz_at_{v}" for v in voltages])
        for band in BANDS:
            writer.writerow([band] + [f"{f / 1e6:.3f}" for f in curves[band]])

    figures = {
        "f_low_mhz": curves[0][0] / 1e6,
        "f_high_mhz": curves[7][-1] / 1e6,
        "f_low_window_mhz": curves[0][1] / 1e6,
        "f_high_window_mhz": curves[7][3] / 1e6,
        "overlap_pct": overlap,
        "creep_b7_pct": creep[7],
        "creep_b0_pct": creep[0],
        "creep_pct": abs(measure.worst(creep.values())),
        "kv_min_mhz_per_v": gains["kv_min"] / 1e6,
        "kv_max_mhz_per_v": gains["kv_max"] / 1e6,
        "kv_per_f_min": gains["kv_per_f_min"],
        "kv_per_f_max": gains["kv_per_f_max"],
        "kv_points": gains["points"],
        "kv_window_low_mhz_per_v": min(edge_gains["window_low"]) / 1e6,
        "kv_centre_mhz_per_v": min(edge_gains["centre"]) / 1e6,
        "kv_window_high_mhz_per_v": min(edge_gains["window_high"]) / 1e6,
        "span_min_pct": min(curves[b][-1] / curves[b][0] - 1 for b in BANDS) * 100,
        "cpu_minutes": cpu_minutes,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
