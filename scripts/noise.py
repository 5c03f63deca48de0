#!/usr/bin/env python3
"""Random jitter estimate from the model fitted by an earlier make model at a corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import bench, fit, measure, noise  # noqa: E402
from spikel.parameters import ModelError, Parameters  # noqa: E402
from spikel.runs import RunError, corner_from_environment, earlier_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v80_25C")
    args = parser.parse_args()

    # load the last fit at the corner
    try:
        fitted = earlier_run(ROOT / "build/model" / args.corner / "parameters.json",
                             f"make model CORNER={args.corner}")
    except RunError as error:
        print(error, file=sys.stderr)
        return 1
    corner = corner_from_environment(args.corner, "model")
    parameters = Parameters.from_json(fitted)
    started = bench.cpu_seconds()
    try:
        figures, _ = bench.loop_figures(parameters)
        estimate = noise.run(corner, parameters, int(figures["spur_band"]), figures["spur_vctrl"])
    except (noise.NoiseError, fit.FitError, ModelError, measure.MeasureError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1
    for note in estimate.notes:
        print(note)
    bench.print_figures(estimate.figures)
    print(f"cpu of the noise runs: {bench.cpu_seconds() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
