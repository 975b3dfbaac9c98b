# ----------------------------------------------------------------------------
# spare.py  Independent bench runs on reserved threads and idle cores
# ----------------------------------------------------------------------------
"""Queue of independent runs, on reserved threads and on cores the machine leaves idle.

signoff gives each bench point one core. A bench queues runs that do not
depend on each other with submit(), and asks for each result in its own order.
A run still queued when its result is asked for runs at once in the bench's
own thread, so a bench never waits on an idle core. gather() does the same for
a list of runs, taking each one still queued in turn.

A bench may reserve() a few threads, a constant of the bench. A reserved
thread takes the next queued run as soon as it is free, whatever the load of
the machine. Beyond them a queued run starts in a spare thread only while the
machine has an idle core, at most one for each poll. While the sign-off runs
its bench points side by side the machine shows no idle core, so without a
reservation a bench with independent chains ran them one after another and
set the sign-off's wall time. Each run writes its own folder, and its figures
do not depend on the thread that ran it.
"""

import os
import threading
import time
from pathlib import Path

SPARE_THREADS = 7
POLL_SECONDS = 2.0
# A core counts as idle when under 80% of it was busy over the last poll.
IDLE_SHARE = 0.8
CGROUP = Path("/sys/fs/cgroup")
PROC_STAT = Path("/proc/stat")


class SpareError(Exception):
    pass


# ---------------------------------------------------------------- machine load
def cores(cgroup=CGROUP):
    """Cores this process may use: its affinity, capped by a cgroup CPU quota."""
    count = len(os.sched_getaffinity(0))
    limit = cgroup / "cpu.max"
    if limit.is_file():
        quota, period = (limit.read_text().split() + ["100000"])[:2]
        if quota != "max":
            count = min(count, max(1, int(int(quota) / int(period))))
    return count


def busy_seconds(cgroup=CGROUP, stat=PROC_STAT):
    """CPU seconds used so far: the cgroup's usage where it has a quota, else the machine's non-idle time."""
    limit, usage = cgroup / "cpu.max", cgroup / "cpu.stat"
    if limit.is_file() and usage.is_file():
        for line in usage.read_text().splitlines():
            key, _, value = line.partition(" ")
            if key == "usage_usec":
                return int(value) / 1e6
        raise SpareError(f"{usage} has no usage_usec line")
    return machine_busy_seconds(stat.read_text())


def machine_busy_seconds(text, ticks=os.sysconf("SC_CLK_TCK")):
    """Non-idle CPU seconds of every core from the text of /proc/stat (idle and iowait left out)."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "cpu":
            try:
                counts = [int(word) for word in words[1:]]
            except ValueError as error:
                raise SpareError(f"unreadable cpu line in /proc/stat: {line!r}") from error
            if len(counts) < 5:
                raise SpareError(f"the cpu line of /proc/stat holds {len(counts)} counts, at least 5 needed")
            return (sum(counts[:8]) - counts[3] - counts[4]) / ticks
    raise SpareError("/proc/stat has no cpu line")


def idle_cores(busy, wall, count):
    """Cores left idle over an interval of wall seconds in which busy CPU seconds were used."""
    if wall <= 0:
        raise SpareError(f"an interval of {wall} s")
    return count - busy / wall


def reserved_idle(pinned, running):
    """Idle cores of a bench pinned to its own cores: the bench's own thread and each spare run take one.

    Processes that are not pinned move onto any core, so the load of the
    pinned cores says nothing of what the bench may still start.
    """
    if pinned < 1 or running < 0:
        raise SpareError(f"{pinned} pinned cores and {running} spare runs")
    return float(pinned - 1 - running)


# ---------------------------------------------------------------- queue
class Task:
    """One queued call and, once it has run, its value or its exception."""

    def __init__(self, function, args, kwargs):
        self.function, self.args, self.kwargs = function, args, kwargs
        self.state = "queued"
        self.reserved = False
        self.done = threading.Event()
        self.value = self.error = None
        self.thread = None

    def execute(self, finish=True):
        """Run the call; finish=False leaves done unset, for a pool that settles its counts first."""
        self.thread = threading.current_thread().name
        try:
            self.value = self.function(*self.args, **self.kwargs)
        except BaseException as error:  # handed to whoever asks for the result
            self.error = error
        finally:
            if finish:
                self.done.set()


class Spare:
    """Runs submitted calls on reserved threads and idle cores; result() runs a call itself where none has started it."""

    def __init__(self, threads=SPARE_THREADS, poll=POLL_SECONDS, idle=None):
        self.threads, self.poll = threads, poll
        self.idle = idle or self._measured_idle
        self.lock = threading.Lock()
        self.queue, self.running = [], 0
        self.reserved = self.holding = 0
        self.dispatcher = None
        self.last = None

    def reserve(self, count):
        """Let count spare threads take queued calls at once, whatever the machine's load."""
        if not 0 <= count <= self.threads:
            raise SpareError(f"{count} reserved threads, 0 to {self.threads} allowed")
        with self.lock:
            self.reserved = count
            self._start_reserved()

    def submit(self, function, *args, **kwargs):
        return self._enqueue(Task(function, args, kwargs), first=False)

    def submit_first(self, function, *args, **kwargs):
        """submit(), ahead of every queued call: for a long run on the bench's critical path."""
        return self._enqueue(Task(function, args, kwargs), first=True)

    def _enqueue(self, task, first):
        with self.lock:
            self.queue.insert(0 if first else len(self.queue), task)
            self._start_reserved()
            if self.dispatcher is None:
                self.dispatcher = threading.Thread(target=self._dispatch, name="spare-dispatch", daemon=True)
                self.dispatcher.start()
        return task

    def result(self, task):
        with self.lock:
            inline = task.state == "queued"
            if inline:
                self.queue.remove(task)
                task.state = "inline"
        if inline:
            task.execute()
        task.done.wait()
        if task.error is not None:
            raise task.error
        return task.value

    def gather(self, tasks):
        """Results of tasks in their order; this thread runs each one still queued while the others run elsewhere.

        A failed call stops the inline runs, and its error is raised once
        every call ahead of it has its result.
        """
        tasks = list(tasks)
        while True:
            with self.lock:
                task = next((task for task in tasks if task.state == "queued"), None)
                if task is None:
                    break
                self.queue.remove(task)
                task.state = "inline"
            task.execute()
            if task.error is not None:
                break
        return [self.result(task) for task in tasks]

    def drop(self, task):
        """Forget a task whose result is not needed; one already running ends on its own."""
        with self.lock:
            if task.state == "queued":
                self.queue.remove(task)
                task.state = "dropped"

    def _measured_idle(self):
        pinned = len(os.sched_getaffinity(0))
        if pinned < (os.cpu_count() or pinned):
            return reserved_idle(pinned, self.running)
        now, busy = time.monotonic(), busy_seconds()
        last, self.last = self.last, (now, busy)
        if last is None:
            return 0.0
        return idle_cores(busy - last[1], now - last[0], cores())

    def _dispatch(self):
        while True:
            time.sleep(self.poll)
            try:
                idle = self.idle()
            except (OSError, SpareError):
                idle = 0.0  # without a reading, every run stays in the bench's own thread
            with self.lock:
                if not self.queue or self.running >= self.threads or idle < IDLE_SHARE:
                    continue
                task = self.queue.pop(0)
                task.state = "spare"
                self.running += 1
            threading.Thread(target=self._spare, args=(task,), name=f"spare-{id(task):x}", daemon=True).start()

    def _start_reserved(self):
        """Queued calls onto the free reserved threads; the caller holds the lock."""
        while self.queue and self.holding < self.reserved:
            task = self.queue.pop(0)
            task.state, task.reserved = "reserved", True
            self.holding += 1
            self.running += 1
            threading.Thread(target=self._spare, args=(task,), name=f"reserved-{id(task):x}", daemon=True).start()

    def _spare(self, task):
        """Run a task on this thread; its counts are settled before anyone waiting on it wakes."""
        try:
            task.execute(finish=False)
        finally:
            with self.lock:
                self.running -= 1
                if task.reserved:
                    self.holding -= 1
                    self._start_reserved()
            task.done.set()


POOL = Spare()
submit, submit_first, result, gather, drop = POOL.submit, POOL.submit_first, POOL.result, POOL.gather, POOL.drop
reserve = POOL.reserve
