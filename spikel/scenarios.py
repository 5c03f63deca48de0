"""Operating points for the logic's cases and ramps, found from the fitted tuning curves."""

from dataclasses import dataclass, field

from spikel.parameters import Parameter, Parameters

REF_HZ = 50e6
TARGET_COUNT = 32
MODULI = (12, 14, 16, 18, 20)
TEMPERATURES = (-40.0, 125.0)
BANDS = range(8)
GRID = 34
RAMP_POINTS = 2000
START_MARGIN = 0.010


class ScenarioError(ValueError):
    pass


# Process shifts that a case may give the fitted oscillator, tried in this order: none, then half a
# percent at a time to 5% either way. The oscillator bench spans -21% to +24% between the slow and the
# fast corner (band 0 at 0.40 V and -40 C, schematic), so each shift is a die inside that spread.
PROCESS_SHIFTS = (1.0,) + tuple(1 + sign * 0.005 * step for step in range(1, 11) for sign in (-1, 1))


class ShiftedTuning:
    """Fitted tuning curves with every frequency scaled by one factor, as on a faster or slower die."""

    def __init__(self, tuning, factor: float):
        self.tuning = tuning
        self.factor = factor
        self.low, self.high = tuning.low, tuning.high

    def frequency(self, control, band, temperature):
        return self.factor * self.tuning.frequency(control, band, temperature)

    def voltage_for(self, frequency, band, temperature):
        return self.tuning.voltage_for(frequency / self.factor, band, temperature)


def shifted_parameters(parameters: Parameters, factor: float) -> Parameters:
    """The fitted parameters with the oscillator's frequencies scaled by factor; nothing else changes."""
    if factor == 1.0:
        return parameters
    entries = {name: Parameter(parameters[name], parameters.unit(name), parameters.run(name))
               for name in parameters.names()}
    curves = [[[factor * hertz for hertz in row] for row in band_rows] for band_rows in parameters["tuning_hz"]]
    entries["tuning_hz"] = Parameter(curves, parameters.unit("tuning_hz"),
                                     f"{parameters.run('tuning_hz')}, scaled by {factor:g} as a process shift")
    return Parameters(entries)


def with_process_shift(search, tuning, *args, **kwargs):
    """The first of PROCESS_SHIFTS under which search(tuning, ...) finds its point: (result, factor)."""
    for factor in PROCESS_SHIFTS:
        try:
            return search(ShiftedTuning(tuning, factor) if factor != 1.0 else tuning, *args, **kwargs), factor
        except ScenarioError:
            continue
    raise ScenarioError(f"{search.__name__}: no point under any process shift within "
                        f"{min(PROCESS_SHIFTS) - 1:+.1%} to {max(PROCESS_SHIFTS) - 1:+.1%}")


def shift_note(factor: float) -> str:
    return "the fitted oscillator" if factor == 1.0 else f"the fitted oscillator {factor - 1:+.1%} as a process shift"


def count_at(tuning, band: int, n: int, temperature: float, control: float) -> float:
    """Feedback edges over 32 reference cycles at a fixed band and control voltage."""
    return TARGET_COUNT * tuning.frequency(control, band, temperature) / (n * REF_HZ)


def _grid(low: float, high: float, points: int = GRID) -> list[float]:
    return [low + (high - low) * k / points for k in range(points + 1)]


def _root(function, low: float, high: float) -> float | None:
    """The first sign change of function between low and high, refined by bisection."""
    points = _grid(low, high)
    values = [function(point) for point in points]
    for a, fa, b, fb in zip(points, values, points[1:], values[1:]):
        if fa == 0:
            return a
        if fa * fb < 0:
            for _ in range(50):
                middle = (a + b) / 2
                fm = function(middle)
                if fa * fm <= 0:
                    b = middle
                else:
                    a, fa = middle, fm
            return (a + b) / 2
    return None


@dataclass
class Point:
    n: int
    band: int
    temperature: float
    note: str
    held: dict = field(default_factory=dict)


def held_note(held: dict) -> str:
    """Words for a set of held band units (logic band b reaches the model as min(max(b, lowest), highest))."""
    if not held:
        return "no band unit held"
    if "highest" in held:
        k = held["highest"]
        return f"band units {k} to 6 held switched in, so the logic's bands {k} to 7 give band {k}"
    k = held["lowest"]
    return f"band units 0 to {k - 1} held switched out, so the logic's bands 0 to {k} give band {k}"


def band_boundary(tuning, vmid: float, temperatures=TEMPERATURES) -> Point:
    """N, band and temperature that put the target midway, in counts, between two adjacent bands."""
    for n in MODULI[::-1]:
        for band in range(7):
            def excess(temperature, band=band, n=n):
                return (count_at(tuning, band, n, temperature, vmid)
                        + count_at(tuning, band + 1, n, temperature, vmid) - 2 * TARGET_COUNT)

            temperature = _root(excess, *temperatures)
            if temperature is None:
                continue
            below = count_at(tuning, band, n, temperature, vmid)
            above = count_at(tuning, band + 1, n, temperature, vmid)
            if below < TARGET_COUNT < above:
                return Point(n, band, temperature,
                             f"bands {band} and {band + 1} count {below:.2f} and {above:.2f} at vmid")
    raise ScenarioError("no N and temperature in range puts the target midway between two bands")


def end_band_beyond(tuning, vmid: float, share: float, temperatures=TEMPERATURES) -> Point:
    """An end band that misses the target at vmid by the given share: a fitted end band if one does at
    some N and temperature in range, or else an inner band made the end band by holding band units."""
    choices = [(7, 7), (0, 0)] + [(7, k) for k in range(6, 0, -1)] + [(0, j) for j in range(1, 7)]
    for end, band in choices:
        for n in MODULI:
            target = n * REF_HZ

            def miss(temperature, band=band, end=end, target=target):
                frequency = tuning.frequency(vmid, band, temperature)
                ratio = target / frequency if end == 7 else frequency / target
                return ratio - 1 - share

            temperature = _root(miss, *temperatures)
            if temperature is None:
                continue
            held = {} if band == end else ({"highest": band} if end == 7 else {"lowest": band})
            count = count_at(tuning, band, n, temperature, vmid)
            return Point(n, end, temperature, f"the end band counts {count:.2f} at vmid", held)
    raise ScenarioError(f"no band in range misses the target by {share:.0%} at vmid")


def end_band_far_short(tuning, vmid: float, n: int, temperature: float, counts: float) -> Point:
    """The fastest fitted band that counts at least `counts` short of 32 at vmid, held as band 7."""
    for band in range(7, -1, -1):
        count = count_at(tuning, band, n, temperature, vmid)
        if count <= TARGET_COUNT - counts:
            held = {} if band == 7 else {"highest": band}
            return Point(n, 7, temperature, f"the end band counts {count:.2f} at vmid", held)
    raise ScenarioError(f"no band counts {counts} short of 32 at N = {n} and {temperature} C")


def saturation(tuning, shortfall: float, temperatures=TEMPERATURES) -> tuple[Point, float]:
    """A band and two temperatures: at the first the band reaches the target inside its range, at the
    second its frequency at the end of the range misses the target by the given share."""
    for n in MODULI[::-1]:
        target = n * REF_HZ
        for band in range(1, 7):
            for edge, sign in ((tuning.high, 1), (tuning.low, -1)):
                def miss(temperature, band=band, edge=edge, sign=sign):
                    return sign * (1 - tuning.frequency(edge, band, temperature) / target) - shortfall

                temperature = _root(miss, *temperatures)
                if temperature is None:
                    continue
                for start in sorted(temperatures, key=lambda t: -abs(t - temperature)):
                    control = tuning.voltage_for(target, band, start)
                    if control is not None and abs(start - temperature) > 20:
                        edge_name = "top" if sign > 0 else "bottom"
                        note = (f"band {band} locks at {control:.3f} V at {start:g} C, and at {temperature:.1f} C "
                                f"its frequency at the {edge_name} of the range misses the target by "
                                f"{shortfall:.1%}")
                        return Point(n, band, start, note, {}), temperature
    raise ScenarioError(f"no band saturates {shortfall:.1%} from the target in range")


def last_band_drift(tuning, window_high: float, temperatures=TEMPERATURES) -> tuple[Point, float]:
    """A band held as the last one, an N and two temperatures: the lock voltage lies inside the window at
    the first and between the window's top and the range's top at the second."""
    for band in range(7, -1, -1):
        for n in MODULI:
            target = n * REF_HZ
            for cold, hot in (temperatures, temperatures[::-1]):
                start = tuning.voltage_for(target, band, cold)
                end = tuning.voltage_for(target, band, hot)
                if start is None or end is None or start > window_high - 0.1 or end <= window_high + 0.02:
                    continue
                held = {} if band == 7 else {"highest": band}
                return (Point(n, 7, cold, f"band {band} locks at {start:.3f} V, and at {end:.3f} V at {hot:g} C",
                              held), hot)
    raise ScenarioError("no band's lock voltage crosses the window's top in range")


def other_reachable_band(tuning, n: int, temperature: float, vmid: float, window) -> int:
    """A band other than the search's that reaches the target inside the window."""
    target = n * REF_HZ
    nearest = min(BANDS, key=lambda b: abs(tuning.frequency(vmid, b, temperature) - target))
    for band in sorted(BANDS, key=lambda b: abs(b - nearest)):
        control = tuning.voltage_for(target, band, temperature)
        if band != nearest and control is not None and window[0] < control < window[1]:
            return band
    raise ScenarioError(f"no second band reaches N = {n} inside the window at {temperature} C")


def triangle_temperatures(low: float, high: float, points: int = RAMP_POINTS) -> list[float]:
    half = points // 2
    rising = [low + (high - low) * k / half for k in range(half + 1)]
    return rising + rising[-2::-1]


def predict_steps(tuning, n: int, band: int, window, temperatures: list[float]) -> list[tuple[float, int, int]]:
    """Band steps that the tracker makes as the temperature follows the list, taking the lock voltage as
    settled at each point: (temperature, from band, to band)."""
    target = n * REF_HZ
    steps = []
    for temperature in temperatures:
        visited = {band}
        while True:
            control = tuning.voltage_for(target, band, temperature)
            if control is None:
                high = tuning.frequency(tuning.high, band, temperature) < target
                control = window[1] + 1 if high else window[0] - 1
            if control > window[1] and band < 7:
                step = band + 1
            elif control < window[0] and band > 0:
                step = band - 1
            else:
                break

            # a target between two bands' window spans would send the tracker back and forth for ever
            if step in visited:
                raise ScenarioError(f"no band locks inside the window at N = {n} and {temperature:.1f} C: "
                                    f"band {band} steps to band {step}, which steps back")
            visited.add(step)
            steps.append((temperature, band, step))
            band = step
    return steps


@dataclass
class RampPlan:
    n: int
    edge: str
    band: int
    control: float
    steps: list
    temperatures: tuple = (-40.0, 125.0)


def largest_step_in_use(tuning, window, moduli=MODULI, temperatures=TEMPERATURES) -> tuple[int, int]:
    """The step into the fastest band that locks inside the window at a legal N somewhere over the
    temperature range. Equal band units make the step into band 7 the largest (about 17%); where band 7
    never locks inside the window, the step into the fastest band that does is the largest in use."""
    top = None
    for n in moduli:
        for temperature in _grid(*temperatures):
            for band in BANDS:
                control = tuning.voltage_for(n * REF_HZ, band, temperature)
                if control is not None and window[0] <= control <= window[1]:
                    top = band if top is None else max(top, band)
    if top is None or top == 0:
        raise ScenarioError("no band above band 0 locks inside the window at a legal N in range")
    return top - 1, top


def ramp_plans(tuning, window, moduli=(12, 20), low: float = -40.0, high: float = 125.0) -> list[RampPlan]:
    """For each N and window edge, the start band whose lock voltage lies nearest that edge, with the band
    steps that the ramp is expected to make from it.

    A ramp runs from low to high and back unless the other order makes the first band step towards
    its edge (up from the upper edge, down from the lower) and this order does not. Where the
    oscillator speeds up with heat, the lock voltage falls while heating, so a ramp from the upper
    edge steps up only when it starts hot."""
    plans = []
    for n in moduli:
        target = n * REF_HZ
        for edge in ("upper", "lower"):
            options = []
            for order, (start, turn) in enumerate(((low, high), (high, low))):
                inside = []
                for band in BANDS:
                    control = tuning.voltage_for(target, band, start)
                    if control is not None and window[0] <= control <= window[1]:
                        inside.append((control, band))
                if not inside:
                    continue

                # The tracker runs for 300 cycles before the ramp counts its steps, so a start within a
                # few mV of an edge can step early and leave its predicted step uncounted.
                clear = [(control, band) for control, band in inside
                         if window[0] + START_MARGIN <= control <= window[1] - START_MARGIN]
                inside = clear or inside
                control, band = max(inside) if edge == "upper" else min(inside)
                steps = predict_steps(tuning, n, band, window, triangle_temperatures(start, turn))
                toward = [(after > before) == (edge == "upper") for _, before, after in steps]
                score = (bool(toward) and toward[0], sum(toward), -order)
                options.append((score, RampPlan(n, edge, band, control, steps, (start, turn))))
            if not options:
                raise ScenarioError(f"no band locks inside the window at N = {n} at {low} or {high} C")
            plans.append(max(options, key=lambda option: option[0])[1])
    return plans


def covering_plans(tuning, window, moduli=(12, 20)) -> tuple[list[RampPlan], list[str]]:
    """The ramp plans at the given N, and where none of them predicts a band step in one direction,
    the first plan at another legal N that does, so that the ramps step both ways. Returns the plans
    and the directions ("up", "down") that no plan at any legal N predicts.

    A corner whose drift is small against the band spacing can make the steps at N = 12 and 20 one
    way only. The options of every plan include the cold start on the slowest band locked at least
    START_MARGIN inside the window's upper edge, so a direction that no plan steps is unreachable."""
    plans = ramp_plans(tuning, window, moduli)
    unreachable = []
    for upward in (True, False):
        if any(_steps_one_way(plan, upward) for plan in plans):
            continue
        for n in (n for n in MODULI if n not in moduli):
            try:
                extra = [plan for plan in ramp_plans(tuning, window, (n,)) if _steps_one_way(plan, upward)]
            except ScenarioError:
                continue
            if extra:
                plans.append(extra[0])
                break
        else:
            unreachable.append("up" if upward else "down")
    return plans, unreachable


@dataclass
class Approach:
    n: int
    band: int
    control: float
    temperature: float
    edge: float


def nearest_approach(tuning, window, upward: bool, moduli=MODULI, low: float = -40.0,
                     high: float = 125.0) -> Approach:
    """Over every start band of a ramp plan, one locked at least START_MARGIN inside the window at a
    temperature end, the lock voltage that comes nearest the window's upper edge (or lower edge), for
    the record of a direction that no plan steps."""
    edge = window[1] if upward else window[0]
    temperatures = _grid(low, high)
    best = None
    for n in moduli:
        target = n * REF_HZ
        for band in BANDS:
            starts = [tuning.voltage_for(target, band, end) for end in (low, high)]
            if not any(control is not None and window[0] + START_MARGIN <= control <= window[1] - START_MARGIN
                       for control in starts):
                continue
            for temperature in temperatures:
                control = tuning.voltage_for(target, band, temperature)
                if control is None:
                    continue
                gap = edge - control if upward else control - edge
                if best is None or gap < best[0]:
                    best = (gap, Approach(n, band, control, temperature, edge))
    if best is None:
        raise ScenarioError(f"no band locks inside the window at a legal N at {low} or {high} C")
    return best[1]


def plan_for_step(tuning, window, step, moduli=MODULI, low: float = -40.0, high: float = 125.0) -> RampPlan | None:
    """The first ramp at a legal N whose predicted band steps include the step between the two bands of
    `step`, either way: from a start band locked at least START_MARGIN inside the window at one
    temperature end, to the other end and back. None where no start band at any N predicts it."""
    pair = set(step)
    for n in moduli:
        target = n * REF_HZ
        for start, turn in ((low, high), (high, low)):
            temperatures = triangle_temperatures(start, turn)
            for band in BANDS:
                control = tuning.voltage_for(target, band, start)
                if control is None or not window[0] + START_MARGIN <= control <= window[1] - START_MARGIN:
                    continue
                try:
                    steps = predict_steps(tuning, n, band, window, temperatures)
                except ScenarioError:
                    continue
                if any({before, after} == pair for _, before, after in steps):
                    edge = "upper" if window[1] - control < control - window[0] else "lower"
                    return RampPlan(n, edge, band, control, steps, (start, turn))
    return None


def largest_ramp_step(tuning, window, plans, moduli=MODULI):
    """The largest band step in use, and the largest step that a ramp can make, with a plan to add for it
    where none of `plans` predicts it. Returns (in_use, step, extra): `step` is `in_use` where a ramp
    at a legal N can make it, otherwise the largest step below it that one can, or None where no ramp
    makes any step; `extra` is None where one of `plans` already predicts `step`.

    A tracking step into the fastest band in use needs the next slower band's lock voltage to cross the
    window's upper edge between -40 and 125 C (or that band's to cross the lower edge). Where the drift
    over that range is smaller than the band's span in the window, the band search can choose the fastest
    band, but no ramp steps into it."""
    in_use = largest_step_in_use(tuning, window, moduli)
    for top in range(in_use[1], 0, -1):
        step = (top - 1, top)
        if any({before, after} == set(step) for plan in plans for _, before, after in plan.steps):
            return in_use, step, None
        extra = plan_for_step(tuning, window, step, moduli)
        if extra is not None:
            return in_use, step, extra
    return in_use, None, None


def _steps_one_way(plan: RampPlan, upward: bool) -> bool:
    return any((after > before) == upward for _, before, after in plan.steps)
