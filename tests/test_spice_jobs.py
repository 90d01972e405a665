# Simulation slot tests

import os

import pytest

from newel import spice


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()


def test_jobs_follow_newel_jobs_within_the_cores(monkeypatch):
    print(f"jobs: {cores()} cores here")
    monkeypatch.setenv("NEWEL_JOBS", "1")
    assert spice.jobs() == 1
    monkeypatch.setenv("NEWEL_JOBS", str(cores() + 5))
    assert spice.jobs() == cores()
    monkeypatch.delenv("NEWEL_JOBS")
    assert spice.jobs() == cores()


def test_garbled_job_count_fails(monkeypatch):
    for value in ("0", "-2", "two"):
        monkeypatch.setenv("NEWEL_JOBS", value)
        with pytest.raises(spice.SimulationError):
            spice.jobs()


def test_one_slot_pool_for_each_count(monkeypatch):
    monkeypatch.setenv("NEWEL_JOBS", "1")
    first = spice.slot()
    assert spice.slot() is first
    assert first.acquire(blocking=False)
    assert not spice.slot().acquire(blocking=False)
    first.release()


DIVIDER = """vsupply top 0 dc 1.2
rupper top middle 3k
rlower middle 0 1k
.control
op
let half = v(middle)
print half
quit
.endc
"""


def test_a_deck_returns_its_figures_and_its_processor_time(tmp_path, capsys):
    figures = spice.simulate("divider", "* divider", DIVIDER, folder=tmp_path, need=["half"], models=False)
    assert figures["half"] == pytest.approx(0.3, abs=1e-6)
    assert "spice: divider took" in capsys.readouterr().out


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="is not a valid resistor instance line, ignored"):
        spice.simulate("broken", "* broken", DIVIDER.replace("rlower middle 0 1k", "rlower middle"),
                       folder=tmp_path, need=["half"], models=False)


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no value for quarter"):
        spice.simulate("divider", "* divider", DIVIDER, folder=tmp_path, need=["quarter"], models=False)
