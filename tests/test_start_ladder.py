# ----------------------------------------------------------------------------
# test_start_ladder.py  Shunt ladder of the slow blocks' operating point
# ----------------------------------------------------------------------------
"""benches/ngspice.solved climbs a ladder of node shunts until an operating
point converges. Runs of one deck name that start together wait for the first
run's climb and start where it ended; a climb that fails leaves the next run
to climb itself."""

import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ngspice  # noqa: E402

DECK = """ladder test
v1 vdd 0 0.7
.options method=trap
.tran 1p 1p 0 1p
.control
run
echo BENCH_DONE
.endc
.end
"""
FAILED = "Error: The operating point could not be simulated successfully.\n"


def shunt_of(text):
    """The shunt that a deck's options line sets, or None."""
    line = next(line for line in text.splitlines() if line.startswith(".options method=trap"))
    return line.split("trap", 1)[1].strip() or None


@pytest.fixture
def ladder(monkeypatch):
    """A fake ngspice whose operating point converges from the given shunt on; each call is recorded by thread."""
    state = {"converges": "rshunt=1e10", "calls": [], "hold": None, "broken": set()}
    order = list(ngspice.START_SHUNTS)

    def run_once(text, folder, name):
        shunt = shunt_of(text)
        state["calls"].append((threading.current_thread().name, name, shunt))
        if state["hold"] is not None and threading.current_thread().name == "first":
            state["hold"].wait(5)
        if threading.current_thread().name in state["broken"]:
            raise ngspice.BenchError("ngspice exited 1")
        converged = name.endswith("_stronger") or (
            state["converges"] in order and order.index(shunt) >= order.index(state["converges"]))
        log = "BENCH_DONE\n" if converged else FAILED
        (Path(folder) / f"{name}.log").write_text(log)
        return log

    monkeypatch.setattr(ngspice, "_run_once", run_once)
    monkeypatch.setattr(ngspice, "first_point", lambda path: {"v(vdd)": 0.7})
    monkeypatch.setattr(ngspice, "_start_shunt", {})
    monkeypatch.setattr(ngspice, "_start_probes", {})
    return state


def solve_in(thread_name, folder, results):
    def target():
        try:
            ngspice.solved(DECK, folder, "start", "start.raw")
            results[thread_name] = "solved"
        except Exception as error:  # noqa: BLE001 - any error is the thread's result
            results[thread_name] = str(error)
    return threading.Thread(target=target, name=thread_name)


def first_tries(calls, thread_name):
    return [shunt for thread, name, shunt in calls if thread == thread_name and name == "start"]


def run_side_by_side(ladder, tmp_path):
    """Two runs of one name: the second starts while the first is still in its first solve."""
    ladder["hold"] = threading.Event()
    results = {}
    first = solve_in("first", tmp_path / "a", results)
    second = solve_in("second", tmp_path / "b", results)
    first.start()
    while not ladder["calls"]:
        time.sleep(0.01)
    second.start()
    time.sleep(0.2)
    waited = first_tries(ladder["calls"], "second") == []
    ladder["hold"].set()
    first.join(10)
    second.join(10)
    return results, waited


def test_second_run_waits_and_starts_from_the_first_runs_shunt(ladder, tmp_path):
    results, waited = run_side_by_side(ladder, tmp_path)
    assert results == {"first": "solved", "second": "solved"}
    assert waited
    assert first_tries(ladder["calls"], "first") == [None, "rshunt=1e12", "rshunt=1e11", "rshunt=1e10", "rshunt=1e10"]
    assert first_tries(ladder["calls"], "second") == ["rshunt=1e10", "rshunt=1e10"]


def test_unshunted_answer_lets_the_second_run_start_unshunted(ladder, tmp_path):
    ladder["converges"] = None
    results, waited = run_side_by_side(ladder, tmp_path)
    assert results == {"first": "solved", "second": "solved"}
    assert first_tries(ladder["calls"], "first") == [None]
    assert first_tries(ladder["calls"], "second") == [None]


def test_failed_climb_leaves_the_next_run_to_climb_itself(ladder, tmp_path):
    ladder["broken"].add("first")
    results, waited = run_side_by_side(ladder, tmp_path)
    assert waited
    assert results["first"] == "ngspice exited 1"
    assert results["second"] == "solved"
    assert first_tries(ladder["calls"], "second") == [None, "rshunt=1e12", "rshunt=1e11", "rshunt=1e10", "rshunt=1e10"]
    assert ngspice._start_probes == {}


def test_ladder_that_never_converges_fails(ladder, tmp_path):
    ladder["converges"] = "rshunt=1e9"
    with pytest.raises(ngspice.BenchError, match="failed with every shunt"):
        ngspice.solved(DECK, tmp_path, "start", "start.raw")
    assert ngspice._start_probes == {}
    assert "start" not in ngspice._start_shunt


def test_later_run_starts_from_the_remembered_shunt(ladder, tmp_path):
    ngspice.solved(DECK, tmp_path / "a", "start", "start.raw")
    ladder["calls"].clear()
    ngspice.solved(DECK, tmp_path / "b", "start", "start.raw")
    assert first_tries(ladder["calls"], "MainThread") == ["rshunt=1e10", "rshunt=1e10"]
    ladder["calls"].clear()
    ngspice.solved(DECK, tmp_path / "c", "other", "other.raw")
    assert [shunt for _, name, shunt in ladder["calls"] if name == "other"][0] is None
