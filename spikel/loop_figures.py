"""Figures of closed-loop runs of the logic around the model."""

import math
from dataclasses import dataclass, field


class FigureError(ValueError):
    pass


def lock_time(locked: list[bool], start: int, period: float) -> float:
    """Time from cycle `start` to the first cycle on which the lock flag is set."""
    if not 0 <= start < len(locked):
        raise FigureError(f"start cycle {start} outside the run of {len(locked)} cycles")
    for index in range(start, len(locked)):
        if locked[index]:
            return (index - start) * period
    raise FigureError(f"never locked in {len(locked) - start} cycles")


def triangle(index: int, cycles: int, low: float, high: float) -> float:
    """A ramp from low to high over the first half of `cycles` and back over the second."""
    if cycles < 2:
        raise FigureError("a ramp needs at least two cycles")
    half = cycles / 2
    position = min(max(index, 0), cycles)
    share = position / half if position <= half else (cycles - position) / half
    return low + (high - low) * share


@dataclass
class RampMonitor:
    """Running figures of a locked run: lock drops, band steps, slips and peak phase error."""

    lock_drops: int = 0
    steps_up: int = 0
    steps_down: int = 0
    jumps: int = 0
    peak_error: float = 0.0
    first_slips: float | None = None
    last_slips: float | None = None
    cycles: int = 0
    was_locked: bool | None = None
    band: int | None = None
    step_cycles: list = field(default_factory=list)

    def update(self, locked: bool, band: int, phase_error: float, slips: float):
        if not math.isfinite(phase_error) or not math.isfinite(slips):
            raise FigureError(f"non-finite phase error or slip count at cycle {self.cycles}")
        if self.was_locked and not locked:
            self.lock_drops += 1
        self.was_locked = locked
        if self.band is not None and band != self.band:
            if band == self.band + 1:
                self.steps_up += 1
            elif band == self.band - 1:
                self.steps_down += 1
            else:
                self.jumps += 1
            self.step_cycles.append((self.cycles, self.band, band))
        self.band = band
        self.peak_error = max(self.peak_error, abs(phase_error))
        if self.first_slips is None:
            self.first_slips = slips
        self.last_slips = slips
        self.cycles += 1

    @property
    def slips(self) -> float:
        if self.first_slips is None:
            raise FigureError("no cycle recorded")
        return self.last_slips - self.first_slips
