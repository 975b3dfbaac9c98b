#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tuning.py  Band tuning curves of the ring with its DAC
# ----------------------------------------------------------------------------
"""Command bench: frequency of every band at the lowest and highest DAC code.

The ring runs with its integral DAC, fine transconductor, bias and filter, and
drives the feedback divider as its load. Band bits are driven through kit
inverters and step inside one transient for each code, because a separate
operating point for each of the 64 settings would cost most of the run. The
code stays fixed through each run: after a step of every DAC bit the DAC's
bias recovers with its gate filter over tens of nanoseconds, and a sweep that
stepped the code read the top band 1.4% low. A short probe run measures bands
0, 16 and 31 at code 0, and the sweeps size each band's window from the code-0
period that the probe predicts, which bounds the code-1023 period, so they
need not wait for each other. Each code is swept in two runs, the fast bands
at a 2 ps largest step and the slow ones at 4 ps. A last run starts the ring
from the common-mode latched state.

Every run starts as the loop decks do: the bias, filter, transconductor and
DAC from their own operating point at the run's code (decks.run_started), the
rest with uic, and the ring from its kick. No run holds a node shunt.
Prints bottom_ghz, top_ghz, overlap_pct, largest_band_step_pct and
common_mode_start.
"""

import sys

import numpy as np

import decks
import measure
import spare
from ngspice import BenchError, Corner, children_cpu, leaf_netlist

GROUP = 8
PERIODS = 2
# Threads reserved beside the bench's own for the four sweeps and the
# common-mode start. One took the band capacitor fault's three tuning points
# from 510, 560 and about 550 s (clean-clone CI of fe0df01) to 623, 453 and
# about 450 s (that of 5728303), while the spec check, bound by CPU, grew with
# the runs side by side. One is what the last clean-clone run measured, and
# none is not yet rerun.
SWEEP_THREADS = 1
PROBE_BANDS = (0, 16, 31)
# Guessed ring for the probe's windows: band 0 near 5.5 GHz, falling about 15%
# of that per band code. At ss and -40 C band 31 ran at 0.77 GHz against the
# guess's 0.95 GHz, so each window holds three guessed cycles, which leaves
# PERIODS + 1/4 periods down to 0.75 of the guess.
TOP_GUESS = 5.5e9
BAND_SPREAD = 0.155
PROBE_CYCLES = 3.0
# Sweep windows: half a period of settling after each band step, then PERIODS
# + 1/4 periods (eight crossing types) with a margin on the predicted period.
SETTLE_PERIODS = 0.5
MARGIN = 1.15
# Each sweep warms up for WARMUP_CYCLES predicted periods of its first band. The
# start counts as decayed from the first period after which no period differs
# from the one before by more than DECAY, and a sweep whose start has not
# decayed by the end of its warmup fails. The code-1023 sweeps run from their
# slowest band down and reach the top band last. With the 28 to 160-fin band
# switches, band 0 at tt runs 146 ps periods, and vprop recovers from its 5 mV
# dip at the start over about 12 of them, each 0.02% shorter than the one
# before, so 10 periods of warmup were too few.
WARMUP_CYCLES = 16
DECAY = 2e-4
# A band far slower than its prediction (a band capacitor on the wrong bit, for
# one) holds too few periods in its window. Those bands alone are run again,
# with windows twice as long each time.
REPAIRS = 2
# A 2 ps largest step keeps 50 steps a cycle at the fastest band (about 10 GHz
# at ff). Against 1 ps it read settled periods of 130 ps 0.13% long at tt.
# Bands of SLOW_PERIOD or more run in a sweep of their own at SLOW_STEP, 95
# steps a period or more, which cost 40% less CPU a nanosecond. Against 2 ps it
# read band 16 (390 ps) 0.015% long and band 31 (676 ps) 0.004% long at tt.
# The code-1023 periods are taken as the code-0 ones over TOP_SPAN, more than the
# DAC's span at any band, for that split.
LARGEST_STEP = "2p"
SLOW_STEP = "4p"
SLOW_PERIOD = 380e-12
TOP_SPAN = 1.35
# At tt the code-1023 sweep stops with "timestep too small" at a kit inverter of
# the fb load (23.7 ns, 2 ps), as the code-0 sweep once did with the 7/8 band
# capacitors. A collapsed sweep is run again with a largest step 5% shorter,
# which took 131.5 s of CPU against 245.8 s at 1 ps and read every band within
# 0.01% of it, and at 1 ps only if that collapses too.
RETRY_SHARE = 0.95
LAST_STEP = "1p"
# Differential voltage of each stage: eight zero crossings a period, an eighth
# of a period apart, where clk and clkb give only two distinct ones.
STAGES = [f"stage{index}" for index in range(1, 5)]
STAGE_WAVES = [f"let {name} = v(xring.node{index}p) - v(xring.node{index}n)"
               for index, name in enumerate(STAGES, start=1)]
STAGE_NODES = [f"v(xring.node{index}{side})" for index in range(1, 5) for side in "pn"]


def probe_windows():
    """(band, start, stop, measured from) of bands 0, 16 and 31, in windows sized by the guess.

    The probe warms up for WARMUP_CYCLES guessed periods of band 0, where the tt
    start decayed at cycle 12 of the band's 6.8 GHz (signoff sim of 56c6a84).
    """
    windows, time = [], WARMUP_CYCLES / TOP_GUESS
    for band in PROBE_BANDS:
        length = decks.SETTLE + PROBE_CYCLES * (1 + BAND_SPREAD * band) / TOP_GUESS
        windows.append((band, time, time + length, time + decks.SETTLE))
        time += length
    return windows


def predicted_periods(probe, bands=32):
    """Period of every band, quadratic in band through the probe's three bands."""
    if sorted(probe) != sorted(PROBE_BANDS):
        raise BenchError(f"the probe measured bands {sorted(probe)}")
    fit = np.polyfit(list(probe), [1 / frequency for frequency in probe.values()], 2)
    periods = [float(np.polyval(fit, band)) for band in range(bands)]
    if min(periods) <= 0:
        raise BenchError("the probe's periods give no usable prediction")
    return periods


def sweep_windows(periods, margin=MARGIN, reverse=False):
    """(band, start, stop, measured from) of every band, sized from a period that bounds it.

    periods is a list over every band, or a dict of some bands.
    """
    if not isinstance(periods, dict):
        periods = dict(enumerate(periods))
    order = sorted(periods, reverse=reverse)
    windows, time = [], WARMUP_CYCLES * periods[order[0]]
    for band in order:
        period = periods[band]
        settle = SETTLE_PERIODS * period
        length = settle + (PERIODS + 0.25) * period * margin
        windows.append((band, time, time + length, time + settle))
        time += length
    return windows


def group_nets(name):
    """Net of the kit inverter that drives each DAC input."""
    return [f"{name}_group{index // GROUP}" for index in range(len(decks.THERMOMETER + decks.BINARY))]


def code_drivers(source_name, levels_text):
    """One kit inverter for each group of eight DAC inputs, whose bits are active low.

    All bits move together between code 0 and 1023, so a group shares a driver.
    """
    lines = [f"v{source_name} {source_name} 0 {levels_text}"]
    for group in sorted(set(group_nets(source_name))):
        lines.append(f"xdrive_{group} 0 vdd_logic {source_name} {group} {decks.KIT_INVERTER}")
    return "\n".join(lines)


def sweep_deck(corner, netlist, windows, code, title, largest_step=LARGEST_STEP):
    """Band steps through kit inverters at one DAC code, held from the operating point on."""
    stop = max(stop for _, _, stop, _ in windows)
    steps = [(band, code, start) for band, start, *_ in windows]
    bands = "\n".join(
        f"vband_set{bit} band_set{bit} 0 {decks.pwl([not (band >> bit) & 1 for band, *_ in steps], steps)}\n"
        f"xband_drive{bit} 0 vdd_logic band_set{bit} band{bit} {decks.KIT_INVERTER}" for bit in range(5))
    return f"""tuning {title}
{decks.ring_bench(corner, netlist, group_nets("code_set"), pump=False)}

* band steps, code {code}
{bands}
{code_drivers("code_set", "{vdd}" if code else "0")}

{decks.ring_start("xring")}
{decks.transient(stop, "v(clk)", "clk.txt", tmax=largest_step,
                 extra=STAGE_WAVES + ["wrdata stages.txt " + " ".join(STAGES)], keep=STAGE_NODES, start=True)}"""


def common_mode_start(ring):
    """Outputs of successive stages at 1,1 / 0,0 / 1,1 / 0,0, the state the latch must break."""
    lines = []
    for stage in range(1, 5):
        level = "0.5" if stage % 2 else "0"
        lines.append(f".ic v({ring}.node{stage}p)={level} v({ring}.node{stage}n)={level}")
    return "\n".join(lines)


def common_mode_deck(corner, netlist, band, code, stop):
    if code not in (0, 1023):
        raise BenchError("the common-mode start runs at code 0 or 1023")
    return f"""tuning start from the common-mode state, band {band} code {code}
{decks.ring_bench(corner, netlist, group_nets("code_set"), pump=False)}
{decks.static_drivers(decks.BAND, decks.band_bits(band))}
{code_drivers("code_set", "{vdd}" if code else "0")}

{common_mode_start("xring")}
{decks.transient(stop, "v(clk)", "clk.txt", tmax=SLOW_STEP, start=True)}"""


def window_frequencies(folder, windows):
    """Frequency of each window over its last PERIODS periods, from every zero crossing of the stages.

    A window that holds too few periods gives None.
    """
    data = measure.read_wrdata(folder / "stages.txt", STAGES)
    stop = max(stop for _, _, stop, _ in windows)
    measure.require_end(data["time"], float(f"{stop:.6e}"), f"the run in {folder.name}")
    crossings = [measure.edge_times(data["time"], data[wave], 0.0, rising) for wave in STAGES for rising in (True, False)]
    first_band = measure.edge_times(data["time"], data[STAGES[0]], 0.0)
    warmup = first_band[first_band <= windows[0][3]]
    decayed = measure.decayed_cycle(first_band[first_band <= windows[0][2]], DECAY)
    if decayed > warmup.size - 1:
        raise BenchError(f"the start of {folder.name} decayed at cycle {decayed}, after the {warmup.size - 1} cycles "
                         f"ahead of its first window")
    print(f"* {folder.name}: start decayed at cycle {decayed} of band {windows[0][0]}, first window after cycle "
          f"{warmup.size - 1}")
    frequencies = []
    for _, _, stop, first in windows:
        try:
            frequencies.append(measure.crossing_frequency(crossings, first, stop, PERIODS))
        except measure.MeasureError:
            frequencies.append(None)
    return frequencies


def repair_periods(periods, frequencies, attempt):
    """Longer periods for the bands that a sweep could not measure, 2**attempt times their first ones."""
    return {band: periods[band] * 2 ** attempt for band, frequency in frequencies.items() if frequency is None}


def sweep(corner, netlist, windows, code, name, largest_step=LARGEST_STEP, bench="tuning"):
    """Frequency of each window's band at one code, run in the bench's folder."""
    folder = corner.folder / bench / name
    steps = retry_steps(largest_step)
    for step, following in zip(steps, steps[1:] + [None]):
        try:
            decks.run_started(sweep_deck(corner, netlist, windows, code, name, step), corner.vdd, folder, name)
            break
        except BenchError:
            log = folder / f"{name}.log"
            if following is None or not (log.is_file() and "timestep too small" in log.read_text().lower()):
                raise
            log.rename(folder / f"{name}_collapsed_{step}.log")
            print(f"* {name}: time step collapsed with a {step}s largest step, run again at {following}s")
    frequencies = window_frequencies(folder, windows)
    return dict(zip([band for band, *_ in windows], frequencies))


def retry_steps(largest_step):
    """Largest steps of a sweep and its runs after a collapse, in ps with the unit."""
    picoseconds = float(largest_step.removesuffix("p"))
    return [largest_step, f"{picoseconds * RETRY_SHARE:g}p", LAST_STEP]


def split_bands(periods, code):
    """The code-0 periods of every band, split into the bands run at LARGEST_STEP and those run at SLOW_STEP."""
    shortest = 1.0 if code == 0 else 1 / TOP_SPAN
    fast = {band: period for band, period in enumerate(periods) if period * shortest < SLOW_PERIOD}
    slow = {band: period for band, period in enumerate(periods) if period * shortest >= SLOW_PERIOD}
    return [(part, step) for part, step in ((fast, LARGEST_STEP), (slow, SLOW_STEP)) if part]


def measured_sweep(corner, netlist, periods, code, name, margin=MARGIN, reverse=False, largest_step=LARGEST_STEP):
    """Frequency of every band at one code, with the bands that held too few periods run again."""
    found = sweep(corner, netlist, sweep_windows(periods, margin, reverse), code, name, largest_step)
    for attempt in range(1, REPAIRS + 1):
        longer = repair_periods(periods, found, attempt)
        if not longer:
            return found
        print(f"* {name}: band {', '.join(str(band) for band in longer)} held under {PERIODS} periods, "
              f"run again with windows {2 ** attempt} times as long")
        found.update(sweep(corner, netlist, sweep_windows(longer, margin, reverse), code, f"{name}_repair{attempt}",
                           largest_step))
    missing = [band for band, frequency in found.items() if frequency is None]
    if missing:
        raise BenchError(f"{name}: band {', '.join(str(band) for band in missing)} still held under {PERIODS} periods")
    return found


def common_mode(corner, netlist, stop):
    """Rising clk edges of the slowest band started from the common-mode state, where the latch has the most
    capacitance to fight.

    It counts edges and measures no period, so it runs at SLOW_STEP, over 130
    steps a period of band 31 at every corner.
    """
    folder = corner.folder / "tuning" / "common_mode"
    decks.run_started(common_mode_deck(corner, netlist, 31, 0, stop), corner.vdd, folder, "common_mode")
    data = measure.read_wrdata(folder / "clk.txt", ["v(clk)"])
    measure.require_end(data["time"], stop, "the common-mode start")
    return measure.edge_times(data["time"], data["v(clk)"], corner.vdd / 2), stop


def probe(corner, netlist, code=0, name="probe", bench="tuning"):
    """Frequency of bands 0, 16 and 31 at one code, in windows sized by the guess."""
    found = sweep(corner, netlist, probe_windows(), code, name, bench=bench)
    if None in found.values():
        raise BenchError(f"the probe held under {PERIODS} periods at band "
                         f"{', '.join(str(band) for band, frequency in found.items() if frequency is None)}")
    for band, frequency in found.items():
        print(f"* probe band {band:2d} code {code}: {frequency / 1e9:6.3f} GHz")
    return found


def probed_table(low_probe, high_probe):
    """Band table (code-0 and code-1023 frequency of every band) from the probes at both codes."""
    lows, highs = ([1 / period for period in predicted_periods(found)] for found in (low_probe, high_probe))
    decks.checked_table((lows, highs))
    return lows, highs


def band_table(corner, netlist, bench):
    """Band table of the ring from probes at code 0 and 1023, on idle cores beside each other.

    The quadratic through bands 0, 16 and 31 held every band of the ss sweep
    within 2.4%, which the first retuning step takes up.
    """
    queued = [spare.submit(probe, corner, netlist, code, f"band_probe_code{code}", bench) for code in (0, 1023)]
    return probed_table(*(spare.result(task) for task in queued))


def main():
    corner = Corner.from_environment()
    netlist = leaf_netlist(corner)
    print(f"* tuning bench at {corner.describe()}")

    # The sweeps and the common-mode start take the reserved thread and idle
    # cores beside each other.
    periods = predicted_periods(probe(corner, netlist))
    spare.reserve(SWEEP_THREADS)
    stop = float(f"{decks.SETTLE + 12 * periods[-1]:.6e}")
    queued = {}
    for code in (0, 1023):
        for part, step in split_bands(periods, code):
            name = f"code{code}" + ("_slow" if step == SLOW_STEP else "")
            queued[code, name] = spare.submit(measured_sweep, corner, netlist, part, code, name, reverse=code == 1023,
                                              largest_step=step)
    common = spare.submit(common_mode, corner, netlist, stop)
    low, high = {}, {}
    for (code, _), task in queued.items():
        (low if code == 0 else high).update(spare.result(task))
    edges, stop = spare.result(common)
    ranges = [(low[band], high[band]) for band in range(32)]
    for band, (slow, fast) in enumerate(ranges):
        print(f"* band {band:2d}: {slow / 1e9:6.3f} to {fast / 1e9:6.3f} GHz, span {200 * (fast - slow) / (fast + slow):5.1f} %")

    centres = [(low * high) ** 0.5 for low, high in ranges]
    print(f"largest_band_step_pct = {measure.largest_band_step(centres):.3f}")
    print(f"bottom_ghz = {ranges[-1][0] / 1e9:.4f}")
    print(f"top_ghz = {ranges[0][1] / 1e9:.4f}")
    print(f"overlap_pct = {measure.band_overlap(ranges):.3f}")

    started = int(edges.size >= 6 and edges[-1] > stop - 3 / ranges[-1][0])
    print(f"* common-mode start at band 31 code 0: {edges.size} rising clk edges in {stop * 1e9:.2f} ns")
    print(f"common_mode_start = {started}")
    print(f"* CPU of the ngspice runs: {children_cpu() / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
