#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ratios.py  Output frequency, duty and edges at every ratio
# ----------------------------------------------------------------------------
"""Command bench: clk_out into 20 fF at divide-by-8, 4, 2 and 1, clocked by the ring.

The ring runs with its DAC, fine transconductor, bias and filter, loaded by the
feedback divider, at a band and code for 5 GHz (or the clock that
RATIOS_CLOCK_GHZ names), and clocks the output divider, whose buffer drives
20 fF. The band and code come from a band table that the bench measures first
(tuning.band_table). The select bits come through kit inverters and step once
per segment, slowest ratio first. The ring's duty settles for about 4 ns after
its start-up kick, so divide-by-1, whose duty follows the ring's, comes last.
A ring more than 1% off its clock is retuned on the table scaled to its run
and run again, at most twice.

Each segment waits for the retimed select and then measures its last two
output periods: clk cycles per output period, output frequency, duty at half
supply and 20 to 80% rise and fall times. A period without exactly the
selected count of clk cycles fails the bench.
"""

import math
import os
import re
import sys

import numpy as np

import decks
import measure
import tuning
from ngspice import BenchError, Corner, children_cpu, leaf_netlist

TARGET = 5.0e9
LOAD = 20e-15
SELECTS = (3, 2, 1, 0)
PERIODS = 2
# The deck starts from its slow blocks' operating point with uic, and the
# divider starts about 0.7 ns (3.5 clk cycles at 5 GHz) after time zero. The
# first segment waits FIRST_SETTLE_CYCLES of the ring clock.
FIRST_SETTLE_CYCLES = 5
# The select bits are sampled once every eight clk cycles and then retimed, so
# a new ratio showed 0.5 to 1.73 ns after its bits changed at 5 GHz (tt).
SETTLE_CYCLES = 10
LOW, HIGH = 0.2, 0.8
# Up to two retuning steps where the ring lands further off than TOLERANCE.
# RATIOS_CLOCK_GHZ = 2.5 runs the ring at 2.5 GHz (make ratios).
TOLERANCE = 0.01
RETUNES = 2


# ---------------------------------------------------------------- measurements
def transition_times(time, voltage, low, high, rising=True):
    """Time from low to high level of every complete rising edge, or high to low of every falling one.

    An edge must cross the first level and then the second before it crosses
    the first again, so a runt or a glitch is an error, not a short edge.
    """
    first, second = (low, high) if rising else (high, low)
    starts = measure.edge_times(time, voltage, first, rising)
    ends = measure.edge_times(time, voltage, second, rising)
    if ends.size and starts.size and ends[0] < starts[0]:
        ends = ends[1:]
    if starts.size and ends.size and starts[-1] > ends[-1]:
        starts = starts[:-1]
    if starts.size == 0 or starts.size != ends.size:
        raise measure.MeasureError(f"transition_times: {starts.size} crossings of {first:.3g} V and "
                                   f"{ends.size} of {second:.3g} V do not pair into edges")
    if np.any(ends <= starts) or np.any(starts[1:] <= ends[:-1]):
        raise measure.MeasureError("transition_times: the level crossings do not alternate")
    return ends - starts


def ratio_errors(counts, ratio):
    """Output periods that do not hold exactly ratio clk cycles."""
    if not counts:
        raise measure.MeasureError(f"ratio_errors: no output period at divide-by-{ratio}")
    return sum(count != ratio for count in counts)


def segment_figures(time, clock, output, vdd, ratio, first, last, periods=PERIODS):
    """Figures of the last `periods` output periods between first and last.

    Returns counts, clk and output frequency, duty in percent and the mean and
    slowest rise and fall times, 20 to 80% of vdd.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"segment_figures: no waveform between {first:.4g} and {last:.4g} s")
    time, clock, output = time[inside], np.asarray(clock, dtype=float)[inside], np.asarray(output, dtype=float)[inside]
    clock_rising = measure.edge_times(time, clock, vdd / 2)
    rising = measure.edge_times(time, output, vdd / 2)
    falling = measure.edge_times(time, output, vdd / 2, rising=False)
    if rising.size < periods + 1:
        raise measure.MeasureError(f"divide-by-{ratio}: {rising.size} rising edges of clk_out between "
                                   f"{first:.4g} and {last:.4g} s, {periods + 1} needed")
    rising = rising[-(periods + 1):]
    start, end = rising[0], rising[-1]
    counts = measure.cycles_per_period(clock_rising, rising)
    # one clk period more, so that divide-by-1 has three clk edges
    warmup = (end - start) / (periods * ratio)
    clock_inside = clock_rising[(clock_rising >= start - warmup) & (clock_rising <= end)]
    edges = (time >= start) & (time <= end)
    rise = transition_times(time[edges], output[edges], LOW * vdd, HIGH * vdd)
    fall = transition_times(time[edges], output[edges], LOW * vdd, HIGH * vdd, rising=False)
    return dict(counts=counts, clock_hz=measure.frequency(clock_inside), output_hz=measure.frequency(rising),
                duty_pct=100 * measure.duty_cycle(rising, falling), rise_s=float(np.mean(rise)),
                fall_s=float(np.mean(fall)), slowest_rise_s=float(np.max(rise)), slowest_fall_s=float(np.max(fall)))


# ---------------------------------------------------------------- deck
def instance(netlist_text, cell, name, nets):
    """An instance line with its nets matched to the subcircuit's ports by name.

    A port that the bench does not know fails the bench, so a changed cell is
    never wired by position.
    """
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist_text)
    if found is None:
        raise BenchError(f"the bench netlist holds no subcircuit {cell}")
    ports = found.group(1).split()
    unknown = [port for port in ports if port.lower() not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports {', '.join(unknown)} that the bench does not drive")
    return f"{name} {' '.join(nets[port.lower()] for port in ports)} {cell}"


def segments(target=TARGET):
    """(select, ratio, start, stop) of each segment, and the run's end."""
    found, time = [], 0.0
    for index, select in enumerate(SELECTS):
        ratio = 2 ** select
        settle = (FIRST_SETTLE_CYCLES if index == 0 else SETTLE_CYCLES) / target
        length = settle + (PERIODS + 0.5) * ratio / target
        found.append((select, ratio, time, time + length))
        time += length
    return found, time


def deck(corner, netlist_text, band, code, plan, stop):
    select_lines = []
    for bit in range(2):
        levels = [not (select >> bit) & 1 for select, *_ in plan]
        select_lines.append(f"vset_sel{bit} set_sel{bit} 0 {decks.pwl(levels, plan)}")
        select_lines.append(f"xdrive_sel{bit} 0 vdd_logic set_sel{bit} sel{bit} {decks.KIT_INVERTER}")
    divider = instance(netlist_text, "output_divider", "xoutdiv",
                       dict(vdd="vdd", vss="0", clk="clk", clkb="clkb", sel0="sel0", sel1="sel1", out="divided"))
    buffer = instance(netlist_text, "output_buffer", "xoutbuf", dict(vdd="vdd", vss="0", **{"in": "divided"},
                                                                      out="clk_out"))
    dac_inputs = ["dac_low" if bit else "dac_high" for bit in decks.code_bits(code)]
    return f"""output divider at every ratio
{decks.ring_bench(corner, netlist_text, dac_inputs, pump=False)}

* register settings
{decks.static_drivers(decks.BAND, decks.band_bits(band))}
{decks.static_drivers(["dac_low", "dac_high"], [0, 1])}

* select bits, one setting per segment
{chr(10).join(select_lines)}

* output path
{divider}
{buffer}
cload    clk_out 0 {LOAD:g}

{decks.ring_start("xring")}
{decks.START_OPTIONS}
.tran 1p {stop:.6e} 0 1p uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{decks.saved("v(clk_out) v(clk)")}
run
wrdata out.txt v(clk_out) v(clk)
echo BENCH_DONE
.endc
.end
"""


# ---------------------------------------------------------------- bench
def simulate(corner, netlist_text, band, code, plan, stop, label):
    """Figures of every segment of one run, by ratio."""
    folder = corner.folder / "ratios" / label
    decks.run_started(deck(corner, netlist_text, band, code, plan, stop), corner.vdd, folder, "ratios")
    data = measure.read_wrdata(folder / "out.txt", ["v(clk_out)", "v(clk)"])
    measure.require_end(data["time"], stop)
    rows = {}
    for select, ratio, start, end in plan:
        rows[ratio] = segment_figures(data["time"], data["v(clk)"], data["v(clk_out)"], corner.vdd, ratio, start,
                                      end)
        rows[ratio]["window"] = (select, start, end)
    return rows


def clock_target():
    """The ring clock in Hz, 5 GHz unless RATIOS_CLOCK_GHZ names another."""
    text = os.environ.get("RATIOS_CLOCK_GHZ", "5")
    try:
        target = float(text) * 1e9
    except ValueError:
        raise BenchError(f"RATIOS_CLOCK_GHZ = {text!r} is not a number") from None
    if not (math.isfinite(target) and target > 0):
        raise BenchError(f"RATIOS_CLOCK_GHZ = {text!r} is not a clock")
    return target


def main():
    try:
        corner = Corner.from_environment()
        target = clock_target()
        netlist = leaf_netlist(corner)
        plan, stop = segments(target)
        print(f"* ratios bench at {corner.describe()}, ring at {target / 1e9:g} GHz")
        print(f"* 20 fF on clk_out, selects stepped through kit inverters, {PERIODS} output periods measured "
              f"per ratio, edges 20 to 80% of vdd")
        table = tuning.band_table(corner, netlist, "ratios")

        # up to two retuning steps where the ring lands off its clock
        runs = {}

        def frequency_at(band, code):
            name = "first" if not runs else f"retuned{len(runs)}"
            runs[band, code] = simulate(corner, netlist, band, code, plan, stop, name)
            clock = runs[band, code][1]["clock_hz"]
            print(f"* {'band' if name == 'first' else 'retuned to band'} {band} code {code}: clk {clock / 1e9:.4f} GHz")
            return clock

        band, code, clock = decks.setting_near(frequency_at, table, target, TOLERANCE, 1 + RETUNES)
        rows = runs[band, code]

        errors = 0
        for ratio, row in rows.items():
            select, start, end = row["window"]
            errors += ratio_errors(row["counts"], ratio)
            print(f"* divide-by-{ratio} (select {select}, {start * 1e9:.2f} to {end * 1e9:.2f} ns): "
                  f"clk {row['clock_hz'] / 1e9:.4f} GHz, clk cycles per period {' '.join(map(str, row['counts']))}, "
                  f"clk_out {row['output_hz'] / 1e9:.4f} GHz, duty {row['duty_pct']:.2f}%, "
                  f"rise {row['rise_s'] * 1e12:.2f} ps (slowest {row['slowest_rise_s'] * 1e12:.2f}), "
                  f"fall {row['fall_s'] * 1e12:.2f} ps (slowest {row['slowest_fall_s'] * 1e12:.2f})")
        for ratio in sorted(rows):
            row = rows[ratio]
            print(f"divide{ratio}_ghz = {row['output_hz'] / 1e9:.5f}")
            print(f"divide{ratio}_duty_pct = {row['duty_pct']:.3f}")
            print(f"divide{ratio}_rise_ps = {row['rise_s'] * 1e12:.3f}")
            print(f"divide{ratio}_fall_ps = {row['fall_s'] * 1e12:.3f}")
        worst = measure.furthest_from([row["duty_pct"] for row in rows.values()], 50.0)
        slowest = max(max(row["slowest_rise_s"], row["slowest_fall_s"]) for row in rows.values())
        print(f"* duty furthest from 50% {worst:.3f}%, slowest 20 to 80% edge {slowest * 1e12:.2f} ps")
        print(f"* ngspice CPU {children_cpu():.1f} s")
        print(f"ratio_errors = {errors}")
        if errors:
            print(f"ratios bench failed: {errors} output periods without the selected count of clk cycles",
                  file=sys.stderr)
            return 1
    except (BenchError, measure.MeasureError) as error:
        print(f"ratios bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
