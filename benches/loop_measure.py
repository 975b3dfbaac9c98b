# ----------------------------------------------------------------------------
# loop_measure.py  Per-cycle judgements of the closed loop
# ----------------------------------------------------------------------------
"""Phase error, accumulator and pump judgements for the loop bench.

Every function takes plain arrays and raises MeasureError on input it cannot
judge, so a short or garbled run never passes as a clean one.
"""

import math
import re

import numpy as np

from measure import MeasureError, cycles_per_period


def _finite(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a row of numbers") from error
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: not a row of finite numbers")
    return values


# ---------------------------------------------------------------- accumulator
def sample(times, values, when):
    """Bus value in force at time when."""
    index = np.searchsorted(times, when, side="right") - 1
    if index < 0:
        raise MeasureError(f"the bus has no value at {when:.4g} s")
    return float(values[index])


def accumulator_changes(times, values, reference, falling):
    """Accumulator change caused by each reference edge.

    The logic retimes the detector on the falling edge after a reference edge
    and updates on the next rising one, so the value is sampled at the falling
    edges on either side of that next edge. An edge that the run does not
    follow that far gives None.
    """
    times = _finite("accumulator times", times)
    values = _finite("accumulator values", values)
    reference = _finite("reference edges", reference)
    falling = _finite("falling reference edges", falling)
    if times.size != values.size or times.size == 0:
        raise MeasureError("accumulator times and values differ in length")
    if np.any(np.diff(times) < 0) or np.any(np.diff(reference) <= 0):
        raise MeasureError("accumulator or reference times run backwards")
    changes = []
    for edge, following in zip(reference, list(reference[1:]) + [math.inf]):
        before = falling[(falling > edge) & (falling < following)]
        after = falling[falling > following]
        if before.size == 0 or after.size == 0:
            changes.append(None)
            continue
        changes.append(sample(times, values, after[0]) - sample(times, values, before[0]))
    return changes


def wrong_direction(errors, changes, slope, threshold):
    """Cycles over threshold in which the accumulator failed to move so as to shrink the error.

    errors[i] is the phase error (fb less reference) at edge i and changes[i]
    the accumulator change that edge caused. A late fb needs a faster ring, so
    with slope (Hz per LSB) positive the code must rise. A stuck accumulator
    counts as wrong. Returns (wrong, judged, notes).
    """
    errors = _finite("phase errors", errors)
    if len(changes) != errors.size:
        raise MeasureError(f"{len(changes)} accumulator changes for {errors.size} phase errors")
    if not math.isfinite(slope) or slope == 0:
        raise MeasureError("the DAC slope is zero or not a number")
    wrong, judged, notes = 0, 0, []
    for index, (error, change) in enumerate(zip(errors, changes)):
        if change is None or abs(error) <= threshold:
            continue
        if not math.isfinite(change):
            raise MeasureError(f"accumulator change at cycle {index} is not a number")
        judged += 1
        if change * error * slope <= 0:
            wrong += 1
            notes.append(f"cycle {index}: accumulator moved {change:+.5f} LSB against {error * 1e12:+.1f} ps")
    return wrong, judged, notes


# ---------------------------------------------------------------- pump
def held_response(time, vprop, vcm, reference, before=0.2e-9, after=1.5e-9):
    """Mean of vprop - vcm in a window around each reference edge.

    The filter holds no charge beyond its ripple capacitor, so the pump's
    correction shows only around its pulse.
    """
    time = _finite("time", time)
    difference = _finite("vprop", vprop) - _finite("vcm", vcm)
    if time.size != difference.size or time.size < 2:
        raise MeasureError("time, vprop and vcm differ in length")
    held = []
    for edge in _finite("reference edges", reference):
        inside = (time > edge - before) & (time < edge + after)
        if edge + after > time[-1] or np.count_nonzero(inside) < 3:
            raise MeasureError(f"the run holds no full window around the edge at {edge:.4g} s")
        held.append(float(np.mean(difference[inside])))
    return np.array(held)


def zero_error_response(errors, held):
    """Held response at zero phase error, and its slope, from a straight-line fit."""
    errors, held = _finite("phase errors", errors), _finite("held response", held)
    if errors.size != held.size or errors.size < 3:
        raise MeasureError("zero_error_response needs three cycles or more")
    if np.ptp(errors) < 5e-12:
        raise MeasureError("zero_error_response: the errors span less than 5 ps")
    slope, intercept = np.polyfit(errors, held, 1)
    if slope <= 0:
        raise MeasureError(f"the held response falls with phase error ({slope:.4g} V/s)")
    return float(intercept), float(slope)


def wrong_sign(errors, held, zero_response, threshold):
    """Cycles over threshold whose held response, less the zero-error response, opposes the error.

    Returns (wrong, judged, notes).
    """
    errors, held = _finite("phase errors", errors), _finite("held response", held)
    if errors.size != held.size:
        raise MeasureError(f"{held.size} held responses for {errors.size} phase errors")
    wrong, judged, notes = 0, 0, []
    for index, (error, value) in enumerate(zip(errors, held)):
        if abs(error) <= threshold:
            continue
        judged += 1
        if (value - zero_response) * error <= 0:
            wrong += 1
            notes.append(f"cycle {index}: vprop moved {(value - zero_response) * 1e3:+.3f} mV "
                         f"against {error * 1e12:+.1f} ps")
    return wrong, judged, notes


# ---------------------------------------------------------------- divider
def count_errors(clk, fb, start, ratio):
    """fb periods from start on that do not hold exactly ratio ring cycles. Returns (errors, periods, notes)."""
    clk, fb = _finite("clk edges", clk), _finite("fb edges", fb)
    periods = [(first, last) for first, last in zip(fb[:-1], fb[1:]) if first >= start]
    if not periods:
        raise MeasureError("count_errors: no whole fb period after the loop closed")
    if clk.size == 0 or clk[-1] < periods[-1][1]:
        raise MeasureError("count_errors: the ring clock stops before the last fb edge")
    errors, notes = 0, []
    counts = cycles_per_period(clk, fb[fb >= start])
    for (first, last), count in zip(periods, counts):
        if count != ratio:
            errors += 1
            notes.append(f"fb period from {first * 1e9:.3f} ns holds {count} ring cycles")
    return errors, len(periods), notes


def divider_timing(clk, fb_rise, fb_fall, fbb_rise, fbb_fall, first):
    """Edge delays, high count and complement skew of the feedback divider.

    Each fb edge is traced to the last ring edge before it. Returns a dict with
    rise and fall delays (ring edge to fb edge), the number of ring cycles fb
    stays high, the duty over whole fb periods, and the delays of the fbb
    edges after the fb edges they complement.
    """
    clk = _finite("clk edges", clk)
    fb_rise, fb_fall = _finite("fb rising edges", fb_rise), _finite("fb falling edges", fb_fall)
    fbb_rise, fbb_fall = _finite("fbb rising edges", fbb_rise), _finite("fbb falling edges", fbb_fall)
    fb_rise, fb_fall = fb_rise[fb_rise >= first], fb_fall[fb_fall >= first]
    if fb_rise.size < 2 or fb_fall.size < 1:
        raise MeasureError("divider_timing: fewer than two fb periods after the start")

    def trigger(edge):
        earlier = np.nonzero(clk < edge)[0]
        if earlier.size == 0:
            raise MeasureError(f"divider_timing: no ring edge before the fb edge at {edge:.4g} s")
        return earlier[-1]

    rise, fall, high, duty, skew_fall, skew_rise = [], [], [], [], [], []
    for start, stop in zip(fb_rise[:-1], fb_rise[1:]):
        falls = fb_fall[(fb_fall > start) & (fb_fall < stop)]
        if falls.size != 1:
            raise MeasureError("divider_timing: not exactly one fb falling edge in a period")
        on, off = trigger(start), trigger(falls[0])
        rise.append(start - clk[on])
        fall.append(falls[0] - clk[off])
        high.append(off - on)
        duty.append((falls[0] - start) / (stop - start))
        complement_fall = fbb_fall[np.argmin(np.abs(fbb_fall - start))] if fbb_fall.size else math.nan
        complement_rise = fbb_rise[np.argmin(np.abs(fbb_rise - falls[0]))] if fbb_rise.size else math.nan
        skew_fall.append(complement_fall - start)
        skew_rise.append(complement_rise - falls[0])
    if len(set(high)) != 1:
        raise MeasureError(f"divider_timing: fb stays high for {sorted(set(high))} ring cycles")
    skews = np.array(skew_fall + skew_rise)
    if not np.all(np.isfinite(skews)) or np.any(np.abs(skews) > 50e-12):
        raise MeasureError("divider_timing: an fbb edge lies over 50 ps from the fb edge it complements")
    return {"rise": float(np.median(rise)), "fall": float(np.median(fall)), "high": int(high[0]),
            "duty": float(np.mean(duty)), "fbb_fall": float(np.median(skew_fall)),
            "fbb_rise": float(np.median(skew_rise))}


# ---------------------------------------------------------------- settling
def settled_cycles(errors, step=1e-12, least=3):
    """Index of the first cycle from which the error changes by at most step per cycle to the end.

    least cycles must remain, or the run has not settled.
    """
    errors = _finite("phase errors", errors)
    change = np.abs(np.diff(errors))
    first = errors.size - 1
    while first > 0 and change[first - 1] <= step:
        first -= 1
    if errors.size - first < least:
        raise MeasureError(f"the last {least} cycles still change by more than {step * 1e12:.1f} ps a cycle")
    return first


def agreement(measured, modelled, measured_settled, modelled_settled):
    """RMS difference of two step responses, each less its settled value, in percent of the measured RMS.

    A phase step leaves the loop where it was, so each settled value is the
    error before the step.
    """
    measured, modelled = _finite("measured response", measured), _finite("model response", modelled)
    if measured.size != modelled.size or measured.size < 8:
        raise MeasureError("agreement needs two sequences of the same length, eight cycles or more")
    if not (math.isfinite(measured_settled) and math.isfinite(modelled_settled)):
        raise MeasureError("agreement: a settled value is not a number")
    measured = measured - measured_settled
    modelled = modelled - modelled_settled
    scale = math.sqrt(np.mean(measured ** 2))
    if scale == 0:
        raise MeasureError("agreement: the measured response is flat")
    return 100.0 * math.sqrt(np.mean((measured - modelled) ** 2)) / scale


# ---------------------------------------------------------------- integral path log
RECORD = re.compile(r"integral_path_cosim: cycle (\d+) tracking ([01]) k (\d+) accumulator (\d+) residue (\d+) "
                    r"code (\d+)\s*$")


def cosim_records(log, fraction_bits=10):
    """Per-cycle records that the integral path wrapper prints, in cycle order.

    Each record holds the cycle count since the loop closed, the tracking
    flag, the gain exponent in force (0 while acquiring), the accumulator and
    the delta-sigma residue in LSB, and the DAC code. A line that starts as a
    record but does not parse, a repeated or missing cycle, or a log without
    records fails.
    """
    records = []
    for line in log.splitlines():
        if "integral_path_cosim: cycle" not in line:
            continue
        found = RECORD.search(line.strip().strip('"'))
        if not found:
            raise MeasureError(f"unreadable integral path record '{line.strip()[:80]}'")
        cycle, tracking, exponent, accumulator, residue, code = (int(value) for value in found.groups())
        scale = 2.0 ** -fraction_bits
        records.append({"cycle": cycle, "tracking": bool(tracking), "k": exponent, "accumulator": accumulator * scale,
                        "residue": residue * scale, "code": code})
    if not records:
        raise MeasureError("the log holds no integral path record")
    cycles = [record["cycle"] for record in records]
    if cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise MeasureError("the integral path records skip or repeat a cycle")
    return records


GAIN_STEP = re.compile(r"integral_path_cosim: gain step at cycle (\d+) to k (\d+)\s*$")
LADDER_END = re.compile(r"integral_path_cosim: ladder (done) at cycle (\d+)\s*$")


def ladder_rungs(log, first_cycle, first_exponent, last_cycle):
    """Rungs (exponent, cycles) that the integral path wrapper ran from first_cycle to last_cycle, and the ladder's end.

    Each gain step line ends a rung at its cycle and names the next rung's
    exponent, so rungs at one exponent stay apart. The end is ("done", cycle)
    where the gain ladder handed over to tracking, or None where it had not
    ended by last_cycle.
    Steps and ends from last_cycle on are left out. A line that starts as a
    step or an end but does not parse, steps out of order or before the
    run, or a done that ends no rung, fails.
    """
    steps, end = [], None
    for line in log.splitlines():
        text = line.strip().strip('"')
        if "integral_path_cosim: gain step" in text:
            found = GAIN_STEP.search(text)
            if not found:
                raise MeasureError(f"unreadable gain step '{text[:80]}'")
            steps.append((int(found.group(1)), int(found.group(2))))
        elif "integral_path_cosim: ladder" in text:
            found = LADDER_END.search(text)
            if not found or end is not None:
                raise MeasureError(f"unreadable or second ladder end '{text[:80]}'")
            end = (found.group(1), int(found.group(2)))
    if not first_cycle <= last_cycle or not 0 <= first_exponent <= 15:
        raise MeasureError(f"ladder_rungs: cycles {first_cycle} to {last_cycle} at 2^-{first_exponent}")
    cycles = [cycle for cycle, _ in steps]
    if cycles != sorted(set(cycles)) or any(cycle < first_cycle for cycle in cycles):
        raise MeasureError(f"gain steps at cycles {cycles} out of order or before cycle {first_cycle}")
    steps = [(cycle, exponent) for cycle, exponent in steps if cycle < last_cycle]
    cycles = [cycle for cycle, _ in steps]
    if end is not None and end[1] >= last_cycle:
        end = None
    if end is not None and end[0] == "done" and end[1] not in cycles:
        raise MeasureError(f"the ladder was done at cycle {end[1]}, where no rung ended")
    rungs, start, exponent = [], first_cycle, first_exponent
    for cycle, following in steps:
        rungs.append((exponent, cycle - start + 1))
        start, exponent = cycle + 1, following
    rungs.append((exponent, last_cycle - start + 1))
    return rungs, end


def rung_balance(accumulators, exponent, window, limit):
    """The detector's balance over the last window cycles of a rung, and the cycle from which it held.

    accumulators holds the accumulator (LSB) before the rung's first update
    and after each of its updates. The balance is the net move over the
    window in decisions of 2^-exponent LSB, divided by the window: +1 when
    every decision raised the code, 0 when they cancel. The test scales
    with the gain, so an accumulator still walking at 2^-8 fails it as
    plainly as one walking at 2^-2. Returns the balance and the number of
    the rung's cycles after which every window ending later stayed within
    limit, or None where the last window does not.
    """
    values = _finite("accumulator", accumulators)
    if not 1 <= exponent <= 15 or window < 2 or not 0 < limit < 1:
        raise MeasureError(f"rung_balance: exponent {exponent}, window {window} or limit {limit} out of range")
    cycles = values.size - 1
    if cycles < window:
        raise MeasureError(f"rung_balance: {cycles} cycles at 2^-{exponent}, fewer than the {window}-cycle window")
    step = 2.0 ** -exponent
    balances = [(values[end] - values[end - window]) / (window * step) for end in range(window, cycles + 1)]
    settled = None
    for end in range(cycles, window - 1, -1):
        if abs(balances[end - window]) > limit:
            break
        settled = end
    return float(balances[-1]), settled


def ladder_settling(records, errors, rungs, first_cycle, limit):
    """Each rung of the gain ladder judged on the detector's balance, with its phase error.

    rungs holds (exponent, cycles, window) from the first tracking record,
    whose cycle is first_cycle, and errors[n] is the phase error of record
    n + 1. Every record of the ladder must be present and carry the rung's
    exponent. Returns one dict for each rung: exponent, cycles, first and
    last cycle, balance, settled (cycles into the rung, or None), and the
    mean, ripple and largest error over the window.
    """
    errors = _finite("phase errors", errors)
    by_cycle = {record["cycle"]: record for record in records}
    judged, start = [], first_cycle
    for exponent, cycles, window in rungs:
        last = start + cycles - 1
        wanted = range(start - 1, last + 1)
        if any(cycle not in by_cycle for cycle in wanted):
            raise MeasureError(f"the integral path records miss cycles {start - 1} to {last}")
        for cycle in range(start, last + 1):
            record = by_cycle[cycle]
            if not record["tracking"] or record["k"] != exponent:
                raise MeasureError(f"cycle {cycle} runs at k {record['k']} where the ladder holds 2^-{exponent}")
        if last > errors.size:
            raise MeasureError(f"{errors.size} phase errors, the ladder runs to cycle {last}")
        balance, settled = rung_balance([by_cycle[cycle]["accumulator"] for cycle in wanted], exponent, window,
                                        limit)
        mean, ripple, worst = settled_error(errors[last - window:last])
        judged.append({"exponent": exponent, "cycles": cycles, "first": start, "last": last, "window": window,
                       "balance": balance, "settled": settled, "mean": mean, "ripple": ripple, "worst": worst})
        start = last + 1
    if not judged:
        raise MeasureError("ladder_settling: no rung to judge")
    return judged


def settled_error(errors):
    """Mean, ripple (half the peak-to-peak) and largest magnitude of the phase error over settled cycles."""
    errors = _finite("phase errors", errors)
    if errors.size < 2:
        raise MeasureError("settled_error needs two cycles or more")
    return float(np.mean(errors)), float(np.ptp(errors) / 2), float(np.max(np.abs(errors)))
