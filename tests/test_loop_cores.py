# ----------------------------------------------------------------------------
# test_loop_cores.py  Idle cores of a bench pinned to its own cores
# ----------------------------------------------------------------------------
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spare  # noqa: E402


def test_bench_thread_takes_one_pinned_core():
    assert spare.reserved_idle(2, 0) == pytest.approx(1.0)
    assert spare.reserved_idle(4, 1) == pytest.approx(2.0)


def test_each_spare_run_takes_one_more():
    assert spare.reserved_idle(2, 1) < spare.IDLE_SHARE <= spare.reserved_idle(2, 0)
    assert spare.reserved_idle(3, 2) < spare.reserved_idle(3, 1)


def test_one_pinned_core_leaves_none_idle():
    assert spare.reserved_idle(1, 0) < spare.IDLE_SHARE


@pytest.mark.parametrize("pinned, running", [(0, 0), (2, -1)])
def test_impossible_counts_fail(pinned, running):
    with pytest.raises(spare.SpareError):
        spare.reserved_idle(pinned, running)


def polled_until(condition, tries=500):
    """True once condition holds, trying a fixed number of times: a loaded machine only makes it slower."""
    for _ in range(tries):
        if condition():
            return True
        time.sleep(0.01)
    return False


def test_two_pinned_cores_run_one_call_beside_the_bench():
    pool = spare.Spare(poll=0.01)
    pool.idle = lambda: spare.reserved_idle(2, pool.running)
    release = threading.Event()
    tasks = [pool.submit(lambda: (release.wait(5), threading.current_thread().name)[1]) for _ in range(2)]
    assert polled_until(lambda: tasks[0].state == "spare")
    time.sleep(0.2)
    assert [task.state for task in tasks] == ["spare", "queued"]
    release.set()
    names = [pool.result(task) for task in tasks]
    assert names[0] != threading.current_thread().name


def test_first_call_takes_the_next_idle_core():
    readings = iter([0.0, 0.0, 1.0])
    ready = threading.Event()
    pool = spare.Spare(poll=0.01, idle=lambda: next(readings, 0.0) if ready.is_set() else 0.0)
    release = threading.Event()
    fits = [pool.submit(release.wait, 5) for _ in range(2)]
    settling = pool.submit_first(release.wait, 5)
    ready.set()
    assert polled_until(lambda: settling.state == "spare")
    time.sleep(0.2)
    assert settling.state == "spare"
    assert [task.state for task in fits] == ["queued", "queued"]
    release.set()
    assert all(pool.result(task) for task in fits + [settling])


def test_plain_calls_keep_their_order():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    tasks = [pool.submit(lambda value: value, value) for value in range(3)]
    assert pool.queue == tasks
    first = pool.submit_first(lambda: "first")
    assert pool.queue == [first] + tasks
    assert [pool.result(task) for task in [first] + tasks] == ["first", 0, 1, 2]
