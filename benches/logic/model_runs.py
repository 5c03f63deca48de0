"""Lock and temperature-ramp runs of spikel_ctrl around the model."""

import csv
import resource
import time

import cocotb

from spikel.closed_loop import REF_PERIOD, ClosedLoop
from spikel.harness import STATE_LOCKED, STATES, Figures, settings, thermometer_band
from spikel.loop_figures import RampMonitor, lock_time, triangle
from spikel.model import Loop, Parameters

LOCK_LIMIT = 2000
HOLD_CYCLES = 300
SETTLE_CYCLES = 300

# The model interpolates its curves afresh at each new temperature, so the ramp moves in steps of 0.1 C
# (one every 76 reference cycles at 5 ms). That halves its cost, and on the typical corner's curves a
# step moves the frequency by 0.01% at most.
TEMPERATURE_STEP = 0.1


def cpu_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def write_trace(path: str, closed: ClosedLoop) -> None:
    """One row a reference cycle from the release of reset."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "state", "band", "vctrl_v", "frequency_hz", "phase_error_ns", "locked"])
        for index, sample in enumerate(closed.trace[closed.released_at:]):
            writer.writerow([f"{index * REF_PERIOD * 1e6:.3f}", STATES[sample.state], sample.band,
                             f"{sample.vctrl:.6f}", f"{sample.frequency:.1f}", f"{sample.phase_error * 1e9:.4f}",
                             int(sample.state == STATE_LOCKED)])


@cocotb.test()
async def lock_from_reset(dut):
    setup = settings()
    figures = Figures()
    parameters = Parameters.from_json(setup["parameters"])
    n, temperature = setup["n"], setup["temperature"]
    closed = ClosedLoop(dut, Loop(parameters, temperature), temperature)

    # reset, program N and start with tracking on
    await closed.reset()
    await closed.start(n, track=True)
    await closed.until(lambda: closed.state() in ("LOCKED", "PARK"), LOCK_LIMIT, "lock or calibration failure")
    flagged = closed.cycle

    # the flag must hold while the loop settles
    await closed.bench.cycles(HOLD_CYCLES)
    status = await closed.status()
    held = all(sample.state == STATE_LOCKED for sample in closed.trace[flagged:])
    locked = [sample.state == STATE_LOCKED for sample in closed.trace]
    seconds = lock_time(locked, closed.released_at, REF_PERIOD) if status["locked"] and held else None
    last = closed.trace[-1]
    error = closed.frequency_error(last)
    if setup.get("trace"):
        write_trace(setup["trace"], closed)
    figures["lock_time_us"] = None if seconds is None else seconds * 1e6
    figures["band"] = last.band
    figures["cal_fail"] = status["cal_fail"]
    figures["frequency_error_ppm"] = error * 1e6
    print(f"lock: N = {n} at {temperature:g} C: "
          + (f"locked in {seconds * 1e6:.2f} us at band {last.band}" if seconds is not None else "not locked")
          + f", flag held {HOLD_CYCLES} cycles: {held}, cal_fail {status['cal_fail']}, "
          f"frequency error {error * 1e6:.0f} ppm at the end")
    assert status["locked"] and held and not status["cal_fail"], status
    closed.stop()


@cocotb.test()
async def temperature_ramp(dut):
    setup = settings()
    figures = Figures()
    parameters = Parameters.from_json(setup["parameters"])
    n, band, cycles = setup["n"], setup["band"], setup["cycles"]
    start, turn = setup["temperatures"]
    monitor = RampMonitor()
    ramp_start = None

    def temperature(index: int) -> float:
        if ramp_start is None:
            return start
        exact = triangle(index - ramp_start, cycles, start, turn)
        return round(exact / TEMPERATURE_STEP) * TEMPERATURE_STEP

    def observe(record):
        if ramp_start is not None and record.index >= ramp_start:
            band_in_use = thermometer_band(record.outputs.band_t)
            monitor.update(record.outputs.state == STATE_LOCKED, band_in_use, record.result.phase_error,
                           record.result.slips)

    closed = ClosedLoop(dut, Loop(parameters, start), temperature, keep_trace=False, observer=observe)

    # lock at the chosen band, then hand the band to the tracker
    await closed.reset()
    await closed.start(n, band=band)
    await closed.until(lambda: closed.state() == "LOCKED", LOCK_LIMIT, "lock at the start band")
    await closed.release_band(track=True)
    await closed.bench.cycles(SETTLE_CYCLES)
    assert closed.state() == "LOCKED", f"lost before the ramp (state {closed.state()})"
    print(f"ramp: N = {n}, locked at band {band} and {start:g} C, ramping {cycles} cycles to {turn:g} C and back",
          flush=True)

    # ramp, reporting progress every tenth
    started = cpu_seconds()
    wall = time.monotonic()
    ramp_start = closed.cycle + 1
    for tenth in range(10):
        await closed.bench.cycles(cycles // 10)
        print(f"ramp: {tenth + 1}0%, {temperature(closed.cycle):.1f} C, band {monitor.band}, "
              f"steps up {monitor.steps_up} down {monitor.steps_down}, drops {monitor.lock_drops}, "
              f"peak error {monitor.peak_error * 1e9:.2f} ns", flush=True)

    figures["ramp_slips"] = monitor.slips
    figures["ramp_lock_drops"] = monitor.lock_drops
    figures["ramp_error_ns"] = monitor.peak_error * 1e9
    figures["steps_up"] = monitor.steps_up
    figures["steps_down"] = monitor.steps_down
    figures["jumps"] = monitor.jumps
    figures["steps"] = monitor.step_cycles
    figures["cpu_seconds"] = cpu_seconds() - started
    print(f"ramp: done in {figures['cpu_seconds']:.0f} s of simulator CPU ({time.monotonic() - wall:.0f} s), "
          f"steps {monitor.step_cycles}")
    closed.stop()
