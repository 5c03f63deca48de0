"""spikel_ctrl closed around the loop model, under cocotb."""

from dataclasses import dataclass

from spikel.harness import BAND, CONFIG, CTRL, ENABLE, OVERRIDE, START, STATES, TRACK_EN, Bench, LoopDriver

REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ


@dataclass
class Sample:
    state: int
    band: int
    m: int
    frequency: float
    vctrl: float
    above: bool
    below: bool
    phase_error: float
    slips: int
    temperature: float


class ClosedLoop:
    """The logic and one model loop, with a trace of every reference cycle."""

    def __init__(self, dut, loop, temperature_c: float, keep_trace: bool = True, observer=None):
        self.bench = Bench(dut)
        self.loop = loop
        self.temperature = temperature_c
        self.keep_trace = keep_trace
        self.trace: list[Sample] = []
        self.extra_observer = observer
        self.released_at = None
        self.driver = LoopDriver(self.bench, loop, self._temperature_at, self._record)

    def _temperature_at(self, index: int) -> float:
        return self.temperature(index) if callable(self.temperature) else self.temperature

    def _record(self, record):
        result = record.result
        if self.keep_trace:
            self.trace.append(Sample(record.outputs.state, record.outputs.band, record.outputs.m,
                                     result.frequency, result.vctrl, bool(result.above), bool(result.below),
                                     result.phase_error, result.slips, record.temperature_c))
        if self.extra_observer is not None:
            self.extra_observer(record)

    @property
    def cycle(self) -> int:
        return self.driver.index

    def state(self) -> str:
        return STATES[self.bench.outputs().state]

    async def reset(self):
        """Start the model and release reset; the release is cycle `released_at`."""
        self.driver.start()
        await self.bench.reset()
        self.released_at = self.cycle - 4

    async def start(self, n: int, track: bool = False, band: int | None = None):
        bench = self.bench
        assert not await bench.write(CONFIG, n), f"PSLVERR on N = {n}"
        if band is not None:
            assert not await bench.write(BAND, OVERRIDE | band)
        assert not await bench.write(CTRL, ENABLE | START | (TRACK_EN if track else 0))
        await self.until(lambda: self.state() == "BIAS", 50, "BIAS")

    async def release_band(self, track: bool = True):
        """Clear the band override and set tracking, without a new calibration."""
        assert not await self.bench.write(BAND, 0)
        assert not await self.bench.write(CTRL, ENABLE | (TRACK_EN if track else 0))

    async def until(self, condition, limit: int, what: str) -> int:
        """Wait until condition() holds at a reference edge; return the cycles waited."""
        for waited in range(limit):
            if condition():
                return waited
            await self.bench.ref_edge
        raise AssertionError(f"{what} not reached in {limit} cycles (state {self.state()})")

    async def status(self) -> dict:
        await self.bench.cycles(8)
        return await self.bench.status()

    def frequency_error(self, sample: Sample) -> float:
        target = 2 * sample.m * REF_HZ
        return sample.frequency / target - 1

    def stop(self):
        self.driver.stop()
