# Bench runs: solver settings after a fallback, and the start-up settings of runs by hand

import os
import stat
import time
from pathlib import Path

import pytest

from spikel import runs
from spikel.runs import Corner, RunError

# A stand-in for ngspice: it falls back unless the deck's options hold one of the words in
# $FAKE_CONVERGES, and a run that falls back then goes on for 30 s (1 s with $FAKE_RUNS_ON).
FAKE_NGSPICE = """#!/bin/sh
options=$(grep '^\\.options' run.sp)
echo "$options" >> ../tried.txt
for word in $FAKE_CONVERGES; do
    case "$options" in *"$word"*) echo "run with $options"; echo done > waves.txt; exit 0;; esac
done
echo "Note: Starting true gmin stepping" >&2
echo "Note: Transient op started" >&2
if [ -n "$FAKE_RUNS_ON" ]; then sleep 1; echo "ran on from zero"; else exec sleep 30; fi
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(runs, "kit_cells", lambda body, netlist: "")
    monkeypatch.setattr(runs, "_CHOSEN", {})
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    work = tmp_path / "work"
    work.mkdir()
    return Corner("tt_1v80_25C", 1.8, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", work, False)


DECK = "v1 a 0 1\nr1 a 0 1k\n.ic v(a)=1\n.options method=trap\n.control\ntran 1p 2p\n.endc\n"


def tried(corner: Corner) -> list[str]:
    return (corner.workdir / "tried.txt").read_text().splitlines()


def test_a_setting_that_converges_runs_once(fake, monkeypatch):
    monkeypatch.setenv("FAKE_CONVERGES", "klu")
    folder = runs.run_deck(fake, "start", DECK, "loop", runs.SOLVERS[1])
    assert tried(fake) == [runs.SOLVERS[1]]
    assert "run with" in (folder / "run.log").read_text()


def test_a_fallback_is_stopped_and_the_next_settings_run_in_order(fake, monkeypatch):
    print("KLU and plain fall back, the shunt converges")
    monkeypatch.setenv("FAKE_CONVERGES", "rshunt")
    began = time.monotonic()
    folder = runs.run_deck(fake, "start", DECK, "loop", runs.SOLVERS[1])
    assert time.monotonic() - began < 20, "a run that fell back was not stopped"
    assert tried(fake) == [runs.SOLVERS[1], runs.SOLVERS[0], runs.SOLVERS[2]]
    log = (folder / "run.log").read_text()
    assert "run with .options method=trap rshunt=1e12" in log and runs.FALLBACK not in log

    # a later deck of the same circuit starts from the setting found
    (fake.workdir / "tried.txt").unlink()
    runs.run_deck(fake, "ten_cycles", DECK, "loop", runs.SOLVERS[1])
    assert tried(fake) == [runs.SOLVERS[2]]


def test_no_setting_that_converges_is_an_error(fake, monkeypatch):
    monkeypatch.setenv("FAKE_CONVERGES", "nothing")
    with pytest.raises(RunError, match="no solver setting"):
        runs.run_deck(fake, "start", DECK, "loop")
    assert len(tried(fake)) == len(runs.SOLVERS)


def test_a_deck_without_ic_is_not_stopped(fake, monkeypatch):
    print("without .ic a fallback loses no preset, so the run goes on")
    monkeypatch.setenv("FAKE_CONVERGES", "nothing")
    deck = DECK.replace(".ic v(a)=1\n", "")
    monkeypatch.setenv("FAKE_RUNS_ON", "1")
    folder = runs.run_deck(fake, "plain", deck)
    assert "ran on from zero" in (folder / "run.log").read_text()



def test_a_run_by_hand_reads_signoffs_start_up_settings(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    (tmp_path / "block.spice").write_text(".subckt block a\n.ends\n")
    monkeypatch.setattr(runs, "block_source", lambda block: tmp_path / "block.spice")
    corner = runs.corner_from_environment("ss_1v71_125C", "probe")
    print(f"corner {corner.name} in {corner.workdir}, start-up in {os.environ['SPICE_USERINIT_DIR']}")
    assert not corner.under_signoff
    lines = (tmp_path / "build" / "spice" / ".spiceinit").read_text().splitlines()
    assert os.environ["SPICE_USERINIT_DIR"] == str(tmp_path / "build" / "spice")
    assert "set ngbehavior=hsa" in lines and "set num_threads=1" in lines


def test_a_start_up_folder_that_is_set_already_is_kept(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "own"))
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    (tmp_path / "block.spice").write_text(".subckt block a\n.ends\n")
    monkeypatch.setattr(runs, "block_source", lambda block: tmp_path / "block.spice")
    runs.corner_from_environment("tt_1v80_25C", "probe")
    print(f"start-up folder {os.environ['SPICE_USERINIT_DIR']}")
    assert os.environ["SPICE_USERINIT_DIR"] == str(tmp_path / "own")


def test_the_start_up_file_is_rewritten_when_it_differs(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=ps\n")
    runs.start_up_folder(tmp_path)
    print((tmp_path / ".spiceinit").read_text())
    assert (tmp_path / ".spiceinit").read_text().splitlines() == runs.START_UP


def test_a_plain_deck_run_by_hand_reads_signoffs_start_up_settings(monkeypatch, tmp_path):
    import subprocess
    import sys
    sys.path.insert(0, str(runs.ROOT / "scripts"))
    import run_deck
    seen = {}

    def fake_run(command, cwd, capture_output, text, env):
        seen["start_up"] = (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text().splitlines()
        return subprocess.CompletedProcess(command, 0, "offset = 1.5\n", "")

    deck = tmp_path / "probe.sp"
    deck.write_text("probe\n.end\n")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(run_deck, "assemble", lambda deck, corner, extracted: "probe\n.end\n")
    monkeypatch.setattr(run_deck.subprocess, "run", fake_run)
    monkeypatch.setattr(sys, "argv", ["run_deck.py", str(deck), "--out", str(tmp_path / "out")])
    assert run_deck.main() == 0
    print(seen["start_up"])
    assert seen["start_up"] == runs.START_UP
