#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cold_start.py  Lock time from reset in the real-number model
# ----------------------------------------------------------------------------
"""Usage: cold_start.py PARAMS.json [--n N ...] [--folder DIR]

Runs the model with the logic from reset at each N and prints the lock time of
each and the worst as `lock_us = X`. A run's lock time ends only when lock is
high and the phase error at the detector then stays within 25 ps for 1024
reference cycles. Exits non-zero when a run does not lock within 100 us, an
assertion of the model fires, or the model cannot be built or run.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulation  # noqa: E402


def cold_start(parameters_path, ratios, folder):
    """Lock time in us for each N, and the list of failures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / "parameters.txt"
    simulation.write_flat(simulation.load_parameters(parameters_path), flat)
    image = simulation.build(folder)
    times = {}
    failures = []
    for ratio in ratios:
        result = simulation.run_case(image, flat, f"cold_start_n{ratio}", "cold", [f"+ratio={ratio}"], folder)
        failures += [(ratio, what, detail) for what, detail in result.failures()]
        if "lock_us" in result.figures:
            times[ratio] = result.figures["lock_us"]
    return times, failures


def main():
    parser = argparse.ArgumentParser(description="Lock time from reset in the real-number model")
    parser.add_argument("parameters", help="JSON parameter file of the model")
    parser.add_argument("--n", type=int, nargs="+", default=list(range(10, 21)), help="feedback ratios")
    parser.add_argument("--folder", help="work folder, by default under $SIGNOFF_DIR or build/")
    arguments = parser.parse_args()
    if any(not 10 <= ratio <= 20 for ratio in arguments.n):
        parser.error("N must lie within 10 to 20")
    base = os.environ.get("SIGNOFF_DIR")
    default = Path(base) / "cold_start" if base else Path(__file__).resolve().parents[1] / "build" / "cold_start"
    folder = Path(arguments.folder) if arguments.folder else default

    try:
        times, failures = cold_start(arguments.parameters, arguments.n, folder)
    except simulation.ModelError as error:
        print(f"cold start error: {error}", file=sys.stderr)
        return 2
    for ratio in arguments.n:
        text = f"{times[ratio]:.3f} us" if ratio in times else "no lock within 100 us"
        print(f"cold start N {ratio}: lock_us {text} (model)")
    for ratio, what, detail in failures:
        print(f"* cold start N {ratio}: {what} {detail}")
    if failures or len(times) != len(arguments.n):
        return 1
    print(f"lock_us = {max(times.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
