#!/usr/bin/env python3
"""Oscillator bench: tuning curves of every band at one corner and temperature."""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import decks, measure  # noqa: E402
from spikel.runs import RunError, corner_from_environment, run_deck  # noqa: E402

BANDS = range(8)
RANGE_LOW = 0.40
RANGE_HIGH = 1.30
STOP = 90e-9
SETTLE = 50e-9


def control_points(vdd: float) -> dict[str, float]:
    """Range ends and the drift window, whose edges follow the supply."""
    return {
        "range_low": RANGE_LOW,
        "window_low": round(0.50 / 1.8 * vdd, 4),
        "centre": round(0.85 / 1.8 * vdd, 4),
        "window_high": round(1.20 / 1.8 * vdd, 4),
        "range_high": RANGE_HIGH,
    }


def sweep_body(band: int, voltages: list[float]) -> str:
    """One ngspice run per band: the control voltage is stepped with alter between transients."""
    lines = [decks.oscillator(band, voltages[0]), decks.SOLVER, ".control",
             "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(clk_out)"]
    for index, voltage in enumerate(voltages):
        lines += [f"alter vcontrol dc = {voltage:.5f}", f"tran 20p {STOP:.3e}",
                  f"wrdata point{index}.txt v(clk_out)", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def band_curve(corner, band: int, voltages: list[float]) -> list[float]:
    folder = run_deck(corner, f"band{band}", sweep_body(band, voltages))
    frequencies = []
    for index in range(len(voltages)):
        waves = measure.read_wrdata(folder / f"point{index}.txt")
        rising = measure.edges(waves["time"], waves["v(clk_out)"], corner.vdd / 2)
        frequencies.append(measure.frequency(rising, t_start=SETTLE))
    return frequencies


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name for a run outside signoff")
    args = parser.parse_args()

    corner = corner_from_environment(args.corner, "oscillator")
    points = control_points(corner.vdd)
    voltages = list(points.values())
    print(f"oscillator bench at {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # sweep every band
    curves = {}
    try:
        for band in BANDS:
            curves[band] = band_curve(corner, band, voltages)
            print(f"  band {band}: " + " ".join(f"{f / 1e6:.1f}" for f in curves[band]) + " MHz",
                  flush=True)
        overlap = measure.overlap_pct([(curves[b][0], curves[b][-1]) for b in BANDS])
        gains = {name: [measure.kv_at(voltages, curves[b], points[name]) for b in BANDS]
                 for name in ("window_low", "centre", "window_high")}
    except (RunError, measure.MeasureError) as error:
        print(f"oscillator bench failed: {error}", file=sys.stderr)
        return 1

    # keep the table beside the run
    with open(corner.workdir / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"f_mhz_at_{v}" for v in voltages])
        for band in BANDS:
            writer.writerow([band] + [f"{f / 1e6:.3f}" for f in curves[band]])

    figures = {
        "f_low_mhz": min(curves[b][0] for b in BANDS) / 1e6,
        "f_high_mhz": max(curves[b][-1] for b in BANDS) / 1e6,
        "overlap_pct": overlap,
        "kv_window_low_mhz_per_v": min(gains["window_low"]) / 1e6,
        "kv_centre_mhz_per_v": min(gains["centre"]) / 1e6,
        "kv_window_high_mhz_per_v": min(gains["window_high"]) / 1e6,
        "kv_spread": max(max(g) for g in gains.values()) / min(min(g) for g in gains.values()),
        "span_min_pct": min(curves[b][-1] / curves[b][0] - 1 for b in BANDS) * 100,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
