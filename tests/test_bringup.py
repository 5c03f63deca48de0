"""Bring-up routine against a fake register file."""

import re

import pytest

from spikel import bringup
from spikel.harness import (CAL_DONE, CAL_FAIL, CONFIG, CTRL, ENABLE, LOCKED, SOFT_RESET, START, STATE_SHIFT,
                            STATES, STATUS, TRACK_EN)

LEGAL_N = (12, 14, 16, 18, 20)


def state_word(name: str) -> int:
    return STATES.index(name) << STATE_SHIFT


class FakeRegisters:
    """CTRL, CONFIG and a scripted STATUS, with a log of every access."""

    def __init__(self, lock_at=None, cal_fail_at=None, stale_reads=0, store_n=True, fail=None):
        self.lock_at = lock_at
        self.cal_fail_at = cal_fail_at
        self.stale_reads = stale_reads
        self.store_n = store_n
        self.fail = fail
        self.n = 20
        self.started = False
        self.reset_reads = 0
        self.polls = 0
        self.log = []

    def _error(self, kind, offset) -> bool:
        occurrence = sum(1 for entry in self.log if entry[:2] == (kind, offset))
        return self.fail == (kind, offset, occurrence)

    def read(self, offset):
        self.log.append(("read", offset))
        if self._error("read", offset):
            return 0, True
        if offset == CONFIG:
            return self.n, False
        if offset != STATUS:
            return 0, False
        if not self.started:
            self.reset_reads += 1
            if self.reset_reads <= self.stale_reads:
                return state_word("LOCKED") | LOCKED | CAL_DONE, False
            return state_word("OFF"), False
        self.polls += 1
        if self.cal_fail_at is not None and self.polls >= self.cal_fail_at:
            return state_word("PARK") | CAL_FAIL, False
        if self.lock_at is not None and self.polls >= self.lock_at:
            return state_word("LOCKED") | LOCKED | CAL_DONE, False
        return state_word("SEARCH"), False

    def write(self, offset, value):
        self.log.append(("write", offset, value))
        if self._error("write", offset):
            return True
        if offset == CONFIG:
            if value not in LEGAL_N:
                return True
            if self.store_n:
                self.n = value
        if offset == CTRL and value & START:
            self.started = True
        return False

    def writes(self):
        return [entry[1:] for entry in self.log if entry[0] == "write"]


@pytest.fixture(scope="module")
def library():
    print(f"building {bringup.LIBRARY}")
    return bringup.load(bringup.build())


def test_locks_after_the_sequence(library):
    registers = FakeRegisters(lock_at=40)
    outcome = bringup.run(library, registers, 16)
    assert (outcome.code, outcome.polls, outcome.name) == (bringup.OK, 40, "ok")
    assert registers.writes() == [(CTRL, SOFT_RESET), (CONFIG, 16), (CTRL, ENABLE | START | TRACK_EN)]
    assert registers.reset_reads == bringup.RESET_POLLS
    assert ("read", CONFIG) in registers.log


def test_waits_out_stale_status_after_soft_reset(library):
    registers = FakeRegisters(lock_at=3, stale_reads=bringup.RESET_POLLS - 1)
    assert bringup.run(library, registers, 12).code == bringup.OK


def test_reset_not_seen(library):
    registers = FakeRegisters(lock_at=3, stale_reads=bringup.RESET_POLLS)
    outcome = bringup.run(library, registers, 12)
    assert outcome.code == bringup.ERROR_RESET
    assert registers.writes() == [(CTRL, SOFT_RESET)]


@pytest.mark.parametrize("n", [13, 22, 10, 0, 52])
def test_refused_n(library, n):
    registers = FakeRegisters(lock_at=1)
    outcome = bringup.run(library, registers, n)
    assert outcome.code == bringup.ERROR_N_REFUSED and outcome.polls == 0
    assert not registers.started


def test_n_not_read_back(library):
    registers = FakeRegisters(lock_at=1, store_n=False)
    outcome = bringup.run(library, registers, 14)
    assert outcome.code == bringup.ERROR_N_REFUSED
    assert not registers.started


def test_cal_fail(library):
    registers = FakeRegisters(cal_fail_at=25)
    outcome = bringup.run(library, registers, 20)
    assert (outcome.code, outcome.polls) == (bringup.ERROR_CAL_FAIL, 25)


@pytest.mark.parametrize("limit", [0, 1, 57])
def test_time_out_after_exactly_the_limit(library, limit):
    registers = FakeRegisters()
    outcome = bringup.run(library, registers, 18, limit)
    assert (outcome.code, outcome.polls) == (bringup.ERROR_TIMEOUT, limit)
    assert registers.polls == limit


def test_lock_on_the_last_poll_allowed(library):
    registers = FakeRegisters(lock_at=57)
    outcome = bringup.run(library, registers, 18, 57)
    assert (outcome.code, outcome.polls) == (bringup.OK, 57)


@pytest.mark.parametrize("fail", [("write", CTRL, 1), ("read", STATUS, 1), ("read", CONFIG, 1), ("write", CTRL, 2),
                                  ("read", STATUS, bringup.RESET_POLLS + 3)],
                         ids=["soft_reset", "reset_wait", "config_read", "start", "lock_poll"])
def test_bus_error(library, fail):
    registers = FakeRegisters(lock_at=5, fail=fail)
    outcome = bringup.run(library, registers, 16)
    assert outcome.code == bringup.ERROR_BUS
    assert registers.log[-1][:2] == fail[:2]


def test_callback_exception_is_raised_again(library):
    class Broken(FakeRegisters):
        def read(self, offset):
            raise KeyError(offset)

    with pytest.raises(KeyError):
        bringup.run(library, Broken(lock_at=1), 16)


def test_null_bus(library):
    assert library.spikel_bringup(None, 16, 10, None) == bringup.ERROR_ARGUMENT


def test_header_matches_the_wrapper():
    text = bringup.HEADER.read_text()
    codes = {name: int(value) for name, value in re.findall(r"SPIKEL_(OK|ERROR_\w+) = (-?\d+)", text)}
    assert codes == {name: getattr(bringup, name) for name in codes} and len(codes) == 7
    for name in ("RESET_POLLS", "LOCK_POLLS"):
        match = re.search(rf"#define SPIKEL_{name} (\d+)u", text)
        assert match and int(match.group(1)) == getattr(bringup, name)
