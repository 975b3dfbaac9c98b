#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py  Results tables of datasheet and README
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from signoff_values import ValuesError, by_place, number, read_bench_figures, read_values  # noqa: E402

GENERATOR = "tools/datasheet_tables.py"
FLOW_LOGS = Path("flow/tt/flow/logs/asap7/clock_generator_logic/base")
RATIOS = (1, 2, 4, 8)
JITTER_SOURCES = [
    ("jitter_ring_ps", "Ring"),
    ("jitter_dac_bias_ps", "DAC and its bias"),
    ("jitter_transconductor_ps", "Fine transconductor"),
    ("jitter_filter_pump_ps", "Filter and charge pump"),
    ("jitter_integral_quantisation_ps", "Integral path quantisation"),
    ("jitter_bbpd_divider_ps", "Detector and feedback divider"),
    ("jitter_reference_ps", "Reference"),
    ("jitter_ps", "Total"),
]
LOOP_POINT = [
    ("preset_band", "Band at 5 GHz", "", "{:.0f}"),
    ("lock_code", "Integral code at lock (open-loop runs)", "LSB", "{:.2f}"),
    ("dac_step_mhz", "DAC step at the lock code", "MHz", "{:.4g}"),
    ("fine_gain_per_volt", "Fine transconductor gain, relative to the ring frequency, pump up current held on",
     "per V of vprop - vcm", "{:.4g}"),
    ("pump_current_ua", "Charge pump current at the reset code", "uA", "{:.4g}"),
]
CASE_LINE = re.compile(r"^case (\S+): (\d+) checks, (\d+) failed(.*)$")
SLACK_LINE = re.compile(r"^\s*(slow|fast|ref_clk|fb)\s+(?:corner:)?\s*setup ([+-]\S+) ns\s+hold ([+-]\S+) ns\s*$")
CELL_LINE = re.compile(r"^\s{2}(\S.*?)\s{2,}(\d+)\s+(\d+\.\d+)\s*$")
FLOW_TIME = re.compile(r"^flow wall (\d+) s, CPU (\d+) s$", re.M)
DIE_LINE = re.compile(r"Die BBox:\s*\(\s*\S+\s+\S+\s*\)\s*\(\s*(\S+)\s+(\S+)\s*\) um")
CORE_LINE = re.compile(r"Core area:\s+(\S+) um\^2")
POWER_LINE = re.compile(r"^Total power\s*:\s*(\S+) W$", re.M)
SUPPLY_LINE = re.compile(r"^Supply voltage\s*:\s*(\S+) V$", re.M)
RST_MARKERS = (".. BEGIN GENERATED {}", ".. END GENERATED {}")
MD_MARKERS = ("<!-- BEGIN GENERATED {} -->", "<!-- END GENERATED {} -->")
BUDGET_HEADING = "CPU and CI time budgets"


class TableError(ValuesError):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    about: str
    unit: str
    low: object
    high: object
    corners: list
    at: dict
    stretch: bool


@dataclass
class Result:
    row: Row
    cells: dict
    source: str
    status: str


# ---------------------------------------------------------------- configuration
def read_config(path):
    """Corners and spec rows of a signoff configuration and the files it includes."""
    corners, rows = [], []
    for part in included(Path(path), set()):
        corners += [corner["name"] for corner in part.get("corner", [])]
        for spec in part.get("spec", []):
            if "figure" not in spec or "." not in spec["figure"]:
                raise TableError(f"spec row {spec.get('name')} names no bench figure")
            at = spec.get("at", {})
            rows.append(Row(spec["name"], *spec["figure"].split(".", 1), spec.get("about", spec["name"]),
                            spec.get("unit", ""), spec.get("min"), spec.get("max"), spec.get("corners"),
                            at, bool(spec.get("stretch"))))
    if not corners or not rows:
        raise TableError(f"{path}: no corners or no spec rows")
    return corners, rows


def included(path, seen):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    if path in seen:
        raise TableError(f"{path} is included twice")
    seen.add(path)
    try:
        part = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    parts = []
    if "include" in part:
        parts += included(ROOT / part["include"] if not Path(part["include"]).is_absolute()
                          else Path(part["include"]), seen)
    return parts + [part]


def budget_keys(path):
    """Keys of a pending list that stand under its heading of CPU and CI time budgets.

    Headings are ruled comment lines, '# ----...---- TITLE'. The datasheet's
    section 10 holds the design's rows, and names these keys in one sentence.
    """
    keys, under = [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith("# ----"):
            under = BUDGET_HEADING in line.lstrip("# -")
        elif under and line.strip() and not line.startswith("#"):
            keys.append(line.split(None, 1)[0])
    return keys


def read_pending(path):
    """{key: reason} of a pending list."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    pending = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or len(words[1].split()) < 3:
            raise TableError(f"{path}:{line_number}: a key needs a reason of three words or more")
        if words[0] in pending:
            raise TableError(f"{path}:{line_number}: {words[0]} is listed twice")
        pending[words[0]] = words[1].strip()
    return pending


# ---------------------------------------------------------------- the run
class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.values = by_place(read_values(self.folder / "spec" / "values.csv"))
        self.statuses = read_statuses(self.folder / "report.json")

    def log(self, bench, point):
        return self.folder / "spec" / bench / point / "command.log"

    def figures(self, bench, point):
        return read_bench_figures(self.log(bench, point))

    def figure(self, bench, point, name):
        found = self.figures(bench, point).get(name)
        if not found:
            raise TableError(f"{self.log(bench, point)}: no figure {name}")
        return found

    def logged(self, bench, point, name):
        """Values of a figure in a bench point's log, none where the point has no log or no such line."""
        if not self.log(bench, point).is_file():
            return []
        return self.figures(bench, point).get(name, [])

    def text(self, relative):
        path = self.folder / "spec" / relative
        if not path.is_file():
            raise TableError(f"{path} is missing")
        return path.read_text(errors="replace")


def read_statuses(path):
    """{row: 'pass' or 'fail'} of the spec check in report.json."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
        return {item["name"]: item["status"] for item in items}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec items ({error})") from None


def points_of(corner, at):
    """Points of a row at one corner as values.csv names them, one for each setting of its at table.

    signoff names a point by its corner and then its settings, as in 'ff
    temp=110 vdd=0.665'; the settings are sorted here by key, which gives that
    order for the rows of signoff/clockgen.toml, and a list of values gives a
    point for each value.
    """
    points = [corner]
    for key in sorted(at):
        values = at[key] if isinstance(at[key], list) else [at[key]]
        points = [f"{point} {key}={value:g}" for point in points for value in values]
    return points


def folder_of(point):
    """Bench folder of a point: 'ff temp=110 vdd=0.665' runs in ff_temp_110_vdd_0.665."""
    return point.replace(" ", "_").replace("=", "_")


def within(value, row):
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def source_of(row):
    if row.bench in ("logic", "logic_reset"):
        return "RTL"
    if row.bench == "flow":
        return "routed logic"
    if "cwire" in row.at:
        return "wire study"
    if "(model)" in row.about:
        return "model"
    if "estimate" in row.about:
        return "estimate"
    return "schematic"


def results(rows, corners, run, pending, project):
    found = []
    for row in rows:
        cells, missed = {}, False
        reported = run.statuses.get(row.name)
        listed = f"{project}:spec:{row.name}" in pending
        for corner in row.corners or corners:
            points = points_of(corner, row.at)
            per_point = [run.values.get((row.name, point)) for point in points]
            values = [value for point_values in per_point for value in point_values or []]
            # A bench that gives no figure fails the row, which the table
            # shows only where the run failed it and the row is listed.
            # signoff then records none of the row's corners, so a figure
            # that the bench printed at another corner is read from its log.
            if not all(per_point) and reported == "fail" and listed:
                logged = [value for point in points for value in run.logged(row.bench, folder_of(point), row.figure)]
                missed = True
                cells[corner] = f"{span(logged, row.unit)} (bench log)" if logged else "no figure"
                continue
            if not all(per_point):
                missing = points[[bool(point_values) for point_values in per_point].index(False)]
                raise TableError(f"no figure of {row.name} at {missing}")
            missed |= not all(within(value, row) for value in values)
            cells[corner] = span(values, row.unit)
        if reported is not None and (reported == "fail") != missed:
            raise TableError(f"{row.name} is {reported} in report.json against its limit here")
        status = "missed" if missed else "met"
        if missed and listed:
            status = "missed, listed"
        if row.stretch:
            status += " (stretch)"
        found.append(Result(row, cells, source_of(row), status))
    return found


def span(values, unit):
    low, high = min(values), max(values)
    text = f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"
    return f"{text} {unit}".strip()


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.low is not None:
        return f"at least {row.low:g}{unit}"
    return f"at most {row.high:g}{unit}"


def label(row):
    return row.about.split(";")[0]


# ---------------------------------------------------------------- bench logs
def ratio_table(run, corners):
    table = []
    cells = {corner: run.figures("ratios", corner) for corner in corners}
    for ratio in RATIOS:
        line = [f"Divide-by-{ratio}"]
        for corner in corners:
            figures = cells[corner]
            names = [f"divide{ratio}_{name}" for name in ("ghz", "duty_pct", "rise_ps", "fall_ps")]
            missing = [name for name in names if name not in figures]
            if missing:
                raise TableError(f"{run.log('ratios', corner)}: no figure {missing[0]}")
            ghz, duty, rise, fall = (figures[name][0] for name in names)
            line.append(f"{ghz:.4g} GHz, {duty:.2f}%, {rise:.2f} / {fall:.2f} ps")
        table.append(line)
    table.append(["Periods with a wrong count"]
                 + [f"{run.figure('ratios', corner, 'ratio_errors')[0]:.0f}" for corner in corners])
    return table


def loop_table(run, corners):
    table = []
    for name, quantity, unit, form in LOOP_POINT:
        line = [f"{quantity} ({unit})" if unit else quantity]
        line += [form.format(run.figure("loop", corner, name)[0]) for corner in corners]
        table.append(line)
    return table


def jitter_table(run):
    figures = run.figures("blocks", "tt")
    table = []
    for name, source in JITTER_SOURCES:
        if name not in figures:
            raise TableError(f"{run.log('blocks', 'tt')}: no figure {name}")
        table.append([source, f"{figures[name][0]:.3g}"])
    return table


def logic_cases(run):
    table = []
    for line in run.text("logic/tt/command.log").splitlines():
        match = CASE_LINE.match(line)
        if not match:
            continue
        name, checks, failed, rest = match.groups()
        figures = dict(re.findall(r"(\w+) (-?\d+(?:\.\d+)?)(?=,|$)", rest))
        time = figures.get("lock_us") or figures.get("relock_us") or figures.get("failure_us")
        error = figures.get("worst_error_ps")
        table.append([name.replace("_", " "), f"{int(checks) - int(failed)} of {checks}",
                      f"{float(time):.2f}" if time else "", f"{float(error):.2f}" if error else ""])
    if not table:
        raise TableError("logic/tt/command.log: no case lines")
    return table


def flow_figures(run):
    log = run.text("flow/tt/command.log")
    slack = {}
    corner = None
    for line in log.splitlines():
        match = SLACK_LINE.match(line)
        if not match:
            continue
        name, setup, hold = match.groups()
        if name in ("slow", "fast"):
            corner = name
        elif corner is None:
            raise TableError(f"flow command.log: clock {name} before a corner line")
        else:
            slack[(corner, name)] = (number(setup, name), number(hold, name))
    timing = FLOW_TIME.search(log)
    report = run.text(FLOW_LOGS / "6_report.log")
    floorplan = run.text(FLOW_LOGS / "2_1_floorplan.log")
    cells = {match.group(1).strip(): (int(match.group(2)), float(match.group(3)))
             for match in map(CELL_LINE.match, report.splitlines()) if match}
    die, core = DIE_LINE.search(floorplan), CORE_LINE.search(floorplan)
    power, supply = POWER_LINE.search(report), SUPPLY_LINE.search(report)
    needed = [(len(slack) == 4, "slack of both clocks at both corners"), (timing, "run time"),
              ("Total" in cells, "cell type report"), (die and core, "die and core area"),
              (power and supply, "power")]
    for present, what in needed:
        if not present:
            raise TableError(f"flow run: no {what}")
    return slack, cells, (float(die.group(1)), float(die.group(2)), float(core.group(1))), \
        (float(power.group(1)), float(supply.group(1))), (int(timing.group(1)), int(timing.group(2)))


def flow_tables(run):
    slack, cells, (width, height, core), _, (wall, cpu) = flow_figures(run)
    timing = [[f"{kind} slack, {clock}"] + [f"{slack[(corner, clock)][index]:+.4f} ns" for corner in ("slow", "fast")]
              for index, kind in enumerate(("Setup", "Hold")) for clock in ("ref_clk", "fb")]
    placed = {name: value for name, value in cells.items() if name not in ("Fill cell", "Tap cell", "Total")}
    count = sum(value[0] for value in placed.values())
    area = sum(value[1] for value in placed.values())
    layout = [["Die", f"{width:.2f} by {height:.2f} um"],
              ["Core area", f"{core:.0f} um2"],
              ["Cells without fill and tap cells", f"{count}, {area:.0f} um2 ({100 * area / core:.0f}% of the core)"],
              ["Flip-flops", f"{cells['Sequential cell'][0]}, {cells['Sequential cell'][1]:.0f} um2"],
              ["Flow run time (four threads)", f"{wall} s of wall time, {cpu} s of CPU"]]
    return timing, layout


def power_table(run, corners):
    analog = {corner: run.figure("loop", corner, "power_mw")[0] for corner in corners}
    path = {corner: run.figure("duty", corner, "power_mw")[0] for corner in corners}
    _, _, _, (logic_watts, supply), _ = flow_figures(run)
    return [
        ["Analog supply, every analog block and 20 fF (loop bench, transistor run)"]
        + [f"{analog[corner]:.3f}" for corner in corners],
        ["Ring, DAC, fine transconductor, bias, filter, dividers and output buffer (duty bench, no mismatch)"]
        + [f"{path[corner]:.3f}" for corner in corners],
        ["PFD, charge pump and detector (difference of the two runs)"]
        + [f"{analog[corner] - path[corner]:.3f}" for corner in corners],
        [f"Logic, vectorless estimate of the routed layout at {supply:g} V (flow)",
         f"{1000 * logic_watts:.2f} at the slow corner", "", ""],
    ]


# ---------------------------------------------------------------- rendering
def rst_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in cells[1:]]
    return lines


def md_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(cells) + " |" for cells in rows]


def result_cells(result, corners):
    return [result.cells.get(corner, "") for corner in corners]


def datasheet_sections(run, corners, found, pending, run_name, budgets=()):
    note = [f".. Generated by {GENERATOR} from {run_name}. Do not edit.", ""]
    results_rows = [[result.row.name, label(result.row), limit_text(result.row), *result_cells(result, corners),
                     result.source, result.status] for result in found]
    timing, layout = flow_tables(run)
    sections = {
        "results": [f"The table below gives every row that signoff judges, from {run_name}. "
                    "A row marked listed stands in signoff/pending with its reason (section 10). Where a "
                    "corner of a row gave no figure, signoff records none of its corners, and a figure marked "
                    "(bench log) is read from that corner's bench log.", ""]
        + rst_table(["Row", "Quantity", "Limit", *corners, "Source", "Status"], results_rows,
                    [14, 30, 11, 9, 9, 9, 9, 9]),
        "loop": [f"The table below gives the loop's operating point at 5 GHz from the loop bench in {run_name}.", ""]
        + rst_table(["Quantity", *corners], loop_table(run, corners), [46, 18, 18, 18]),
        "jitter": ["The table below splits the random jitter estimate at tt (12 kHz to 80 MHz, ps rms) "
                   f"by source, from the blocks bench in {run_name}.", ""]
        + rst_table(["Source", "Jitter (ps)"], jitter_table(run), [60, 40]),
        "power": ["The table below gives the supply power at 5 GHz in mW from the benches in "
                  f"{run_name} (schematic, and the routed logic for the last line).", ""]
        + rst_table(["Supply and blocks", *corners], power_table(run, corners), [55, 15, 15, 15]),
        "ratios": ["The table below gives the output at every ratio, ring at 5 GHz into 20 fF, from the ratios "
                   f"bench in {run_name} (schematic). Each cell holds the frequency, the duty and the 20 to 80% "
                   "rise and fall times.", ""]
        + rst_table(["Ratio", *corners], ratio_table(run, corners), [22, 26, 26, 26]),
        "logic": [f"The table below gives the cases of the logic bench in {run_name}, run on the real-number "
                  "model. The time is to lock, to relock after a write or to the failure flag.", ""]
        + rst_table(["Case", "Checks passed", "Time (us)", "Worst phase error (ps)"], logic_cases(run),
                    [40, 20, 20, 20]),
        "flow": [f"The table below gives the routed logic's slack from the flow bench in {run_name}.", ""]
        + rst_table(["Path group", "Slow", "Fast"], timing, [40, 30, 30])
        + ["", "The table below gives the routed logic's size and the flow's run time from the same run.", ""]
        + rst_table(["Quantity", "Value"], layout, [40, 60]),
        "pending": ["The table below lists the rows of signoff/pending on the design, the rows of the "
                    "specification and the project's own parts that are not met or not built.", ""]
        + rst_table(["Key", "Reason"], [[key, reason] for key, reason in pending.items() if key not in budgets],
                    [28, 72])
        + ([] if not budgets else
           ["", "The CPU and CI time budgets not met stand in signoff/pending with their figures, and their "
                "causes in doc/design_notes.rst: " + ", ".join(f"``{key}``" for key in budgets) + "."]),
    }
    return {name: note + lines for name, lines in sections.items()}


def readme_sections(corners, found, pending, run_name):
    note = [f"<!-- Generated by {GENERATOR} from {run_name}. Do not edit. -->", ""]
    rows = [[label(result.row), *[cell or "" for cell in result_cells(result, corners)], limit_text(result.row),
             result.source, result.status] for result in found]
    unmet = ", ".join(f"`{key}`" for key in pending)
    return {
        "results": note + [f"The table below gives every row that signoff judges, from {run_name}. A figure "
                           "marked (bench log) is read from its bench's log, since another corner of its row "
                           "gave no figure and signoff then records none.", ""]
        + md_table(["Quantity", *corners, "Limit", "Source", "Status"], rows)
        + ["", f"The rows not yet met and the parts not yet built stand in signoff/pending: {unmet}."],
    }


def replace_sections(text, sections, markers, where):
    for name, lines in sections.items():
        begin, end = (marker.format(name) for marker in markers)
        if text.count(begin) != 1 or text.count(end) != 1:
            raise TableError(f"{where}: the markers of section {name} must stand exactly once")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = head + begin + "\n\n" + "\n".join(lines).rstrip() + "\n\n" + end + tail
    return text


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results tables of the datasheet and README.")
    parser.add_argument("--run", required=True, help="folder of a signoff run, build/signoff/clockgen")
    parser.add_argument("--commit", required=True, help="commit that the run signed off")
    parser.add_argument("--place", default="a clean-clone .ci/run", help="where the run ran")
    parser.add_argument("--config", default=ROOT / "signoff/clockgen.toml")
    parser.add_argument("--pending", default=ROOT / "signoff/pending")
    parser.add_argument("--datasheet", default=ROOT / "doc/datasheet.rst")
    parser.add_argument("--readme", default=ROOT / "README.md")
    arguments = parser.parse_args(argv)

    try:
        corners, rows = read_config(arguments.config)
        project = tomllib.loads(Path(arguments.config).read_text()).get("name", Path(arguments.config).stem)
        pending = read_pending(arguments.pending)
        budgets = [key for key in budget_keys(arguments.pending) if key in pending]
        run = Run(arguments.run)
        found = results(rows, corners, run, pending, project)
        run_name = f"the sign-off run of commit {arguments.commit} ({arguments.place})"
        updates = [
            (Path(arguments.datasheet), datasheet_sections(run, corners, found, pending, run_name, budgets), RST_MARKERS),
            (Path(arguments.readme), readme_sections(corners, found, pending, run_name), MD_MARKERS),
        ]
        texts = [(path, replace_sections(path.read_text(), sections, markers, path))
                 for path, sections, markers in updates]
    except ValuesError as error:
        raise SystemExit(f"datasheet_tables: {error}") from None
    for path, text in texts:
        path.write_text(text)
        print(f"datasheet_tables: wrote {path}")


if __name__ == "__main__":
    main()
