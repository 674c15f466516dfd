# ------------------------------------------------------------------------------
# test_ngspice_run.py  Tests of the batch run and its restart point
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import ngspice  # noqa: E402

DECK = ("* ring\n.nodeset v(vdco_out)=0.57\nx1 a b ring\n.nodeset v(ph0)=0.57 v(ph1)=0\n"
        "* restart: .nodeset v(ph0)=0.285 v(ph1)=0.285\n.end\n")
OP_FAILURE = "Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
REACHED = "reached = 1.0e-08\n"


def fake_ngspice(monkeypatch, logs):
    """subprocess.run stand-in giving each call the next log; returns the decks it ran."""
    decks = []

    def run(command, cwd, **_):
        decks.append((Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, stdout=logs[len(decks) - 1], stderr="")

    monkeypatch.setattr(ngspice.subprocess, "run", run)
    return decks


# ---------------------------------------------------------------- restart point
def test_restart_swaps_the_first_nodeset_and_drops_the_comment():
    again = ngspice.restarted(DECK)
    assert again == "* ring\n.nodeset v(vdco_out)=0.57\nx1 a b ring\n.nodeset v(ph0)=0.285 v(ph1)=0.285\n.end\n"
    assert ngspice.restarted("* ring\n.nodeset v(ph0)=0.57\n.end\n") is None


def test_restart_away_from_its_nodeset_or_twice_fails():
    with pytest.raises(ngspice.SimulationError, match="not one line after"):
        ngspice.restarted("* ring\n.nodeset v(ph0)=0.57\nx1 a b ring\n* restart: .nodeset v(ph0)=0.3\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="not one line after"):
        ngspice.restarted(DECK + ".nodeset v(ph2)=0\n* restart: .nodeset v(ph2)=0.1\n")


# ---------------------------------------------------------------- runs
def test_failed_operating_point_runs_once_more_from_the_restart(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [OP_FAILURE, REACHED])
    log = ngspice.run(DECK, tmp_path, "ring", end_time=1e-8)
    assert log == REACHED
    assert decks[0] == DECK and ".nodeset v(ph0)=0.285 v(ph1)=0.285" in decks[1]
    assert "restart" not in decks[1] and ".nodeset v(vdco_out)=0.57" in decks[1] and "v(ph1)=0\n" not in decks[1]
    assert (tmp_path / "ring_first.log").read_text() == OP_FAILURE
    assert (tmp_path / "ring_first.sp").read_text() == DECK
    assert (tmp_path / "ring.sp").read_text() == decks[1]


def test_second_failure_of_the_operating_point_fails(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [OP_FAILURE, OP_FAILURE])
    with pytest.raises(ngspice.SimulationError, match="Transient op failed"):
        ngspice.run(DECK, tmp_path, "ring")
    assert len(decks) == 2


def test_other_failures_are_not_restarted(tmp_path, monkeypatch):
    collapse = "doAnalyses: TRAN:  Timestep too small; time = 2.2e-08, timestep = 2.5e-24\n"
    decks = fake_ngspice(monkeypatch, [collapse, REACHED])
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.run(DECK, tmp_path, "ring")
    assert len(decks) == 1


def test_operating_point_failure_without_a_restart_fails(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [OP_FAILURE, REACHED])
    with pytest.raises(ngspice.SimulationError, match="Transient op failed"):
        ngspice.run("* ring\n.nodeset v(ph0)=0.57\n.end\n", tmp_path, "ring")
    assert len(decks) == 1


def test_restarted_run_that_stops_early_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [OP_FAILURE, "reached = 5.0e-09\n"])
    with pytest.raises(ngspice.SimulationError, match="stopped at"):
        ngspice.run(DECK, tmp_path, "ring", end_time=1e-8)


# ---------------------------------------------------------------- last rounding step
TRAN = "* ring\n.tran 4.000e-13 1.683600e-08 0 2.000e-12\n.end\n"
ABORT = "\nrun simulation(s) aborted\nError: incomplete or empty netlist\n       or no \".plot\" lines\n"


def collapse(time, step, reached="reached = 1.683600000000e-08\n"):
    return (f'doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = {step}: trouble with node "vring#branch"'
            + ABORT + reached)


def test_refused_rounding_step_at_the_stop_passes(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [collapse("1.6836e-08", "2.5e-24")])
    log = ngspice.run(TRAN, tmp_path, "ring", end_time=1.6836e-08)
    assert "reached" in log


@pytest.mark.parametrize("log", [
    collapse("1.2e-08", "2.5e-24", "reached = 1.2e-08\n"),
    collapse("1.6836e-08", "1e-15"),
    collapse("1.6836e-08", "2.5e-24", ""),
    collapse("1.6836e-08", "2.5e-24", "reached = 1.5e-08\n"),
    collapse("1.6836e-08", "2.5e-24") + "Error: no such vector v(ph0)\n",
    collapse("1.6836e-08", "2.5e-24") + collapse("1.6836e-08", "2.5e-24"),
    collapse("garbled", "2.5e-24"),
])
def test_any_other_collapse_fails(tmp_path, monkeypatch, log):
    fake_ngspice(monkeypatch, [log])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(TRAN, tmp_path, "ring")


def test_rounding_step_of_a_deck_without_a_transient_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [collapse("1.6836e-08", "2.5e-24")])
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.run("* ring\n.end\n", tmp_path, "ring")
