# Dividers bench and its ratio measurement

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dividers  # noqa: E402
from spikel.measure import MeasureError, divided_periods, wrong_ratios  # noqa: E402

NS = 1e-9
INPUT = np.arange(400) * NS + 0.3 * NS


# divided_periods

def test_divided_periods_of_a_divide_by_twenty():
    print("fb every 20 input cycles, 0.4 ns after the input edge")
    fb = np.arange(5) * 20 * NS + 40.7 * NS
    assert divided_periods(INPUT, fb, 30 * NS, 200 * NS) == pytest.approx(np.full(4, 20.0))


@pytest.mark.parametrize("cycles", [10, 19, 21, 40])
def test_divided_periods_read_a_wrong_divider(cycles):
    print(f"fb every {cycles} input cycles")
    fb = np.arange(4) * cycles * NS + 40.7 * NS
    periods = divided_periods(INPUT, fb, 30 * NS, 200 * NS)
    assert periods == pytest.approx(np.full(3, float(cycles)))
    assert wrong_ratios(periods, 20, 3) == 3


def test_divided_periods_keep_to_the_window():
    fb = np.arange(8) * 20 * NS + 0.7 * NS
    assert divided_periods(INPUT, fb, 30 * NS, 100 * NS).size == 2
    assert divided_periods(INPUT, fb, 30 * NS, 70 * NS).size == 1


def test_divided_periods_of_a_stuck_output_are_none():
    print("fb with one edge in the window, then none")
    assert divided_periods(INPUT, [40.7 * NS], 30 * NS, 200 * NS).size == 0
    assert divided_periods(INPUT, [], 30 * NS, 200 * NS).size == 0


@pytest.mark.parametrize(
    "inputs, window",
    [
        pytest.param([], (30 * NS, 200 * NS), id="no input"),
        pytest.param(INPUT[:100], (30 * NS, 200 * NS), id="input ends early"),
        pytest.param(INPUT[50:], (30 * NS, 200 * NS), id="input starts late"),
        pytest.param(INPUT[::-1], (30 * NS, 200 * NS), id="input reversed"),
        pytest.param(np.where(INPUT > 50 * NS, math.nan, INPUT), (30 * NS, 200 * NS), id="input nan"),
        pytest.param(INPUT, (200 * NS, 30 * NS), id="window reversed"),
        pytest.param(INPUT, (30 * NS, "late"), id="window garbled"),
    ],
)
def test_divided_periods_refuse_a_missing_or_garbled_input(inputs, window):
    fb = np.arange(5) * 20 * NS + 40.7 * NS
    with pytest.raises(MeasureError):
        divided_periods(inputs, fb, *window)


def test_divided_periods_refuse_garbled_fb_edges():
    with pytest.raises(MeasureError):
        divided_periods(INPUT, [80.7 * NS, 40.7 * NS], 30 * NS, 200 * NS)
    with pytest.raises(MeasureError):
        divided_periods(INPUT, [40.7 * NS, math.inf], 30 * NS, 200 * NS)


# wrong_ratios

def test_wrong_ratios_of_a_right_divider():
    assert wrong_ratios([20.0, 19.9, 20.2], 20, 3) == 0


@pytest.mark.parametrize("periods", [[19.0, 20.0], [20.0, 19.0], [20.0, 20.3], [20.3, 20.0]])
def test_wrong_ratios_count_one_miss_in_either_order(periods):
    assert wrong_ratios(periods, 20, 2) == 1


def test_wrong_ratios_count_missing_periods():
    print("one period read where three were expected")
    assert wrong_ratios([20.0], 20, 3) == 2
    assert wrong_ratios([], 20, 1) == 1
    assert wrong_ratios([10.0, 10.0, 10.0, 10.0], 20, 2) == 4


@pytest.mark.parametrize(
    "periods, ratio, expected",
    [
        pytest.param([20.0, math.nan], 20, 2, id="nan period"),
        pytest.param([[20.0]], 20, 1, id="nested"),
        pytest.param([20.0], 0, 1, id="zero ratio"),
        pytest.param([20.0], 20.5, 1, id="fractional ratio"),
        pytest.param([20.0], 20, 0, id="none expected"),
        pytest.param(["twenty"], 20, 1, id="text"),
    ],
)
def test_wrong_ratios_refuse_bad_inputs(periods, ratio, expected):
    with pytest.raises(MeasureError):
        wrong_ratios(periods, ratio, expected)


# schedule and deck

@pytest.mark.parametrize("hertz", dividers.INPUTS_HZ)
def test_schedule_holds_every_modulus_long_enough(hertz):
    print(f"schedule at {hertz / 1e6:.0f} MHz")
    segments = dividers.schedule(hertz)
    assert [modulus for modulus, _, _ in segments] == list(dividers.MODULI)
    assert segments[0][1] == 0.0
    for (_, _, end), (_, start, _) in zip(segments, segments[1:]):
        assert start == pytest.approx(end)
    for modulus, start, end in segments:
        judged_start, judged_end = dividers.judged_window(start, end, hertz)
        assert judged_start - start >= 10 / hertz
        assert judged_end - judged_start >= 2 * modulus * (dividers.JUDGED + 1) / hertz


def test_inputs_run_from_below_the_band_to_above_the_search():
    assert min(dividers.INPUTS_HZ) < 600e6
    assert max(dividers.INPUTS_HZ) >= 1.1 * 1448e6


def pwl_level(line, at):
    values = line.split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in values[0::2]]
    levels = [value for value in values[1::2]]
    return levels[np.searchsorted(times, at, side="right") - 1]


@pytest.mark.parametrize("hertz", dividers.INPUTS_HZ)
def test_modulus_bits_follow_the_schedule(hertz):
    segments = dividers.schedule(hertz)
    sources = [line for line in dividers.modulus_sources(segments) if line.startswith("vsrc_m")]
    assert len(sources) == 4
    for modulus, start, end in segments:
        middle = (start + end) / 2
        bits = [pwl_level(line, middle) == "{vdd}" for line in sources]
        assert sum(bit << index for index, bit in enumerate(bits)) == modulus


def test_deck_runs_past_the_last_segment():
    hertz = dividers.INPUTS_HZ[-1]
    line = [line for line in dividers.body(hertz).splitlines() if line.startswith("tran ")][0]
    assert float(line.split()[2]) > dividers.schedule(hertz)[-1][2]


# judge on a written run

def square(times, rises, high):
    """1.8 V pulses of width `high` at each rise, with 5 ps edges."""
    values = np.zeros_like(times)
    for rise in rises:
        values += np.interp(times, [rise, rise + 5e-12, rise + high, rise + high + 5e-12], [0, 1.8, 1.8, 0],
                            left=0, right=0)
    return values


def write_run(folder, hertz, divide):
    """Input at hertz and fb dividing each modulus by divide(modulus), as wrdata writes them."""
    cycle = 1 / hertz
    segments = dividers.schedule(hertz)
    stop = segments[-1][2] + 2 * cycle
    times = np.arange(0, stop, cycle / 8)
    inputs = np.arange(0.25 * cycle, stop, cycle)
    rises, at = [], 0.4 * cycle
    for modulus, start, end in segments:
        while at < end:
            rises.append(at)
            at += divide(modulus) * cycle
    table = np.column_stack([times, square(times, inputs, cycle / 2), square(times, rises, 2 * cycle)])
    lines = [" time v(ring) v(fb)"] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / "dividers.txt").write_text("\n".join(lines) + "\n")


CORNER = SimpleNamespace(vdd=1.8)


def test_judge_passes_a_right_divider(tmp_path):
    print("written run of a right divider at 1 GHz")
    write_run(tmp_path, 1e9, lambda modulus: 2 * modulus)
    wrong, judged, departure = dividers.judge(CORNER, tmp_path, 1e9)
    assert (wrong, judged) == (0, len(dividers.MODULI))
    assert departure < 0.01


def test_judge_counts_a_divider_wrong_at_one_modulus(tmp_path):
    print("written run of a divider that counts 9 at M = 10")
    write_run(tmp_path, 1e9, lambda modulus: 18 if modulus == 10 else 2 * modulus)
    wrong, judged, departure = dividers.judge(CORNER, tmp_path, 1e9)
    assert wrong >= 1
    assert departure == pytest.approx(2.0, abs=0.01)


def test_judge_counts_a_divider_at_half_the_ratio(tmp_path):
    write_run(tmp_path, 1e9, lambda modulus: modulus)
    wrong, judged, _ = dividers.judge(CORNER, tmp_path, 1e9)
    assert wrong == judged >= len(dividers.MODULI)


def test_judge_refuses_an_input_at_the_wrong_frequency(tmp_path):
    write_run(tmp_path, 1e9, lambda modulus: 2 * modulus)
    with pytest.raises(MeasureError):
        dividers.judge(CORNER, tmp_path, 1.6e9)


def test_judge_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        dividers.judge(CORNER, tmp_path, 1e9)
    (tmp_path / "dividers.txt").write_text(" time v(ring) v(fb)\n 0 0 x\n")
    with pytest.raises(MeasureError):
        dividers.judge(CORNER, tmp_path, 1e9)
