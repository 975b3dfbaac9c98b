# ----------------------------------------------------------------------------
# bias_measure.py  Figures of the bias mismatch seeds
# ----------------------------------------------------------------------------
"""Unit-current spread, band table shift and band coverage over mismatch seeds.

Every function raises MeasureError rather than return a figure it could not
measure.
"""

import math

from measure import MeasureError


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{what} is {value!r}, not a positive number")
    return float(value)


def largest_deviation(nominal, seeded):
    """(percent, seed, output) of the largest |seeded / nominal - 1| over every seed and output.

    nominal maps each output to its current without mismatch, and seeded maps
    each seed to a dict of the same outputs.
    """
    if not nominal or not seeded:
        raise MeasureError("no nominal currents or no seeds")
    worst = None
    for output, reference in nominal.items():
        reference = _positive(reference, f"nominal {output}")
        for seed, currents in seeded.items():
            if output not in currents:
                raise MeasureError(f"seed {seed} has no {output} current")
            percent = 100.0 * (_positive(currents[output], f"seed {seed} {output}") / reference - 1.0)
            if worst is None or abs(percent) > abs(worst[0]):
                worst = (percent, seed, output)
    return worst


def shifted_bands(lows, highs, current_low, current_high, scale):
    """Band ends with every DAC current multiplied by scale.

    The ring's frequency is taken as linear in the tail current across each
    band, through its ends at the DAC currents current_low (code 0) and
    current_high (code 1023), and extended by the same slope beyond them.
    """
    if len(lows) != len(highs) or not lows:
        raise MeasureError("band tables of different lengths or empty")
    current_low = _positive(current_low, "DAC current at code 0")
    current_high = _positive(current_high, "DAC current at code 1023")
    if current_high <= current_low:
        raise MeasureError("the DAC current does not rise from code 0 to 1023")
    scale = _positive(scale, "current scale")
    new_lows, new_highs = [], []
    for band, (low, high) in enumerate(zip(lows, highs)):
        low, high = _positive(low, f"band {band} low end"), _positive(high, f"band {band} high end")
        slope = (high - low) / (current_high - current_low)
        new_lows.append(low + slope * current_low * (scale - 1.0))
        new_highs.append(high + slope * current_high * (scale - 1.0))
    return new_lows, new_highs


def largest_shift(lows, highs, new_lows, new_highs):
    """Largest move of either end of any band, in percent of its old frequency, with its sign."""
    if not (len(lows) == len(highs) == len(new_lows) == len(new_highs)) or not lows:
        raise MeasureError("band tables of different lengths or empty")
    moves = [100.0 * (new / _positive(old, "band end") - 1.0)
             for old, new in zip(list(lows) + list(highs), list(new_lows) + list(new_highs))]
    return max(moves, key=abs)


def coverage_gaps(lows, highs, bottom, top):
    """Stretches of bottom to top that no band's range holds, as (start, stop) pairs."""
    if len(lows) != len(highs) or not lows or not bottom < top:
        raise MeasureError("band tables of different lengths, empty, or an empty range")
    ranges = sorted((_positive(low, "band low end"), _positive(high, "band high end")) for low, high in zip(lows, highs))
    if any(low >= high for low, high in ranges):
        raise MeasureError("a band's low end is not below its high end")
    gaps, reached = [], bottom
    for low, high in ranges:
        if low > reached and low < top:
            gaps.append((reached, low))
        reached = max(reached, high)
        if reached >= top:
            break
    if reached < top:
        gaps.append((reached, top))
    return gaps
