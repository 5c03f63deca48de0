"""Harness for spikel_ctrl under cocotb."""

import json
import os
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer

EDGE_SLOTS = 4
NO_EDGE = 0xFFFFFFFF
PICOSECOND = 1e-12

# the bench's ref period (twice REF_HALF in spikel_bench.sv)
REF_PERIOD_PS = 20000

# register offsets and fields
CTRL = 0x00
CONFIG = 0x04
BAND = 0x08
STATUS = 0x0C
COUNT = 0x10
ENABLE = 1 << 0
START = 1 << 1
TRACK_EN = 1 << 2
SOFT_RESET = 1 << 3
OVERRIDE = 1 << 3
LOCKED = 1 << 0
LOST = 1 << 1
CAL_DONE = 1 << 2
CAL_FAIL = 1 << 3
BAND_LIMIT = 1 << 4
STATE_SHIFT = 8

STATES = ["OFF", "BIAS", "SEARCH", "ACQUIRE", "LOCKED", "PARK"]
STATE_LOCKED = STATES.index("LOCKED")


class HarnessError(RuntimeError):
    pass


@dataclass
class Outputs:
    pd: int
    cal: int
    band_fast: int
    band_t: int
    cp_code: int
    m: int
    band: int
    state: int

    @property
    def state_name(self) -> str:
        return STATES[self.state] if self.state < len(STATES) else f"state {self.state}"


def decode_outputs(word: int) -> Outputs:
    """Split the bench's packed output word."""
    return Outputs(
        pd=word & 1,
        cal=(word >> 1) & 1,
        band_fast=(word >> 2) & 1,
        band_t=(word >> 3) & 0x7F,
        cp_code=(word >> 10) & 0xF,
        m=(word >> 14) & 0xF,
        band=(word >> 18) & 0x7,
        state=(word >> 21) & 0x7,
    )


def thermometer_band(code: int) -> int:
    """Band of a thermometer code, band_t[i] set for every i below the band."""
    band = 0
    while band < 7 and code & (1 << band):
        band += 1
    if code != (1 << band) - 1:
        raise HarnessError(f"band_t {code:07b} is not a thermometer code")
    return band


# packed words with the slots from k on empty
EMPTY_FROM = [sum(NO_EDGE << (32 * slot) for slot in range(first, EDGE_SLOTS)) for first in range(EDGE_SLOTS + 1)]


def pack_edges(times: list[float]) -> int:
    """Edge times in seconds after the ref edge, packed as picosecond slots."""
    # one edge, as every locked cycle has
    if len(times) == 1:
        picoseconds = int(round(times[0] / PICOSECOND))
        if 0 <= picoseconds <= 19999:
            return EMPTY_FROM[1] | picoseconds
    if len(times) > EDGE_SLOTS:
        raise HarnessError(f"{len(times)} feedback edges in one reference cycle, at most {EDGE_SLOTS}")
    word = EMPTY_FROM[len(times)]
    for slot, time in enumerate(times):
        picoseconds = int(round(time / PICOSECOND))
        if not -1 <= picoseconds <= 20000:
            raise HarnessError(f"feedback edge at {time:.4e} s lies outside the cycle")
        # an edge within half a picosecond of either end rounds onto the cycle's ends
        word |= min(max(picoseconds, 0), 19999) << (32 * slot)
    return word


class Bench:
    """APB access and outputs of spikel_bench."""

    def __init__(self, dut):
        self.dut = dut
        self.pclk_edge = RisingEdge(dut.pclk)
        self.ref_edge = RisingEdge(dut.ref_clk)

    async def reset(self, cycles: int = 4):
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await self.ref_edge
        self.dut.rst_n.value = 1
        for _ in range(cycles):
            await self.ref_edge

    async def access(self, address: int, value: int | None) -> tuple[int, bool]:
        dut = self.dut
        await self.pclk_edge
        dut.psel.value = 1
        dut.penable.value = 0
        dut.paddr.value = address
        dut.pwrite.value = 0 if value is None else 1
        dut.pwdata.value = 0 if value is None else value
        await self.pclk_edge
        dut.penable.value = 1
        await self.pclk_edge
        data = dut.prdata.value
        error = dut.pslverr.value
        dut.psel.value = 0
        dut.penable.value = 0
        if not data.is_resolvable or not error.is_resolvable:
            raise HarnessError(f"unknown APB response at 0x{address:02x}: {data} {error}")
        return data.to_unsigned(), error == 1

    async def write(self, address: int, value: int) -> bool:
        """Write a register; return PSLVERR."""
        _, error = await self.access(address, value)
        return error

    async def read(self, address: int) -> int:
        value, error = await self.access(address, None)
        if error:
            raise HarnessError(f"PSLVERR on reading 0x{address:02x}")
        return value

    async def status(self) -> dict:
        word = await self.read(STATUS)
        return {
            "locked": bool(word & LOCKED),
            "lost": bool(word & LOST),
            "cal_done": bool(word & CAL_DONE),
            "cal_fail": bool(word & CAL_FAIL),
            "band_limit": bool(word & BAND_LIMIT),
            "state": STATES[(word >> STATE_SHIFT) & 7] if (word >> STATE_SHIFT) & 7 < len(STATES) else "?",
        }

    def outputs(self) -> Outputs:
        return decode_outputs(self.dut.outputs.value.to_unsigned())

    async def cycles(self, count: int):
        """Wait for count ref rising edges.

        Between the first and the last edge a timer stands in for the edges, which saves a wake-up of
        this coroutine every cycle in long runs."""
        if count < 1:
            return
        await self.ref_edge
        if count > 1:
            await Timer((count - 2) * REF_PERIOD_PS + REF_PERIOD_PS // 2, "ps")
            await self.ref_edge

    async def wait_ns(self, nanoseconds: float):
        await Timer(nanoseconds, "ns")


@dataclass
class CycleRecord:
    index: int
    outputs: Outputs
    result: object
    temperature_c: float


class LoopDriver:
    """Closes the loop: the logic's outputs at each ref edge drive one Loop.cycle."""

    def __init__(self, bench: Bench, loop, temperature_c, observer=None):
        self.bench = bench
        self.loop = loop
        self.temperature_c = temperature_c
        self.observer = observer
        self.index = 0
        self.last = None
        self.error = None
        self._task = None

    def start(self):
        self._task = cocotb.start_soon(self._run())

    def stop(self):
        if self._task is not None:
            self._task.cancel()
            self._task = None

    def temperature_at(self, index: int) -> float:
        if callable(self.temperature_c):
            return self.temperature_c(index)
        return self.temperature_c

    async def _run(self):
        dut = self.bench.dut
        edge = self.bench.ref_edge
        outputs_signal, rises_signal, falls_signal, word_signal = dut.outputs, dut.rises, dut.falls, dut.cycle_word
        cycle = self.loop.cycle
        last_word = None
        last_rises = None
        last_falls = None
        while True:
            await edge
            word = outputs_signal.value.to_unsigned()
            if word != last_word:
                outputs = decode_outputs(word)
                inputs = (outputs.pd, outputs.cal, outputs.m, outputs.cp_code, thermometer_band(outputs.band_t),
                          outputs.band_fast)
                last_word = word
            temperature = self.temperature_at(self.index)
            result = cycle(*inputs, temperature)

            if result.above is None or result.below is None:
                raise HarnessError("the loop gives no comparator decisions (no window part)")

            # schedule this cycle's feedback edges and comparator decisions
            rises = pack_edges(result.fb_rises)
            falls = pack_edges(result.fb_falls)
            if rises != last_rises:
                rises_signal.value = rises
                last_rises = rises
            if falls != last_falls:
                falls_signal.value = falls
                last_falls = falls
            word_signal.value = ((self.index & 0x3FFFFFFF) << 2) | (int(bool(result.above)) << 1) \
                | int(bool(result.below))

            self.last = CycleRecord(self.index, outputs, result, temperature)
            if self.observer is not None:
                self.observer(self.last)
            self.index += 1


def settings() -> dict:
    """Settings that the runner passed to this simulation."""
    path = os.environ.get("SPIKEL_SETTINGS")
    if not path:
        raise HarnessError("SPIKEL_SETTINGS is not set")
    return json.loads(Path(path).read_text())


class Figures:
    """Figures of a simulation, written to the runner's file as each one is known."""

    def __init__(self):
        path = os.environ.get("SPIKEL_RESULTS")
        if not path:
            raise HarnessError("SPIKEL_RESULTS is not set")
        self.path = Path(path)
        self.values = json.loads(self.path.read_text()) if self.path.is_file() else {}

    def __setitem__(self, name: str, value):
        self.values[name] = value
        self.path.write_text(json.dumps(self.values, indent=1))

    def __getitem__(self, name: str):
        return self.values[name]
