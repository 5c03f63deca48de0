# Extracted netlist check

import re
from pathlib import Path

import pytest

from spikel.netlists import NetlistError, require_extracted

CASES = Path(__file__).parent / "cases" / "netlists"


def test_extracted_block_passes_with_its_wiring():
    found = require_extracted(CASES / "extracted.spice")
    assert found["devices"] == 2
    assert found["wiring_fF"] == pytest.approx(5.0, rel=1e-9)


def test_schematic_block_fails():
    with pytest.raises(NetlistError, match="not extracted"):
        require_extracted(CASES / "schematic.spice")


def test_flat_netlist_without_capacitance_fails():
    with pytest.raises(NetlistError, match="no wiring"):
        require_extracted(CASES / "bare.spice")


def test_missing_file_and_missing_cell_fail(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        require_extracted(tmp_path / "none.spice")
    with pytest.raises(NetlistError, match="no subcircuit"):
        require_extracted(CASES / "extracted.spice", "vco")


def test_garbled_netlists_fail(tmp_path):
    unended = tmp_path / "unended.spice"
    unended.write_text(".subckt pfd_cp a b\nX0 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 a b 1f\n")
    with pytest.raises(NetlistError, match="no .ends"):
        require_extracted(unended)
    twice = tmp_path / "twice.spice"
    twice.write_text((CASES / "extracted.spice").read_text() * 2)
    with pytest.raises(NetlistError, match="twice"):
        require_extracted(twice)
    short = tmp_path / "short.spice"
    short.write_text(".subckt pfd_cp a b\nX0 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 a b\n.ends\n")
    with pytest.raises(NetlistError, match="unreadable"):
        require_extracted(short)


def _corner(tmp_path, text):
    from spikel.runs import Corner
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return Corner("tt_1v80_25C", 1.8, 25.0, tmp_path / "header.spice", netlist, tmp_path, True)


def test_schematic_loads_join_the_drawn_block(tmp_path):
    from spikel.runs import with_schematic_loads
    corner = with_schematic_loads(_corner(tmp_path, (CASES / "extracted.spice").read_text()),
                                  ["loop_filter", "window_comparator"])
    text = corner.netlist.read_text()
    assert corner.netlist != tmp_path / "cells.spice"
    assert "extracted by Magic" in text
    assert ".subckt loop_filter" in text and ".subckt window_comparator" in text
    assert ".subckt vco " not in text
    require_extracted(corner.netlist)


def test_schematic_load_never_replaces_a_supplied_block(tmp_path):
    from spikel.runs import RunError, with_schematic_loads
    supplied = ".subckt loop_filter a b\nR1 a b 1k\n.ends loop_filter\n"
    with pytest.raises(RunError, match="loop_filter already"):
        with_schematic_loads(_corner(tmp_path, supplied), ["bias", "loop_filter"])


def test_switch_probes_follow_the_nets_and_the_drawn_direction():
    from spikel.netlists import probe_sum, switch_probes
    probes = switch_probes(CASES / "switches.spice")
    assert probes["up"] == [("@m.xpump.x3.msky130_fd_pr__pfet_01v8_lvt[id]", -1.0),
                            ("@m.xpump.x7.msky130_fd_pr__pfet_01v8_lvt[id]", 1.0)]
    assert probes["down"] == [("@m.xpump.x9.msky130_fd_pr__nfet_01v8_lvt[id]", 1.0)]
    assert probe_sum(probes["up"]).startswith("(-1 * @m.xpump.x3.")
    assert "+1" not in probe_sum(probes["up"])


def test_switch_probes_on_the_schematic(tmp_path):
    from spikel.netlists import switch_probes
    probes = switch_probes(Path(__file__).resolve().parent.parent / "spice" / "pfd_cp.spice")
    assert probes["up"] == [("@m.xpump.xswp_out.msky130_fd_pr__pfet_01v8_lvt[id]", 1.0)]
    assert probes["down"] == [("@m.xpump.xswn_out.msky130_fd_pr__nfet_01v8_lvt[id]", 1.0)]


def test_switch_probes_fail_without_a_switch():
    from spikel.netlists import switch_probes
    with pytest.raises(NetlistError, match="steering switch"):
        switch_probes(CASES / "extracted.spice")


def test_buffer_sources_on_both_netlists():
    from spikel.netlists import buffer_sources
    assert buffer_sources(CASES / "switches.spice") == [".xpump.x11.", ".xpump.x12."]
    schematic = Path(__file__).resolve().parent.parent / "spice" / "pfd_cp.spice"
    assert buffer_sources(schematic) == [".xpump.xbuf."]
    with pytest.raises(NetlistError, match="buffer"):
        buffer_sources(CASES / "extracted.spice")


def test_probe_sum_is_an_expression_that_ngspice_reads(tmp_path):
    import subprocess
    from spikel.netlists import probe_sum
    deck = tmp_path / "probe.sp"
    deck.write_text("\n".join([
        "* probe sum", "v1 a 0 1", "m1 a a 0 0 nm w=1u l=1u", ".model nm nmos level=1", ".control", "op",
        f"let one = {probe_sum([('@m1[id]', 1.0)])}",
        f"let none = {probe_sum([('@m1[id]', 1.0), ('@m1[id]', -1.0)])}",
        "print one none", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    printed = dict(re.findall(r"^(one|none) = (\S+)", result.stdout, re.MULTILINE))
    assert "rror" not in result.stdout + result.stderr
    assert float(printed["one"]) == pytest.approx(1e-5, rel=1e-3)
    assert abs(float(printed["none"])) < 1e-12
