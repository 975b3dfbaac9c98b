# ----------------------------------------------------------------------------
# test_spare.py  Tests of the idle-core queue of the benches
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
