#!/usr/bin/env python3
"""Plots for the documents: tuning curves and the lock transient."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 50e6


def tuning(corners: list[str], out: Path) -> None:
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.4), dpi=100, sharey=True)
    for axis, corner in zip(np.atleast_1d(axes), corners):
        table = ROOT / "build/oscillator" / corner / "tuning.csv"
        with table.open() as handle:
            rows = list(csv.reader(handle))
        voltages = [float(name.rsplit("_", 1)[1]) for name in rows[0][1:]]
        for row in rows[1:]:
            axis.plot(voltages, [float(x) for x in row[1:]], marker=".", lw=1, label=f"band {row[0]}")
        axis.axhspan(600, 1000, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("output (MHz)")
    np.atleast_1d(axes)[-1].legend(fontsize=6, loc="upper left")
    figure.suptitle("Tuning curves, schematic, oscillator bench", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def lock(corner: str, out: Path) -> None:
    waves = measure.read_wrdata(ROOT / "build/loop-full" / corner / "loop/waves.txt")
    time = waves["time"]
    level = float(np.max(waves["v(ref)"])) / 2
    reference = measure.edges(time, waves["v(ref)"], level)
    feedback = measure.edges(time, waves["v(fb)"], level)

    # pair each reference edge with the nearest fb edge
    index = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1)
    nearest = np.where(np.abs(feedback[index] - reference) < np.abs(feedback[index - 1] - reference),
                       feedback[index], feedback[index - 1])
    errors = nearest - reference

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    upper.plot(time * 1e6, waves["v(xpll.vctrl)"] * 1e3, lw=0.8)
    upper.set_ylabel("vctrl (mV)")
    upper.grid(alpha=0.3)
    lower.plot(reference * 1e6, errors * 1e12, marker=".", lw=0.8)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    upper.set_title(f"Transistor loop, N = 20, 1 ns step, {corner} (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    parser.add_argument("--only", choices=["tuning", "lock"], help="make one plot, not both")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.only in (None, "tuning"):
        tuning(["ss_1v71_125C", "tt_1v80_m40C", "tt_1v80_125C", "ff_1v89_m40C"], out / "tuning.png")
    if args.only in (None, "lock"):
        lock("tt_1v80_25C", out / "lock.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
