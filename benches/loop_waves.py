# ----------------------------------------------------------------------------
# loop_waves.py  Readings of the loop runs' waves and logs
# ----------------------------------------------------------------------------
"""Phase errors, accumulator changes and records read from a loop run."""

import numpy as np

import loop_measure
import measure
from loop_settings import CLOSE_EDGE
from ngspice import BenchError
from vcd import read_bus


# ---------------------------------------------------------------- waves
def window_mean(data, name, first, last):
    inside = (data["time"] >= first) & (data["time"] <= last)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"fewer than ten points of {name} between {first:.4g} and {last:.4g} s")
    return float(np.mean(data[name][inside]))


def clock_edges(folder):
    times, values = read_bus(folder / "clk.vcd", ["xcg.clk"])
    rising = np.nonzero(np.diff(values) > 0)[0] + 1
    return times[rising]


def closed_errors(corner, data, edges):
    """Reference edges from the first active one, and the phase error at each edge after it."""
    half = corner.vdd / 2
    reference = measure.edge_times(data["time"], data["v(ref)"], half)
    fb = measure.edge_times(data["time"], data["v(xcg.fb)"], half)
    if reference.size != len(edges):
        raise BenchError(f"{reference.size} reference edges at the detector where {len(edges)} were driven")
    active = reference[CLOSE_EDGE - 1:]
    return active, measure.phase_errors(active[1:], fb)


def accumulator(folder, data, reference, corner):
    """Accumulator change caused by each active reference edge, and the accumulator's times and values."""
    times, values = read_bus(folder / "accumulator.vcd", [f"accumulator{bit}" for bit in range(20)], scale=1 / 1024)
    falling = measure.edge_times(data["time"], data["v(ref)"], corner.vdd / 2, rising=False)
    return loop_measure.accumulator_changes(times, values, reference[1:], falling), times, values


# ---------------------------------------------------------------- logs
def integral_records(folder):
    """Per-cycle records of the integral path from a run's log."""
    try:
        log = (folder / "loop.log").read_text()
    except OSError as error:
        raise BenchError(f"no log of {folder.name}: {error}") from error
    return loop_measure.cosim_records(log)


def gain_steps(folder):
    return [line.split(": ", 1)[1] for line in (folder / "loop.log").read_text().splitlines()
            if "integral_path_cosim: gain step" in line]
