"""How a bench's ngspice runs share the machine."""

import os
import subprocess
import threading
import time

import pytest

from impcdc import ngspice


def counting_run(log):
    """A stand-in for one ngspice run that records how many of the bench's runs overlap it."""
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def run(name, text):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.05)
        with lock:
            state["now"] -= 1
        log.append(name)
        return text

    return run, state


def most_side_by_side(monkeypatch, others, count=6, workers=3):
    """Runs count stand-in jobs on an 8-core machine with others ngspice runs of other benches."""
    log = []
    run, state = counting_run(log)
    real_sleep = time.sleep
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(ngspice, "other_runs", lambda: others)
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    # the bench's one-second wait for a free core, shortened
    monkeypatch.setattr(ngspice.time, "sleep", lambda seconds: real_sleep(min(seconds, 0.01)))
    jobs = [(f"job{index}", f"text{index}") for index in range(count)]
    assert ngspice.run_all(jobs, workers) == [text for _, text in jobs]
    return state["most"]


def test_runs_side_by_side_on_an_idle_machine(monkeypatch):
    assert most_side_by_side(monkeypatch, others=0) == 3


def test_one_run_at_a_time_on_a_full_machine(monkeypatch):
    assert most_side_by_side(monkeypatch, others=8) == 1


def test_runs_fill_the_free_cores_only(monkeypatch):
    assert most_side_by_side(monkeypatch, others=6, workers=4) == 2


def test_a_failed_run_is_raised(monkeypatch):
    def run(name, text):
        raise ngspice.SimulationError(f"{name}: ngspice failed")

    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(ngspice, "other_runs", lambda: 0)
    with pytest.raises(ngspice.SimulationError, match="job1"):
        ngspice.run_all([("job1", "x"), ("job2", "y")], 2)


def test_other_runs_counts_an_ngspice_that_this_process_did_not_start(tmp_path):
    # a child of this process is the bench's own run and is not counted
    deck = tmp_path / "idle.sp"
    deck.write_text("idle\nv1 a 0 1\nr1 a 0 1k\n.control\nshell sleep 3\n.endc\n.end\n")
    before = ngspice.other_runs()
    child = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    try:
        time.sleep(0.5)
        assert ngspice.other_runs() == before
        outer = subprocess.Popen(["bash", "-c", f"ngspice -b {deck} > /dev/null 2>&1; true"])
        time.sleep(0.5)
        assert ngspice.other_runs() == before + 1
        outer.wait(timeout=30)
    finally:
        child.wait(timeout=30)
