"""Idealised loop for the logic's unit tests."""

import math
from dataclasses import dataclass, field

REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
VMID = 0.85
WINDOW = (0.5, 1.2)
RANGE = (0.4, 1.3)


@dataclass
class ToyCycle:
    fb_rises: list
    fb_falls: list
    above: bool
    below: bool
    vctrl: float
    frequency: float
    phase_error: float
    slips: int = 0


@dataclass
class ToyLoop:
    """Bands of given frequency at vmid, a linear tuning slope, a slewing control voltage and
    an ideal lock once the control voltage reaches its target inside the range."""

    band_hz: list
    gain_per_volt: float = 0.38
    slew_per_cycle: float = 0.01
    lock_offset: float = 0.2e-9
    vctrl: float = 0.0
    phase: float = 0.0
    locked: bool = False
    drop_rises: int = 0
    force_above: bool = False
    force_below: bool = False
    last_n: int = 0
    history: list = field(default_factory=list)

    def frequency(self, band: int, vctrl: float) -> float:
        return self.band_hz[band] * (1 + self.gain_per_volt * (vctrl - VMID))

    def target_vctrl(self, band: int, n: int) -> float:
        return VMID + (n * REF_HZ / self.band_hz[band] - 1) / self.gain_per_volt

    def _free_edges(self, fb_hz: float) -> tuple[list, list]:
        rises, falls = [], []
        advance = fb_hz * REF_PERIOD
        for offset, times in ((0.0, rises), (0.5, falls)):
            k = math.ceil(self.phase - offset)
            while k + offset < self.phase + advance:
                times.append((k + offset - self.phase) / fb_hz)
                k += 1
        self.phase = (self.phase + advance) % 1.0
        return rises, falls

    def cycle(self, pd, cal, m, cp_code, band, band_fast, temperature_c) -> ToyCycle:
        n = 2 * m
        self.history.append((pd, cal, m, cp_code, band, band_fast))
        if pd:
            self.vctrl = 0.0
            self.locked = False
            return ToyCycle([], [], False, False, 0.0, 0.0, 0.0)

        # a new modulus loses the phase
        if n != self.last_n:
            self.locked = False
            self.last_n = n

        # control voltage: preset, held in lock while the target stays in range, or slewing
        target = self.target_vctrl(band, n)
        reach = min(max(target, RANGE[0]), RANGE[1])
        if cal:
            self.vctrl = VMID
            self.locked = False
        elif self.locked and reach == target:
            self.vctrl = target
        else:
            step = max(-self.slew_per_cycle, min(self.slew_per_cycle, reach - self.vctrl))
            self.vctrl += step
            self.locked = abs(self.vctrl - target) < 1e-9

        fb_hz = self.frequency(band, self.vctrl) / n
        if self.locked:
            rises, falls = [self.lock_offset], [self.lock_offset + REF_PERIOD / 2]
            self.phase = (1.0 - self.lock_offset / REF_PERIOD) % 1.0
        else:
            rises, falls = self._free_edges(fb_hz)

        # remove whole feedback pulses to make slips
        while self.drop_rises and rises:
            rises.pop(0)
            if falls:
                falls.pop(0)
            self.drop_rises -= 1

        above = self.force_above or self.vctrl > WINDOW[1]
        below = self.force_below or self.vctrl < WINDOW[0]
        return ToyCycle(rises, falls, above, below, self.vctrl, fb_hz * n, 0.0)
