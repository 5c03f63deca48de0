# Deck pieces and corner names

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from header import header, parse  # noqa: E402

from spikel import decks, measure  # noqa: E402


def test_band_bits_are_a_thermometer_from_the_bottom():
    assert decks.band_bits(0) == {f"bt{i}": 0 for i in range(7)}
    assert decks.band_bits(3) == {"bt0": 1, "bt1": 1, "bt2": 1, "bt3": 0, "bt4": 0, "bt5": 0, "bt6": 0}
    assert decks.band_bits(7) == {f"bt{i}": 1 for i in range(7)}


def test_band_outside_the_bank_raises():
    with pytest.raises(ValueError):
        decks.band_bits(8)
    with pytest.raises(ValueError):
        decks.band_bits(-1)


def test_binary_bits_put_the_least_significant_bit_first():
    assert decks.binary_bits("m", 10) == {"m0": 0, "m1": 1, "m2": 0, "m3": 1}
    assert decks.binary_bits("cp", 6) == {"cp0": 0, "cp1": 1, "cp2": 1, "cp3": 0}


def test_loop_deck_ties_every_port_and_presets_the_filter():
    body = decks.loop(band=5, preset=0.8123, switch_at=50e-9, ref_delay=60e-9)
    instance = next(line for line in body.splitlines() if line.startswith("xpll "))
    assert len(instance.split()) == len(decks.PLL_PORTS) + 2
    assert "v(xpll.xfilter.zero)=0.812300" in body
    assert body.count("tie_high") > 2 and "bt4" not in instance


def test_low_driver_holds_its_pin_low_through_a_kit_buffer():
    lines = decks.low_driver("pd").splitlines()
    assert lines[0].split() == ["vsrc_pd", "src_pd", "0", "0"]
    assert lines[1].split()[-2:] == ["pd", decks.BUFFER]
    assert lines[1].split()[1] == "src_pd"


def test_oscillator_deck_gives_the_prescaler_the_tied_pd():
    instance = next(line for line in decks.oscillator(3, 0.85).splitlines() if line.startswith("xpre "))
    assert instance.split() == ["xpre", "vdd", "0", "tap", "tie_low", "half", "prescaler"]


def test_corner_names_parse_with_their_passives():
    assert parse("ss_1v71_125C") == {"process": "ss", "vdd": 1.71, "temp": 125, "passives": "high"}
    assert parse("ff_1v89_m40C")["temp"] == -40
    assert parse("ss_1v71_m40C_rlow")["passives"] == "low"
    assert ".temp -40" in header("tt_1v80_m40C")


def test_unknown_corner_name_raises():
    with pytest.raises(ValueError):
        parse("nokit_1v80_25C")
    with pytest.raises(ValueError):
        parse("tt_180_25C")


def test_oscillator_kick_holds_one_ring_node_only_when_asked():
    assert ".ic v(xvco.n0)=0" in decks.oscillator(3, 0.85, kick=True)
    assert ".ic" not in decks.oscillator(3, 0.85)


def test_loop_deck_holds_the_pump_off_until_told():
    print("pump code stepped on at 50 ns, filter preset node by node")
    state = {node: 0.7 + 0.01 * index for index, node in enumerate(decks.PRESET_NODES)}
    body = decks.loop(band=6, preset=0.8, switch_at=50e-9, ref_delay=60e-9, state=state, pump_on=50e-9)
    instance = next(line for line in body.splitlines() if line.startswith("xpll ")).split()
    ports = dict(zip(decks.PLL_PORTS, instance[1:-1]))
    assert ports["cal"] == "tie_low" and ports["cp0"] == "tie_low" and ports["cp2"] == "tie_low"
    assert ports["cp1"] == "cp1" and ports["cp3"] == "cp3"
    assert "vsrc_cp1 src_cp1 0 pwl(0 0 5.0000e-08 0 5.0100e-08 {vdd})" in body
    assert "vsrc_cal" not in body
    assert "v(xpll.cpout)=0.700000" in body and "v(xpll.xfilter.r3b)=0.750000" in body


def test_loop_deck_keeps_a_plain_clock_without_a_lead_in():
    body = decks.loop(band=6, preset=0.8, switch_at=50e-9, ref_delay=60e-9)
    assert "vsrc_clock src_clock 0 pulse(0 {vdd} 6.000000e-08 1.500e-10 1.500e-10 9.850000e-09 2.000000e-08)" in body


def test_clock_steps_earlier_after_its_lead_in(tmp_path):
    print("two edges from 10 ns, then five 1 ns earlier, run in ngspice")
    body = decks.loop(band=6, preset=0.8, switch_at=5e-9, ref_delay=10e-9, lead_in=2, advance=1e-9,
                      stepped_edges=5)
    source = next(line for line in body.splitlines() if line.startswith("vsrc_clock "))
    deck = "\n".join(["clock source", ".param vdd=1.8", source, "r1 src_clock 0 1k", ".control",
                      "tran 1n 190n 0 1n", "wrdata clock.txt v(src_clock)", ".endc", ".end"])
    (tmp_path / "clock.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = np.loadtxt(tmp_path / "clock.txt")
    rising = measure.edges(data[:, 0], data[:, 1], 0.9)
    expected = np.array([10, 30, 49, 69, 89, 109, 129]) * 1e-9 + 75e-12
    assert data[-1, 1] == pytest.approx(0, abs=1e-9)
    assert rising == pytest.approx(expected, abs=2e-12)


def test_clock_refuses_a_step_that_does_not_fit():
    with pytest.raises(ValueError):
        decks.clock_source(10e-9, lead_in=3, advance=-1e-9, stepped_edges=4)
    with pytest.raises(ValueError):
        decks.clock_source(10e-9, lead_in=3, advance=12e-9, stepped_edges=4)
    with pytest.raises(ValueError):
        decks.clock_source(10e-9, lead_in=3, advance=1e-9)
