# ----------------------------------------------------------------------------
# ngspice.py  Deck runner for the command benches
# ----------------------------------------------------------------------------
"""Run ngspice on a deck and refuse any run that did not finish cleanly."""

import os
import re
import subprocess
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


# The operating point of the whole deck can fail with one node shunt and pass
# with another, so a failed operating point is tried again with the next.
SHUNTS = ("1e8", "1e9", "1e10", "1e7")
OPERATING_POINT_FAILED = re.compile(r"(?i)operating point could not be simulated|transient op failed")


def run(deck_text, folder, name):
    """Write and run one deck. Returns the log, or raises on any sign of a failed run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shunts = SHUNTS if "rshunt=1e8" in deck_text else (None,)
    for attempt, shunt in enumerate(shunts):
        text = deck_text if shunt is None else deck_text.replace("rshunt=1e8", f"rshunt={shunt}")
        log_text = _run_once(text, folder, name)
        if not OPERATING_POINT_FAILED.search(log_text) or attempt == len(shunts) - 1:
            break
        (folder / f"{name}.log").rename(folder / f"{name}_shunt{shunt}.log")
        print(f"* {name}: operating point failed with rshunt={shunt}, trying the next shunt")
    return _check(log_text, folder / f"{name}.sp", folder / f"{name}.log")


def _run_once(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0 and not OPERATING_POINT_FAILED.search(done.stdout):
        raise BenchError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    return done.stdout


def _check(log_text, deck, log):
    if problems := [line.strip() for line in log_text.split("\n") if FATAL.search(line)]:
        raise BenchError(f"ngspice on {deck}: {problems[0][:160]}; see {log}")
    if failed := [a or b for a, b in FAILED_MEASURE.findall(log_text)]:
        raise BenchError(f"measure {', '.join(failed)} failed in {deck}; see {log}")
    if "BENCH_DONE" not in log_text:
        raise BenchError(f"{deck} stopped before the end of its control block; see {log}")
    return log_text


def measures(log):
    """name = value lines that a deck printed with .meas or print."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\b", log):
        found[name.lower()] = float(value)
    return found
