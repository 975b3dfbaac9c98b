# ----------------------------------------------------------------------------
# power_up_measure.py  Settling figures of a power-up run
# ----------------------------------------------------------------------------
"""Settle time and share of the final value of a sampled waveform.

Every function raises MeasureError rather than return a figure it could not
measure.
"""

import math

import numpy as np

from measure import MeasureError, read_wrdata


def waveform(path, name):
    """Time and one column of an ngspice wrdata file, every value finite."""
    data = read_wrdata(path, [name])
    time, values = data["time"], data[name]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{path}: a value of {name} is not finite")
    return time, values


def _final(final):
    if isinstance(final, bool) or not isinstance(final, (int, float)) or not math.isfinite(final) or final == 0:
        raise MeasureError(f"final value {final!r} is not a finite, non-zero number")
    return float(final)


def _samples(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("equal time and value arrays of two points or more are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    return time, values


def settle_time(time, values, final, band, start=0.0, hold=0.0):
    """Time after start from which values stay within band (a share) of final.

    The entry is the last one into the band, interpolated linearly on the
    distance from final. A waveform that is outside the band at its last
    sample, or that has been inside it for less than hold at the end of the
    record, has not settled, which is an error.
    """
    time, values = _samples(time, values)
    final = _final(final)
    if not 0 < band < 1:
        raise MeasureError(f"band {band!r} is not a share between 0 and 1")
    limit = band * abs(final)
    distance = np.abs(values - final)
    outside = np.nonzero(distance > limit)[0]
    if outside.size == 0:
        entry = time[0]
    elif outside[-1] == time.size - 1:
        raise MeasureError(f"still {100 * distance[-1] / abs(final):.3g}% from the final value at the end "
                           f"({time[-1]:.4g} s)")
    else:
        last = outside[-1]
        before, after = distance[last], distance[last + 1]
        entry = time[last] + (before - limit) * (time[last + 1] - time[last]) / (before - after)
    if time[-1] - entry < hold:
        raise MeasureError(f"within {100 * band:g}% only from {entry:.4g} s, less than {hold:.4g} s before "
                           f"the end at {time[-1]:.4g} s")
    return max(entry - start, 0.0)


def share_at(time, values, final, moment):
    """values at moment, interpolated linearly, in percent of final."""
    time, values = _samples(time, values)
    final = _final(final)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the record, {time[0]:.4g} to {time[-1]:.4g} s")
    return 100.0 * float(np.interp(moment, time, values)) / final
