# ----------------------------------------------------------------------------
# matching.py  Measurements of the detector and duty benches
# ----------------------------------------------------------------------------
"""Detector decision slots, the flip bracket and the state kept in a raw file.

Like measure.py, every function raises MeasureError rather than return a
figure it could not measure.
"""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, edge_times


# ---------------------------------------------------------------- detector
@dataclass
class Slot:
    offset: float
    decision: int
    ref: float
    fb: float


def decision_slots(time, ref, fb, early, earlyb, vdd, starts, length):
    """Offset and decision of each detector slot.

    A slot holds one rising edge of ref and of fb within a quarter of its length
    of its start. The offset is fb minus ref at half supply. The decision is
    read from early and earlyb at 0.7 of the slot, where the SR latch holds it:
    1 for early high and earlyb low, 0 for the reverse. Anything else is an
    error, so an unresolved or stuck latch never reads as a decision.
    """
    time = np.asarray(time, dtype=float)
    ref_edges = edge_times(time, ref, vdd / 2)
    fb_edges = edge_times(time, fb, vdd / 2)
    slots = []
    for start in starts:
        window = (start - length / 4, start + length / 4)
        ref_in = ref_edges[(ref_edges >= window[0]) & (ref_edges < window[1])]
        fb_in = fb_edges[(fb_edges >= window[0]) & (fb_edges < window[1])]
        if ref_in.size != 1 or fb_in.size != 1:
            raise MeasureError(f"decision_slots: {ref_in.size} ref and {fb_in.size} fb rising edges "
                               f"in the slot at {start:.4g} s, one of each needed")
        read = start + 0.7 * length
        if not time[0] <= read <= time[-1]:
            raise MeasureError(f"decision_slots: the slot at {start:.4g} s ends after the run")
        levels = float(np.interp(read, time, early)), float(np.interp(read, time, earlyb))
        if levels[0] > 0.8 * vdd and levels[1] < 0.2 * vdd:
            decision = 1
        elif levels[0] < 0.2 * vdd and levels[1] > 0.8 * vdd:
            decision = 0
        else:
            raise MeasureError(f"decision_slots: early {levels[0]:.3f} V and earlyb {levels[1]:.3f} V "
                               f"at {read:.4g} s are no decision")
        slots.append(Slot(float(fb_in[0] - ref_in[0]), decision, float(ref_in[0]), float(fb_in[0])))
    return slots


def flip_bracket(offsets, decisions, tolerance=0.0):
    """Offsets either side of the detector's flip: the latest early decision and the earliest late one.

    fb early against ref (negative offset) must read 1 and late must read 0.
    Decisions that mix within tolerance of each other are taken as the flip
    itself, and the bracket spans them. A reversed set, a mix wider than
    tolerance or a one-sided set is an error.
    """
    if len(offsets) != len(decisions) or not offsets:
        raise MeasureError("flip_bracket: offsets and decisions differ in number or are empty")
    if any(decision not in (0, 1) for decision in decisions):
        raise MeasureError("flip_bracket: a decision is neither 0 nor 1")
    pairs = sorted(zip(offsets, decisions))
    ordered = [decision for _, decision in pairs]
    if len(set(ordered)) == 1:
        raise MeasureError(f"flip_bracket: every decision is {ordered[0]}, no flip within the offsets tried")
    last_early = max(offset for offset, decision in pairs if decision == 1)
    first_late = min(offset for offset, decision in pairs if decision == 0)
    if ordered[0] != 1 or ordered[-1] != 0 or last_early - first_late > tolerance:
        raise MeasureError(f"flip_bracket: decisions {ordered} by rising offset are not early, then late")
    return min(last_early, first_late), max(last_early, first_late)


# ---------------------------------------------------------------- raw files
def last_point(path):
    """Node voltages at the last point of an ngspice binary raw file, device-internal nodes left out."""
    try:
        raw = open(path, "rb").read()
        split = raw.index(b"Binary:\n")
        lines = raw[:split].decode().split("\n")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + offset].split("\t")[2] for offset in range(count)]
    except (OSError, ValueError, StopIteration, IndexError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: no readable raw header ({error.__class__.__name__})") from error
    values = np.frombuffer(raw[split + len(b"Binary:\n"):], dtype="<f8")
    if "complex" in raw[:split].decode().lower() or values.size != count * points or points < 1:
        raise MeasureError(f"{path}: {values.size} values where {points} real points of {count} are named")
    last = values[-count:]
    if not np.all(np.isfinite(last)):
        raise MeasureError(f"{path}: a value of the last point is not finite")
    return {name: float(value) for name, value in zip(names, last) if name.startswith("v(") and "#" not in name}
