# ----------------------------------------------------------------------------
# register_ranges.py  Loop model over the icp_base and k_base ranges
# ----------------------------------------------------------------------------
"""Bandwidth, peaking and stability of the loop model over register settings.

Every setting is judged at N = 10 to 20, at the budget jitter and at half of
it, as model/loop.py judges the reset setting. The accepted ranges below are
the ones that rtl/register_block.sv accepts. A range is accepted only as a
whole, because the register block checks each field on its own, so every pair
of an icp_base and a k_base inside the ranges must hold.
"""

import importlib.util
import math
from pathlib import Path

# benches/loop.py takes the module name loop, so the model is loaded by its path.
SPEC = importlib.util.spec_from_file_location("loop_model", Path(__file__).with_name("loop.py"))
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)
ModelError = loop.ModelError

# Accepted register ranges, both ends included
ICP_BASE_RANGE = (14, 24)
K_BASE_RANGE = (8, 10)

BANDWIDTH_LOW_HZ = 1.5e6
BANDWIDTH_HIGH_HZ = 12e6
PEAKING_LIMIT_DB = 1.5


def setting_figures(blocks, icp_base, k_base, jitter_s=loop.BUDGET_JITTER_S):
    """Lowest bandwidth, highest bandwidth and most peaking over N, or None where the loop is unstable at some N."""
    bandwidths, peakings = [], []
    for n in loop.RATIOS:
        p = loop.parameters_for(blocks, n, jitter_s, k_base, icp_base)
        for case in (p, p.with_jitter(jitter_s / 2)):
            if not loop.is_stable(case):
                return None
            bandwidths.append(loop.bandwidth_hz(case))
            peakings.append(loop.peaking_db(case))
    return min(bandwidths), max(bandwidths), max(peakings)


def holds(figures):
    """True when a setting's figures are inside the bandwidth and peaking limits."""
    if figures is None:
        return False
    lowest, highest, peaking = figures
    return lowest >= BANDWIDTH_LOW_HZ and highest <= BANDWIDTH_HIGH_HZ and peaking <= PEAKING_LIMIT_DB


def sweep(corners, icp_values, k_values):
    """Figures of every setting at every corner, keyed (corner, icp_base, k_base)."""
    if not corners:
        raise ModelError("no parameter files to sweep")
    return {(corner, icp_base, k_base): setting_figures(blocks, icp_base, k_base)
            for corner, blocks in corners.items() for icp_base in icp_values for k_base in k_values}


def inside(icp_range=ICP_BASE_RANGE, k_range=K_BASE_RANGE):
    """Every icp_base and every k_base of the ranges."""
    for low, high in (icp_range, k_range):
        if int(low) != low or int(high) != high or low > high:
            raise ModelError(f"range {low} to {high} is not a range of settings")
    return range(icp_range[0], icp_range[1] + 1), range(k_range[0], k_range[1] + 1)


def past_ends(icp_range=ICP_BASE_RANGE, k_range=K_BASE_RANGE):
    """Settings one value past each end that the model can take, as (name, value, icp_values, k_values)."""
    icp_values, k_values = inside(icp_range, k_range)
    found = []
    for value in (icp_range[0] - 1, icp_range[1] + 1):
        if 1 <= value <= 25:
            found.append(("icp_base", value, [value], k_values))
    for value in (k_range[0] - 1, k_range[1] + 1):
        if 0 <= value <= loop.K_LIMIT:
            found.append(("k_base", value, icp_values, [value]))
    return found


def worst(table):
    """(key, figure) of the lowest bandwidth, the highest bandwidth and the most peaking of a sweep.

    A setting that is unstable at some N has no figures, and raises.
    """
    if not table:
        raise ModelError("an empty sweep")
    unstable = [key for key, figures in table.items() if figures is None]
    if unstable:
        corner, icp_base, k_base = unstable[0]
        raise ModelError(f"unstable at {corner}, icp_base {icp_base}, k_base {k_base}")
    for key, figures in table.items():
        if len(figures) != 3 or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                        for value in figures):
            raise ModelError(f"figures {figures!r} at {key} are not three numbers")
    lowest = min(table.items(), key=lambda item: item[1][0])
    highest = max(table.items(), key=lambda item: item[1][1])
    peaked = max(table.items(), key=lambda item: item[1][2])
    return (lowest[0], lowest[1][0]), (highest[0], highest[1][1]), (peaked[0], peaked[1][2])


def failing(table):
    """The first setting of a sweep that does not hold, with its reason, or None."""
    for (corner, icp_base, k_base), figures in table.items():
        where = f"{corner}, icp_base {icp_base}, k_base {k_base}"
        if figures is None:
            return f"unstable at {where}"
        lowest, highest, peaking = figures
        if lowest < BANDWIDTH_LOW_HZ:
            return f"bandwidth {lowest / 1e6:.3f} MHz at {where}"
        if highest > BANDWIDTH_HIGH_HZ:
            return f"bandwidth {highest / 1e6:.3f} MHz at {where}"
        if peaking > PEAKING_LIMIT_DB:
            return f"peaking {peaking:.3f} dB at {where}"
    return None


def report(corners, icp_range=ICP_BASE_RANGE, k_range=K_BASE_RANGE):
    """The logic bench's lines: the sweep over the accepted ranges and one value past each end."""
    icp_values, k_values = inside(icp_range, k_range)
    table = sweep(corners, icp_values, k_values)
    names = ", ".join(corners)
    lines = [f"* register ranges: icp_base {icp_range[0]} to {icp_range[1]} and k_base {k_range[0]} to {k_range[1]} "
             f"in the loop model at N = {loop.RATIOS[0]} to {loop.RATIOS[-1]}, {names}"]
    try:
        (low_key, low_hz), (high_key, high_hz), (peak_key, peak_db) = worst(table)
    except ModelError as error:
        lines.append(f"* no register range figures: {error}")
    else:
        lines.append(f"* lowest bandwidth at {low_key[0]}, icp_base {low_key[1]}, k_base {low_key[2]}; "
                     f"highest at {high_key[0]}, icp_base {high_key[1]}, k_base {high_key[2]}; "
                     f"most peaking at {peak_key[0]}, icp_base {peak_key[1]}, k_base {peak_key[2]}")
        lines.append(f"register_range_bandwidth_mhz = {low_hz / 1e6:.4f}")
        lines.append(f"register_range_bandwidth_mhz = {high_hz / 1e6:.4f}")
        lines.append(f"register_range_peaking_db = {peak_db:.4f}")
    for name, value, icp_past, k_past in past_ends(icp_range, k_range):
        reason = failing(sweep(corners, icp_past, k_past))
        lines.append(f"* {name} {value}: " + (f"fails, {reason}" if reason else "holds at every corner and N"))
    return lines


def read_corners(folder, names=("tt", "ss", "ff")):
    """The block parameter files of the corners, by name."""
    return {name: loop.read_blocks(Path(folder) / f"{name}.json") for name in names}
