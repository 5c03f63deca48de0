# Solver choice for decks with .ic

import subprocess

import pytest

from spikel import runs
from spikel.runs import SOLVERS, Corner, RunError

DECK = "vdd vdd 0 1.8\n.ic v(node)=0.4\n.options method=trap\n.control\ntran 1p 1n\n.endc"


@pytest.fixture
def simulated(monkeypatch, tmp_path):
    """A stand-in for ngspice whose operating point holds only for the settings in `holds`."""
    state = {"holds": set(), "runs": []}

    def run(corner, folder, name, body):
        solver = next(line for line in body.splitlines() if line.startswith(".options method=trap"))
        probe = "tran 1e-12 2e-12" in body
        state["runs"].append(("probe" if probe else "run", solver))
        text = "" if solver in state["holds"] else "Transient op started"
        return subprocess.CompletedProcess([], 0, text, "")

    monkeypatch.setattr(runs, "_write_and_run", run)
    monkeypatch.setattr(runs, "_CHOSEN", {})
    corner = Corner("ff_1v89_m40C", 1.89, -40.0, tmp_path / "h", tmp_path / "n", tmp_path, False)
    return corner, state


def test_probe_first_runs_once_with_the_first_setting_that_holds(simulated):
    corner, state = simulated
    state["holds"] = {SOLVERS[2]}
    print(f"only {SOLVERS[2]} holds")
    runs.run_deck(corner, "start", DECK, "loop", SOLVERS[1], probe_first=True)
    assert state["runs"] == [("probe", SOLVERS[1]), ("probe", SOLVERS[0]), ("probe", SOLVERS[2]),
                             ("run", SOLVERS[2])]


def test_probe_first_costs_one_probe_where_the_first_setting_holds(simulated):
    corner, state = simulated
    state["holds"] = {SOLVERS[1], SOLVERS[2]}
    runs.run_deck(corner, "start", DECK, "loop", SOLVERS[1], probe_first=True)
    assert state["runs"] == [("probe", SOLVERS[1]), ("run", SOLVERS[1])]


def test_without_probe_first_the_run_itself_tries_the_first_setting(simulated):
    corner, state = simulated
    state["holds"] = {SOLVERS[2]}
    runs.run_deck(corner, "start", DECK, "loop", SOLVERS[1])
    assert state["runs"] == [("run", SOLVERS[1]), ("probe", SOLVERS[0]), ("probe", SOLVERS[2]),
                             ("run", SOLVERS[2])]


def test_a_later_deck_of_the_circuit_reuses_the_setting(simulated):
    corner, state = simulated
    state["holds"] = {SOLVERS[3]}
    runs.run_deck(corner, "start", DECK, "loop", SOLVERS[1], probe_first=True)
    state["runs"].clear()
    runs.run_deck(corner, "again", DECK, "loop", SOLVERS[1], probe_first=True)
    assert state["runs"] == [("run", SOLVERS[3])]


def test_no_setting_that_holds_fails(simulated):
    corner, state = simulated
    with pytest.raises(RunError):
        runs.run_deck(corner, "start", DECK, "loop", SOLVERS[1], probe_first=True)
