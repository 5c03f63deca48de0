# Tool folder tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from spikel import environment, runs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from header import header  # noqa: E402


def without(*names):
    return {key: value for key, value in os.environ.items() if key not in names}


@pytest.mark.parametrize("value", [None, "", "  "])
def test_missing_pdk_root_is_named(monkeypatch, tmp_path, value):
    print(f"PDK_ROOT as {value!r}")
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)

    # build a header and a kit cell list
    with pytest.raises(environment.MissingVariable, match="^PDK_ROOT is not set"):
        header("tt_1v80_25C")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("x1 a b sky130_fd_sc_hd__inv_1\n")
    with pytest.raises(environment.MissingVariable, match="PDK_ROOT"):
        runs.kit_cells("", netlist)


def test_set_pdk_root_is_used(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert f".include {tmp_path}/sky130A/libs.tech/combined/corners/ss.spice" in header("ss_1v71_125C")
    assert environment.pdk_root() == tmp_path


def test_missing_variable_stops_a_script_with_its_name():
    print("flow.py without FLOW_HOME")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py"), "--workdir", "unused"],
                            env=without("FLOW_HOME"), capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "FLOW_HOME is not set" in result.stderr
    assert not (ROOT / "unused").exists()

    print("header.py without PDK_ROOT")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "header.py"), "tt_1v80_25C"],
                            env=without("PDK_ROOT"), capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip() == "PDK_ROOT is not set: export PDK_ROOT as the folder that holds sky130A"


@pytest.mark.parametrize("target, name", [("layout", "PDK_ROOT"), ("flow", "FLOW_HOME")])
def test_make_names_the_missing_variable(target, name):
    print(f"make -n {target} without {name}")
    result = subprocess.run(["make", "-n", target], env=without(name, "MAKEFLAGS"), capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode != 0
    assert f"{name} is not set" in result.stderr


def test_simulations_at_once_by_hand_and_under_signoff(monkeypatch, tmp_path):
    print("by hand: the bench's own count, whatever OMP_NUM_THREADS says")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert environment.simulations_at_once(2) == 2
    assert environment.simulations_at_once(3) == 3

    print("under signoff: the cores that it holds for the run")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert environment.simulations_at_once(2) == 1
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    assert environment.simulations_at_once(2) == 3
    monkeypatch.delenv("OMP_NUM_THREADS")
    assert environment.simulations_at_once(2) == 1


@pytest.mark.parametrize("value", ["two", "0", "-1", "1.5"])
def test_simulations_at_once_refuses_a_garbled_core_count(monkeypatch, tmp_path, value):
    print(f"OMP_NUM_THREADS as {value!r} under signoff")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("OMP_NUM_THREADS", value)
    with pytest.raises(ValueError, match="OMP_NUM_THREADS"):
        environment.simulations_at_once(2)


def test_fit_takes_the_count(monkeypatch, tmp_path):
    from spikel import fit

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert fit.workers() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert fit.workers() == fit.WORKERS == 2
