# The model bench: block runs, fit, loop figures

import resource
from dataclasses import dataclass

from spikel import cocotb_runs, fit, model, netlists, noise, ripple
from spikel.measure import MeasureError
from spikel.parameters import ModelError, Parameters
from spikel.scenarios import ScenarioError

REF_HZ = 50e6
MODULI = (6, 7, 8, 9, 10)
# the divider delay enters the loop's phase and vmid picks the search band, so the gain bench fits both
GAIN_PARTS = ("tuning", "pump", "filter", "dividers", "startup")
SPUR_N = 20
WINDOW_SHARES = {"window_low": 0.50 / 1.8, "centre": 0.85 / 1.8, "window_high": 1.20 / 1.8}
BANDS = range(8)


@dataclass
class Point:
    n: int
    temperature: float
    band: int
    vctrl: float
    reason: str
    bandwidth: float = 0.0
    margin: float = 0.0
    sampled: float = 0.0
    gain: float = 0.0


def operating_points(parameters: Parameters) -> list[Point]:
    """Every (N, temperature, band, vctrl) at which the loop can hold lock.

    At each tuning temperature and N: every band that reaches the target inside the drift window, at
    its lock voltage; at both window edges and the centre, the two bands whose frequencies there
    bracket the target; and the band that the search picks at vmid, at its lock voltage."""
    tuning = model.Tuning(parameters)
    vdd = parameters["vdd"]
    window = {name: share * vdd for name, share in WINDOW_SHARES.items()}
    vmid = parameters["vmid"] if "vmid" in parameters else 0.47 * vdd
    points = []
    for m in MODULI:
        n = 2 * m
        target = n * REF_HZ
        for temperature in tuning.temperatures:
            frequency = {band: {name: tuning.frequency(v, band, temperature) for name, v in window.items()}
                         for band in BANDS}

            # lock points inside the window
            for band in BANDS:
                control = tuning.voltage_for(target, band, temperature)
                if control is not None and window["window_low"] <= control <= window["window_high"]:
                    points.append(Point(n, temperature, band, control, "lock in the window"))

            # bands either side of the target at the window's edges and centre
            for name, control in window.items():
                below = [b for b in BANDS if frequency[b][name] <= target]
                above = [b for b in BANDS if frequency[b][name] >= target]
                for band, side in ((max(below, default=None), "below"), (min(above, default=None), "above")):
                    if band is not None:
                        points.append(Point(n, temperature, band, control, f"{name.replace('_', ' ')}, {side} target"))

            # the search's band at vmid
            band = min(BANDS, key=lambda b: abs(tuning.frequency(vmid, b, temperature) - target))
            control = tuning.voltage_for(target, band, temperature)
            if control is not None:
                points.append(Point(n, temperature, band, control, "search band"))
    return points


def gain_figures(parameters: Parameters) -> tuple[dict[str, float], list[Point]]:
    """Bandwidth, phase margin and Kv over every operating point."""
    parameters.require(*GAIN_PARTS)
    tuning = model.Tuning(parameters)
    points = operating_points(parameters)
    if not points:
        raise ModelError("no operating point: no band reaches any target")
    for point in points:
        point.gain = tuning.gain(point.vctrl, point.band, point.temperature)
        point.bandwidth, point.margin = model.bandwidth_and_margin(
            parameters, point.n, point.band, point.vctrl, point.temperature)
        point.sampled = model.sampled_margin(parameters, point.n, point.band, point.vctrl, point.temperature)[1]

    figures = {
        "bw_min_mhz": min(p.bandwidth for p in points) / 1e6,
        "bw_max_mhz": max(p.bandwidth for p in points) / 1e6,
        "pm_min_deg": min(p.margin for p in points),
        "pm_sampled_min_deg": min(p.sampled for p in points),
        "kv_min_mhz_per_v": min(p.gain for p in points) / 1e6,
        "kv_max_mhz_per_v": max(p.gain for p in points) / 1e6,
        "operating_points": len(points),
    }
    return figures, points


def loop_figures(parameters: Parameters) -> tuple[dict[str, float], list[Point]]:
    figures, points = gain_figures(parameters)

    # spur at 1 GHz, at the corner's temperature, on the search's band
    temperature = parameters["temperature"]
    at_target = [p for p in points if p.n == SPUR_N and abs(p.temperature - temperature) < 0.5
                 and p.reason in ("search band", "lock in the window")]
    spur_points = sorted(at_target, key=lambda p: p.reason != "search band")
    if not spur_points:
        raise ModelError(f"no band locks at {SPUR_N * REF_HZ / 1e6:g} MHz at {temperature} C")
    spur_point = spur_points[0]
    details = ripple.ripple_details(parameters, SPUR_N, spur_point.vctrl, temperature)
    spur = model.spur_dbc(spur_point.gain, details["ripple"], REF_HZ)
    coupled = ripple.ripple_details(parameters, SPUR_N, spur_point.vctrl, temperature, feedthrough=True)

    figures.update({
        "spur_dbc": spur,
        "spur_feedthrough_dbc": model.spur_dbc(spur_point.gain, coupled["ripple"], REF_HZ),
        "spur_ripple_uv": details["ripple"] * 1e6,
        "spur_skew_ps": details["skew"] * 1e12,
        "spur_band": spur_point.band,
        "spur_vctrl": spur_point.vctrl,
    })
    return figures, points


def describe(point: Point) -> str:
    return (f"N {point.n}, {point.temperature:g} C, band {point.band}, {point.vctrl:.3f} V ({point.reason}): "
            f"Kv {point.gain / 1e6:.0f} MHz/V, {point.bandwidth / 1e6:.3f} MHz, {point.margin:.1f} deg, "
            f"sampled {point.sampled:.1f} deg")


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_figures(figures: dict) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def print_extremes(points: list[Point]) -> None:
    for label, chosen in (("least bandwidth", min(points, key=lambda p: p.bandwidth)),
                          ("greatest bandwidth", max(points, key=lambda p: p.bandwidth)),
                          ("least phase margin", min(points, key=lambda p: p.margin))):
        print(f"{label}: {describe(chosen)}", flush=True)


def run_gain(corner) -> int:
    """The loop's bandwidth and margin from the block runs that they need; prints figures and returns
    the exit status."""
    started = cpu_seconds()
    records = []
    print(f"gain bench at {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)
    try:
        parameters = fit.fit(corner, parts=GAIN_PARTS, records=records)
        figures, points = gain_figures(parameters)
    except (fit.FitError, ModelError, netlists.NetlistError) as error:
        print(f"gain bench failed: {error}")
        return 1

    print_extremes(points)
    for record in records:
        print(f"cpu of run {record.name}: {record.cpu:.1f} s")
    figures["cpu_minutes"] = (cpu_seconds() - started) / 60
    print_figures(figures)
    return 0


def run(corner, parts=None, simulator: str = "verilator") -> int:
    """The whole bench at one corner; prints figures and returns the exit status."""
    started = cpu_seconds()
    records = []
    print(f"model bench at {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)
    try:
        parameters = fit.fit(corner, parts=parts, records=records)
        parameters_json = corner.workdir / "parameters.json"
        parameters.to_json(parameters_json)
        figures, points = loop_figures(parameters)
    except (fit.FitError, ModelError, netlists.NetlistError) as error:
        print(f"model bench failed: {error}")
        return 1
    fitted = cpu_seconds()

    # where the extremes fall
    print("operating points:", flush=True)
    for point in points:
        print("  " + describe(point))
    print_extremes(points)
    for record in records:
        print(f"cpu of run {record.name}: {record.cpu:.1f} s")
    print(f"cpu of the block runs, fit and loop figures: {fitted - started:.1f} s", flush=True)
    print_figures(figures)

    # random jitter at 1 GHz
    noise_records = []
    try:
        estimate = noise.run(corner, parameters, int(figures["spur_band"]), figures["spur_vctrl"],
                             records=noise_records)
    except (noise.NoiseError, fit.FitError, ModelError, MeasureError, netlists.NetlistError) as error:
        print(f"model bench failed: {error}")
        return 1
    jittered = cpu_seconds()
    for note in estimate.notes:
        print(note)
    print("random jitter and phase noise below are estimates from simulated sensitivities and device noise "
          "(.noise at the loop's operating point and the ring's impulse sensitivity function), "
          "not measured in a transient", flush=True)
    print_figures(estimate.figures)
    print(f"cpu of the noise runs: {jittered - fitted:.1f} s", flush=True)

    # the logic around the model: lock from reset and the temperature ramps
    step = "compiled" if model.COMPILED else "in Python (make kernel builds the compiled one)"
    print(f"logic runs in {simulator}, with the model's filter step {step}", flush=True)
    try:
        logic = cocotb_runs.model_bench_runs(parameters, parameters_json, corner.workdir / "logic",
                                             simulator=simulator)
    except (cocotb_runs.CocotbRunError, ScenarioError, ModelError) as error:
        print(f"model bench failed: {error}")
        return 1
    print(f"cpu of the logic runs: {cpu_seconds() - jittered:.1f} s")
    logic["cpu_minutes"] = (cpu_seconds() - started) / 60
    print_figures(logic)
    return 0
