# ----------------------------------------------------------------------------
# ngspice.py  Deck runner for the command benches
# ----------------------------------------------------------------------------
"""Run ngspice on a deck and refuse any run that did not finish cleanly."""

import os
import re
import resource
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

FATAL = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open|too (few|many) parameters|"
                   r"could not find|can't find|unknown subckt|undefined parameter|cannot open")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    header: Path = None
    netlist: Path = None
    folder: Path = None

    @classmethod
    def from_environment(cls):
        """The corner that signoff hands a command bench."""
        need = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        params = {}
        for name in ("RES_FACTOR", "CAP_FACTOR", "CWIRE"):
            value = os.environ.get(f"SIGNOFF_{name}")
            if value is None:
                raise BenchError(f"SIGNOFF_{name} unset: the corner gives no {name.lower()}")
            params[name.lower()] = float(value)
        return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), params, Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))

    def describe(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C, cwire {self.params['cwire']:g})"


def leaf_netlist(corner, replaced=()):
    """The leaf cells of the bench, less the subcircuits that a stand-in replaces."""
    text = corner.netlist.read_text()
    for name in replaced:
        text, count = re.subn(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n", "", text)
        if count != 1:
            raise BenchError(f"the bench netlist holds {count} definitions of {name}")
    return text


# The operating point of the whole deck fails at ss with the 100 MOhm node
# shunt of decks.OPTIONS, and converges with 10 MOhm. A 10 MOhm shunt left in
# the transient moved the ring 5% (235 MHz) at ss, so it only seeds the real
# run: an operating point found with it, under the deck's own .ic, gives a
# .nodeset for every node, from which the 100 MOhm operating point converges.
# A deck name that needed the seed once goes straight to it afterwards.
SHUNT = "rshunt=1e8"
SEED_SHUNT = "rshunt=1e7"
# After the DAC rework the whole deck's seed failed at ff with 10 MOhm and
# converged with 1 MOhm, so a failed seed is retried once with the stronger one.
LAST_SEED_SHUNT = "rshunt=1e6"
# After the ring stage split, the ratios bench's deck at ff (-40 C) failed its
# operating point under every shunt with the ring's 0.4 V kick, converged with
# a 0.2 V or 0.3 V kick, and from that point converged at 0.4 V without any
# stepping. The last seeds therefore hold the deck's own shunt and scale its
# .ic kick down: a continuation on the kick.
SEEDS = ((SEED_SHUNT, 1.0), (LAST_SEED_SHUNT, 1.0), (SHUNT, 0.5), (SHUNT, 0.75))
OPERATING_POINT_FAILED = re.compile(r"(?i)operating point could not be simulated|transient op failed")
_seeded = set()
_seeded_lock = threading.Lock()
_usage = threading.local()


def run(deck_text, folder, name):
    """Write and run one deck. Returns the log, or raises on any sign of a failed run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with _seeded_lock:
        seed_first = name in _seeded
    if SHUNT in deck_text and seed_first:
        log_text = _run_once(seeded(deck_text, folder, name), folder, name)
    else:
        log_text = _run_once(deck_text, folder, name)
        if SHUNT in deck_text and OPERATING_POINT_FAILED.search(log_text):
            (folder / f"{name}.log").rename(folder / f"{name}_unseeded.log")
            print(f"* {name}: operating point failed, seeding it from a {SEED_SHUNT.split('=')[1]} Ohm shunt run")
            with _seeded_lock:
                _seeded.add(name)
            log_text = _run_once(seeded(deck_text, folder, name), folder, name)
    return _check(log_text, folder / f"{name}.sp", folder / f"{name}.log")


def seeded(deck_text, folder, name):
    """The deck with a .nodeset for every node, from its operating point under a seed.

    The seeds are tried in turn: the stronger node shunts, then the deck's own
    shunt with its .ic kick scaled down (continuation on the kick).
    """
    tried = []
    for shunt, kick in SEEDS:
        seed, transients = re.subn(r"(?m)^\.tran .*$", ".tran 1p 1p 0 1p", deck_text.replace(SHUNT, shunt))
        if kick != 1.0:
            if not re.search(r"(?m)^\.ic ", seed):
                continue
            seed = re.sub(r"(?m)^\.ic .*$", lambda line: scaled_ic(line.group(0), kick), seed)
        # KLU failed the whole deck's operating point at tt and ff after the DAC
        # rework, where Sparse converges, so the seed runs without it.
        seed = re.sub(r"(?m)^(\.options? .*?)\s+klu\b", r"\1", seed)
        control = re.search(r"(?ms)^\.control\n.*?^\.endc\n", seed)
        if control is None or transients == 0:
            raise BenchError(f"deck {name} has no .tran line or control block to seed")
        seed = (seed[:control.start()] + ".control\nset filetype=ascii\nrun\nwrite seed.raw\necho BENCH_DONE\n.endc\n"
                + seed[control.end():])
        seed_log = _run_once(seed, folder, f"{name}_seed")
        if not OPERATING_POINT_FAILED.search(seed_log):
            break
        tried.append(shunt.split("=")[1] + ("" if kick == 1.0 else f" with the kick at {kick:g}"))
        label = f"{shunt.split('=')[1]}" + ("" if kick == 1.0 else f"_kick{kick:g}")
        failed = folder / f"{name}_seed.log"
        if failed.is_file():
            failed.rename(folder / f"{name}_seed_{label}.log")
        print(f"* {name}: the seed's operating point failed with {shunt}"
              + ("" if kick == 1.0 else f" and the .ic kick at {kick:g} of its value"))
    else:
        raise BenchError(f"the operating point failed with every seed ({', '.join(tried)} Ohm); see {folder}")
    _check(seed_log, folder / f"{name}_seed.sp", folder / f"{name}_seed.log")
    values = [f"{vector}={value:.6g}" for vector, value in first_point(folder / "seed.raw").items()
              if vector.startswith("v(") and "#" not in vector]
    nodeset = "\n".join(".nodeset " + " ".join(values[index:index + 8]) for index in range(0, len(values), 8))
    return re.sub(r"(?m)^\.tran ", lambda _: nodeset + "\n.tran ", deck_text, count=1)


# The bias core's operating point failed at ff (-40 C) without a shunt, and
# from a .nodeset of its 100 MOhm answer, at the start-up node; 10 GOhm
# converged. The weakest shunt that converges is kept, and its pull on each
# node is estimated from a second solve at ten times its conductance.
# Each failed attempt costs about 2 minutes at ff, so a deck name that needed
# a shunt once starts from that shunt afterwards. Runs of one name that start
# together wait for the first one's ladder: in the clean-clone CI of fe0df01
# the loop point at ff climbed it three times side by side and the blocks
# point twice, about 270 s of CPU each time, all ending on 10 GOhm.
START_SHUNTS = (None, "rshunt=1e12", "rshunt=1e11", "rshunt=1e10")
_start_shunt = {}
_start_probes = {}


def _ladder_start(name):
    """Where name's shunt ladder starts, and whether this run is the one that climbs it first.

    While a run of the name climbs the ladder, later runs of it wait for its
    answer. A climb that ends in an error answers nothing, and the next
    waiting run climbs the ladder itself.
    """
    while True:
        with _seeded_lock:
            if name in _start_shunt:
                return _start_shunt[name], False
            probe = _start_probes.get(name)
            if probe is None:
                _start_probes[name] = threading.Event()
                return 0, True
        probe.wait()


def solved(deck_text, folder, name, raw, watched=()):
    """Run an operating point deck with the weakest shunt that converges, none if it can.

    Where a shunt stays, the shift that it causes in each watched vector is
    printed, one ninth of the shift between it and ten times its conductance.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if ".options method=trap\n" not in deck_text:
        raise BenchError(f"deck {name} has no plain options line for a shunt")
    first, climbing = _ladder_start(name)
    try:
        for shunt in START_SHUNTS[first:]:
            text = deck_text if shunt is None else deck_text.replace(".options method=trap\n",
                                                                     f".options method=trap {shunt}\n")
            log_text = _run_once(text, folder, name)
            if not OPERATING_POINT_FAILED.search(log_text):
                break
            (folder / f"{name}.log").rename(folder / f"{name}_{shunt or 'unshunted'}.log".replace("=", ""))
        else:
            raise BenchError(f"the operating point of {name} failed with every shunt down to 10 GOhm; see {folder}")
        _check(log_text, folder / f"{name}.sp", folder / f"{name}.log")
        with _seeded_lock:
            _start_shunt[name] = START_SHUNTS.index(shunt)
    finally:
        if climbing:
            with _seeded_lock:
                _start_probes.pop(name).set()
    if shunt is None:
        return log_text
    values = first_point(folder / raw)
    stronger = f"rshunt={float(shunt.split('=')[1]) / 10:g}"
    check = _run_once(deck_text.replace(".options method=trap\n", f".options method=trap {stronger}\n"),
                      folder, f"{name}_stronger")
    _check(check, folder / f"{name}_stronger.sp", folder / f"{name}_stronger.log")
    pulled = first_point(folder / raw)
    shifts = ", ".join(f"{vector} {(pulled[vector] - values[vector]) / 9:+.3g}" for vector in watched)
    print(f"* {name}: operating point solved with {shunt}, which shifts {shifts}")
    _run_once(text, folder, name)
    return log_text


def scaled_ic(line, factor):
    """An .ic line with every value times factor; a {parameter expression} is scaled inside its braces."""
    def scale(match):
        if match.group(2).startswith("{") and match.group(2).endswith("}"):
            return f"{match.group(1)}={{({match.group(2)[1:-1]})*{factor:g}}}"
        try:
            return f"{match.group(1)}={float(match.group(2)) * factor:.6g}"
        except ValueError as error:
            raise BenchError(f"cannot scale the .ic value in {line!r}") from error
    text, count = re.subn(r"(v\([^)]+\))\s*=\s*([^\s]+)", scale, line)
    if count == 0:
        raise BenchError(f"no value to scale in {line!r}")
    return text


def first_point(path):
    """Every vector's value at the first point of an ngspice ASCII raw file."""
    return raw_point(path, 0)


def raw_point(path, index):
    """Every vector's value at one point (index as in a list) of an ngspice ASCII raw file."""
    try:
        lines = Path(path).read_text().split("\n")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = next(index for index, line in enumerate(lines) if line.startswith("Variables:")) + 1
        names = [lines[start + offset].split("\t")[2] for offset in range(count)]
        chosen = range(points)[index]
        first = next(index for index, line in enumerate(lines) if line.startswith("Values:")) + 1
        block = [line for line in lines[first:] if line.strip()][chosen * count:(chosen + 1) * count]
        head = block[0].split()
        if int(head[0]) != chosen or len(block) != count:
            raise ValueError(f"point {head[0]} where {chosen} was expected")
        values = [float(head[1])] + [float(line) for line in block[1:]]
    except (OSError, StopIteration, IndexError, ValueError) as error:
        raise BenchError(f"{path}: no readable point {index} ({error.__class__.__name__})") from error
    return dict(zip(names, values))


def thread_cpu():
    """CPU seconds of the ngspice runs started from this thread so far."""
    return getattr(_usage, "cpu", 0.0)


def timed_process(argv, cwd=None):
    """Run a program to its end. Returns its output, exit code and own CPU seconds.

    wait4 gives this process's own CPU time, which RUSAGE_CHILDREN mixes with
    the runs of other threads.
    """
    process = subprocess.Popen(argv, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    output = process.stdout.read().decode(errors="replace")
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    return output, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def children_cpu():
    """CPU seconds of every finished child process of the bench, ngspice runs included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _run_once(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    output, returncode, cpu = timed_process(["ngspice", "-b", deck.name], folder)
    _usage.cpu = thread_cpu() + cpu
    log.write_text(output)
    if returncode != 0 and not OPERATING_POINT_FAILED.search(output):
        raise BenchError(f"ngspice exited {returncode} on {deck}; see {log}")
    return output


def _check(log_text, deck, log):
    if problems := [line.strip() for line in log_text.split("\n") if FATAL.search(line)]:
        raise BenchError(f"ngspice on {deck}: {problems[0][:160]}; see {log}")
    if failed := [a or b for a, b in FAILED_MEASURE.findall(log_text)]:
        raise BenchError(f"measure {', '.join(failed)} failed in {deck}; see {log}")
    if "BENCH_DONE" not in log_text:
        raise BenchError(f"{deck} stopped before the end of its control block; see {log}")
    return log_text


# ---------------------------------------------------------------- CPU record
@dataclass
class Record:
    label: str
    group: str
    cpu: float
    start: float
    end: float
    thread: str


class Ledger:
    """CPU and wall time of every run of a bench, from whichever thread ran it.

    Times are kept from the ledger's creation, so the table shows which runs
    overlapped.
    """

    def __init__(self):
        self.begin = time.monotonic()
        self.records = []
        self.lock = threading.Lock()

    def run(self, deck_text, folder, name, label=None, group="", runner=None, echo=True):
        """run() (or runner) on one deck, recorded under label, by default the folder and deck name."""
        folder = Path(folder)
        cpu, start = thread_cpu(), time.monotonic()
        log = (runner or run)(deck_text, folder, name)
        self.add(label or f"{folder.name} ({name})", thread_cpu() - cpu, start, group, echo)
        return log

    def add(self, label, cpu, start, group="", echo=False):
        """Record a piece of work that started at start (time.monotonic) and ends now."""
        end = time.monotonic()
        record = Record(label, group, cpu, start - self.begin, end - self.begin, threading.current_thread().name)
        with self.lock:
            self.records.append(record)
        if echo:
            print(f"* run {label}: {cpu:7.1f} s CPU, {end - start:7.1f} s wall", flush=True)
        return record

    def cpu(self, group=None):
        """CPU seconds of the records of one group, or of all."""
        with self.lock:
            return sum(record.cpu for record in self.records if group is None or record.group == group)

    def by_label(self, group=None):
        """CPU seconds of each label, in the order of its first record."""
        totals = {}
        with self.lock:
            for record in self.records:
                if group is None or record.group == group:
                    totals[record.label] = totals.get(record.label, 0.0) + record.cpu
        return totals

    def table(self):
        """One line for each record, in the order of its start."""
        with self.lock:
            records = sorted(self.records, key=lambda record: record.start)
        lines = [f"* {'run':<34} {'group':<8} {'CPU s':>8} {'wall s':>8} {'start s':>8} {'end s':>8}  thread"]
        for record in records:
            lines.append(f"* {record.label:<34} {record.group:<8} {record.cpu:8.1f} {record.end - record.start:8.1f} "
                         f"{record.start:8.1f} {record.end:8.1f}  {record.thread}")
        return lines

    def total(self, bench):
        with self.lock:
            wall = sum(record.end - record.start for record in self.records)
        return (f"* {bench} total: {self.cpu() / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes in the runs, "
                f"{(time.monotonic() - self.begin) / 60:.1f} minutes of wall time")


LEDGER = Ledger()


def measures(log):
    """name = value lines that a deck printed with .meas or print."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\b", log):
        found[name.lower()] = float(value)
    return found
