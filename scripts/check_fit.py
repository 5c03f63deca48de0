#!/usr/bin/env python3
"""Check the model's tuning curves against a dense grid of ring runs."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import fit, measure, model  # noqa: E402
from spikel.parameters import ModelError, Parameters  # noqa: E402
from spikel.runs import RunError, corner_from_environment, earlier_run  # noqa: E402

VOLTAGES = [round(v, 4) for v in np.linspace(0.40, 1.30, 9)]
ALL_BANDS = list(range(8))
END_BANDS = [3]


def grid(corner, temperature: float, bands: list[int]) -> list[dict]:
    return [{"temperature": temperature, **fit.band_sources(corner, band), "vcontrol": voltage}
            for band in bands for voltage in VOLTAGES]


def preset_time(parameters, temperature: float) -> float:
    """Time from pd falling to cpout within 10 mV of vmid, with cal held, to one reference period."""
    loop = model.Loop(parameters, temperature)
    loop.cycle(1, 0, 10, 10, 0, 1, temperature)
    last = 0
    for k in range(1, 200):
        loop.cycle(0, 1, 10, 10, 0, 1, temperature)
        if abs(loop.state[0] - parameters["vmid"]) > 0.01:
            last = k
    return (last + 1) * model.REF_PERIOD


def band_step(parameters, temperature: float, control: float, band: int = 4) -> tuple[float, float, float]:
    """Frequency before and after one band step in tracking mode with the pump off, and its 10 to 90% time."""
    tuning = model.Tuning(parameters)
    loop = model.Loop(parameters, temperature, vctrl=control, band=band, n=20)
    hertz = np.array([loop.cycle(0, 0, 10, 0, band + 1, 0, temperature).frequency for _ in range(500)])
    before = tuning.frequency(control, band, temperature)
    after = hertz[-1]
    share = (hertz - before) / (after - before)
    return before, after, (np.argmax(share > 0.9) - np.argmax(share > 0.1)) * model.REF_PERIOD


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v80_25C")
    parser.add_argument("--parameters", help="parameters.json of a model bench run at the same corner")
    args = parser.parse_args()

    corner = corner_from_environment(args.corner, "model")
    path = Path(args.parameters) if args.parameters else corner.workdir / "parameters.json"
    try:
        parameters = Parameters.from_json(earlier_run(path, f"make model CORNER={corner.name}"))
    except (ModelError, RunError) as error:
        print(f"check failed: {error}", file=sys.stderr)
        return 1
    tuning = model.Tuning(parameters)
    temperatures = [corner.temp] + [t for t in tuning.temperatures if t != corner.temp]
    print(f"tuning check at {corner.name} against {path}", flush=True)

    # the preset and a band step, from the model alone
    print(f"model preset: cpout within 10 mV of vmid {preset_time(parameters, corner.temp) * 1e6:.2f} us "
          "after pd falls", flush=True)
    centre = round(0.85 / 1.8 * corner.vdd, 4)
    before, after, duration = band_step(parameters, corner.temp, centre)
    print(f"model band step 4 to 5 at {centre} V: {before / 1e6:.1f} to {after / 1e6:.1f} MHz, "
          f"10 to 90% in {duration * 1e6:.2f} us", flush=True)

    # dense ring runs, two at a time
    runs = fit.Runs(corner)
    plans = []
    for temperature in temperatures:
        bands = ALL_BANDS if temperature == corner.temp else END_BANDS
        halves = [bands[:len(bands) // 2], bands[len(bands) // 2:]] if len(bands) > 1 else [bands]
        for index, chosen in enumerate(halves):
            name = f"check_{fit._temperature_name(temperature)}_{index}"
            plans.append((temperature, chosen, name, grid(corner, temperature, chosen)))
    with ThreadPoolExecutor(max_workers=fit.workers()) as pool:
        jobs = [(temperature, bands, pool.submit(runs.run, name, fit.ring_points(corner, points, bands[0])))
                for temperature, bands, name, points in plans]
        try:
            results = [(temperature, bands, job.result()) for temperature, bands, job in jobs]
        except (fit.FitError, measure.MeasureError) as error:
            print(f"check failed: {error}", file=sys.stderr)
            return 1

    # compare frequency and local slope with the model
    worst_frequency = worst_gain = 0.0
    print("temperature band vctrl simulated_mhz model_mhz error_pct kv_simulated kv_model kv_error_pct")
    for temperature, bands, run in results:
        for b, band in enumerate(bands):
            hertz = [fit.ring_frequency(corner, run, b * len(VOLTAGES) + k) for k in range(len(VOLTAGES))]
            for k, voltage in enumerate(VOLTAGES):
                predicted = tuning.frequency(voltage, band, temperature)
                gain = measure.kv_at(VOLTAGES, hertz, voltage)
                predicted_gain = tuning.gain(voltage, band, temperature)
                error = (predicted / hertz[k] - 1) * 100
                gain_error = (predicted_gain / gain - 1) * 100
                worst_frequency = max(worst_frequency, abs(error))
                if 0 < k < len(VOLTAGES) - 1:
                    worst_gain = max(worst_gain, abs(gain_error))
                print(f"{temperature:g} {band} {voltage:.4f} {hertz[k] / 1e6:.2f} {predicted / 1e6:.2f} {error:+.2f} "
                      f"{gain / 1e6:.0f} {predicted_gain / 1e6:.0f} {gain_error:+.1f}")
    print(f"worst_frequency_error_pct = {worst_frequency:.3g}")
    print(f"worst_kv_error_pct = {worst_gain:.3g}")
    print("cpu of the check runs: " + ", ".join(f"{run.name} {run.cpu:.0f} s" for run in runs.done))
    return 0


if __name__ == "__main__":
    sys.exit(main())
