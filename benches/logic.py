#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  Self-checking bench of the logic around the model
# ----------------------------------------------------------------------------
"""Runs the logic closed around the real-number model, case by case, in Icarus.

Prints the loop model's figures over the accepted icp_base and k_base
ranges, one line per case, the band steps of the ramp case, a line
starting with '*' for every failed check or fired assertion, and
`failures = K`. Exits non-zero when the model cannot be built or run, or a
case prints something that cannot be parsed.
"""

import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import register_ranges  # noqa: E402
import simulation  # noqa: E402

PARAMETERS = ROOT / "model" / "parameters"
TEMPERATURE = PARAMETERS / "temperature.json"
RAMP_TEMPERATURES = (-40.0, 25.0, 110.0)
# Reference cycles a ramp leg, by N. At N = 10 the loop, with half the pump
# current, followed a drift of about 0.1 LSB a cycle and lost the window at
# 0.12. On the measured band tables 12000-cycle legs asked 0.11 and lost the
# window before any band step, so its legs are four times as long and the
# ramp asks about 0.055. N = 20 followed the 0.14 LSB a cycle of its
# 6000-cycle legs.
RAMP_LEG_CYCLES = {10: 24000, 20: 6000}
RAMP_K_BASE = 1
# cold_start_lock limit, us
COLD_START_LIMIT_US = 20
ICP_LOW, ICP_HIGH = register_ranges.ICP_BASE_RANGE
K_LOW, K_HIGH = register_ranges.K_BASE_RANGE

# ---------------------------------------------------------------- cases
# (name, corner file, changed parameters, case, options)
CASES = [(f"lock_{corner}_n{ratio}", corner, {}, "lock", [f"+ratio={ratio}"])
         for corner in ("tt", "ss", "ff") for ratio in (10, 14, 20)]
CASES += [
    # fb high for the longest duty of the divider block run
    ("lock_ss_n10_fb_duty_54", "ss", {"fb_duty": [0.542] * 11}, "lock", ["+ratio=10"]),

    ("refused_writes", "tt", {}, "refused",
     [f"+pump_below={ICP_LOW - 1}", f"+pump_above={ICP_HIGH + 1}", f"+gain_below={K_LOW - 1}",
      f"+gain_above={K_HIGH + 1}"]),
    ("relock_n10_to_n11", "tt", {}, "relock", ["+ratio=10", "+second=11"]),
    ("relock_n20_to_n14", "tt", {}, "relock", ["+ratio=20", "+second=14"]),

    # icp_base written while a count of each kind runs (band, DAC, gain and neighbour record)
    ("write_in_band_count", "tt", {}, "write_in_count", ["+ratio=20", "+step=0"]),
    ("write_in_dac_count", "tt", {}, "write_in_count", ["+ratio=20", "+step=1"]),
    ("write_in_gain_count", "tt", {}, "write_in_count", ["+ratio=20", "+step=3"]),
    ("write_in_neighbour_count", "tt", {}, "write_in_count", ["+ratio=20", "+step=5"]),

    # every band at half its frequency, so no band reaches 5 GHz
    ("target_above_range", "tt", {"scale": 0.5}, "failure", ["+ratio=20"]),

    # every band at three times its frequency, so no band comes down to 2.5 GHz
    ("target_below_range", "tt", {"scale": 3.0}, "failure", ["+ratio=10"]),

    ("ring_latched", "tt", {}, "failure", ["+ratio=20", "+ring_latched"]),

    # fb held low for one reference period, one extra fb pulse, ref held low for 10 periods, all while locked
    ("fb_missing_edge", "tt", {}, "fault", ["+ratio=20", "+fault=fb_held"]),
    ("fb_extra_edge", "tt", {}, "fault", ["+ratio=10", "+fault=fb_extra"]),
    ("reference_stopped", "tt", {}, "fault", ["+ratio=20", "+fault=ref_held"]),

    # band 16 runs at about 2.93 GHz at code 480, against 5 GHz
    ("wrong_band_override", "tt", {}, "override", ["+ratio=20", "+band=16", "+code=480"]),

    ("upper_code_rail", "tt", {}, "rail", []),

    # -40 to 110 C and back twice with drift tracking, ring drift from the measured temperature file
    *[(f"temperature_ramp_n{ratio}", "tt", {}, "ramp",
       [f"+ratio={ratio}", f"+leg_cycles={legs}", f"+k_base={RAMP_K_BASE}"]) for ratio, legs in RAMP_LEG_CYCLES.items()],
]


# Ends of the accepted register ranges, each at the N where the loop model
# finds it hardest: the lowest icp_base at N = 10 (lowest bandwidth), the
# highest at N = 20 (highest bandwidth) and the highest k_base at N = 20, the
# only N at which it slows the tracking gain. The lowest k_base is the reset
# value of the lock cases above.
CASES += [(f"lock_{corner}_n{ratio}_{name}_{value}", corner, {}, "lock",
           [f"+ratio={ratio}", f"+{name}={value}", f"+lock_limit_us={COLD_START_LIMIT_US}"])
          for name, value, ratio in (("icp_base", ICP_LOW, 10), ("icp_base", ICP_HIGH, 20), ("k_base", K_HIGH, 20))
          for corner in ("tt", "ss", "ff")]


def ramp_drift(ratio, path=TEMPERATURE):
    """Ring drift at -40 and 110 C against 25 C at ratio, with the band and code it was measured at.

    The temperature file holds the transistor ring's frequency at the band and
    code where the tt file locks each N. The model bench draws straight lines
    through the drift at the three temperatures.
    """
    try:
        data = json.loads(Path(path).read_text())
        if [float(value) for value in data["temperatures_c"]] != list(RAMP_TEMPERATURES):
            raise simulation.ModelError(f"{path}: temperatures {data['temperatures_c']} are not "
                                        f"{', '.join(f'{value:g}' for value in RAMP_TEMPERATURES)} C")
        found = [setting for setting in data["settings"] if setting["ratio"] == ratio]
        if len(found) != 1:
            raise simulation.ModelError(f"{path}: {len(found)} settings for N = {ratio}")
        setting = found[0]
        frequencies = [float(value) for value in setting["frequency_hz"]]
        band, code = int(setting["band"]), int(setting["code"])
    except (OSError, ValueError, TypeError, KeyError) as error:
        raise simulation.ModelError(f"{path}: no readable temperature file ({error.__class__.__name__} {error})") from None
    if len(frequencies) != len(RAMP_TEMPERATURES) or not all(math.isfinite(value) and value > 0
                                                              for value in frequencies):
        raise simulation.ModelError(f"{path}: N = {ratio} frequencies {frequencies} are not three positive values")
    cold, typical, hot = frequencies
    return cold / typical - 1, hot / typical - 1, band, code


def stale_note(path=TEMPERATURE, parameters=PARAMETERS / "tt.json"):
    """A note when the temperature file was measured at the settings of another tt file, else None."""
    try:
        measured = json.loads(Path(path).read_text()).get("parameters_commit")
    except (OSError, ValueError, AttributeError) as error:
        raise simulation.ModelError(f"{path}: {error}") from None
    current = simulation.load_parameters(parameters).get("commit")
    if measured == current:
        return None
    return (f"note: {Path(path).name} was measured at the lock settings of the tt file of commit {measured}, "
            f"and the tt file is now of commit {current}")


def folder():
    base = os.environ.get("SIGNOFF_DIR")
    path = Path(base) / "logic" if base else ROOT / "build" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def parameter_file(work, name, corner, changes):
    parameters = simulation.load_parameters(PARAMETERS / f"{corner}.json")
    changes = dict(changes)
    parameters = simulation.scaled(parameters, changes.pop("scale", 1.0))
    parameters.update(changes)
    path = work / f"{name}.txt"
    simulation.write_flat(parameters, path)
    return path


def step_lines(log):
    """The band step lines that a case printed, each with its record and the jump due."""
    try:
        return [line.strip() for line in Path(log).read_text().splitlines() if line.startswith("step ")]
    except OSError as error:
        raise simulation.ModelError(f"{log}: {error}") from None


def main():
    work = folder()
    try:
        image = simulation.build(work)
        failures = 0
        cpu_s = 0.0
        note = stale_note()
        if note:
            print(note)
        print("\n".join(register_ranges.report(register_ranges.read_corners(PARAMETERS))))
        for name, corner, changes, case, options in CASES:
            if case == "ramp":
                cold, hot, band, code = ramp_drift(int(options[0].split("=")[1]))
                options = options + [f"+drift_cold={cold:.6f}", f"+drift_hot={hot:.6f}"]
                print(f"  {name}: ring {100 * cold:+.3f}% at -40 C and {100 * hot:+.3f}% at 110 C against 25 C, "
                      f"measured at band {band} code {code}")
            result = simulation.run_case(image, parameter_file(work, name, corner, changes), name, case, options, work)
            cpu_s += result.cpu_s
            figures = ", ".join(f"{key} {value:.4g}" for key, value in result.figures.items())
            print(f"case {name}: {len(result.checks)} checks, {len(result.failures())} failed, {figures}, "
                  f"{result.cpu_s:.1f} s CPU")
            if case == "ramp":
                for line in step_lines(work / f"{name}.log"):
                    print(f"  {name}: {line}")
            for what, detail in result.failures():
                print(f"* {name}: {what} {detail}")
            failures += len(result.failures())
    except (simulation.ModelError, register_ranges.ModelError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    print(f"CPU time of the simulations: {cpu_s:.1f} s")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
