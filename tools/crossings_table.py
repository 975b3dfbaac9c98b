#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_table.py  Corner crossing results as a datasheet table
# ----------------------------------------------------------------------------
"""Write doc/crossings.rst from the run folders of make crossings.

Each run RUNS/CROSSING/BENCH/ is a signoff sim folder. Beside it the make
target leaves BENCH.status (exit status), BENCH.commit, BENCH.time (user and
system CPU seconds) and BENCH.log (signoff's own output). Every status is
signoff's own. A run that did not finish, left no table or left a row
unmeasured is written as failed with the reason from its log. A table or
values file that cannot be read stops the generator.
"""

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import signoff_values  # noqa: E402
from signoff_values import ValuesError, by_row  # noqa: E402

# name, transistors, supply, temperature, passives
CROSSINGS = {
    "ss_cold":      ("ss", "0.665", "-40", "1.2"),
    "ss_cold_high": ("ss", "0.735", "-40", "1.2"),
    "ss_hot_high":  ("ss", "0.735", "110", "1.2"),
    "ff_cold_low":  ("ff", "0.665", "-40", "0.8"),
    "ff_hot_low":   ("ff", "0.665", "110", "0.8"),
    "ff_hot_high":  ("ff", "0.735", "110", "0.8"),
    "tt_cold_low":  ("tt", "0.665", "-40", "1.0"),
    "tt_cold_high": ("tt", "0.735", "-40", "1.0"),
    "tt_hot_low":   ("tt", "0.665", "110", "1.0"),
    "tt_hot_high":  ("tt", "0.735", "110", "1.0"),
    "rc_high":      ("tt", "0.70",  "25",  "1.2"),
    "rc_low":       ("tt", "0.70",  "25",  "0.8"),
}
TITLES = {
    "ss_cold":      "Slow and cold",
    "ss_cold_high": "Slow and cold at high supply",
    "ss_hot_high":  "Slow and hot at high supply",
    "ff_cold_low":  "Fast and cold at low supply",
    "ff_hot_low":   "Fast and hot at low supply",
    "ff_hot_high":  "Fast and hot at high supply",
    "tt_cold_low":  "Typical and cold at low supply",
    "tt_cold_high": "Typical and cold at high supply",
    "tt_hot_low":   "Typical and hot at low supply",
    "tt_hot_high":  "Typical and hot at high supply",
    "rc_high":      "Passives high, typical transistors",
    "rc_low":       "Passives low, typical transistors",
}
BENCHES = ("tuning", "detector", "duty", "blocks")
CWIRE = "1.5e-16"

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
ERROR_WORDS = re.compile(r"error|fail|cannot|not measured|traceback|exception|abort|timed? ?out", re.I)


Garbled = ValuesError


@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str
    reason: str = ""


@dataclass
class Run:
    crossing: str
    bench: str
    exit_status: object = None
    commit: str = ""
    cpu_seconds: object = None
    rows: list = field(default_factory=list)
    failure: str = ""

    @property
    def failed(self):
        return bool(self.failure) or any(row.reason for row in self.rows)


# ---------------------------------------------------------------- signoff's files
def unmeasured(status):
    return status.startswith("not measured")


def read_table(path):
    """Rows of spec/table.md as lists of eight cells."""
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != "|---" * 8 + "|":
        raise Garbled(f"{path}: not a signoff spec table")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise Garbled(f"{path}:{number}: expected eight cells")
        cells = cells[1:-1]
        if not STATUS.fullmatch(cells[7]):
            raise Garbled(f"{path}:{number}: unknown status {cells[7]!r}")
        numbers = [cells[2], cells[5], cells[6]]
        if unmeasured(cells[7]):
            if any(numbers):
                raise Garbled(f"{path}:{number}: figures on a row not measured")
        else:
            for word in numbers:
                try:
                    float(word)
                except ValueError:
                    raise Garbled(f"{path}:{number}: {word!r} is not a number") from None
        rows.append(cells)
    if not rows:
        raise Garbled(f"{path}: no rows")
    return rows


def read_values(path):
    """{row name: [values]} of spec/values.csv, in the file's order."""
    return by_row(signoff_values.read_values(path))


def row_lines(log_text):
    """(name, status, text) of the 'row NAME, STATUS: ...' lines of a signoff sim log."""
    return [match.groups() for match in map(ROW_LINE.match, log_text.splitlines()) if match]


def short_reason(text):
    """A failure without signoff's wrapping and with file names for paths."""
    text = re.sub(r"^\d+ of \d+ runs gave no value: ", "", text)
    text = re.sub(r"^.*?the command of bench \w+ exited with \d+: ", "", text)
    text = re.sub(r"^at [^,]*, ", "", text)
    text = re.sub(r"; see [^;\s]+", "", text)
    text = re.sub(r" \(only: [^)]*\)?$", "", text)
    return re.sub(r"(?:/?[\w.+-]+/)+([\w.+-]+)", r"\1", text).strip()


def last_error(log_text):
    lines = [line.strip() for line in log_text.splitlines() if line.strip()]
    errors = [line for line in lines if ERROR_WORDS.search(line)]
    if errors:
        return short_reason(errors[-1])
    return short_reason(lines[-1]) if lines else "empty log"


# ---------------------------------------------------------------- one run
def read_run(runs, crossing, bench):
    run = Run(crossing, bench)
    base = runs / crossing / bench
    log_file = base.with_suffix(".log")
    log_text = log_file.read_text(errors="replace") if log_file.is_file() else ""

    commit_file = base.with_suffix(".commit")
    run.commit = commit_file.read_text().strip() if commit_file.is_file() else "not recorded"

    # /usr/bin/time writes its file when the run ends
    status_file = base.with_suffix(".status")
    if not status_file.is_file():
        run.failure = "no exit status, the run did not finish"
        return run
    run.cpu_seconds = read_time(base.with_suffix(".time"))
    try:
        run.exit_status = int(status_file.read_text().strip())
    except ValueError:
        raise Garbled(f"{status_file}: not an exit status") from None

    table_file, values_file = base / "spec" / "table.md", base / "spec" / "values.csv"
    missing = [path.name for path in (table_file, values_file) if not path.is_file()]
    if missing:
        reason = last_error(log_text) if log_text else "no log"
        run.failure = f"no {' or '.join(missing)}: {reason}"
        return run

    run.rows = matched_rows(read_table(table_file), read_values(values_file), row_lines(log_text), base)
    for row in run.rows:
        if unmeasured(row.status):
            row.reason = row.reason or (last_error(log_text) if log_text else "no log")
    if run.exit_status != 0 and not any(row.reason or row.status.startswith("missed") for row in run.rows):
        run.failure = f"exit status {run.exit_status}: {last_error(log_text) if log_text else 'no log'}"
    return run


def matched_rows(table, values, logged, base):
    """Table rows with their names, checked against values.csv and the log."""
    measured = [cells for cells in table if not unmeasured(cells[7])]
    if len(measured) != len(values):
        raise Garbled(f"{base}: {len(measured)} measured rows in table.md against {len(values)} in values.csv")
    names = iter(values.items())
    if logged and len(logged) != len(table):
        raise Garbled(f"{base}: {len(table)} rows in table.md against {len(logged)} row lines in the log")

    rows = []
    for index, cells in enumerate(table):
        about, limit, worst, unit, where, least, greatest, status = cells
        name, reason = about, ""
        if not unmeasured(status):
            name, numbers = next(names)
            if (f"{min(numbers):.5g}", f"{max(numbers):.5g}") != (least, greatest):
                raise Garbled(f"{base}: row {name} spans {least} to {greatest} in table.md "
                              f"but {min(numbers):.5g} to {max(numbers):.5g} in values.csv")
        if logged:
            logged_name, logged_status, text = logged[index]
            if not unmeasured(status) and logged_name != name or logged_status != status.replace(" (stretch)", ""):
                raise Garbled(f"{base}: row {index + 1} is {name} {status} in table.md "
                              f"but {logged_name} {logged_status} in the log")
            name = logged_name
            if unmeasured(status):
                reason = short_reason(text)
        rows.append(Row(name, about, limit, worst, unit, where, status, reason))
    return rows


def read_time(path):
    """User plus system CPU seconds from /usr/bin/time, None where not recorded."""
    if not path.is_file():
        return None
    lines = path.read_text().split("\n")
    words = [line for line in lines if line.strip()][-1:]
    try:
        user, system = (float(word) for word in words[0].split())
    except (IndexError, ValueError):
        raise Garbled(f"{path}: not a CPU time") from None
    return user + system


def read_runs(runs):
    if not runs.is_dir():
        raise Garbled(f"{runs}: no run folder")
    found = []
    for crossing in sorted(path.name for path in runs.iterdir() if path.is_dir()):
        if crossing not in CROSSINGS:
            raise Garbled(f"{runs / crossing}: unknown crossing")
        for bench in BENCHES:
            base = runs / crossing / bench
            if base.is_dir() or any(base.with_suffix(suffix).is_file() for suffix in (".status", ".log")):
                found.append(read_run(runs, crossing, bench))
    if not found:
        raise Garbled(f"{runs}: no runs")
    return sorted(found, key=lambda run: (list(CROSSINGS).index(run.crossing), BENCHES.index(run.bench)))


# ---------------------------------------------------------------- document
def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def cpu_words(run):
    return "not recorded" if run.cpu_seconds is None else f"{run.cpu_seconds:.0f}"


def status_words(run, row):
    if row.reason:
        return f"failed: {row.status}, {row.reason}"
    return row.status


def render(runs, commit, source):
    title = "Corner crossings"
    lines = [
        ".. ----------------------------------------------------------------------------",
        ".. crossings.rst  Block benches at the corner crossings",
        ".. ----------------------------------------------------------------------------",
        f".. Generated by tools/crossings_table.py at commit {commit} from {source}.",
        ".. Do not edit by hand. Rebuild with make crossings-table.",
        "",
        "=" * len(title), title, "=" * len(title), "",
        "The sign-off corners pair slow transistors with a hot die and high passives,",
        "and fast transistors with a cold die and low passives. The crossings below",
        "take the other ends of the specification's ranges together. The tuning bench",
        "is run at every crossing of supply and temperature with tt, ss and ff",
        "transistors (make crossings-tuning), and each block's shortest bench at",
        "ss_cold, ff_hot_low, rc_high and rc_low (make crossings), once each with",
        "signoff sim, outside CI, on the schematic netlists. Where a bench has no",
        "results below, it was not run at that crossing. Figures are from transistor",
        "runs, except the model",
        "rows of the blocks bench (lock_us, bandwidth, peaking), which come from the",
        "loop model fitted to that crossing's block runs. The loop bench is the whole",
        "loop rather than a block's bench and is not run here. The cause of every",
        "failure and miss below is given in doc/design_notes.rst, section 11.",
        "",
        "1. Conditions", "=============", "",
        f"Every crossing keeps the nominal wire load of {CWIRE} F on every local net.",
        "Rows that set their own wire load (the doubled_wire rows) are therefore run",
        "at the nominal load here and repeat the nominal row.",
        "",
    ]
    lines += list_table(
        ["Crossing", "Transistors", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
        [[name, *conditions[:3], f"x {conditions[3]}"] for name, conditions in CROSSINGS.items()],
        [20, 15, 15, 20, 30])

    lines += ["2. Results", "==========", ""]
    for number, crossing in enumerate(dict.fromkeys(run.crossing for run in runs), start=1):
        heading = f"2.{number} {TITLES[crossing]} ({crossing})"
        lines += [heading, "-" * len(heading), ""]
        lines += [f"The following table gives signoff's status of every row at {crossing}.", ""]
        table = []
        for run in (run for run in runs if run.crossing == crossing):
            if run.failure:
                table.append([run.bench, "(run)", "", "", "", "", f"failed: {run.failure}"])
            for row in run.rows:
                table.append([run.bench, row.name, row.limit, row.worst, row.unit, row.where, status_words(run, row)])
        lines += list_table(["Bench", "Row", "Limit", "Worst", "Unit", "Where", "Status"], table,
                            [8, 16, 12, 8, 5, 16, 35])

    lines += ["3. Runs", "=======", "",
              "The following table gives each run's exit status, commit and CPU time",
              "(user and system, of signoff sim and its simulations, one core).", ""]
    lines += list_table(
        ["Crossing", "Bench", "Exit status", "Commit", "CPU (s)", "Result"],
        [[run.crossing, run.bench, "none" if run.exit_status is None else str(run.exit_status), run.commit,
          cpu_words(run), "failed" if run.failed else "missed" if any(row.status.startswith("missed") for row in run.rows)
          else "met"] for run in runs],
        [15, 10, 10, 12, 10, 10])
    return "\n".join(lines).rstrip() + "\n"


def head_commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise Garbled(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: crossings_table.py RUNS OUTPUT.rst")
    runs, output = Path(argv[1]), Path(argv[2])
    try:
        text = render(read_runs(runs), head_commit(), runs.as_posix())
    except Garbled as error:
        raise SystemExit(f"crossings_table: {error}") from None
    output.write_text(text)
    print(f"crossings_table: wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
