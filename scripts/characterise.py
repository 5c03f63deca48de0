#!/usr/bin/env python3
"""Spikel characterisation benches: the transistor loop and the loop model."""

import argparse
import resource
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spikel import decks, measure, netlists, two_run  # noqa: E402
from spikel import bench as model_bench  # noqa: E402
from spikel.model import ModelError  # noqa: E402
from spikel.runs import RunError, corner_from_environment, run_deck  # noqa: E402

REF_HZ = 50e6
MODULUS = 10
TARGET_HZ = 2 * MODULUS * REF_HZ
PRESET_TOLERANCE = 0.0005
GAIN_GUESS = 0.45
GAIN_SPAN = 0.02
PHASE_STEP = 1e-9
# with the hold window the run spans the model comparison's 100 reference cycles
SETTLE = 1.2e-6
START_RUN = 80e-9
START_SETTLE = 40e-9
START_WINDOW = 15e-9
OSCILLATOR_STOP = 40e-9
OSCILLATOR_SETTLE = 10e-9
HOLD_CYCLES = 40

# the oscillator and the loop share one step, so the preset carries over
STEP = 10e-12


def transient(stop: float, step: float, vectors: list[str], start_save: float = 0.0) -> str:
    saved = " ".join(vectors)
    return f"""
{decks.SOLVER}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran {step:.3e} {stop:.6e} {start_save:.6e}
wrdata waves.txt {saved}
.endc
"""


def oscillator_hz(corner, band: int, control: float) -> float:
    """Frequency of the VCO with its loads at a fixed band and control voltage."""
    name = f"osc_b{band}_{control:.4f}"
    body = decks.oscillator(band, control) + transient(OSCILLATOR_STOP, STEP, ["v(clk_out)"])
    folder = run_deck(corner, name, body)
    waves = measure.read_wrdata(folder / "waves.txt")
    rising = measure.edges(waves["time"], waves["v(clk_out)"], corner.vdd / 2)
    return measure.frequency(rising, t_start=OSCILLATOR_SETTLE)


def preset(corner):
    """Band and control voltage that give the target within the preset tolerance."""
    middle = round(0.47 * corner.vdd, 4)
    by_band = {band: oscillator_hz(corner, band, middle) for band in range(8)}
    band = min(by_band, key=lambda b: abs(by_band[b] - TARGET_HZ))
    print(f"  band {band} gives {by_band[band] / 1e6:.1f} MHz at {middle} V", flush=True)

    # step along the secant until the oscillator is on target
    points = {middle: by_band[band]}
    control = middle
    for _ in range(6):
        if abs(points[control] / TARGET_HZ - 1) < PRESET_TOLERANCE:
            break
        nearest = sorted(points, key=lambda v: abs(v - control))[:2]
        if len(nearest) == 2:
            slope = (points[nearest[0]] - points[nearest[1]]) / (nearest[0] - nearest[1])
        else:
            slope = GAIN_GUESS * TARGET_HZ
        if slope <= 0:
            raise RunError(f"tuning slope not positive near {control:.4f} V")
        control = round(min(max(control + (TARGET_HZ - points[control]) / slope, 0.40), 1.30), 5)
        points[control] = oscillator_hz(corner, band, control)
        print(f"  {control:.5f} V gives {points[control] / 1e6:.3f} MHz", flush=True)
    else:
        raise RunError("preset did not reach the target within 0.05%")

    # local gain from points a fixed span either side
    around = [round(control - GAIN_SPAN, 5), control, round(control + GAIN_SPAN, 5)]
    hertz = [oscillator_hz(corner, band, v) if v != control else points[control] for v in around]
    gain = measure.kv_at(around, hertz, control)
    return band, control, points[control], gain


def start(corner, band: int, control: float) -> tuple[float, float, float, float]:
    """Run the start-up with the reference following the divider, and choose the switch.

    Returns the switch time, the first fb edge after it, the delay from the clock source to ref
    (taken on the mux path that the start run exercises), and the output frequency before the
    switch."""
    vectors = ["v(ref)", "v(fb)", "v(fb_logic)", "v(xpll.vctrl)", "v(clk_out)"]
    body = decks.loop(band, control, START_RUN, START_RUN, MODULUS) + transient(START_RUN, STEP, vectors)
    folder = run_deck(corner, "loop_start", body, circuit="loop")
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    if abs(waves["v(xpll.vctrl)"][0] - control) > 1e-3:
        raise RunError(f"control voltage starts at {waves['v(xpll.vctrl)'][0]:.4f} V, not the preset")

    # switch while fb is low, after the counter and oscillator have started
    level = corner.vdd / 2
    switch_at, feedback = measure.switch_point(time, waves["v(fb)"], level, START_SETTLE)

    # delay of the mux and clock buffer, from fb_logic to ref
    sources = measure.edges(time, waves["v(fb_logic)"], level)
    outputs = measure.edges(time, waves["v(ref)"], level)
    delays = [outputs[outputs > s][0] - s for s in sources[:3] if len(outputs[outputs > s])]
    if not delays:
        raise RunError("no ref edge follows fb_logic in the start run")
    output = measure.edges(time, waves["v(clk_out)"], level)
    hertz = measure.frequency(output, switch_at - START_WINDOW, switch_at)
    return switch_at, feedback, float(np.median(delays)), hertz


def loop_bench(corner) -> dict[str, float]:
    drawn = netlists.require_extracted(corner.netlist)
    print(f"{netlists.DRAWN} from its extraction, {drawn['wiring_fF']:.0f} fF of wiring", flush=True)
    band, control, preset_hz, gain = preset(corner)
    print(f"preset band {band}, {control:.5f} V, {preset_hz / 1e6:.3f} MHz, "
          f"Kv {gain / 1e6:.1f} MHz/V", flush=True)

    # correct the preset for what the start-up does to the control voltage
    for _ in range(4):
        switch_at, feedback, driver_delay, start_hz = start(corner, band, control)
        print(f"  start at {control:.5f} V gives {start_hz / 1e6:.3f} MHz before the switch", flush=True)
        if abs(start_hz / TARGET_HZ - 1) < PRESET_TOLERANCE:
            break
        control = round(control + (TARGET_HZ - start_hz) / gain, 5)
    else:
        raise RunError("the start-up run did not reach the target within 0.05%")

    # place the first clock edge one step ahead of the first fb edge after the switch
    source_edge = feedback - PHASE_STEP - driver_delay - 150e-12 / 2
    if source_edge <= switch_at:
        raise RunError("the first clock edge would come before the switch")
    print(f"  switch at {switch_at * 1e9:.2f} ns, first clock edge at {source_edge * 1e9:.2f} ns", flush=True)

    # run the loop to lock and hold
    stop = source_edge + SETTLE + HOLD_CYCLES / REF_HZ + 2e-9
    vectors = ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.vctrl)", "i(vdd)"]
    body = decks.loop(band, control, switch_at, source_edge, MODULUS) + transient(stop, STEP, vectors)
    folder = run_deck(corner, "loop", body, circuit="loop")
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]

    # phase error at the detector over the hold window
    hold_start, errors, first_error = measure.hold_window(
        time, waves["v(ref)"], waves["v(fb)"], corner.vdd / 2, HOLD_CYCLES, REF_HZ, source_edge)

    # output, ripple and supply over the hold window
    output = measure.edges(time, waves["v(clk_out)"], corner.vdd / 2)
    vco_hz = measure.frequency(output, t_start=hold_start)
    ripple = measure.ripple_fundamental(time, waves["v(xpll.vctrl)"], REF_HZ, hold_start, HOLD_CYCLES)
    power = measure.mean_power(time, waves["i(vdd)"], corner.vdd, hold_start, time[-1])

    # the model from the same preset and first error
    spur = measure.spur_dbc(gain, ripple, REF_HZ)
    compared = model_against_loop(corner, band, control, source_edge, waves, spur)

    return {
        "settled_error_ps": measure.settled_error(errors, HOLD_CYCLES) * 1e12,
        "vco_mhz": vco_hz / 1e6,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "first_error_ps": first_error * 1e12,
        "ripple_uv": ripple * 1e6,
        "kv_mhz_per_v": gain / 1e6,
        "preset_v": control,
        "preset_mhz": start_hz / 1e6,
        "preset_band": band,
        **compared,
    }


def model_against_loop(corner, band: int, control: float, source_edge: float, waves, spur: float) -> dict:
    """The model fitted at the corner for the band, started from the loop's preset and first phase
    error, against the loop's phase errors over the first 2 us and its spur."""
    level = corner.vdd / 2
    reference = measure.edges(waves["time"], waves["v(ref)"], level)
    reference = reference[reference > source_edge]
    _, errors = measure.phase_errors(reference, measure.edges(waves["time"], waves["v(fb)"], level))
    if errors.size < two_run.SETTLING_CYCLES:
        raise RunError(f"{errors.size} reference edges after the step, fewer than {two_run.SETTLING_CYCLES}")
    errors = errors[:two_run.SETTLING_CYCLES]

    # the loop bench's comparison, given the whole loop's start in place of the settling run's
    start = SimpleNamespace(band=band, preset=control)
    response = SimpleNamespace(errors=errors, first_error=float(errors[0]))
    figures = two_run.model_comparison(corner, start, response, spur)
    return {name: figures[name] for name in ("agreement_pct", "model_final_error_ps", "model_spur_dbc",
                                             "spur_error_db")}


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "loop-full", "model", "gain"])
    parser.add_argument("--corner", help="corner name for a run outside signoff")
    args = parser.parse_args()

    corner = corner_from_environment(args.corner, args.bench)
    if args.bench == "model":
        return model_bench.run(corner)
    if args.bench == "gain":
        return model_bench.run_gain(corner)
    print(f"{args.bench} bench at {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)
    if args.bench == "loop":
        return two_run.main(corner)
    try:
        figures = loop_bench(corner)
    except (RunError, ModelError, measure.MeasureError, netlists.NetlistError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
