"""Self-checking cases of spikel_ctrl around the model."""

import cocotb
from cocotb.task import bridge, resume

from spikel import bringup, scenarios
from spikel.closed_loop import ClosedLoop
from spikel.harness import (BAND, CONFIG, CTRL, ENABLE, OVERRIDE, SOFT_RESET, START, STATES, TRACK_EN, Figures,
                            settings)
from spikel.model import Loop, Parameters, Tuning

LOCK_LIMIT = 2500
FREQUENCY_TOLERANCE = 1e-3


def setup():
    values = settings()
    parameters = Parameters.from_json(values["parameters"])
    return parameters, Tuning(parameters)


async def case(name: str, body):
    """Run one case and record pass, fail or error under its name."""
    figures = Figures()
    try:
        await body()
    except AssertionError as failure:
        figures[f"case_{name}"] = "fail"
        print(f"{name}: check failed: {failure}", flush=True)
        raise
    except Exception as error:
        figures[f"case_{name}"] = "error"
        print(f"{name}: could not run: {type(error).__name__}: {error}", flush=True)
        raise
    figures[f"case_{name}"] = "pass"
    print(f"{name}: checks passed", flush=True)


class HeldUnits:
    """The model with some band units held, so that the logic's band reaches only part of the bank."""

    def __init__(self, loop, lowest: int = 0, highest: int = 7):
        self.loop = loop
        self.held = {"lowest": lowest, "highest": highest}

    def cycle(self, pd, cal, m, cp_code, band, band_fast, temperature_c):
        return self.loop.cycle(pd, cal, m, cp_code, model_band(self.held, band), band_fast, temperature_c)


def held_units(loop, held: dict):
    return HeldUnits(loop, **held) if held else loop


def model_band(held: dict, band: int) -> int:
    """The model's band that a logic band gives with the held units."""
    return min(max(band, held.get("lowest", 0)), held.get("highest", 7))


def window(parameters) -> tuple[float, float]:
    return (parameters["window_low"] + parameters["window_low_offset"],
            parameters["window_high"] + parameters["window_high_offset"])


def locked_on_target(closed, sample) -> bool:
    return STATES[sample.state] == "LOCKED" and abs(closed.frequency_error(sample)) < FREQUENCY_TOLERANCE


async def lock_from_reset(closed, n: int, limit: int = LOCK_LIMIT, track: bool = False) -> int:
    await closed.reset()
    await closed.start(n, track=track)
    return await closed.until(lambda: closed.state() in ("LOCKED", "PARK"), limit, "lock")


def trial_bands(closed) -> list[int]:
    bands = []
    for sample in closed.trace:
        if STATES[sample.state] == "SEARCH" and (not bands or bands[-1] != sample.band):
            bands.append(sample.band)
    return bands


@cocotb.test()
async def cal_cannot_succeed(dut):
    async def body():
        parameters, tuning = setup()
        point = scenarios.end_band_far_short(tuning, parameters["vmid"], 20, 25.0, 6)
        print(f"cal_cannot_succeed: N = 20 at 25 C, {scenarios.held_note(point.held)}: {point.note}")
        closed = ClosedLoop(dut, held_units(Loop(parameters, 25.0), point.held), 25.0)
        await lock_from_reset(closed, 20)
        await closed.bench.cycles(300)
        status = await closed.status()
        outputs = closed.bench.outputs()
        print(f"cal_cannot_succeed: status {status}, cal {outputs.cal}, pd {outputs.pd}")
        assert status["cal_fail"] and not status["cal_done"] and status["state"] == "PARK", status
        assert outputs.cal == 1 and outputs.band == 7, "the pump is not held off at the end band"
        assert not any(STATES[s.state] in ("ACQUIRE", "LOCKED") for s in closed.trace)
        closed.stop()
    await case("cal_cannot_succeed", body)


@cocotb.test()
async def end_band_beyond(dut):
    async def body():
        parameters, tuning = setup()
        vmid = parameters["vmid"]
        point = scenarios.end_band_beyond(tuning, vmid, 0.08)
        print(f"end_band_beyond: N = {point.n} at {point.temperature:.1f} C, {scenarios.held_note(point.held)}: "
              f"{point.note}")
        loop = held_units(Loop(parameters, point.temperature), point.held)
        closed = ClosedLoop(dut, loop, point.temperature)
        await lock_from_reset(closed, point.n)
        await closed.bench.cycles(100)
        status = await closed.status()
        last = closed.trace[-1]
        print(f"end_band_beyond: trial bands {trial_bands(closed)}, {status}, "
              f"frequency error {closed.frequency_error(last) * 1e6:.0f} ppm")
        assert not status["cal_fail"] and status["locked"], status
        # with units held, every logic band from the end to the held unit gives the end band, and on a
        # tie in counts the search keeps its last binary trial
        assert model_band(point.held, last.band) == model_band(point.held, point.band), (last, point)
        assert locked_on_target(closed, last)
        closed.stop()
    await case("end_band_beyond", body)


@cocotb.test()
async def band_boundary(dut):
    async def body():
        parameters, tuning = setup()
        point, factor = scenarios.with_process_shift(scenarios.band_boundary, tuning, parameters["vmid"])
        print(f"band_boundary: N = {point.n} at {point.temperature:.1f} C, {scenarios.shift_note(factor)}: "
              f"{point.note}")
        shifted = scenarios.shifted_parameters(parameters, factor)
        closed = ClosedLoop(dut, Loop(shifted, point.temperature), point.temperature)
        await lock_from_reset(closed, point.n)
        await closed.bench.cycles(100)
        last = closed.trace[-1]
        trials = trial_bands(closed)
        print(f"band_boundary: trial bands {trials}, locked at band {last.band}, "
              f"frequency error {closed.frequency_error(last) * 1e6:.0f} ppm")
        assert len(trials) == 4, "no neighbour trial"
        assert last.band in (point.band, point.band + 1) and locked_on_target(closed, last)
        closed.stop()
    await case("band_boundary", body)


@cocotb.test()
async def n_rewritten(dut):
    async def body():
        parameters, tuning = setup()
        closed = ClosedLoop(dut, Loop(parameters, 25.0), 25.0)
        await lock_from_reset(closed, 20)
        await closed.bench.cycles(100)
        assert locked_on_target(closed, closed.trace[-1])
        assert not await closed.bench.write(CONFIG, 12)
        await closed.until(lambda: closed.state() == "ACQUIRE", 300, "loss of lock")
        waited = await closed.until(lambda: closed.state() == "LOCKED", 3000, "lock at N = 12")
        await closed.bench.cycles(100)
        status = await closed.status()
        last = closed.trace[-1]
        print(f"n_rewritten: lost, locked again at N = 12 after {waited} cycles at band {last.band}, "
              f"frequency error {closed.frequency_error(last) * 1e6:.0f} ppm")
        assert status["lost"] and status["locked"] and last.m == 6 and locked_on_target(closed, last)
        closed.stop()
    await case("n_rewritten", body)


@cocotb.test()
async def relock_off_frequency(dut):
    async def body():
        parameters, tuning = setup()
        (point, hot), factor = scenarios.with_process_shift(scenarios.saturation, tuning, 0.005)
        print(f"relock_off_frequency: N = {point.n}, {scenarios.shift_note(factor)}, {point.note}; tracking off")
        shifted = scenarios.shifted_parameters(parameters, factor)
        closed = ClosedLoop(dut, Loop(shifted, point.temperature), point.temperature)
        await closed.reset()
        await closed.start(point.n, band=point.band)
        await closed.until(lambda: closed.state() == "LOCKED", LOCK_LIMIT, "lock at the chosen band")
        await closed.release_band(track=False)
        await closed.bench.cycles(100)

        # the die temperature jumps; the tracker is off
        jump = closed.cycle
        closed.temperature = hot
        await closed.until(lambda: closed.state() == "ACQUIRE", 2000, "loss of lock")
        lost = closed.cycle
        waited = await closed.until(lambda: closed.state() == "LOCKED" and closed.trace[-1].band != point.band,
                                    1500, "lock at another band")
        await closed.bench.cycles(500)
        false_locks = [s for s in closed.trace[lost:] if STATES[s.state] == "LOCKED"
                       and (s.band == point.band or (s.band not in (0, 7) and (s.above or s.below)))]
        last = closed.trace[-1]
        print(f"relock_off_frequency: lost {lost - jump} cycles after the jump, locked at band {last.band} "
              f"{waited} cycles later, {len(false_locks)} cycles locked after the loss at band {point.band} "
              f"or outside the window, frequency error at the end {closed.frequency_error(last) * 1e6:.0f} ppm")
        assert not false_locks, f"locked {len(false_locks)} cycles at the saturated band or outside the window"
        assert locked_on_target(closed, last)
        closed.stop()
    await case("relock_off_frequency", body)


@cocotb.test()
async def drift_past_last_band(dut):
    async def body():
        parameters, tuning = setup()
        point, hot = scenarios.last_band_drift(tuning, window(parameters)[1])
        print(f"drift_past_last_band: N = {point.n} from {point.temperature:g} C, "
              f"{scenarios.held_note(point.held)}: {point.note}")
        loop = held_units(Loop(parameters, point.temperature), point.held)
        ramp_cycles = 2000
        start = None

        def temperature(index):
            if start is None:
                return point.temperature
            share = min(max(index - start, 0) / ramp_cycles, 1.0)
            return point.temperature + (hot - point.temperature) * share

        closed = ClosedLoop(dut, loop, temperature)
        await closed.reset()
        await closed.start(point.n, band=7)
        await closed.until(lambda: closed.state() == "LOCKED", LOCK_LIMIT, "lock at band 7")
        await closed.release_band(track=True)
        await closed.bench.cycles(100)
        assert closed.state() == "LOCKED" and closed.trace[-1].band == 7
        start = closed.cycle
        await closed.bench.cycles(ramp_cycles + 600)
        status = await closed.status()
        bands = {s.band for s in closed.trace[start:]}
        print(f"drift_past_last_band: {status}, bands used {sorted(bands)}")
        assert status["band_limit"] and bands == {7}, status
        closed.stop()
    await case("drift_past_last_band", body)


@cocotb.test()
async def illegal_n(dut):
    async def body():
        parameters, tuning = setup()
        closed = ClosedLoop(dut, Loop(parameters, 25.0), 25.0)
        await lock_from_reset(closed, 20)
        for value in (13, 22, 10, 0, 52):
            assert await closed.bench.write(CONFIG, value), f"no PSLVERR on N = {value}"
        assert await closed.bench.read(CONFIG) == 20
        await closed.bench.cycles(300)
        last = closed.trace[-1]
        status = await closed.status()
        print(f"illegal_n: CONFIG reads 20, m {last.m}, {status}")
        assert last.m == 10 and status["locked"] and not status["lost"] and locked_on_target(closed, last)
        closed.stop()
    await case("illegal_n", body)


@cocotb.test()
async def soft_reset_mid_search(dut):
    async def body():
        parameters, tuning = setup()
        closed = ClosedLoop(dut, Loop(parameters, 25.0), 25.0)
        await closed.reset()
        await closed.start(20, track=True)
        await closed.until(lambda: closed.state() == "SEARCH", 100, "search")
        await closed.bench.cycles(60)
        assert not await closed.bench.write(CTRL, SOFT_RESET)
        await closed.until(lambda: closed.state() == "OFF", 30, "OFF after soft reset")
        outputs = closed.bench.outputs()
        status = await closed.status()
        control = await closed.bench.read(CTRL)
        print(f"soft_reset_mid_search: OFF with pd {outputs.pd}, CTRL {control}, {status}")
        assert outputs.pd == 1 and control == 0 and not status["cal_done"] and status["state"] == "OFF"
        await closed.bench.cycles(100)
        assert closed.state() == "OFF"
        assert not await closed.bench.write(CTRL, ENABLE | START)
        await closed.until(lambda: closed.state() == "LOCKED", LOCK_LIMIT, "lock after the soft reset")
        await closed.bench.cycles(100)
        assert locked_on_target(closed, closed.trace[-1])
        closed.stop()
    await case("soft_reset_mid_search", body)


@cocotb.test()
async def band_override(dut):
    async def body():
        parameters, tuning = setup()
        band = scenarios.other_reachable_band(tuning, 20, 25.0, parameters["vmid"], window(parameters))
        closed = ClosedLoop(dut, Loop(parameters, 25.0), 25.0)
        await closed.reset()
        await closed.start(20, band=band)
        await closed.until(lambda: closed.state() == "LOCKED", LOCK_LIMIT, "lock at the override band")
        await closed.bench.cycles(100)
        last = closed.trace[-1]
        readback = await closed.bench.read(BAND)
        print(f"band_override: band {band} forced, states {sorted({STATES[s.state] for s in closed.trace})}, "
              f"BAND reads 0x{readback:x}")
        assert "SEARCH" not in {STATES[s.state] for s in closed.trace}
        assert last.band == band and readback == OVERRIDE | band and locked_on_target(closed, last)
        closed.stop()
    await case("band_override", body)


@cocotb.test()
async def lock_at_temperature_ends(dut):
    async def body():
        parameters, tuning = setup()
        vmid = parameters["vmid"]
        for n in (12, 20):
            for temperature in (-40.0, 125.0):
                closed = ClosedLoop(dut, Loop(parameters, temperature), temperature)
                waited = await lock_from_reset(closed, n)
                await closed.bench.cycles(100)
                status = await closed.status()
                last = closed.trace[-1]
                count = scenarios.count_at(tuning, last.band, n, temperature, vmid)
                print(f"lock_at_temperature_ends: N = {n} at {temperature:g} C: band {last.band} "
                      f"(counts {count:.2f} at vmid), {status['state']} after {waited} cycles")
                assert status["locked"] and not status["cal_fail"] and locked_on_target(closed, last), status
                closed.stop()
    await case("lock_at_temperature_ends", body)


class ApbRegisters:
    """Register access for the C routine, each call one APB transfer on the bench."""

    def __init__(self, bench):
        self.access = resume(bench.access)
        self.transfers = 0

    def read(self, offset):
        self.transfers += 1
        return self.access(offset, None)

    def write(self, offset, value):
        self.transfers += 1
        return self.access(offset, value)[1]


async def run_bringup(closed, n: int) -> tuple[bringup.Outcome, int]:
    """Run the C routine from its own thread on the bench's APB bus; return its outcome and the
    reference cycles it took."""
    library = bringup.load()
    registers = ApbRegisters(closed.bench)
    first = closed.cycle
    outcome = await bridge(bringup.run)(library, registers, n)
    cycles = closed.cycle - first
    print(f"bringup: N = {n}: {outcome.name} (code {outcome.code}) after {outcome.polls} lock polls, "
          f"{registers.transfers} APB transfers, {cycles} reference cycles ({cycles * 0.02:.2f} us)")
    return outcome, cycles


async def bringup_locks(dut, n: int):
    parameters, tuning = setup()
    closed = ClosedLoop(dut, Loop(parameters, 25.0), 25.0)
    await closed.reset()
    outcome, _ = await run_bringup(closed, n)
    await closed.bench.cycles(100)
    status = await closed.status()
    control = await closed.bench.read(CTRL)
    last = closed.trace[-1]
    states = {STATES[s.state] for s in closed.trace}
    print(f"bringup: N = {n} at 25 C: band {last.band}, {status}, CTRL 0x{control:x}, "
          f"frequency error {closed.frequency_error(last) * 1e6:.0f} ppm")
    assert outcome.code == bringup.OK, outcome
    assert "SEARCH" in states, "no band search"
    assert control == ENABLE | TRACK_EN, "tracking not enabled"
    assert status["locked"] and last.m == n // 2 and locked_on_target(closed, last), status
    closed.stop()


@cocotb.test()
async def bringup_n12(dut):
    await case("bringup_n12", lambda: bringup_locks(dut, 12))


@cocotb.test()
async def bringup_n16(dut):
    await case("bringup_n16", lambda: bringup_locks(dut, 16))


@cocotb.test()
async def bringup_n20(dut):
    await case("bringup_n20", lambda: bringup_locks(dut, 20))


@cocotb.test()
async def bringup_rerun(dut):
    async def body():
        parameters, tuning = setup()
        closed = ClosedLoop(dut, Loop(parameters, 25.0), 25.0)
        await closed.reset()
        first, _ = await run_bringup(closed, 20)
        assert first.code == bringup.OK, first
        await closed.bench.cycles(100)
        assert locked_on_target(closed, closed.trace[-1])

        # run again while locked, so that STATUS still shows the old lock during the soft reset
        rerun_from = closed.cycle
        outcome, _ = await run_bringup(closed, 12)
        await closed.bench.cycles(100)
        status = await closed.status()
        last = closed.trace[-1]
        states = [STATES[s.state] for s in closed.trace[rerun_from:]]
        print(f"bringup_rerun: N = 12 after N = 20: band {last.band}, {status}, "
              f"frequency error {closed.frequency_error(last) * 1e6:.0f} ppm")
        assert outcome.code == bringup.OK, outcome
        assert "OFF" in states and "SEARCH" in states, "no soft reset and new search"
        assert status["locked"] and last.m == 6 and locked_on_target(closed, last), status
        closed.stop()
    await case("bringup_rerun", body)


@cocotb.test()
async def bringup_cal_fail(dut):
    async def body():
        parameters, tuning = setup()
        point = scenarios.end_band_far_short(tuning, parameters["vmid"], 20, 25.0, 6)
        print(f"bringup_cal_fail: N = 20 at 25 C, {scenarios.held_note(point.held)}: {point.note}")
        closed = ClosedLoop(dut, held_units(Loop(parameters, 25.0), point.held), 25.0)
        await closed.reset()
        outcome, _ = await run_bringup(closed, 20)
        status = await closed.status()
        print(f"bringup_cal_fail: {status}")
        assert outcome.code == bringup.ERROR_CAL_FAIL, outcome
        assert status["cal_fail"] and status["state"] == "PARK", status
        assert not any(STATES[s.state] in ("ACQUIRE", "LOCKED") for s in closed.trace)
        closed.stop()
    await case("bringup_cal_fail", body)
