# ----------------------------------------------------------------------------
# signoff_values.py  Readers of a sign-off run's figures
# ----------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
DEFAULT_LOAD = "cwire=1.5e-16"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class ValuesError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


def number(text, place):
    try:
        value = float(text)
    except ValueError:
        raise ValuesError(f"{place}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValuesError(f"{place}: {text!r} is not a finite number")
    return value


# ---------------------------------------------------------------- values.csv
def read_values(path):
    """Every line of a spec/values.csv as a Figure, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} is missing")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{path}: not a signoff values file (header {','.join(HEADER)})")

    figures = []
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise ValuesError(f"{path}:{line_number}: expected {len(HEADER)} fields")
        row, where, value, unit, netlist = line
        if not row or not where:
            raise ValuesError(f"{path}:{line_number}: no row or place")
        place = f"{path}:{line_number}: {row} at {where}"
        figures.append(Figure(row, where, number(value, place), unit, netlist))
    return figures


def by_row(figures):
    """{row: [values]} in the file's order."""
    groups = {}
    for figure in figures:
        groups.setdefault(figure.row, []).append(figure.value)
    return groups


def by_place(figures):
    """{(row, where): [values]}, with the default wire load read as the corner's own."""
    groups, named = {}, {}
    for figure in figures:
        where = figure.where.replace(f" {DEFAULT_LOAD}", "")
        key = (figure.row, where)
        if key in named and named[key] != (where != figure.where):
            raise ValuesError(f"{figure.row} at {where} is given twice, with and without {DEFAULT_LOAD}")
        named[key] = where != figure.where
        groups.setdefault(key, []).append(figure.value)
    return groups


# ---------------------------------------------------------------- bench logs
def read_bench_figures(path):
    """{figure: [values]} of the 'name = value' lines of a bench's command.log."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} is missing")
    figures = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if match:
            name, text = match.groups()
            figures.setdefault(name, []).append(number(text, f"{path}:{line_number}: {name}"))
    if not figures:
        raise ValuesError(f"{path}: no figures")
    return figures
