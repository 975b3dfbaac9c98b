# ----------------------------------------------------------------------------
# measure.py  Waveform measurements shared by the benches
# ----------------------------------------------------------------------------
"""Edge times, per-cycle phase error, frequency, band overlap, spur and power.

Every function raises MeasureError rather than return a figure it could not
measure, so a bench never prints a zero for a missing waveform.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- waveform files
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays, 'time' and each of names, in file order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split() if lines else []
    if not header:
        raise MeasureError(f"{path}: empty waveform file")
    wanted = ["time", *names]
    missing = [name for name in wanted if name.lower() not in [word.lower() for word in header]]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    index = {word.lower(): column for column, word in enumerate(header)}
    return {name: table[:, index[name.lower()]] for name in wanted}


def require_end(time, stop, what="the transient"):
    """ASAP7 runs that abort still exit 0, so the last time point is checked."""
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{what} ended at {time[-1]:.4g} s, before {stop:.4g} s")


# ---------------------------------------------------------------- edges
def edge_times(time, voltage, threshold, rising=True):
    """Times at which voltage crosses threshold, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("edge_times needs equal time and voltage arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("edge_times: a value is not finite")
    above = voltage >= threshold
    if rising:
        crossing = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        crossing = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[crossing], voltage[crossing + 1]
    t0, t1 = time[crossing], time[crossing + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, first=0.0, last=math.inf):
    """Mean frequency from the rising edges that fall between first and last."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= first) & (edges <= last)]
    if edges.size < 3:
        raise MeasureError(f"frequency: {edges.size} edges in the window, three or more needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def crossing_frequency(crossings, first, last, periods=2):
    """Mean frequency over the last `periods` periods of each crossing type inside a window.

    crossings holds one array of times per type (rising and falling edges of
    clk and clkb, for example). Types a quarter period apart let a window of
    periods + 1/4 cycles hold a whole count of periods of at least one type.
    """
    found = []
    for times in crossings:
        times = np.asarray(times, dtype=float)
        times = times[(times >= first) & (times <= last)]
        if times.size >= periods + 1:
            found.append(periods / (times[-1] - times[-1 - periods]))
    if not found:
        raise MeasureError(f"crossing_frequency: no crossing type with {periods} periods between "
                           f"{first:.4g} s and {last:.4g} s")
    return float(np.mean(found))


def decayed_cycle(edges, tolerance):
    """Index of the first period after which no period differs from the one before by more than tolerance.

    tolerance is a share of the period. A record whose last change is still
    over it has not decayed, which is an error.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"decayed_cycle: {edges.size} edges, four or more finite ones needed")
    if not tolerance > 0:
        raise MeasureError(f"decayed_cycle: tolerance {tolerance} is not positive")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("decayed_cycle: the edges do not rise in time")
    over = np.nonzero(np.abs(np.diff(periods)) > tolerance * periods[:-1])[0]
    if over.size and over[-1] == periods.size - 2:
        raise MeasureError(f"decayed_cycle: the last period still moved by more than {100 * tolerance:g}%")
    return 0 if over.size == 0 else int(over[-1]) + 1


def cycle_duties(rising, falling):
    """Percent of each complete period spent high, from rising edge to rising edge."""
    rising, falling = np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)
    duties = []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if fall.size != 1:
            raise MeasureError(f"cycle_duties: {fall.size} falling edges in the period at {start:.4g} s")
        duties.append(100.0 * (fall[0] - start) / (stop - start))
    if not duties:
        raise MeasureError("cycle_duties: no complete period")
    return duties


def duty_cycle(rising, falling):
    """Share of the period spent high, the mean over complete high pulses."""
    return float(np.mean(cycle_duties(rising, falling))) / 100.0


def cycles_per_period(clock_rising, output_rising):
    """clk rising edges inside each output period, from one output rising edge to the next."""
    clock_rising = np.asarray(clock_rising, dtype=float)
    output_rising = np.asarray(output_rising, dtype=float)
    if output_rising.size < 2:
        raise MeasureError(f"cycles_per_period: {output_rising.size} output edges, two or more needed")
    if clock_rising.size == 0 or clock_rising[0] > output_rising[0]:
        raise MeasureError("cycles_per_period: no clock edge before the first output edge")
    return [int(np.sum((clock_rising > start) & (clock_rising <= end)))
            for start, end in zip(output_rising[:-1], output_rising[1:])]


# ---------------------------------------------------------------- phase
def phase_errors(reference, feedback):
    """Per reference edge, the time of the nearest feedback edge minus the reference edge.

    Positive means the feedback edge is late. A reference edge with no feedback
    edge within half a reference period is an error.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("phase_errors: too few edges")
    period = np.median(np.diff(reference))
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"phase_errors: no feedback edge within half a period of {edge:.4g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("worst_magnitude: no values")
    return float(values[np.argmax(np.abs(values))])


def furthest_from(values, centre):
    """The value furthest from centre, with its sign; the first one is kept on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("furthest_from: no values, or one is not finite")
    return float(values[np.argmax(np.abs(values - centre))])


# ---------------------------------------------------------------- tuning
def band_overlap(ranges):
    """Least overlap of adjacent bands, in percent of the faster band's lowest frequency.

    ranges holds (lowest, highest) frequency per band code. Band codes rise as
    frequency falls, so band b + 1 must reach above the bottom of band b.
    A gap gives a negative overlap.
    """
    ranges = [tuple(map(float, pair)) for pair in ranges]
    if len(ranges) < 2:
        raise MeasureError("band_overlap: two bands or more needed")
    for low, high in ranges:
        if not (0 < low <= high) or not math.isfinite(high):
            raise MeasureError(f"band_overlap: range ({low}, {high}) is not a band")
    overlaps = []
    for (low_fast, _), (_, high_slow) in zip(ranges[:-1], ranges[1:]):
        overlaps.append(100.0 * (high_slow - low_fast) / low_fast)
    return min(overlaps)


def largest_band_step(centres):
    """Largest ratio step between adjacent band centres, in percent."""
    centres = np.asarray(centres, dtype=float)
    if centres.size < 2 or np.any(centres <= 0):
        raise MeasureError("largest_band_step: two positive centres or more needed")
    return float(100.0 * np.max(np.abs(centres[:-1] / centres[1:] - 1.0)))


# ---------------------------------------------------------------- spur
def spur_dbc(edges, reference_frequency, first, last):
    """Reference spur from the output's rising edges between first and last.

    The edge times give the output phase once per output cycle. A quadratic in
    time and the tone at the reference frequency are fitted to them together,
    so a steady frequency offset and a settling loop's curvature over the
    window stay out of the tone. A phase tone of peak amplitude beta radians
    puts each sideband at beta / 2 of the carrier.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= first) & (edges <= last)]
    if edges.size < 16:
        raise MeasureError(f"spur_dbc: {edges.size} edges in the window, 16 or more needed")
    count = np.arange(edges.size)
    slope, _ = np.polyfit(count, edges, 1)
    carrier = 1.0 / slope
    ratio = carrier / reference_frequency
    cycles = (edges.size - 1) / ratio
    if cycles < 2:
        raise MeasureError("spur_dbc: fewer than two reference cycles in the window")
    whole = int(round(math.floor(cycles) * ratio))
    count, edges = count[:whole], edges[:whole]
    scaled = count / whole
    angle = 2 * math.pi * count / ratio
    basis = np.column_stack([np.ones(whole), scaled, scaled ** 2, np.cos(angle), np.sin(angle)])
    fit, _, rank, _ = np.linalg.lstsq(basis, edges, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("spur_dbc: the trend and the reference tone cannot be told apart in the window")
    beta = 2 * math.pi * carrier * math.hypot(fit[3], fit[4])
    if beta <= 0:
        return -math.inf
    return 20.0 * math.log10(beta / 2.0)


# ---------------------------------------------------------------- power
def average_power(time, current, volts, first, last):
    """Mean power drawn from a supply between first and last.

    current is the ngspice branch current of the supply source, which is
    negative while the source delivers power.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("average_power: time and current arrays differ")
    if not (time[0] <= first < last <= time[-1]):
        raise MeasureError(f"average_power: window {first:.4g} to {last:.4g} s lies outside the run")
    grid = np.concatenate(([first], time[(time > first) & (time < last)], [last]))
    values = np.interp(grid, time, current)
    charge = np.trapezoid(values, grid) if hasattr(np, "trapezoid") else np.trapz(values, grid)
    return -volts * charge / (last - first)
