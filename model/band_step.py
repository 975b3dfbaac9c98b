#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# band_step.py  Phase disturbance of a drift-tracking band step
# ----------------------------------------------------------------------------
"""Usage: band_step.py PARAMS.json [--n N] [--folder DIR]

Locks the model with drift tracking on, drifts the ring until the logic steps
to a slower band and then back to a faster one, and prints the larger phase
disturbance of the two as `band_step_ps = X`. Exits 3 with the figure printed
when a check of the case fails (lock lost, an assertion fired), 1 when a
figure is missing (a step did not come), and 2 when the model cannot be built
or run.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulation  # noqa: E402

# exit status when the case ran and printed its figure but a check failed
FAILED_CHECKS = 3

FIGURES = ["band_step_slower_ps", "band_step_faster_ps", "jump_slower_lsb", "jump_faster_lsb", "band_step_ps"]


def band_step(parameters_path, ratio, folder):
    """Figures of the band step case and the list of failures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / "parameters.txt"
    simulation.write_flat(simulation.load_parameters(parameters_path), flat)
    image = simulation.build(folder)
    result = simulation.run_case(image, flat, f"band_step_n{ratio}", "band_step", [f"+ratio={ratio}"], folder)
    return result.figures, result.failures(), result.cpu_s


def main():
    parser = argparse.ArgumentParser(description="Phase disturbance of a band step while locked")
    parser.add_argument("parameters", help="JSON parameter file of the model")
    parser.add_argument("--n", type=int, default=20, help="feedback ratio")
    parser.add_argument("--folder", help="work folder, by default under $SIGNOFF_DIR or build/")
    arguments = parser.parse_args()
    if not 10 <= arguments.n <= 20:
        parser.error("N must lie within 10 to 20")
    base = os.environ.get("SIGNOFF_DIR")
    default = Path(base) / "band_step" if base else Path(__file__).resolve().parents[1] / "build" / "band_step"
    folder = Path(arguments.folder) if arguments.folder else default

    try:
        figures, failures, cpu_s = band_step(arguments.parameters, arguments.n, folder)
    except simulation.ModelError as error:
        print(f"band step error: {error}", file=sys.stderr)
        return 2
    for what, detail in failures:
        print(f"* band step N {arguments.n}: {what} {detail}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        print(f"* band step N {arguments.n}: no {', '.join(missing)}")
        return 1
    print(f"band step N {arguments.n}: {figures['band_step_slower_ps']:.2f} ps to the slower band "
          f"(jump {figures['jump_slower_lsb']:+.0f} LSB), {figures['band_step_faster_ps']:.2f} ps back "
          f"(jump {figures['jump_faster_lsb']:+.0f} LSB), {cpu_s:.1f} s CPU (model)")
    print(f"band_step_ps = {figures['band_step_ps']:.3f}")
    return FAILED_CHECKS if failures else 0


if __name__ == "__main__":
    sys.exit(main())
