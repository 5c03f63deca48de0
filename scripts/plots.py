#!/usr/bin/env python3
"""Plots for the documents: tuning curves, the lock transient, the model's lock from reset and phase noise."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import cocotb_runs, measure  # noqa: E402
from spikel.parameters import Parameters  # noqa: E402
from spikel.runs import earlier_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REF_HZ = 50e6


def tuning(corners: list[str], out: Path) -> None:
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.4), dpi=100, sharey=True)
    for axis, corner in zip(np.atleast_1d(axes), corners):
        table = earlier_run(ROOT / "build/oscillator" / corner / "tuning.csv", f"make oscillator CORNER={corner}")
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
    waves = measure.read_wrdata(earlier_run(ROOT / "build/loop-full" / corner / "loop/waves.txt",
                                            f"make loop-full CORNER={corner}"))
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


def lock_from_reset(corner: str, n: int, out: Path) -> None:
    parameters = earlier_run(ROOT / "build/model" / corner / "parameters.json", f"make model CORNER={corner}")
    temperature = Parameters.from_json(parameters)["temperature"]

    # run the logic around the model from reset, one row a reference cycle
    folder = ROOT / "build/plots" / f"lock_from_reset_{corner}"
    trace = folder.parent / f"lock_from_reset_{corner}.csv"
    print(f"lock from reset around the model fitted at {corner}, N = {n}, {temperature:g} C", flush=True)
    result = cocotb_runs.lock_from_reset(parameters, folder, n, temperature, trace=trace)
    if result.get("lock_time_us") is None or not result["passed"]:
        raise SystemExit(f"the loop did not lock; see {folder / 'sim.log'}")
    with trace.open() as handle:
        rows = list(csv.DictReader(handle))
    time = np.array([float(row["time_us"]) for row in rows])
    band = np.array([int(row["band"]) for row in rows])
    vctrl = np.array([float(row["vctrl_v"]) for row in rows])
    frequency = np.array([float(row["frequency_hz"]) for row in rows]) / 1e6
    locked = np.array([int(row["locked"]) for row in rows])
    states = [row["state"] for row in rows]

    # shade the sequencer's states behind every panel
    figure, axes = plt.subplots(4, 1, figsize=(6, 5.6), dpi=90, sharex=True,
                                gridspec_kw={"height_ratios": [1, 1.4, 1.4, 0.6]})
    shades = {"BIAS": "0.93", "SEARCH": "#e3ecf7", "ACQUIRE": "#f7eee0"}
    start = 0
    for index in range(1, len(states) + 1):
        if index == len(states) or states[index] != states[start]:
            if states[start] in shades:
                for axis in axes:
                    axis.axvspan(time[start], time[min(index, len(time) - 1)], color=shades[states[start]], lw=0)
                axes[0].text((time[start] + time[min(index, len(time) - 1)]) / 2, 7.4, states[start].lower(),
                             ha="center", va="top", fontsize=7)
            start = index
    axes[0].step(time, band, where="post", lw=1)
    axes[0].set_ylim(-0.5, 7.8)
    axes[0].set_ylabel("band")
    axes[1].plot(time, vctrl, lw=0.8)
    axes[1].set_ylabel("vctrl (V)")
    axes[2].axhline(n * REF_HZ / 1e6, color="0.5", lw=0.8, ls="--")
    axes[2].plot(time, frequency, lw=0.8)
    axes[2].set_ylabel("output (MHz)")
    axes[3].step(time, locked, where="post", lw=1)
    axes[3].set_ylim(-0.2, 1.2)
    axes[3].set_yticks([0, 1])
    axes[3].set_ylabel("locked")
    axes[3].set_xlabel("time from the release of reset (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"Lock from reset, model and logic, N = {n}, {corner} at {temperature:g} C, "
                      f"locked at {result['lock_time_us']:.2f} us", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def phase_noise(corner: str, out: Path) -> None:
    table = earlier_run(ROOT / "build/model" / corner / "noise/phase_noise.csv", f"make model CORNER={corner}")
    with table.open() as handle:
        rows = list(csv.DictReader(handle))
    frequency = np.array([float(row["frequency_hz"]) for row in rows])

    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=90)
    labels = {"ring": "ring devices (ISF)", "vco_control": "V-to-I and references", "pump": "pump",
              "filter": "filter resistors", "reference": "reference buffer"}
    # draw the total underneath, since one source can lie on it
    axis.semilogx(frequency, [float(row["total_dbc"]) for row in rows], color="0.75", lw=4, label="total")
    for name, label in labels.items():
        axis.semilogx(frequency, [float(row[f"{name}_dbc"]) for row in rows], lw=1, label=label)
    axis.semilogx(frequency, [float(row["free_running_dbc"]) for row in rows], color="0.5", lw=1, ls="--",
                  label="VCO free-running")
    axis.set_xlabel("offset from 1 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-180, -50)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    axis.set_title(f"Phase noise at 1 GHz by source, {corner}\n"
                   "estimate from the model and schematic .noise with the ring's ISF", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    parser.add_argument("--only", choices=["tuning", "lock", "lock_from_reset", "phase_noise"], help="make one plot")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.only in (None, "tuning"):
        tuning(["ss_1v71_125C", "tt_1v80_m40C", "tt_1v80_125C", "ff_1v89_m40C"], out / "tuning.png")
    if args.only in (None, "lock"):
        lock("tt_1v80_25C", out / "lock.png")
    if args.only in (None, "lock_from_reset"):
        lock_from_reset("tt_1v80_25C", 20, out / "lock_from_reset.png")
    if args.only in (None, "phase_noise"):
        phase_noise("tt_1v80_25C", out / "phase_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
