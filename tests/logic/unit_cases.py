"""Direct-stimulus tests of spikel_ctrl around an idealised loop."""

import cocotb

from spikel.harness import (BAND, CONFIG, COUNT, CTRL, ENABLE, OVERRIDE, SOFT_RESET, START, STATES, STATUS,
                            TRACK_EN, Bench, LoopDriver)
from toy_loop import ToyLoop

# bands 12% apart, 500 MHz at band 0 and vmid
BANDS = [500e6 * 1.12**band for band in range(8)]


class Recorder:
    """States and bands seen at each reference edge."""

    def __init__(self):
        self.records = []

    def __call__(self, record):
        self.records.append(record)

    def states(self) -> list[str]:
        names = []
        for record in self.records:
            name = STATES[record.outputs.state]
            if not names or names[-1] != name:
                names.append(name)
        return names

    def bands(self) -> list[int]:
        bands = []
        for record in self.records:
            if not bands or bands[-1] != record.outputs.band:
                bands.append(record.outputs.band)
        return bands

    def cycles_in(self, name: str) -> int:
        return sum(1 for record in self.records if STATES[record.outputs.state] == name)


async def start_loop(dut, bands=BANDS, n=20, **options):
    bench = Bench(dut)
    toy = ToyLoop(list(bands), **options)
    recorder = Recorder()
    driver = LoopDriver(bench, toy, 25.0, recorder)
    driver.start()
    await bench.reset()
    if n != 20:
        assert not await bench.write(CONFIG, n)
    return bench, toy, recorder, driver


async def wait_for(bench, name: str, limit: int) -> int:
    for cycle in range(limit):
        if STATES[bench.outputs().state] == name:
            return cycle
        await bench.ref_edge
    raise AssertionError(f"state {name} not reached in {limit} cycles (in {bench.outputs().state_name})")


async def settled_status(bench) -> dict:
    """STATUS once the last change in the reference domain has crossed."""
    await bench.cycles(8)
    return await bench.status()


async def lock(bench, track=False) -> int:
    assert not await bench.write(CTRL, ENABLE | START | (TRACK_EN if track else 0))
    await wait_for(bench, "BIAS", 20)
    return await wait_for(bench, "LOCKED", 2000)


@cocotb.test()
async def registers(dut):
    bench, toy, recorder, driver = await start_loop(dut)

    # reset values
    assert await bench.read(CTRL) == 0
    assert await bench.read(CONFIG) == 20
    assert await bench.read(BAND) == 4
    assert await bench.read(STATUS) == 0
    assert await bench.read(COUNT) == 0
    print("registers: reset values read back")

    # legal N is stored and drives m and cp_code
    for n in (12, 14, 16, 18, 20):
        assert not await bench.write(CONFIG, n), f"PSLVERR on N = {n}"
        assert await bench.read(CONFIG) == n
        await bench.cycles(8)
        outputs = bench.outputs()
        assert outputs.m == n // 2 and outputs.cp_code == n // 2, f"N = {n}: m {outputs.m}, cp_code {outputs.cp_code}"
    print("registers: every legal N is stored, m and cp_code follow")

    # anything else is refused and not stored
    for value in (0, 10, 11, 13, 19, 21, 22, 32 + 12, 0xFFFFFFFF):
        assert await bench.write(CONFIG, value), f"no PSLVERR on N = {value}"
        assert await bench.read(CONFIG) == 20
    await bench.cycles(8)
    assert bench.outputs().m == 10
    print("registers: illegal N gives PSLVERR and is not stored")

    # unmapped and misaligned addresses
    for address in (0x14, 0x18, 0x1C, 0x05, 0x0E):
        assert await bench.write(address, 1), f"no PSLVERR on writing 0x{address:02x}"
        _, error = await bench.access(address, None)
        assert error, f"no PSLVERR on reading 0x{address:02x}"
    print("registers: unmapped and misaligned addresses give PSLVERR")

    # start and soft_reset read back as zero
    assert not await bench.write(CTRL, ENABLE | TRACK_EN)
    assert await bench.read(CTRL) == ENABLE | TRACK_EN
    assert not await bench.write(CTRL, SOFT_RESET)
    assert await bench.read(CTRL) == 0
    print("registers: CTRL reads back enable and track_en only")
    driver.stop()


@cocotb.test()
async def search_and_lock(dut):
    bench, toy, recorder, driver = await start_loop(dut)
    assert bench.outputs().pd == 1
    cycles = await lock(bench)
    states = recorder.states()
    print(f"search: states {states}, trial bands {recorder.bands()}, locked after {cycles} cycles")
    assert states == ["OFF", "BIAS", "SEARCH", "ACQUIRE", "LOCKED"]
    assert recorder.bands() == [4, 6, 7, 6]
    assert recorder.cycles_in("BIAS") == 50
    print(f"search: {recorder.cycles_in('SEARCH')} cycles in SEARCH, {recorder.cycles_in('ACQUIRE')} in ACQUIRE")
    assert recorder.cycles_in("SEARCH") == 4 * 49

    # cal over BIAS and SEARCH, band_fast only while searching
    for record in recorder.records:
        state = STATES[record.outputs.state]
        assert record.outputs.cal == (state in ("BIAS", "SEARCH")), f"cal {record.outputs.cal} in {state}"
        assert record.outputs.band_fast == (state in ("BIAS", "SEARCH"))
        assert record.outputs.pd == (state == "OFF")

    status = await settled_status(bench)
    assert status["locked"] and status["cal_done"] and not status["cal_fail"], status
    await bench.cycles(80)
    assert await bench.read(COUNT) == 32
    assert await bench.read(BAND) == 6
    print("search: locked at band 6, COUNT reads 32")

    # N = 12 picks band 2 through the neighbour trial
    assert not await bench.write(CTRL, 0)
    assert not await bench.write(CONFIG, 12)
    await wait_for(bench, "OFF", 20)
    recorder.records.clear()
    await lock(bench)
    print(f"search: N = 12, trial bands {recorder.bands()}")
    assert recorder.bands()[-4:] == [4, 2, 1, 2]
    driver.stop()


@cocotb.test()
async def calibration_fails(dut):
    bench, toy, recorder, driver = await start_loop(dut, bands=[0.8 * f for f in BANDS])
    assert not await bench.write(CTRL, ENABLE | START)
    await wait_for(bench, "PARK", 1000)
    await bench.cycles(300)
    outputs = bench.outputs()
    status = await settled_status(bench)
    print(f"cal_fail: status {status}, band {outputs.band}, cal {outputs.cal}, pd {outputs.pd}")
    assert status["cal_fail"] and not status["cal_done"] and status["state"] == "PARK"
    assert outputs.band == 7 and outputs.cal == 1 and outputs.pd == 0
    assert "ACQUIRE" not in recorder.states()
    driver.stop()


@cocotb.test()
async def end_band_within_reach(dut):
    # band 7 at vmid 8% below the 1 GHz target
    bands = [f * 1000e6 / 1.08 / BANDS[7] for f in BANDS]
    bench, toy, recorder, driver = await start_loop(dut, bands=bands)
    cycles = await lock(bench)
    status = await settled_status(bench)
    print(f"end band: band 7 at {toy.band_hz[7] / 1e6:.1f} MHz, locked after {cycles} cycles, {status}")
    assert bench.outputs().band == 7 and status["cal_done"] and not status["cal_fail"]
    driver.stop()


@cocotb.test()
async def loss_of_lock(dut):
    bench, toy, recorder, driver = await start_loop(dut)
    await lock(bench)

    # two missing pulses: lost at once
    toy.drop_rises = 2
    await wait_for(bench, "ACQUIRE", 10)
    status = await settled_status(bench)
    assert status["lost"] and not status["locked"], status
    await wait_for(bench, "LOCKED", 200)
    assert (await settled_status(bench))["lost"]
    assert not await bench.write(STATUS, 2)
    assert not (await settled_status(bench))["lost"]
    print("loss: a two-count departure is lost at once and relocks; lost clears on writing 1")

    # one missing pulse: lost after 64 cycles
    toy.drop_rises = 1
    cycles = await wait_for(bench, "ACQUIRE", 100)
    print(f"loss: a one-count departure is lost after {cycles} cycles")
    assert 62 <= cycles <= 70
    driver.stop()


@cocotb.test()
async def relock_rule(dut):
    bench, toy, recorder, driver = await start_loop(dut)
    await lock(bench)

    # after a loss, the window must be clear in a middle band
    toy.force_above = True
    toy.drop_rises = 2
    await wait_for(bench, "ACQUIRE", 10)
    await bench.cycles(200)
    assert STATES[bench.outputs().state] == "ACQUIRE"
    toy.force_above = False
    cycles = await wait_for(bench, "LOCKED", 150)
    assert bench.outputs().band == 6
    print(f"relock: held off while above, locked {cycles} cycles after it cleared")

    # at an end band the window is not required
    assert not await bench.write(BAND, OVERRIDE | 7)
    await bench.cycles(8)
    toy.force_above = True
    toy.drop_rises = 2
    await wait_for(bench, "ACQUIRE", 10)
    cycles = await wait_for(bench, "LOCKED", 150)
    print(f"relock: at band 7 locked again after {cycles} cycles with above set")
    driver.stop()


@cocotb.test()
async def recovery(dut):
    bench, toy, recorder, driver = await start_loop(dut)
    await lock(bench)

    # band 6 can no longer reach the target: loss, no false lock, step up once
    toy.band_hz[6] = 850e6
    await wait_for(bench, "ACQUIRE", 300)
    recorder.records.clear()
    await wait_for(bench, "LOCKED", 400)
    acquire = recorder.cycles_in("ACQUIRE")
    print(f"recovery: stepped to band {bench.outputs().band} and locked after {acquire} cycles")
    assert bench.outputs().band == 7 and 320 <= acquire <= 420

    # neither band 6 nor 7 reaches: a second failure searches again, and fails
    toy.band_hz[7] = 820e6
    await wait_for(bench, "ACQUIRE", 300)
    recorder.records.clear()
    await wait_for(bench, "PARK", 1200)
    print(f"recovery: states after a second failure {recorder.states()}")
    assert recorder.states() == ["ACQUIRE", "BIAS", "SEARCH", "PARK"]
    assert (await settled_status(bench))["cal_fail"]
    driver.stop()


@cocotb.test()
async def drift_tracking(dut):
    bench, toy, recorder, driver = await start_loop(dut)
    await lock(bench, track=True)

    # fewer than 16 cycles of above do nothing
    toy.force_above = True
    await bench.cycles(12)
    toy.force_above = False
    await bench.cycles(300)
    assert bench.outputs().band == 6

    # 16 cycles step to the next faster band, then the tracker waits
    toy.force_above = True
    recorder.records.clear()
    for cycle in range(40):
        await bench.ref_edge
        if bench.outputs().band == 7:
            break
    print(f"tracking: stepped up {cycle} cycles after above was set")
    assert bench.outputs().band == 7 and 16 <= cycle <= 20

    # at band 7 the tracker sets band_limit after its wait
    await bench.cycles(240)
    assert not (await settled_status(bench))["band_limit"]
    await bench.cycles(60)
    status = await settled_status(bench)
    assert status["band_limit"] and status["locked"] and bench.outputs().band == 7, status
    print("tracking: band_limit set at band 7")

    # below steps back down and clears band_limit
    toy.force_above = False
    toy.force_below = True
    await bench.cycles(300)
    toy.force_below = False
    status = await settled_status(bench)
    assert bench.outputs().band == 6 and not status["band_limit"] and status["locked"], status
    assert "ACQUIRE" not in recorder.states()
    print("tracking: stepped down with below, band_limit cleared, lock held")
    driver.stop()


@cocotb.test()
async def soft_reset(dut):
    bench, toy, recorder, driver = await start_loop(dut)
    assert not await bench.write(CTRL, ENABLE | START | TRACK_EN)
    await wait_for(bench, "SEARCH", 200)
    await bench.cycles(60)
    assert not await bench.write(CTRL, SOFT_RESET)
    cycles = await wait_for(bench, "OFF", 20)
    outputs = bench.outputs()
    status = await settled_status(bench)
    ctrl = await bench.read(CTRL)
    print(f"soft reset: OFF {cycles} cycles after the write, CTRL {ctrl}, status {status}")
    assert outputs.pd == 1 and outputs.cal == 0 and outputs.band_fast == 0 and ctrl == 0
    assert not status["cal_done"] and not status["lost"]
    await bench.cycles(100)
    assert STATES[bench.outputs().state] == "OFF"
    await lock(bench)
    assert bench.outputs().band == 6
    print("soft reset: a new start locks")
    driver.stop()


@cocotb.test()
async def band_override(dut):
    bench, toy, recorder, driver = await start_loop(dut)
    assert not await bench.write(BAND, OVERRIDE | 5)
    await lock(bench, track=True)
    print(f"override: states {recorder.states()}, bands {recorder.bands()}")
    assert "SEARCH" not in recorder.states()
    assert bench.outputs().band == 5 and await bench.read(BAND) == OVERRIDE | 5

    # the tracker leaves an overridden band alone
    toy.force_above = True
    await bench.cycles(100)
    assert bench.outputs().band == 5

    # once released the tracker steps it
    assert not await bench.write(BAND, 0)
    await bench.cycles(40)
    assert bench.outputs().band == 6 and await bench.read(BAND) == 6
    print("override: band held with tracking on, stepped once released")
    driver.stop()


@cocotb.test()
async def new_modulus(dut):
    bench, toy, recorder, driver = await start_loop(dut)
    await lock(bench)
    assert not await bench.write(CONFIG, 18)
    await wait_for(bench, "ACQUIRE", 200)
    cycles = await wait_for(bench, "LOCKED", 1000)
    outputs = bench.outputs()
    status = await settled_status(bench)
    print(f"new N: lost and locked again at N = 18 after {cycles} cycles, band {outputs.band}")
    assert outputs.m == 9 and outputs.cp_code == 9 and status["lost"] and status["locked"]
    await bench.cycles(80)
    assert await bench.read(COUNT) == 32
    driver.stop()


@cocotb.test()
async def disable(dut):
    bench, toy, recorder, driver = await start_loop(dut)
    await lock(bench)
    assert not await bench.write(CTRL, 0)
    await wait_for(bench, "OFF", 20)
    status = await settled_status(bench)
    assert bench.outputs().pd == 1 and not status["locked"] and not status["cal_done"], status
    print("disable: clearing enable powers the loop down")
    driver.stop()
