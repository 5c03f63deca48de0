# Behavioural loop deck assembly

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import behavioural  # noqa: E402

from spikel.runs import BLOCKS  # noqa: E402


def definitions(text: str) -> list[str]:
    return [name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)]


def test_every_block_has_a_stand_in_with_the_real_ports():
    print("comparing the stand-ins' ports with spice/")
    models = behavioural.behavioural_models()
    for block in BLOCKS:
        real = (behavioural.ROOT / "spice" / f"{block}.spice").read_text()
        ports = re.search(rf"^\.subckt\s+{block}\s+(.*?)$", real, re.MULTILINE).group(1).split()
        assert models[block].splitlines()[0].split()[2:] == ports, block


def test_all_behavioural_uses_no_transistor():
    print("assembling the all-behavioural blocks")
    text = behavioural.assemble([])
    assert sorted(definitions(text)) == sorted(BLOCKS)
    assert "sky130_fd_pr__" not in text and "sky130_fd_sc_hd__" not in text


def test_swapped_block_uses_its_real_definition_only():
    print("assembling with loop_filter and pfd_cp on transistors")
    text = behavioural.assemble(["loop_filter", "pfd_cp"])
    names = definitions(text)
    assert names.count("loop_filter") == 1 and names.count("pfd_cp") == 1
    assert "pfd_cp_sink" in names and "XC2a zero vss sky130_fd_pr__cap_mim_m3_1" in text

    # the stand-ins are gone, the other blocks keep theirs
    assert "c2 zero vss 32.4p" not in text and "bpump" not in text
    assert "bphase" in text and "sky130_fd_pr__" not in text.split("* vco: behavioural")[1]


def test_unknown_block_is_refused():
    print("asking for a block that does not exist")
    with pytest.raises(ValueError, match="unknown block pump"):
        behavioural.assemble(["pump"])
