#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_temperature.py  Ring temperature file from the temperature bench
# ----------------------------------------------------------------------------
"""Usage: make_temperature.py --commit COMMIT RUN_JSON [RUN_JSON ...]

Each RUN_JSON is the ring_temperature.json that the ring temperature bench
writes in its run folder, one for each of -40, 25 and 110 C at tt and 0.7 V.
model/parameters/temperature.json is written from them. `make
ring-temperature` runs the bench and then this script.
"""

import argparse
import json
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parents[1]
sys.path.insert(0, str(FOLDER))
from make_parameters import ParameterError as TemperatureError, number, resolved  # noqa: E402

GENERATOR = "model/parameters/make_temperature.py"
BENCH = "ring_temperature"
RUN = "signoff sim signoff/ring_temperature.toml ring_temperature --corner tt --at temp=-40,25,110"
PROCESS = "tt"
VDD = 0.7
TEMPERATURES = (-40.0, 25.0, 110.0)
DIGITS = 7


# ---------------------------------------------------------------- reading
def whole(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise TemperatureError(f"{what} = {value!r} is not a whole number from {low} to {high}")
    return value


def read_run(path):
    """Temperature, the tt file's commit and {ratio: (band, code, frequency)} of one bench run, checked."""
    path = Path(path)
    try:
        run = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TemperatureError(f"{path}: not a readable run record ({error})") from None
    if not isinstance(run, dict) or run.get("bench") != BENCH:
        raise TemperatureError(f"{path}: not a record of the {BENCH} bench")
    if run.get("process") != PROCESS or number(run.get("vdd"), f"{path}: vdd") != VDD:
        raise TemperatureError(f"{path}: run at {run.get('process')!r} and {run.get('vdd')!r} V, "
                               f"not {PROCESS} and {VDD} V")
    temp = number(run.get("temp"), f"{path}: temp")
    settings = run.get("settings")
    if not isinstance(settings, list) or not settings:
        raise TemperatureError(f"{path}: no settings")
    found = {}
    for index, setting in enumerate(settings):
        if not isinstance(setting, dict):
            raise TemperatureError(f"{path}: setting {index} is not an object")
        ratio = whole(setting.get("ratio"), f"{path}: ratio", 10, 20)
        if ratio in found:
            raise TemperatureError(f"{path}: N = {ratio} twice")
        band = whole(setting.get("band"), f"{path}: N = {ratio} band", 0, 31)
        code = whole(setting.get("code"), f"{path}: N = {ratio} code", 0, 1023)
        frequency = number(setting.get("frequency_hz"), f"{path}: N = {ratio} frequency_hz")
        if frequency <= 0:
            raise TemperatureError(f"{path}: N = {ratio} frequency {frequency:g} Hz is not positive")
        found[ratio] = (band, code, frequency)
    return temp, run.get("parameters_commit"), found


# ---------------------------------------------------------------- gathering
def gathered(runs):
    """Band, code and frequencies at TEMPERATURES for each ratio, from (temp, commit, settings) of every run.

    Every temperature must be run exactly once, every run must hold the same
    ratios at the same band and code, and all must take the same tt file.
    """
    temps = sorted(temp for temp, _, _ in runs)
    if temps != sorted(TEMPERATURES):
        raise TemperatureError(f"runs at {', '.join(f'{temp:g}' for temp in temps)} C, where "
                               f"{', '.join(f'{temp:g}' for temp in TEMPERATURES)} C are needed once each")
    commits = {commit for _, commit, _ in runs}
    if len(commits) != 1:
        raise TemperatureError(f"the runs took the tt file of different commits ({', '.join(map(str, commits))})")
    by_temp = {temp: settings for temp, _, settings in runs}
    first = by_temp[TEMPERATURES[0]]
    coefficients = []
    for ratio in sorted(first):
        band, code, _ = first[ratio]
        frequencies = []
        for temp in TEMPERATURES:
            if ratio not in by_temp[temp]:
                raise TemperatureError(f"the run at {temp:g} C holds no N = {ratio}")
            other_band, other_code, frequency = by_temp[temp][ratio]
            if (other_band, other_code) != (band, code):
                raise TemperatureError(f"N = {ratio} ran at band {other_band} code {other_code} at {temp:g} C "
                                       f"and at band {band} code {code} at {TEMPERATURES[0]:g} C")
            frequencies.append(frequency)
        coefficients.append({"ratio": ratio, "band": band, "code": code, "frequency_hz": frequencies})
    extra = [ratio for settings in by_temp.values() for ratio in settings if ratio not in first]
    if extra:
        raise TemperatureError(f"N = {extra[0]} is not run at every temperature")
    return commits.pop(), coefficients


def slower_when_hot(frequencies):
    """True when the frequency falls at every step up in temperature."""
    return all(hotter < colder for colder, hotter in zip(frequencies, frequencies[1:]))


# ---------------------------------------------------------------- writing
def temperature_file(coefficients, commit, parameters_commit):
    settings = []
    for coefficient in coefficients:
        frequencies = [float(f"{value:.{DIGITS}g}") for value in coefficient["frequency_hz"]]
        settings.append({**coefficient, "frequency_hz": frequencies, "slower_when_hot": slower_when_hot(frequencies)})
    return {
        "generated": f"generated by {GENERATOR} from the {BENCH} bench ({RUN}) at commit {commit}; do not edit",
        "generator": GENERATOR,
        "commit": commit,
        "bench": BENCH,
        "process": PROCESS,
        "vdd": VDD,
        "parameters_commit": parameters_commit,
        "temperatures_c": list(TEMPERATURES),
        "settings": settings,
        "sources": {
            "band": "band that the band search keeps for N x fref in the tt parameter file of parameters_commit",
            "code": "DAC code at which that band's line in the tt parameter file holds N x fref",
            "frequency_hz": "ring with DAC, bias, filter, transconductor and feedback divider load at band and "
                            "code, one value for each of temperatures_c (transistors)",
        },
    }


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring temperature file from ring temperature bench runs.")
    parser.add_argument("--commit", required=True, help="commit that the bench ran")
    parser.add_argument("--folder", default=str(FOLDER), help="where temperature.json goes")
    parser.add_argument("runs", nargs="+", help="ring_temperature.json of each run, one temperature each")
    options = parser.parse_args(argv)
    try:
        commit = resolved(options.commit)
        parameters_commit, coefficients = gathered([read_run(path) for path in options.runs])
        data = temperature_file(coefficients, commit, parameters_commit)
    except TemperatureError as error:
        print(f"make_temperature: {error}", file=sys.stderr)
        return 1
    path = Path(options.folder) / "temperature.json"
    path.write_text(json.dumps(data, indent=2) + "\n")
    for setting in data["settings"]:
        low, middle, high = setting["frequency_hz"]
        print(f"N = {setting['ratio']}: band {setting['band']} code {setting['code']}, "
              f"{100 * (low / middle - 1):+.3f}% at {TEMPERATURES[0]:g} C and {100 * (high / middle - 1):+.3f}% at "
              f"{TEMPERATURES[2]:g} C against {TEMPERATURES[1]:g} C"
              + ("" if setting["slower_when_hot"] else ", not slower at every step up in temperature"))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
