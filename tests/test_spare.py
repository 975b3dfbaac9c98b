# ----------------------------------------------------------------------------
# test_spare.py  Tests of the benches' queue of independent runs
# ----------------------------------------------------------------------------
import os
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spare  # noqa: E402

# user nice system idle iowait irq softirq steal guest guest_nice, in ticks
STAT = "cpu  100 20 30 400 50 5 5 10 7 0\ncpu0 50 10 15 200 25 2 3 5 3 0\nintr 12345\n"


# ---------------------------------------------------------------- machine load
def test_busy_seconds_leave_out_idle_and_iowait():
    assert spare.machine_busy_seconds(STAT, ticks=100) == pytest.approx(1.70)


def test_busy_seconds_count_ticks_per_second():
    assert spare.machine_busy_seconds(STAT, ticks=50) == pytest.approx(3.40)


@pytest.mark.parametrize("text", ["cpu  100 20 x 400 50\n", "cpu  100 20 30\n", "intr 12345\n", ""])
def test_garbled_stat_fails(text):
    with pytest.raises(spare.SpareError):
        spare.machine_busy_seconds(text, ticks=100)


def test_idle_cores_from_busy_time():
    assert spare.idle_cores(busy=2.0, wall=1.0, count=8) == pytest.approx(6.0)
    assert spare.idle_cores(busy=1.0, wall=2.0, count=8) == pytest.approx(7.5)


def test_idle_cores_need_an_interval():
    with pytest.raises(spare.SpareError):
        spare.idle_cores(busy=1.0, wall=0.0, count=8)


def test_cgroup_quota_caps_the_cores(tmp_path):
    (tmp_path / "cpu.max").write_text("200000 100000\n")
    assert spare.cores(tmp_path) == min(2, len(os.sched_getaffinity(0)))
    (tmp_path / "cpu.max").write_text("max 100000\n")
    assert spare.cores(tmp_path) == len(os.sched_getaffinity(0))


def test_cgroup_usage_is_read_in_seconds(tmp_path):
    (tmp_path / "cpu.max").write_text("400000 100000\n")
    (tmp_path / "cpu.stat").write_text("usage_usec 2500000\nuser_usec 2000000\n")
    assert spare.busy_seconds(tmp_path, tmp_path / "stat") == pytest.approx(2.5)
    (tmp_path / "cpu.stat").write_text("user_usec 2000000\n")
    with pytest.raises(spare.SpareError):
        spare.busy_seconds(tmp_path, tmp_path / "stat")


def test_machine_time_without_a_quota(tmp_path):
    (tmp_path / "stat").write_text(STAT)
    assert spare.busy_seconds(tmp_path, tmp_path / "stat") == pytest.approx(spare.machine_busy_seconds(STAT))


# ---------------------------------------------------------------- queue
def test_full_machine_runs_every_call_in_the_callers_thread():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    tasks = [pool.submit(lambda value: (value, threading.current_thread().name), value) for value in range(3)]
    time.sleep(0.1)
    assert [pool.result(task) for task in tasks] == [(value, threading.current_thread().name) for value in range(3)]


def test_idle_cores_take_queued_calls_beside_each_other():
    pool = spare.Spare(poll=0.01, idle=lambda: 8.0)
    started, release = [], threading.Event()

    def hold(value):
        started.append(value)
        release.wait(5)
        return value * 10, threading.current_thread().name

    tasks = [pool.submit(hold, value) for value in range(3)]
    for _ in range(200):
        if len(started) == 3:
            break
        time.sleep(0.01)
    assert sorted(started) == [0, 1, 2]
    release.set()
    found = [pool.result(task) for task in tasks]
    assert [value for value, _ in found] == [0, 10, 20]
    assert all(name.startswith("spare-") for _, name in found)


def test_an_error_reaches_the_caller():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)

    def fail():
        raise ValueError("no edges")

    with pytest.raises(ValueError, match="no edges"):
        pool.result(pool.submit(fail))


def test_an_unreadable_load_keeps_calls_in_the_callers_thread():
    def unreadable():
        raise spare.SpareError("no cpu line")

    pool = spare.Spare(poll=0.01, idle=unreadable)
    task = pool.submit(lambda: threading.current_thread().name)
    time.sleep(0.1)
    assert pool.result(task) == threading.current_thread().name


def test_a_dropped_call_never_runs():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    ran = []
    task = pool.submit(ran.append, 1)
    pool.drop(task)
    time.sleep(0.05)
    assert ran == [] and task.state == "dropped"


# ---------------------------------------------------------------- reserved threads
def holding():
    """A call that waits for release, and the most calls seen running at once."""
    lock, release = threading.Lock(), threading.Event()
    seen = {"now": 0, "most": 0}

    def hold(value):
        with lock:
            seen["now"] += 1
            seen["most"] = max(seen["most"], seen["now"])
        release.wait(5)
        with lock:
            seen["now"] -= 1
        return value, threading.current_thread().name

    return hold, release, seen


def wait_for(condition, tries=200):
    for _ in range(tries):
        if condition():
            return True
        time.sleep(0.01)
    return False


def test_a_reserved_call_starts_on_a_full_machine():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    pool.reserve(1)
    hold, release, _ = holding()
    tasks = [pool.submit(hold, value) for value in range(2)]
    assert tasks[0].state == "reserved"
    time.sleep(0.1)
    assert tasks[1].state == "queued"
    release.set()
    found = [pool.result(task) for task in tasks]
    assert [value for value, _ in found] == [0, 1]
    assert found[0][1].startswith("reserved-")


def test_an_unreserved_call_waits_for_an_idle_core():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    task = pool.submit(lambda: threading.current_thread().name)
    time.sleep(0.1)
    assert task.state == "queued"
    assert pool.result(task) == threading.current_thread().name


def test_the_reserved_count_is_never_exceeded():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    pool.reserve(2)
    hold, release, seen = holding()
    tasks = [pool.submit(hold, value) for value in range(5)]
    assert [task.state for task in tasks] == ["reserved", "reserved", "queued", "queued", "queued"]
    time.sleep(0.1)
    assert seen["most"] == 2
    release.set()
    assert wait_for(lambda: all(task.done.is_set() for task in tasks))
    assert seen["most"] == 2 and pool.holding == 0 and pool.running == 0
    assert [pool.result(task)[0] for task in tasks] == [0, 1, 2, 3, 4]
    assert all(pool.result(task)[1].startswith("reserved-") for task in tasks)


def test_a_freed_reserved_thread_takes_the_next_call_at_once():
    pool = spare.Spare(poll=60.0, idle=lambda: 0.0)
    pool.reserve(1)
    first = pool.submit(lambda: "first")
    second = pool.submit(lambda: threading.current_thread().name)
    assert wait_for(second.done.is_set)
    assert pool.result(first) == "first"
    assert pool.result(second).startswith("reserved-")


def test_idle_cores_add_to_the_reserved_threads():
    pool = spare.Spare(poll=0.01, idle=lambda: 8.0)
    pool.reserve(1)
    hold, release, seen = holding()
    tasks = [pool.submit(hold, value) for value in range(3)]
    assert wait_for(lambda: seen["now"] == 3)
    assert sorted(task.state for task in tasks) == ["reserved", "spare", "spare"]
    release.set()
    assert [pool.result(task)[0] for task in tasks] == [0, 1, 2]


def test_an_error_in_a_reserved_call_reaches_the_caller():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    pool.reserve(1)

    def fail():
        raise ValueError("no edges")

    task = pool.submit(fail)
    assert task.state == "reserved"
    assert wait_for(task.done.is_set)
    with pytest.raises(ValueError, match="no edges"):
        pool.result(task)
    assert pool.holding == 0


def test_a_finished_spare_call_is_done_only_once_its_counts_are_settled():
    # The pool's lock is held while the call returns: its waiter must not
    # wake before the thread has given back its reserved place.
    pool = spare.Spare(poll=60.0, idle=lambda: 0.0)
    pool.reserve(1)
    go = threading.Event()
    task = pool.submit(go.wait)
    with pool.lock:
        go.set()
        time.sleep(0.1)
        assert not task.done.is_set()
    assert wait_for(task.done.is_set)
    assert pool.holding == 0 and pool.running == 0


@pytest.mark.parametrize("count", [-1, spare.SPARE_THREADS + 1])
def test_impossible_reservations_fail(count):
    with pytest.raises(spare.SpareError):
        spare.Spare(poll=0.01, idle=lambda: 0.0).reserve(count)


# ---------------------------------------------------------------- gather
def test_gather_runs_queued_calls_here_in_any_order_of_results():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    tasks = [pool.submit(lambda value: (value, threading.current_thread().name), value) for value in (3, 1, 2)]
    assert pool.gather(tasks) == [(value, threading.current_thread().name) for value in (3, 1, 2)]
    assert pool.queue == []


def test_gather_shares_the_calls_with_the_reserved_threads():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    pool.reserve(1)
    release = threading.Event()

    def hold(value):
        if threading.current_thread().name.startswith("reserved-"):
            release.wait(5)
        return value, threading.current_thread().name

    tasks = [pool.submit(hold, value) for value in range(4)]
    assert tasks[0].state == "reserved"
    here = threading.current_thread().name
    threading.Timer(0.2, release.set).start()
    found = pool.gather(tasks)
    assert [value for value, _ in found] == [0, 1, 2, 3]
    assert found[0][1].startswith("reserved-")
    assert [name for _, name in found[1:]] == [here, here, here]


def test_gather_leaves_other_calls_queued():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    other = pool.submit(lambda: "other")
    tasks = [pool.submit(lambda value: value, value) for value in range(2)]
    assert pool.gather(tasks) == [0, 1]
    assert other.state == "queued" and pool.queue == [other]


def test_gather_stops_at_an_error_and_raises_it():
    pool = spare.Spare(poll=0.01, idle=lambda: 0.0)
    ran = []

    def step(value):
        ran.append(value)
        if value == 1:
            raise ValueError(f"band {value} unmeasured")
        return value

    tasks = [pool.submit(step, value) for value in range(3)]
    with pytest.raises(ValueError, match="band 1 unmeasured"):
        pool.gather(tasks)
    assert ran == [0, 1] and tasks[2].state == "queued"
