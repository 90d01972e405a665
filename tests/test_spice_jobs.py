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
