#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_parameters.py  Model parameter files from blocks bench runs
# ----------------------------------------------------------------------------
"""Usage: make_parameters.py --commit COMMIT BLOCKS_JSON [BLOCKS_JSON ...]

Each BLOCKS_JSON is the block parameter file that the blocks bench writes in
its run folder (blocks.json). The corner is read from it, and
model/parameters/CORNER.json is written. `make model-parameters` runs the
bench at tt, ss and ff and then this script.
"""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parents[1]
sys.path.insert(0, str(FOLDER.parent))
import simulation  # noqa: E402

GENERATOR = "model/parameters/make_parameters.py"
BENCH = "blocks"
CORNERS = ("tt", "ss", "ff")
BANDS = 32
RATIOS = range(10, 21)
DIGITS = 7

# The reference is what every bench drives, and no bench measures it, so it
# is kept here and the run's value must agree with it.
FREF_HZ = 250e6

# ---------------------------------------------------------------- figures of the run
# key: (values, where the blocks bench measures it)
MEASURED = {
    "band_low_hz":     (BANDS, "every band measured at DAC code 0, each in a ring deck of its own started "
                               "from its slow blocks' operating point without a node shunt"),
    "band_high_hz":    (BANDS, "every band measured at DAC code 1023, each in a ring deck of its own started "
                               "from its slow blocks' operating point without a node shunt"),
    "kv_fine_per_v":   (1, "fine transconductor gm at vcm times the ring's slope against tail current "
                           "at band 8, over the band's centre frequency"),
    "icp_unit_a":      (1, "pump current per code at vcm, least squares through the origin"),
    "pump_mismatch":   (1, "(Iup - Idn) over their mean at vcm, code 20, with its sign"),
    "r_ohm":           (1, "proportional filter impedance at the lowest frequency of its sweep"),
    "c_ripple_f":      (1, "proportional filter capacitance from the 3 dB corner of its impedance"),
    "bbpd_offset_s":   (1, "detector decision point, fb against ref, positive when fb is late"),
    "pfd_reset_s":     (1, "PFD reset pulse, mean of up and down with ref and fb aligned"),
    "divider_delay_s": (1, "median clk to fb delay of the feedback divider run at 5 GHz"),
    "fb_duty":         (len(RATIOS), "fb high time over its period at N = 10 to 20, divider run at 5 GHz; "
                                     "at odd N the half seen first after the ratio changes"),
}


class ParameterError(Exception):
    pass


# ---------------------------------------------------------------- reading
def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{what} = {value!r} is not a finite number")
    return float(value)


def read_run(path):
    """The figures of one blocks bench run, checked. Every missing or unreadable figure fails."""
    path = Path(path)
    try:
        run = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: not a readable block parameter file ({error})") from None
    if not isinstance(run, dict):
        raise ParameterError(f"{path}: not a JSON object")
    if run.get("corner") not in CORNERS:
        raise ParameterError(f"{path}: corner {run.get('corner')!r} is none of {', '.join(CORNERS)}")
    if number(run.get("fref_hz"), f"{path}: fref_hz") != FREF_HZ:
        raise ParameterError(f"{path}: the run drove {run['fref_hz']:.6g} Hz, not {FREF_HZ:.6g} Hz")

    figures = {}
    for key, (count, _) in MEASURED.items():
        if key not in run:
            raise ParameterError(f"{path}: no {key}")
        value = run[key]
        if count == 1:
            figures[key] = number(value, f"{path}: {key}")
            continue
        if not isinstance(value, list) or len(value) != count:
            raise ParameterError(f"{path}: {key} must hold {count} values")
        figures[key] = [number(item, f"{path}: {key}") for item in value]

    for band, (low, high) in enumerate(zip(figures["band_low_hz"], figures["band_high_hz"])):
        if not 0 < low < high:
            raise ParameterError(f"{path}: band {band} runs from {low:.6g} to {high:.6g} Hz")
    for key in ("icp_unit_a", "r_ohm", "c_ripple_f", "pfd_reset_s", "divider_delay_s"):
        if figures[key] <= 0:
            raise ParameterError(f"{path}: {key} = {figures[key]:.6g} must be positive")
    if not all(0 < duty < 1 for duty in figures["fb_duty"]):
        raise ParameterError(f"{path}: an fb duty lies outside 0 to 1")
    return run["corner"], figures


# ---------------------------------------------------------------- writing
def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def parameters(corner, figures, commit):
    """The parameter file of one corner, from the run's figures."""
    run = f"signoff sim signoff/clockgen.toml {BENCH} --corner {corner}"
    sources = {"fref_hz": "reference frequency that every bench drives; no bench measures it, so "
                          f"{GENERATOR} keeps it"}
    sources.update({key: f"{text} ({BENCH} bench, {corner}, commit {commit})"
                    for key, (_, text) in MEASURED.items()})
    data = {
        "generated": f"generated by {GENERATOR} from the {BENCH} bench ({run}) at commit {commit}; do not edit",
        "generator": GENERATOR,
        "commit": commit,
        "bench": BENCH,
        "corner": corner,
        "fref_hz": FREF_HZ,
    }
    for key, value in figures.items():
        data[key] = [rounded(item) for item in value] if isinstance(value, list) else rounded(value)
    data["sources"] = sources
    return data


def resolved(commit, root=ROOT):
    """The abbreviated name of a commit of this repository; anything else fails."""
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "--verify", "--quiet",
                             f"{commit}^{{commit}}"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise ParameterError(f"{commit!r} is not a commit of this repository")
    return result.stdout.strip()


def write(data, folder=FOLDER):
    """Writes CORNER.json and reads it back through the model's own loader."""
    path = Path(folder) / f"{data['corner']}.json"
    path.write_text(json.dumps(data, indent=2) + "\n")
    try:
        simulation.load_parameters(path)
    except simulation.ModelError as error:
        raise ParameterError(f"the model refuses the written file: {error}") from None
    return path


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameter files from blocks bench runs.")
    parser.add_argument("--commit", required=True, help="commit that the blocks bench ran")
    parser.add_argument("--folder", default=str(FOLDER), help="where the parameter files go")
    parser.add_argument("runs", nargs="+", help="blocks.json of each run, one corner each")
    options = parser.parse_args(argv)
    try:
        commit = resolved(options.commit)
        read = [read_run(path) for path in options.runs]
        corners = [corner for corner, _ in read]
        if len(set(corners)) != len(corners):
            raise ParameterError(f"two runs of one corner among {', '.join(corners)}")
        for corner, figures in read:
            print(f"wrote {write(parameters(corner, figures, commit), options.folder)}")
    except ParameterError as error:
        print(f"make_parameters: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
