# ----------------------------------------------------------------------------
# block_decks.py  Leaf block decks and their runs
# ----------------------------------------------------------------------------
"""Leaf block decks of benches/blocks/, run at the corner, each returning its figures."""

import math
import re
import time

import numpy as np

import decks
import measure
import spare
from block_measure import (decision_point, duty_both_ways, half_periods, mismatch,
                           transconductance, unit_current)
from ngspice import LEDGER, ROOT, BenchError

DECKS = ROOT / "benches" / "blocks"
REFERENCE = 250e6
RATIOS = range(10, 21)
PLACEHOLDER = re.compile(r"@[A-Z0-9_]+@")
# ledger group of the block decks
GROUP = "blocks"

# Every band runs at each end code in a ring deck of its own, 64 decks shared
# by the bench's own thread and its spare ones. A band's deck that stepped the
# code would save one start, but after a step of every DAC bit the DAC's bias
# recovers over tens of nanoseconds (the tuning bench read the top band 1.4%
# low after one), far longer than a start.
RING_CODES = (0, 1023)
RING_PROBE = (0, 16, 31)
KV_BAND = 8
# From the slow blocks' operating point the bias and vcm settle over 3 to 4 ns
# whatever the band, and the ring's amplitude over about seven periods. Each
# deck therefore warms up for 3 ns, and with eight periods at least. At tt a
# 2.5 ns warm-up left bands 11 to 13 changing their period by 0.06% a period,
# six periods left bands 18 to 22 changing it by up to 0.07%, and 3 ns read
# band 8 0.01% under its settled frequency. A start still moving by more than
# RING_DECAY of the period from one period to the next at the end of its warmup
# is run again with a longer one.
RING_WARMUP = 3.0e-9
RING_WARMUP_PERIODS = 8
RING_PERIODS = 2
RING_MARGIN = 1.15
RING_DECAY = 5e-4
RING_REPAIRS = 2
# Largest steps as in the tuning bench: 2 ps under RING_SLOW_PERIOD, 4 ps from
# there, a collapsed run again at 0.95 of its step and then at 1 ps. The
# code-1023 period is taken as the code-0 one over RING_SPAN for that choice.
RING_STEP = 2e-12
RING_SLOW_STEP = 4e-12
RING_SLOW_PERIOD = 380e-12
RING_SPAN = 1.35
RING_RETRY_SHARE = 0.95
RING_LAST_STEP = 1e-12
# Lower bounds of the ring frequency for the probe's windows, as in the tuning
# bench: band 0 near 5.5 GHz at code 0, falling about 15% of that per band code.
TOP_GUESS = 5.5e9
BAND_SPREAD = 0.155
STAGES = [f"stage{index}" for index in range(1, 5)]

PUMP_CODE = 20
PUMP_JUDGED_CODES = range(10, 32)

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
CLOCK_WARMUP = 0.3e-9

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
    """Runs the decks of one corner from any thread, each recorded in the bench's ledger."""

    def __init__(self, corner, ledger=LEDGER):
        self.corner = corner
        self.ledger = ledger

    def run(self, name, text, label=None, account=None):
        """One deck in its own folder, label by default the deck's name; account groups runs in the CPU list."""
        label = label or name
        return self.ledger.run(text, self.folder(label), name, label=account or label, group=GROUP, echo=False)

    @property
    def cpu(self):
        """CPU seconds of each account of these decks."""
        return self.ledger.by_label(GROUP)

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


# ---------------------------------------------------------------- blocks
def ring_text(corner, band, code, stop, step):
    """benches/blocks/ring.sp at one band and end code."""
    if code not in RING_CODES:
        raise BenchError(f"the ring deck runs at code 0 or 1023, not {code}")
    bands = {f"BAND{bit}": "0" if bit_set else "{vdd}" for bit, bit_set in enumerate(decks.band_bits(band))}
    return fill("ring", corner, STOP=f"{stop:.6e}", STEP=f"{step * 1e12:g}p", CODE="{vdd}" if code else "0",
                **bands)


def ring_start(runner, code):
    """Start values of the ring deck's slow blocks at one code, which every band's deck shares.

    No node of the slow blocks depends on the band, so the sub-deck is solved
    once for each code, and each deck sets its own band drivers' levels.
    """
    text = ring_text(runner.corner, 0, code, 1e-9, RING_STEP)
    tail = decks.RING_TAIL_SHARE * runner.corner.vdd
    values, gate, jump = runner.ledger.run(text, runner.folder(f"ring_start{code}"), "start", label="ring_start",
                                           group=GROUP, echo=False,
                                           runner=lambda deck, folder, _: decks.slow_start(deck, tail, folder))
    print(f"* ring start at code {code}: DAC gate line {gate * 1e3:.3f} mV, {jump * 1e3:+.3f} mV in the sub-deck's "
          f"own start, set against it", flush=True)
    return values


def band_start(values, band, vdd):
    """The shared start values with the band drivers' own levels."""
    levels = decks.driver_levels([f"band{bit}" for bit in range(5)], decks.band_bits(band), vdd)
    chosen = dict(values)
    for node, level in levels.items():
        if f"v({node})" not in values:
            raise BenchError(f"the ring start holds no v({node})")
        chosen[f"v({node})"] = level
    return chosen


def ring_length(period, code, stretch=1):
    """Warm-up, stop time and largest step of a deck whose period is at most period."""
    warmup = stretch * max(RING_WARMUP, RING_WARMUP_PERIODS * period)
    stop = float(f"{warmup + stretch * (RING_PERIODS + 0.25) * RING_MARGIN * period:.6e}")
    shortest = period if code == 0 else period / RING_SPAN
    return warmup, stop, RING_STEP if shortest < RING_SLOW_PERIOD else RING_SLOW_STEP


def ring_frequency(data, warmup, stop, label):
    """Frequency over the last RING_PERIODS periods of each stage crossing after warmup, and the mean tail there.

    Returns None for the frequency where the start had not decayed by warmup or
    the window holds too few periods.
    """
    first = measure.edge_times(data["time"], data["stage1"], 0.0)
    ahead = first[first <= warmup]
    try:
        decayed = measure.decayed_cycle(ahead, RING_DECAY)
    except measure.MeasureError:
        decayed = None
    inside = (data["time"] > warmup) & (data["time"] <= stop)
    tail = float(np.mean(data["v(tail)"][inside]))
    if decayed is None:
        print(f"* {label}: start not decayed within the {ahead.size} edges of its warmup")
        return None, tail
    crossings = [measure.edge_times(data["time"], data[wave], 0.0, rising) for wave in STAGES
                 for rising in (True, False)]
    try:
        return measure.crossing_frequency(crossings, warmup, stop, RING_PERIODS), tail
    except measure.MeasureError:
        print(f"* {label}: under {RING_PERIODS} periods after the warmup")
        return None, tail


def ring_run(runner, values, band, code, period, stretch=1):
    """One band at one code from the shared start; frequency (None where unmeasured) and tail voltage."""
    warmup, stop, step = ring_length(period, code, stretch)
    label = f"ring_b{band:02d}_c{code}" + ("" if stretch == 1 else f"_x{stretch}")
    start = decks.with_start(ring_text(runner.corner, band, code, stop, step),
                             decks.ring_conditions(band_start(values, band, runner.corner.vdd)))
    steps = [step, step * RING_RETRY_SHARE, RING_LAST_STEP]
    for index, largest in enumerate(steps):
        text = start if index == 0 else start.replace(f" 0 {step * 1e12:g}p uic", f" 0 {largest * 1e12:g}p uic")
        try:
            runner.run("ring", text, label, account="ring")
            break
        except BenchError:
            log = runner.folder(label) / "ring.log"
            if index == len(steps) - 1 or not (log.is_file() and "timestep too small" in log.read_text().lower()):
                raise
            log.rename(runner.folder(label) / f"ring_collapsed_{largest * 1e12:g}p.log")
            print(f"* {label}: time step collapsed at {largest * 1e12:g} ps, run again at "
                  f"{steps[index + 1] * 1e12:g} ps")
    data = measure.read_wrdata(runner.folder(label) / "ring.txt", STAGES + ["v(tail)"])
    measure.require_end(data["time"], stop, f"the ring run {label}")
    return ring_frequency(data, warmup, stop, label)


def ring_measured(runner, values, band, code, period):
    """ring_run, again with warmup and window twice as long each time that it measures nothing."""
    for attempt in range(RING_REPAIRS + 1):
        frequency, tail = ring_run(runner, values, band, code, period, 2 ** attempt)
        if frequency is not None:
            return frequency, tail
    raise BenchError(f"band {band} at code {code} unmeasured with a warmup {2 ** RING_REPAIRS} times as long")


def predicted_periods(probe, bands=32):
    """Period of every band, quadratic in the band code through the probe's bands."""
    fit = np.polyfit(list(probe), [1 / frequency for frequency in probe.values()], 2)
    periods = [float(np.polyval(fit, band)) for band in range(bands)]
    if min(periods) <= 0:
        raise BenchError("the probe's bands give no usable prediction")
    return periods


def ring(runner, bands=None):
    """Frequency and tail voltage of every band (or of bands) at codes 0 and 1023, keyed (band, code).

    The probe's bands at code 0 run first, in windows sized by the guess, and
    size the other decks by their quadratic. A code-0 period bounds the same
    band's code-1023 period.
    """
    began = time.monotonic()
    chosen = sorted(set(range(32) if bands is None else bands))
    if not chosen or not all(0 <= band < 32 for band in chosen):
        raise BenchError(f"no ring deck for bands {bands}")
    starts = {code: spare.submit(ring_start, runner, code) for code in RING_CODES}
    guessed = {band: (1 + BAND_SPREAD * band) / TOP_GUESS for band in RING_PROBE}
    values = spare.result(starts[0])
    queued = {(band, 0): spare.submit(ring_measured, runner, values, band, 0, guessed[band]) for band in RING_PROBE}
    found = dict(zip(queued, spare.gather(queued.values())))
    periods = predicted_periods({band: found[band, 0][0] for band in RING_PROBE})
    values = {code: spare.result(task) for code, task in starts.items()}
    queued = {(band, code): spare.submit(ring_measured, runner, values[code], band, code, periods[band])
              for code in RING_CODES for band in chosen if (band, code) not in found}
    found.update(zip(queued, spare.gather(queued.values())))
    frequencies = {key: found[key][0] for key in sorted(found)}
    tails = {key: found[key][1] for key in sorted(found)}
    for band in chosen:
        print(f"* ring band {band:2d}: {frequencies[band, 0] / 1e9:7.4f} GHz at code 0, tail {tails[band, 0]:.3f} V; "
              f"{frequencies[band, 1023] / 1e9:7.4f} GHz at code 1023, tail {tails[band, 1023]:.3f} V")
    cpu = sum(seconds for label, seconds in runner.cpu.items() if label in ("ring", "ring_start"))
    print(f"* ring decks: {len(found)} bands and codes, {cpu:.1f} s CPU, {time.monotonic() - began:.1f} s wall")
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


def dac_run(runner, text, label, account=None):
    """Currents of one DAC deck, retried with the weaker shunt where the DC sweep fails."""
    if DAC_SHUNT not in text:
        raise BenchError(f"the DAC deck has no {DAC_SHUNT} to retry from")
    try:
        return dac_currents(runner.run("dac", text, label, account))
    except BenchError:
        log = runner.folder(label) / "dac.log"
        if not (log.is_file() and "timestep too small" in log.read_text().lower()):
            raise
        log.rename(runner.folder(label) / "dac_failed.log")
        print(f"* {label}: DC sweep failed with {DAC_SHUNT}, run again with {DAC_RETRY_SHUNT}")
        return dac_currents(runner.run("dac", text.replace(DAC_SHUNT, DAC_RETRY_SHUNT), label, account))


def dac(runner, tail):
    return dac_run(runner, fill("dac", runner.corner, TAIL=f"{tail:.4f}"), "dac")


def queue_seeds(runner, text, function, label, account):
    """One run of function per seed of SEEDS, each on the deck with its own draws, queued for spare threads."""
    from mismatch import SEEDS, SIGMA, MismatchError, with_mismatch
    queued = {}
    for seed in SEEDS:
        try:
            seeded = with_mismatch(text, seed, SIGMA)
        except MismatchError as error:
            raise BenchError(f"mismatch seed {seed}: {error}") from error
        queued[seed] = spare.submit(function, runner, seeded, f"{label}{seed:02d}", account)
    return queued


def dac_mismatch(runner, tail):
    """The 15 to 16 step under SIGMA of delvtrand on every device, one run per seed of SEEDS."""
    from mismatch import SIGMA
    queued = queue_seeds(runner, fill("dac", runner.corner, TAIL=f"{tail:.4f}"), dac_run, "dac_seed", "dac_seeds")
    steps = {seed: found["steps"][15, 16] for seed, found in zip(queued, spare.gather(queued.values()))}
    return steps, SIGMA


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
    text = fill("bang_bang_detector", runner.corner, REF_SOURCE=decks.pulse_pwl(reference, width),
                FB_SOURCE=decks.pulse_pwl(feedback, width), FBB_SOURCE=decks.pulse_pwl(feedback, width, inverted=True),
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
    segments, time = [], CLOCK_WARMUP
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
    for edge in rising[rising > CLOCK_WARMUP]:
        before = clock[clock <= edge]
        if before.size:
            delays.append(edge - before[-1])
    return dict(duty=duty, delay=float(np.median(delays)))


def divider_run(runner, label, segments, frequency, stop):
    starts = [start for _, start, _ in segments]
    values = {f"N{bit}": decks.step_pwl([not (ratio >> bit) & 1 for ratio, _, _ in segments], starts) for bit in range(5)}
    values["CLOCK"] = decks.clock_pwl([(CLOCK_WARMUP / 2, stop, frequency)])
    values["CLOCKB"] = decks.clock_pwl([(CLOCK_WARMUP / 2, stop, frequency)], inverted=True)
    runner.run("feedback_divider", fill("feedback_divider", runner.corner, STOP=f"{stop:.6e}", **values), label)
    data = measure.read_wrdata(runner.folder(label) / "divider.txt", ["v(clk)", "v(fb)"])
    measure.require_end(data["time"], stop, f"the divider run {label}")
    return runner.folder(label), data


def divider_top(runner, frequency):
    """Ring cycles in every whole fb period at the given clock, N = 20 from the start."""
    stop = CLOCK_WARMUP + TOP_PERIODS * TOP_RATIO / frequency
    _, data = divider_run(runner, "divider_top", [(TOP_RATIO, CLOCK_WARMUP, stop)], frequency, stop)
    half = runner.corner.vdd / 2
    clock = measure.edge_times(data["time"], data["v(clk)"], half)
    rising = measure.edge_times(data["time"], data["v(fb)"], half)
    inside = rising[(rising >= CLOCK_WARMUP) & (rising <= stop)]
    if inside.size < 2:
        raise BenchError("no whole fb period in the top-frequency run")
    counts = measure.cycles_per_period(clock, inside)
    return sum(count != TOP_RATIO for count in counts), counts


def output_divider(runner):
    segments, time = [], CLOCK_WARMUP
    for select in OUTPUT_SELECTS:
        length = OUTPUT_SETTLE + OUTPUT_PERIODS * 2 ** select / OUTPUT_CLOCK
        segments.append((select, time, time + length))
        time += length
    stop = time
    starts = [start for _, start, _ in segments]
    values = {f"SEL{bit}": decks.step_pwl([not (select >> bit) & 1 for select, _, _ in segments], starts)
              for bit in range(2)}
    values["CLOCK"] = decks.clock_pwl([(CLOCK_WARMUP / 2, stop, OUTPUT_CLOCK)])
    values["CLOCKB"] = decks.clock_pwl([(CLOCK_WARMUP / 2, stop, OUTPUT_CLOCK)], inverted=True)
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
        counts = measure.cycles_per_period(clock, inside)
        duty = measure.duty_cycle(inside, falling)
        results[ratio] = (counts, duty)
    return results
