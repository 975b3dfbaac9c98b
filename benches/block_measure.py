# ----------------------------------------------------------------------------
# block_measure.py  Measurements of the leaf block decks
# ----------------------------------------------------------------------------
"""Figures of the leaf block runs. Each raises MeasureError or BenchError rather than guess."""

import math

import numpy as np

import measure
from ngspice import BenchError

GM_STEP = 0.02
VPROP_SWING = 0.1


# ---------------------------------------------------------------- measurements
def mismatch(up, down):
    """(Iup - Idn) over their mean."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    mean = (up + down) / 2
    if np.any(mean <= 0):
        raise measure.MeasureError("pump current not positive")
    return (up - down) / mean


def unit_current(codes, currents):
    """Least-squares current per code step through the origin."""
    codes, currents = np.asarray(codes, dtype=float), np.asarray(currents, dtype=float)
    if codes.size < 2 or codes.shape != currents.shape:
        raise measure.MeasureError("unit_current needs two codes or more")
    return float(np.dot(codes, currents) / np.dot(codes, codes))


def decision_point(offsets, early):
    """fb-against-ref offset at which the detector changes its decision.

    offsets and early are per cycle. The point is midway between the highest
    offset read early and the lowest read late, and the width between them is
    returned too. The detector remembers its last decision, so the two can
    overlap by a few tens of femtoseconds; the width is then negative.
    Returns (point, width).
    """
    offsets, early = np.asarray(offsets, dtype=float), np.asarray(early, dtype=bool)
    if offsets.size != early.size or offsets.size < 2:
        raise measure.MeasureError("decision_point needs one decision per offset")
    if early.all() or not early.any():
        raise measure.MeasureError("the detector gave one decision at every offset")
    highest_early, lowest_late = offsets[early].max(), offsets[~early].min()
    return float((highest_early + lowest_late) / 2), float(lowest_late - highest_early)


def half_periods(clock, rising, falling, ratio, start):
    """The first two adjacent fb halves after start that hold floor(N/2) and ceil(N/2) clk cycles.

    Returns (high, low, high_cycles, low_cycles), times in seconds.
    """
    clock = np.asarray(clock, dtype=float)
    edges = sorted([(float(time), True) for time in rising] + [(float(time), False) for time in falling])
    wanted = sorted((ratio // 2, ratio - ratio // 2))
    for (first, up), (middle, _), (last, _) in zip(edges, edges[1:], edges[2:]):
        if first < start:
            continue
        counts = [int(np.sum((clock > a) & (clock <= b))) for a, b in ((first, middle), (middle, last))]
        if sorted(counts) != wanted:
            continue
        if up:
            return middle - first, last - middle, counts[0], counts[1]
        return last - middle, middle - first, counts[1], counts[0]
    raise measure.MeasureError(f"no fb halves of {wanted[0]} and {wanted[1]} clk cycles after {start * 1e9:.3f} ns")


def duty_both_ways(high, low, high_cycles, low_cycles, period):
    """Duty as measured, and with the other half high, which odd N shows after another start.

    Each half is its count of clk periods plus its own retiming error.
    """
    other_high = low_cycles * period + (high - high_cycles * period)
    other_low = high_cycles * period + (low - low_cycles * period)
    return high / (high + low), other_high / (other_high + other_low)


def transconductance(currents, step=GM_STEP, swing=VPROP_SWING):
    """Slope of the tail current against vprop - vcm at vcm, with its sign.

    currents runs from vprop = vcm - swing to vcm + swing in steps of step. A
    slope that falls as vprop rises is kept negative, so the model sees a
    proportional path of the wrong sign and does not lock.
    """
    count = int(round(2 * swing / step)) + 1
    if len(currents) != count:
        raise BenchError(f"the transconductor deck gave {len(currents)} points, not {count}")
    if not all(math.isfinite(value) for value in currents):
        raise BenchError("the transconductor deck gave a current that is not a number")
    middle = count // 2
    return (currents[middle + 1] - currents[middle - 1]) / (2 * step)
