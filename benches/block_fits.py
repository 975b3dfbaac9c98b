# ----------------------------------------------------------------------------
# block_fits.py  Block decks and fits shared by the blocks and loop benches
# ----------------------------------------------------------------------------
"""Leaf block decks of benches/blocks/ and the fits that the loop model takes from them.

The blocks bench and the loop bench both call these, so the model that the
loop bench compares with the transistors is the one whose bandwidth, peaking
and lock time the blocks bench judges.
"""

import math
import re
import threading

import numpy as np

import decks
import measure
import spare
from ngspice import ROOT, BenchError, run, thread_cpu

DECKS = ROOT / "benches" / "blocks"
REFERENCE = 250e6
RATIOS = range(10, 21)
PLACEHOLDER = re.compile(r"@[A-Z0-9_]+@")

# Ring windows (band, code), all of code 0 first. A DAC code step kicks the
# DAC's base current, which takes about 1 ns to settle, while a band step
# settles within 0.2 ns, so the code steps once, after its own long settle.
RING_SETTINGS = [(8, 0), (0, 0), (4, 0), (16, 0), (31, 0), (31, 1023), (16, 1023), (8, 1023), (4, 1023), (0, 1023)]
RING_BANDS = (0, 4, 8, 16, 31)
RING_LEAD = 1.2e-9
CODE_SETTLE = 1.0e-9
KV_BAND = 8
RING_CYCLES = 1.5
# Lower bounds of the ring frequency for the window lengths, as in the tuning
# bench: band 0 near 5.5 GHz at code 0, falling about 15% of that per band code.
TOP_GUESS = 5.5e9
BAND_SPREAD = 0.155
CODE_GUESS = {0: 1.0, 1023: 1.15}

PUMP_CODE = 20
PUMP_JUDGED_CODES = range(10, 32)
VPROP_SWING = 0.1
GM_STEP = 0.02

DUTY_CLOCK = 5e9
DUTY_PERIODS = 1.25
TOP_RATIO = 20
TOP_PERIODS = 2.5
OUTPUT_CLOCK = 5e9
# The select is retimed by the divided clock, so a new ratio shows about 1 ns
# after its bits change, and the divider starts about 1 ns after time zero.
OUTPUT_SELECTS = (0, 1, 2, 3)
OUTPUT_SETTLE = 1.2e-9
OUTPUT_PERIODS = 2.2
CLOCK_LEAD = 0.3e-9

# The detector resets within 500 ps, so it is clocked at 1 GHz here to keep the
# offset sweeps short. The inputs' own drivers make fb about 3 ps early at the
# pins, and the decision point lay near +3.7 ps there at tt, so the coarse
# sweep centres 6.5 ps late at the sources.
BBPD_PERIOD = 1e-9
BBPD_CENTRE = 6.5e-12
BBPD_COARSE = (-6e-12, -4e-12, -2e-12, -1e-12, 0.0, 1e-12, 2e-12, 4e-12, 6e-12)
BBPD_ALTERNATE = (0.6e-12, 0.3e-12, 0.15e-12)
BBPD_FINE = (0.2e-12, 0.1e-12, 0.05e-12, 0.02e-12, 0.01e-12)

VCM_LOAD = 80e-6


# ---------------------------------------------------------------- deck runner
def fill(name, corner, **values):
    """Deck text of benches/blocks/NAME.sp with every placeholder filled."""
    path = DECKS / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    for key, value in values.items():
        if f"@{key}@" not in text:
            raise BenchError(f"{path.name} has no placeholder @{key}@")
        text = text.replace(f"@{key}@", str(value))
    shared = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT}
    for key, value in shared.items():
        text = text.replace(f"@{key}@", str(value))
    if left := PLACEHOLDER.findall(text):
        raise BenchError(f"{path.name}: placeholder {left[0]} left unfilled")
    return text


class Runner:
    """Runs the decks of one corner, from any thread, and keeps the CPU time of each."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}
        self.lock = threading.Lock()

    def run(self, name, text, label=None):
        label = label or name
        start = thread_cpu()
        log = run(text, self.corner.folder / "blocks" / label, name)
        self.add(label, thread_cpu() - start)
        return log

    def add(self, label, seconds):
        with self.lock:
            self.cpu[label] = self.cpu.get(label, 0.0) + seconds

    def folder(self, label):
        return self.corner.folder / "blocks" / label


def echoed(log, tag):
    """Numbers of every control-block line that starts with tag, quoted or not."""
    rows = []
    for line in log.split("\n"):
        line = line.strip().strip('"')
        if line.startswith(tag + " "):
            words = line[len(tag):].split()
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise BenchError(f"unreadable line '{line[:80]}'") from None
    if not rows:
        raise BenchError(f"no '{tag}' line in the log")
    return rows


# ---------------------------------------------------------------- waveform sources
def clock_pwl(segments, edge=20e-12, inverted=False):
    """PWL of a clock given as (start, stop, frequency) segments, 50% duty, 20 ps edges."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [f"0 {low}"]
    for start, stop, frequency in segments:
        period = 1 / frequency
        time = start
        while time + period <= stop + 1e-15:
            points += [f"{time:.6e} {low}", f"{time + edge:.6e} {high}",
                       f"{time + period / 2:.6e} {high}", f"{time + period / 2 + edge:.6e} {low}"]
            time += period
    return f"pwl({' '.join(points)})"


def pulse_pwl(edges, width, inverted=False, edge=20e-12):
    """PWL with one pulse of width from each edge time."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [f"0 {low}"]
    for time in edges:
        points += [f"{time - edge / 2:.6e} {low}", f"{time + edge / 2:.6e} {high}",
                   f"{time + width - edge / 2:.6e} {high}", f"{time + width + edge / 2:.6e} {low}"]
    return f"pwl({' '.join(points)})"


def step_pwl(levels, starts, edge=20e-12):
    """PWL holding levels[i] (True for vdd) from starts[i], with 20 ps steps."""
    points = [f"0 {'{vdd}' if levels[0] else '0'}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [f"{starts[index] - edge:.6e} {'{vdd}' if levels[index - 1] else '0'}",
                       f"{starts[index]:.6e} {'{vdd}' if levels[index] else '0'}"]
    return f"pwl({' '.join(points)})"


# ---------------------------------------------------------------- measurements
def differential_frequency(time, plus, minus, first, last):
    """Frequency from the zero crossings of plus - minus, both ways, between first and last.

    A differential crossing keeps the buffer's duty error out, so one and a half
    periods give a figure.
    """
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    crossings = np.sort(np.concatenate([measure.edge_times(time, difference, 0.0, rising=True),
                                        measure.edge_times(time, difference, 0.0, rising=False)]))
    crossings = crossings[(crossings >= first) & (crossings <= last)]
    if crossings.size < 3:
        raise measure.MeasureError(f"{crossings.size} crossings between {first:.4g} and {last:.4g} s, three needed")
    return (crossings.size - 1) / (2 * (crossings[-1] - crossings[0]))


def fit_bands(measured, bands=32):
    """Frequency of every band, monotone cubic in the period over the band code.

    The period rises smoothly with the band code, which counts the band
    capacitance, but faster than one weight per bit would give (at tt the bits
    alone predicted band 31 20% fast). measured maps band to frequency and must
    hold the first and the last band.
    """
    codes = np.array(sorted(measured), dtype=float)
    if codes.size < 3 or codes[0] != 0 or codes[-1] != bands - 1:
        raise measure.MeasureError(f"band fit needs band 0, band {bands - 1} and one between")
    periods = np.array([1 / measured[int(code)] for code in codes])
    if np.any(~np.isfinite(periods)) or np.any(periods <= 0):
        raise measure.MeasureError("a measured band frequency is not positive")
    if np.any(np.diff(periods) <= 0):
        raise measure.MeasureError("band frequencies do not fall as the band code rises")
    return [float(1 / value) for value in monotone_cubic(codes, periods, np.arange(bands, dtype=float))]


def monotone_cubic(x, y, at):
    """Fritsch-Carlson monotone cubic through (x, y), evaluated at at."""
    h = np.diff(x)
    slopes = np.diff(y) / h
    tangents = np.zeros_like(y)
    tangents[0], tangents[-1] = slopes[0], slopes[-1]
    for index in range(1, len(x) - 1):
        if slopes[index - 1] * slopes[index] > 0:
            w1 = 2 * h[index] + h[index - 1]
            w2 = h[index] + 2 * h[index - 1]
            tangents[index] = (w1 + w2) / (w1 / slopes[index - 1] + w2 / slopes[index])
    segment = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    t = (at - x[segment]) / h[segment]
    h00, h10 = 2 * t ** 3 - 3 * t ** 2 + 1, t ** 3 - 2 * t ** 2 + t
    h01, h11 = -2 * t ** 3 + 3 * t ** 2, t ** 3 - t ** 2
    return (h00 * y[segment] + h10 * h[segment] * tangents[segment] + h01 * y[segment + 1]
            + h11 * h[segment] * tangents[segment + 1])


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


def counts_per_period(clock, rising, first, last):
    """clk cycles in every fb period that starts and ends between first and last."""
    clock, rising = np.asarray(clock, dtype=float), np.asarray(rising, dtype=float)
    inside = rising[(rising >= first) & (rising <= last)]
    return [int(np.sum((clock > start) & (clock <= end))) for start, end in zip(inside[:-1], inside[1:])]


# ---------------------------------------------------------------- blocks
def ring(runner):
    """Ring frequency at the settings of RING_SETTINGS, with the tail voltage at each."""
    windows, time, previous = [], RING_LEAD - decks.SETTLE, RING_SETTINGS[0][1]
    for band, code in RING_SETTINGS:
        guess = TOP_GUESS / (1 + BAND_SPREAD * band) * CODE_GUESS[code]
        settle = CODE_SETTLE if code != previous else decks.SETTLE
        windows.append((band, code, time, time + settle, time + settle + RING_CYCLES / guess))
        time += settle + RING_CYCLES / guess
        previous = code
    stop = float(f"{time:.6e}")
    starts = [0.0] + [start for _, _, start, _, _ in windows[1:]]
    values = {f"BAND{bit}": step_pwl([not (band >> bit) & 1 for band, _ in RING_SETTINGS], starts)
              for bit in range(5)}
    values["CODE_LOW"] = step_pwl([code >= 512 for _, code in RING_SETTINGS], starts)
    values["CODE_HIGH"] = step_pwl([code == 1023 for _, code in RING_SETTINGS], starts)
    runner.run("ring", fill("ring", runner.corner, STOP=f"{stop:.6e}", **values))
    data = measure.read_wrdata(runner.folder("ring") / "ring.txt", ["v(clk)", "v(clkb)", "v(tail)"])
    measure.require_end(data["time"], stop, "the ring run")
    frequencies, tails = {}, {}
    for band, code, _, settled, end in windows:
        frequency = differential_frequency(data["time"], data["v(clk)"], data["v(clkb)"], settled, end)
        inside = (data["time"] > end - 0.2e-9) & (data["time"] <= end)
        frequencies[band, code] = frequency
        tails[band, code] = float(np.mean(data["v(tail)"][inside]))
        print(f"* ring band {band:2d} code {code:4d}: {frequency / 1e9:7.4f} GHz, tail {tails[band, code]:.3f} V")
    return frequencies, tails


def pump(runner):
    log = runner.run("pump", fill("pump", runner.corner))
    up = {int(row[0]): row[1:] for row in echoed(log, "pump up")}
    down = {int(row[0]): row[1:] for row in echoed(log, "pump down")}
    if set(up) != set(down) or any(len(row) != 3 for row in list(up.values()) + list(down.values())):
        raise BenchError("the pump deck gave up and down currents at different points")
    codes = sorted(up)
    at_vcm = [(up[code][1] + down[code][1]) / 2 for code in codes]
    unit = unit_current(codes, at_vcm)
    worst = {}
    for code in codes:
        spread = mismatch(up[code], down[code])
        worst[code] = float(spread[np.argmax(np.abs(spread))])
        print(f"* pump code {code:2d}: up {up[code][1] * 1e6:6.2f} uA, down {down[code][1] * 1e6:6.2f} uA at vcm; "
              f"mismatch {100 * spread[0]:+5.1f} / {100 * spread[1]:+5.1f} / {100 * spread[2]:+5.1f} % "
              f"at vcm -100 / 0 / +100 mV")
    judged = {code: value for code, value in worst.items() if code in PUMP_JUDGED_CODES}
    if PUMP_CODE not in up:
        raise BenchError(f"the pump deck skipped code {PUMP_CODE}")
    return dict(unit=unit, mismatch_at_vcm=float(mismatch([up[PUMP_CODE][1]], [down[PUMP_CODE][1]])[0]),
                worst_mismatch=max(judged.values(), key=abs), worst_code=max(judged, key=lambda c: abs(judged[c])),
                vcm=echoed(log, "pump vcm")[0][0])


def dac_currents(log):
    current = {}
    for tag, codes in (("dac ends", (0, 1023)), ("dac unit", (15, 16)), ("dac middle", (511, 512))):
        row = echoed(log, tag)[0]
        if len(row) != 2:
            raise BenchError(f"'{tag}' holds {len(row)} currents, not 2")
        current.update(zip(codes, row))
    lsb = (current[1023] - current[0]) / 1023
    if lsb <= 0:
        raise BenchError("the DAC current does not rise with code")
    steps = {pair: (current[pair[1]] - current[pair[0]]) / lsb for pair in ((15, 16), (511, 512))}
    return dict(current=current, lsb=lsb, steps=steps)


# The DC sweep of the DAC deck stopped at a code step for one mismatch seed at
# tt with 10 GOhm and for another at ff with 1 GOhm, and each passed with the
# other shunt, so a failed sweep is run once more with 10 GOhm.
DAC_SHUNT = "rshunt=1e9"
DAC_RETRY_SHUNT = "rshunt=1e10"


def dac_run(runner, text, label):
    """Currents of one DAC deck, retried with the weaker shunt where the DC sweep fails."""
    if DAC_SHUNT not in text:
        raise BenchError(f"the DAC deck has no {DAC_SHUNT} to retry from")
    try:
        return dac_currents(runner.run("dac", text, label))
    except BenchError:
        log = runner.folder(label) / "dac.log"
        if not (log.is_file() and "timestep too small" in log.read_text().lower()):
            raise
        log.rename(runner.folder(label) / "dac_failed.log")
        print(f"* {label}: DC sweep failed with {DAC_SHUNT}, run again with {DAC_RETRY_SHUNT}")
        return dac_currents(runner.run("dac", text.replace(DAC_SHUNT, DAC_RETRY_SHUNT), label))


def dac(runner, tail):
    return dac_run(runner, fill("dac", runner.corner, TAIL=f"{tail:.4f}"), "dac")


def queue_seeds(runner, text, function, label):
    """One run of function per seed of SEEDS, each on the deck with its own draws, queued on idle cores."""
    from mismatch import SEEDS, SIGMA, MismatchError, with_mismatch
    queued = {}
    for seed in SEEDS:
        try:
            seeded = with_mismatch(text, seed, SIGMA)
        except MismatchError as error:
            raise BenchError(f"mismatch seed {seed}: {error}") from error
        queued[seed] = spare.submit(function, runner, seeded, f"{label}{seed:02d}")
    return queued


def dac_mismatch(runner, tail):
    """The 15 to 16 step under SIGMA of delvtrand on every device, one run per seed of SEEDS."""
    from mismatch import SEEDS, SIGMA
    queued = queue_seeds(runner, fill("dac", runner.corner, TAIL=f"{tail:.4f}"), dac_run, "dac_seed")
    steps = {seed: spare.result(task)["steps"][15, 16] for seed, task in queued.items()}
    with runner.lock:
        runner.cpu["dac_seeds"] = sum(runner.cpu.pop(f"dac_seed{seed:02d}") for seed in SEEDS)
    return steps, SIGMA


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


def fine_transconductor(runner, tail):
    log = runner.run("fine_transconductor", fill("fine_transconductor", runner.corner, TAIL=f"{tail:.4f}"))
    currents = echoed(log, "gm")[0]
    slope = transconductance(currents)
    return dict(gm=slope, at_vcm=currents[len(currents) // 2], low=currents[0], high=currents[-1])


def bias(runner, tail):
    log = runner.run("bias", fill("bias", runner.corner, TAIL=f"{tail:.4f}"))
    sourced, idle, sunk = echoed(log, "vcm")[0]
    return dict(vcm=idle, shift_sourced=sourced - idle, shift_sunk=sunk - idle)


def proportional_filter(runner, tail):
    runner.run("filter", fill("filter", runner.corner, TAIL=f"{tail:.4f}"))
    rows = np.loadtxt(runner.folder("filter") / "filter.txt")
    if rows.ndim != 2 or rows.shape[1] < 2:
        raise BenchError("filter.txt holds no impedance sweep")
    frequency, ohms = rows[:, 0], rows[:, 1]
    resistance = float(ohms[0])
    below = np.nonzero(ohms < resistance / math.sqrt(2))[0]
    if resistance <= 0 or below.size == 0:
        raise BenchError("the filter's impedance never falls 3 dB")
    index = below[0]
    corner_frequency = float(np.exp(np.interp(resistance / math.sqrt(2), [ohms[index], ohms[index - 1]],
                                              np.log([frequency[index], frequency[index - 1]]))))
    return dict(r=resistance, c=1 / (2 * math.pi * corner_frequency * resistance), corner=corner_frequency)


def pfd(runner):
    runner.run("pfd", fill("pfd", runner.corner))
    data = measure.read_wrdata(runner.folder("pfd") / "pfd.txt", ["v(ref)", "v(fb)", "v(up)", "v(dn)"])
    half = runner.corner.vdd / 2
    widths = {}
    for name in ("v(up)", "v(dn)"):
        rising = measure.edge_times(data["time"], data[name], half)
        falling = measure.edge_times(data["time"], data[name], half, rising=False)
        pulses = []
        for edge in (0.5e-9, 1.5e-9, 2.5e-9):
            start = rising[(rising > edge) & (rising < edge + 0.3e-9)]
            if start.size != 1:
                raise BenchError(f"{name} does not pulse once after {edge * 1e9:.1f} ns")
            end = falling[falling > start[0]]
            if end.size == 0:
                raise BenchError(f"{name} never falls after {start[0] * 1e9:.3f} ns")
            pulses.append(end[0] - start[0])
        widths[name] = pulses
    reset = (widths["v(up)"][0] + widths["v(dn)"][0]) / 2
    late = widths["v(up)"][1] - widths["v(dn)"][1]
    early = widths["v(dn)"][2] - widths["v(up)"][2]
    return dict(reset=reset, late=late, early=early)


def bbpd_sweep(runner, label, offsets):
    """One detector run with fb offset by offsets[i] (before the drivers) in cycle i."""
    reference = [0.5e-9 + index * BBPD_PERIOD for index in range(len(offsets))]
    feedback = [edge + offset for edge, offset in zip(reference, offsets)]
    stop = reference[-1] + 0.6 * BBPD_PERIOD
    width = 0.45 * BBPD_PERIOD
    text = fill("bang_bang_detector", runner.corner, REF_SOURCE=pulse_pwl(reference, width),
                FB_SOURCE=pulse_pwl(feedback, width), FBB_SOURCE=pulse_pwl(feedback, width, inverted=True),
                STOP=f"{stop:.6e}")
    runner.run("bang_bang_detector", text, label)
    data = measure.read_wrdata(runner.folder(label) / "bbpd.txt", ["v(ref)", "v(fb)", "v(early)"])
    measure.require_end(data["time"], stop, "the detector run")
    half = runner.corner.vdd / 2
    ref_edges = measure.edge_times(data["time"], data["v(ref)"], half)
    fb_edges = measure.edge_times(data["time"], data["v(fb)"], half)
    if ref_edges.size != len(offsets) or fb_edges.size != len(offsets):
        raise BenchError(f"{ref_edges.size} ref and {fb_edges.size} fb edges where {len(offsets)} were driven")
    toggles = np.sort(np.concatenate([measure.edge_times(data["time"], data["v(early)"], half),
                                      measure.edge_times(data["time"], data["v(early)"], half, rising=False)]))
    measured, early, settles = [], [], []
    for ref_edge, fb_edge in zip(ref_edges, fb_edges):
        measured.append(fb_edge - ref_edge)
        early.append(bool(np.interp(ref_edge + 0.4 * BBPD_PERIOD, data["time"], data["v(early)"]) > half))
        moved = toggles[(toggles > ref_edge) & (toggles < ref_edge + 0.4 * BBPD_PERIOD)]
        settles.append(float(moved[-1] - ref_edge) if moved.size else None)
    return measured, early, settles


def bang_bang_detector(runner):
    """Decision point and settling from three sweeps, each inside the last one's bracket.

    The detector remembers its last decision: a sweep that rises steadily puts
    the decision point about 0.1 ps lower than one that alternates sides, as
    the loop does in lock. The coarse sweep only centres the next two, which
    alternate, so the output moves every cycle and each settling time is seen.
    Kickback moves the fb edge at the pin with the last decision, so each sweep
    takes the drivers' skew from the one before.
    """
    coarse = [BBPD_CENTRE + step for step in BBPD_COARSE]
    measured, early, _ = bbpd_sweep(runner, "bbpd_coarse", coarse)
    skew = float(np.mean(np.array(coarse) - np.array(measured)))
    point, _ = decision_point(measured, early)
    measured, early = [], []
    for label, steps in (("bbpd_alternate", BBPD_ALTERNATE), ("bbpd_fine", BBPD_FINE)):
        programmed = [point + skew + sign * step for step in steps for sign in (1, -1)]
        found, decided, settles = bbpd_sweep(runner, label, programmed)
        skew = float(np.mean(np.array(programmed) - np.array(found)))
        measured, early = measured + found, early + decided
        point, width = decision_point(measured, early)
    lines = []
    for offset, decision, settle in zip(found, decided, settles):
        note = f"settles {settle * 1e12:.1f} ps after ref" if settle is not None else "no change"
        lines.append(f"* detector fb {offset * 1e12:+9.4f} ps against ref: {'early' if decision else 'late'}, {note}")
    moved = [(settle, abs(offset - point)) for offset, settle in zip(found, settles) if settle is not None]
    if not moved:
        raise BenchError("the detector never changed its decision in the fine sweep")
    settle, distance = max(moved)
    return dict(offset=point, bracket=width, settle=settle, distance=min(gap for _, gap in moved), lines=lines)


def feedback_divider(runner):
    """fb duty at every N from a 5 GHz clock, N stepping every 1.25 fb periods; clk to fb delay."""
    segments, time = [], CLOCK_LEAD
    for ratio in RATIOS:
        length = DUTY_PERIODS * ratio / DUTY_CLOCK
        segments.append((ratio, time, time + length))
        time += length
    _, data = divider_run(runner, "divider_duty", segments, DUTY_CLOCK, time)
    half = runner.corner.vdd / 2
    clock = measure.edge_times(data["time"], data["v(clk)"], half)
    rising = measure.edge_times(data["time"], data["v(fb)"], half)
    falling = measure.edge_times(data["time"], data["v(fb)"], half, rising=False)
    duty, delays = {}, []
    for ratio, start, _ in segments:
        high, low, high_cycles, low_cycles = half_periods(clock, rising, falling, ratio, start)
        duty[ratio] = duty_both_ways(high, low, high_cycles, low_cycles, 1 / DUTY_CLOCK)
    for edge in rising[rising > CLOCK_LEAD]:
        before = clock[clock <= edge]
        if before.size:
            delays.append(edge - before[-1])
    return dict(duty=duty, delay=float(np.median(delays)))


def divider_run(runner, label, segments, frequency, stop):
    starts = [start for _, start, _ in segments]
    values = {f"N{bit}": step_pwl([not (ratio >> bit) & 1 for ratio, _, _ in segments], starts) for bit in range(5)}
    values["CLOCK"] = clock_pwl([(CLOCK_LEAD / 2, stop, frequency)])
    values["CLOCKB"] = clock_pwl([(CLOCK_LEAD / 2, stop, frequency)], inverted=True)
    runner.run("feedback_divider", fill("feedback_divider", runner.corner, STOP=f"{stop:.6e}", **values), label)
    data = measure.read_wrdata(runner.folder(label) / "divider.txt", ["v(clk)", "v(fb)"])
    measure.require_end(data["time"], stop, f"the divider run {label}")
    return runner.folder(label), data


def divider_top(runner, frequency):
    """Ring cycles in every whole fb period at the given clock, N = 20 from the start."""
    stop = CLOCK_LEAD + TOP_PERIODS * TOP_RATIO / frequency
    _, data = divider_run(runner, "divider_top", [(TOP_RATIO, CLOCK_LEAD, stop)], frequency, stop)
    half = runner.corner.vdd / 2
    clock = measure.edge_times(data["time"], data["v(clk)"], half)
    rising = measure.edge_times(data["time"], data["v(fb)"], half)
    counts = counts_per_period(clock, rising, CLOCK_LEAD, stop)
    if not counts:
        raise BenchError("no whole fb period in the top-frequency run")
    return sum(count != TOP_RATIO for count in counts), counts


def output_divider(runner):
    segments, time = [], CLOCK_LEAD
    for select in OUTPUT_SELECTS:
        length = OUTPUT_SETTLE + OUTPUT_PERIODS * 2 ** select / OUTPUT_CLOCK
        segments.append((select, time, time + length))
        time += length
    stop = time
    starts = [start for _, start, _ in segments]
    values = {f"SEL{bit}": step_pwl([not (select >> bit) & 1 for select, _, _ in segments], starts)
              for bit in range(2)}
    values["CLOCK"] = clock_pwl([(CLOCK_LEAD / 2, stop, OUTPUT_CLOCK)])
    values["CLOCKB"] = clock_pwl([(CLOCK_LEAD / 2, stop, OUTPUT_CLOCK)], inverted=True)
    runner.run("output_divider", fill("output_divider", runner.corner, STOP=f"{stop:.6e}", **values))
    data = measure.read_wrdata(runner.folder("output_divider") / "output.txt", ["v(clk)", "v(clk_out)"])
    measure.require_end(data["time"], stop, "the output divider run")
    half = runner.corner.vdd / 2
    clock = measure.edge_times(data["time"], data["v(clk)"], half)
    rising = measure.edge_times(data["time"], data["v(clk_out)"], half)
    falling = measure.edge_times(data["time"], data["v(clk_out)"], half, rising=False)
    results = {}
    for select, start, end in segments:
        ratio = 2 ** select
        inside = rising[(rising > end - 2 * ratio / OUTPUT_CLOCK - 0.1e-9) & (rising <= end)]
        if inside.size < 2:
            raise BenchError(f"fewer than two output edges at divide-by-{ratio}")
        counts = [int(np.sum((clock > a) & (clock <= b))) for a, b in zip(inside[:-1], inside[1:])]
        duty = measure.duty_cycle(inside, falling)
        results[ratio] = (counts, duty)
    return results


# ---------------------------------------------------------------- parameters
def band_fit(frequencies):
    lows = fit_bands({band: value for (band, code), value in frequencies.items() if code == 0})
    highs = fit_bands({band: value for (band, code), value in frequencies.items() if code == 1023})
    return lows, highs


def fine_gain(frequencies, dac_figures, transconductor):
    """Kv_fine from the transconductor's gm and the ring's frequency against tail current at band 8.

    The ring's slope is the chord from DAC code 0 to 1023, taken at the middle
    of that span.
    """
    current = dac_figures["current"]
    low, high = frequencies[KV_BAND, 0], frequencies[KV_BAND, 1023]
    slope = (high - low) / (current[1023] - current[0])
    if slope <= 0:
        raise BenchError("the ring frequency does not rise with tail current")
    return transconductor["gm"] * slope / ((low + high) / 2), slope


# ---------------------------------------------------------------- parameter file
def parameter_file(corner_name, frequencies, lows, highs, kv, pumped, filtered, sampler, detector, converter,
                   transconductor):
    """The loop model's block parameters from the fits above, without the divider's duty and delay."""
    return {
        "fine_gm_s": transconductor["gm"],
        "corner": corner_name, "fref_hz": REFERENCE, "band_low_hz": lows, "band_high_hz": highs,
        "kv_fine_per_v": kv, "icp_unit_a": pumped["unit"], "pump_mismatch": pumped["mismatch_at_vcm"],
        "r_ohm": filtered["r"], "c_ripple_f": filtered["c"], "bbpd_offset_s": sampler["offset"],
        "pfd_reset_s": detector["reset"], "pfd_late_s": detector["late"], "pfd_early_s": detector["early"],
        "measured_bands": {f"{band},{code}": value for (band, code), value in frequencies.items()},
        "dac_lsb_a": converter["lsb"], "bbpd_settle_s": sampler["settle"],
    }


def submit_model_fits(runner):
    """Queue the decks whose fits the loop model takes, on idle cores; model_fits collects them."""
    return {name: spare.submit(function, runner) for name, function in (
        ("pump", pump), ("pfd", pfd), ("detector", bang_bang_detector), ("ring", ring))}


def model_fits(runner, queued):
    """Block parameters of the loop model from the queued decks and the DAC, transconductor and filter."""
    frequencies, tails = spare.result(queued["ring"])
    tail = (tails[KV_BAND, 0] + tails[KV_BAND, 1023]) / 2
    lows, highs = band_fit(frequencies)
    late = {name: spare.submit(function, runner, tail) for name, function in (
        ("dac", dac), ("transconductor", fine_transconductor), ("filter", proportional_filter))}
    converter = spare.result(late["dac"])
    transconductor = spare.result(late["transconductor"])
    kv, _ = fine_gain(frequencies, converter, transconductor)
    sampler = spare.result(queued["detector"])
    return parameter_file(runner.corner.name, frequencies, lows, highs, kv, spare.result(queued["pump"]),
                          spare.result(late["filter"]), sampler, spare.result(queued["pfd"]), converter,
                          transconductor)
