#!/usr/bin/env python3
"""One band step in tracking mode: oscillator frequency against time."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import decks, measure  # noqa: E402
from spikel.runs import RunError, corner_from_environment, run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP_AT = 1e-6
STOP = 7e-6


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v80_25C")
    parser.add_argument("--band", type=int, default=4, help="band before the step; the step goes one faster")
    parser.add_argument("--plot", default=str(ROOT / "doc/plots/band_step.png"))
    args = parser.parse_args()

    corner = corner_from_environment(args.corner, "band_step")
    control = round(0.85 / 1.8 * corner.vdd, 4)
    bit = f"bt{args.band}"
    print(f"band step {args.band} to {args.band + 1} at {corner.name}, {control} V", flush=True)

    # step one thermometer bit with a real edge through its kit buffer
    body = decks.oscillator(args.band, control, stepped=bit, step_at=STEP_AT)
    body += f"""
{decks.SOLVER}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out)
tran 25p {STOP:.3e}
wrdata waves.txt v(clk_out)
.endc
"""
    try:
        folder = run_deck(corner, f"step_b{args.band}", body)
        waves = measure.read_wrdata(folder / "waves.txt")
        rising = measure.edges(waves["time"], waves["v(clk_out)"], corner.vdd / 2)
    except (RunError, measure.MeasureError) as error:
        print(f"band step failed: {error}", file=sys.stderr)
        return 1

    # frequency of each 20-cycle group against its mid time
    group = 20
    starts = rising[:-group:group]
    stops = rising[group::group]
    times = (starts + stops) / 2
    hertz = group / (stops - starts)
    before = np.median(hertz[(times > 0.2e-6) & (times < STEP_AT)])
    after = np.median(hertz[times > STOP - 0.5e-6])
    change = (hertz - before) / (after - before)
    t10 = times[np.argmax(change > 0.1)]
    t90 = times[np.argmax(change > 0.9)]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(times * 1e6, hertz / 1e6, lw=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Band {args.band} to {args.band + 1}, tracking mode, {corner.name} (schematic)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.plot)
    print(f"wrote {args.plot}")

    print(f"f_before_mhz = {before / 1e6:.4g}")
    print(f"f_after_mhz = {after / 1e6:.4g}")
    print(f"step_pct = {(after / before - 1) * 100:.4g}")
    print(f"step_us = {(t90 - t10) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
