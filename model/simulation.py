# ----------------------------------------------------------------------------
# simulation.py  Build and run the real-number model in Icarus
# ----------------------------------------------------------------------------
"""Parameter files, the Icarus build of model and logic, and one run per case."""

import json
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

REQUIRED = ["fref_hz", "band_low_hz", "band_high_hz", "kv_fine_per_v", "icp_unit_a", "pump_mismatch",
            "r_ohm", "c_ripple_f", "bbpd_offset_s", "pfd_reset_s", "divider_delay_s"]
DEFAULTS = {"fb_duty": [0.5] * 11}

MODEL_SOURCES = ["model_parameters.sv", "proportional_path_model.sv", "ring_oscillator_model.sv",
                 "divider_model.sv", "bang_bang_detector_model.sv", "clock_generator_model.sv",
                 "model_bench.sv"]

LINE = re.compile(r"^(check (\S+) (pass|fail) ?(.*)|figure (\S+) (\S+)|assertion (\S+) failures (\d+)|"
                  r"case done, (\d+) checks failed)$")


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- parameters
def load_parameters(path):
    """The JSON parameter file with defaults filled in. A missing required key fails."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    for key, value in DEFAULTS.items():
        data.setdefault(key, value)
    for key, size in (("band_low_hz", 32), ("band_high_hz", 32), ("fb_duty", 11)):
        if not isinstance(data[key], list) or len(data[key]) != size:
            raise ModelError(f"{path}: {key} must hold {size} values")
    for key in REQUIRED + list(DEFAULTS):
        values = data[key] if isinstance(data[key], list) else [data[key]]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
            raise ModelError(f"{path}: {key} is not numeric")
    for band, (low, high) in enumerate(zip(data["band_low_hz"], data["band_high_hz"])):
        if not 0 < low <= high:
            raise ModelError(f"{path}: band {band} runs from {low} to {high} Hz")
    return data


def scaled(parameters, factor):
    """A copy with every band frequency times factor."""
    copy = dict(parameters)
    copy["band_low_hz"] = [value * factor for value in parameters["band_low_hz"]]
    copy["band_high_hz"] = [value * factor for value in parameters["band_high_hz"]]
    return copy


def write_flat(parameters, path):
    """The key-per-line file that model_parameters.sv reads."""
    lines = []
    for key in REQUIRED + list(DEFAULTS):
        values = parameters[key] if isinstance(parameters[key], list) else [parameters[key]]
        lines.append(key + " " + " ".join(f"{float(value):.9e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- build
def logic_sources():
    return sorted(str(path) for path in (ROOT / "rtl").glob("*.sv") if not path.stem.endswith("_cosim"))


def build(folder):
    """Compiles model, bench and logic into folder/model_bench.vvp."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model_bench.vvp"
    sources = [str(ROOT / "model" / name) for name in MODEL_SOURCES] + logic_sources()
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "model_bench"] + sources,
                            capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"the model does not build:\n{result.stdout}{result.stderr}")
    return target


# ---------------------------------------------------------------- run
@dataclass
class CaseResult:
    name: str
    checks: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    assertions: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    cpu_s: float = 0.0

    def failures(self):
        """(what, detail) of every failed check and every assertion that fired."""
        found = [(name, detail) for name, passed, detail in self.checks if not passed]
        found += [(f"assertion {name}", f"{count} failures") for name, count in self.assertions.items() if count]
        return found


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parse_log(name, log, returncode):
    """Checks, figures and assertion counts of one case. Any unparsed outcome raises."""
    outcome = CaseResult(name)
    done = None
    for raw in log.splitlines():
        line = raw.strip()
        match = LINE.match(line)
        if match:
            if match.group(2):
                outcome.checks.append((match.group(2), match.group(3) == "pass", match.group(4)))
            elif match.group(5):
                try:
                    outcome.figures[match.group(5)] = float(match.group(6))
                except ValueError:
                    raise ModelError(f"{name}: figure line '{line}' is not a number") from None
            elif match.group(7):
                outcome.assertions[match.group(7)] = int(match.group(8))
            else:
                done = int(match.group(9))
        elif line.startswith(("ERROR:", "FATAL:")):
            outcome.errors.append(line)
    if returncode != 0 or done is None:
        raise ModelError(f"{name}: the simulation did not finish (exit {returncode}):\n{log[-2000:]}")
    if done != sum(1 for _, passed, _ in outcome.checks if not passed):
        raise ModelError(f"{name}: {done} failed checks reported, {len(outcome.failures())} parsed")
    if not outcome.checks:
        raise ModelError(f"{name}: no check was printed")
    return outcome


def run_case(image, parameters_file, name, case, options=(), folder=None):
    """Runs one case of model_bench and parses what it prints."""
    command = ["vvp", "-n", str(Path(image).resolve()), f"+parameters={Path(parameters_file).resolve()}",
               f"+case={case}"] + list(options)
    before = child_cpu_s()
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder or os.getcwd())
    log = result.stdout + result.stderr
    if folder is not None:
        (Path(folder) / f"{name}.log").write_text(log)
    outcome = parse_log(name, log, result.returncode)
    outcome.cpu_s = child_cpu_s() - before
    return outcome
