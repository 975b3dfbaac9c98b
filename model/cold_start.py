#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cold_start.py  Lock time from reset in the real-number model
# ----------------------------------------------------------------------------
"""Usage: cold_start.py PARAMS.json [--n N ...] [--folder DIR]

Runs the model with the logic from reset at each N and prints the lock time of
each and the worst as `lock_us = X`. A run's lock time ends only when lock is
high and the phase error at the detector then stays within 25 ps for 1024
reference cycles. Exits non-zero when an assertion of the model or a check
other than lock fails, or the model cannot be built or run.

A run that does not lock within 100 us ends the sweep, because the worst lock
time is then known to exceed it. lock_us is then the time waited, a lower
bound, and the exit status is UNLOCKED, so a caller sees a failing figure and
not a crash.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulation  # noqa: E402

UNLOCKED = 3


def cold_start(parameters_path, ratios, folder):
    """Lock time in us for each N that locked, (N, time waited) of the first that did not, and the failures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / "parameters.txt"
    simulation.write_flat(simulation.load_parameters(parameters_path), flat)
    image = simulation.build(folder)
    times = {}
    unlocked = None
    failures = []
    for ratio in ratios:
        result = simulation.run_case(image, flat, f"cold_start_n{ratio}", "cold", [f"+ratio={ratio}"], folder)
        failures += [(ratio, what, detail) for what, detail in result.failures() if what != "lock"]
        outcome = lock_outcome(result)
        if outcome is None:
            failures.append((ratio, "lock", "neither a lock time nor a time waited was printed"))
        elif outcome[0]:
            times[ratio] = outcome[1]
        else:
            unlocked = (ratio, outcome[1])
            break
    return times, unlocked, failures


def lock_outcome(result):
    """(True, lock time) or (False, time waited) from one case, None where they disagree with the lock check."""
    locked = [passed for name, passed, _ in result.checks if name == "lock"]
    if len(locked) != 1:
        return None
    if locked[0] and "lock_us" in result.figures and "waited_us" not in result.figures:
        return True, result.figures["lock_us"]
    if not locked[0] and "waited_us" in result.figures and "lock_us" not in result.figures:
        return False, result.figures["waited_us"]
    return None


def worst_lock(times, unlocked):
    """The figure and what it is: the slowest lock time, or the time waited where an N did not lock."""
    if unlocked is not None:
        ratio, waited = unlocked
        return waited, f"N = {ratio} did not lock within {waited:.1f} us, so lock_us is that time, a lower bound"
    if not times:
        raise simulation.ModelError("no cold start was run")
    ratio = max(times, key=times.get)
    return times[ratio], f"slowest lock at N = {ratio}"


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
        times, unlocked, failures = cold_start(arguments.parameters, arguments.n, folder)
        figure, about = worst_lock(times, unlocked)
    except simulation.ModelError as error:
        print(f"cold start error: {error}", file=sys.stderr)
        return 2
    for ratio in arguments.n:
        if ratio in times:
            text = f"{times[ratio]:.3f} us"
        elif unlocked is not None and ratio == unlocked[0]:
            text = f"no lock within {unlocked[1]:.1f} us"
        else:
            text = "not run"
        print(f"cold start N {ratio}: lock_us {text} (model)")
    for ratio, what, detail in failures:
        print(f"* cold start N {ratio}: {what} {detail}")
    if failures:
        return 1
    print(f"cold start: {about}")
    print(f"lock_us = {figure:.3f}")
    return UNLOCKED if unlocked is not None else 0


if __name__ == "__main__":
    sys.exit(main())
