#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tuning.py  Band tuning curves of the ring with its DAC
# ----------------------------------------------------------------------------
"""Command bench: frequency of every band at the lowest and highest DAC code.

The ring runs with its integral DAC, fine transconductor, bias and filter, and
drives the feedback divider as its load. One transient
steps through every band at DAC code 0 and 1023, with band and code bits
driven through kit inverters, because a separate operating point for each of
the 64 settings would cost most of the run. A second run starts the ring from
the common-mode latched state. Prints bottom_ghz, top_ghz, overlap_pct and
common_mode_start.
"""

import sys

import decks
import measure
from ngspice import BenchError, Corner, leaf_netlist, run

CYCLES = 2.5
GROUP = 8
# Lowest frequency each band may show at any corner and code, for the window
# lengths: band 0 near 5.5 GHz, falling about 15% of that per band code.
TOP_GUESS = 5.5e9
BAND_SPREAD = 0.155


def window_length(band):
    slowest = TOP_GUESS / (1 + BAND_SPREAD * band)
    return decks.SETTLE + CYCLES / slowest


def settings(bands=32):
    """(band, code, start, stop) of each window, every band at code 0 then 1023.

    The first window starts after a lead-in, in which the ring starts up from its
    operating point (at ss it ran at half speed for the first 0.6 ns).
    """
    windows, time = [], decks.LEAD
    for band in range(bands):
        for code in (0, 1023):
            length = window_length(band)
            windows.append((band, code, time, time + length))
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


def sweep_deck(corner, netlist, windows, stand_ins=()):
    stop = windows[-1][3]
    bands = "\n".join(
        f"vband_set{bit} band_set{bit} 0 {decks.pwl([not (band >> bit) & 1 for band, _, _, _ in windows], windows)}\n"
        f"xband_drive{bit} 0 vdd_logic band_set{bit} band{bit} {decks.KIT_INVERTER}" for bit in range(5))
    code = code_drivers("code_set", decks.pwl([code > 0 for _, code, _, _ in windows], windows))
    return f"""tuning sweep of every band
{decks.ring_bench(corner, netlist, group_nets("code_set"), stand_ins, pump=False)}

* band and code steps
{bands}
{code}

{"" if "ring_oscillator" in stand_ins else decks.ring_start("xring")}
{decks.transient(stop, "v(clk)", "clk.txt", tmax=None)}"""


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
{decks.transient(stop, "v(clk)", "clk.txt")}"""


def window_frequencies(time, clk, windows, half):
    edges = measure.edge_times(time, clk, half)
    found = []
    for band, code, start, stop in windows:
        found.append(measure.frequency(edges, first=start + decks.SETTLE, last=stop))
    return found


def main():
    corner = Corner.from_environment()
    netlist = leaf_netlist(corner)
    print(f"* tuning bench at {corner.describe()}")
    half = corner.vdd / 2

    windows = settings()
    folder = corner.folder / "tuning" / "sweep"
    run(sweep_deck(corner, netlist, windows), folder, "sweep")
    data = measure.read_wrdata(folder / "clk.txt", ["v(clk)"])
    measure.require_end(data["time"], float(f"{windows[-1][3]:.6e}"), "the band sweep")
    frequencies = window_frequencies(data["time"], data["v(clk)"], windows, half)
    ranges = [(frequencies[2 * band], frequencies[2 * band + 1]) for band in range(32)]
    for band, (low, high) in enumerate(ranges):
        print(f"* band {band:2d}: {low / 1e9:6.3f} to {high / 1e9:6.3f} GHz, span {200 * (high - low) / (high + low):5.1f} %")

    centres = [(low * high) ** 0.5 for low, high in ranges]
    print(f"largest_band_step_pct = {measure.largest_band_step(centres):.3f}")
    print(f"bottom_ghz = {ranges[-1][0] / 1e9:.4f}")
    print(f"top_ghz = {ranges[0][1] / 1e9:.4f}")
    print(f"overlap_pct = {measure.band_overlap(ranges):.3f}")

    # slowest band, where the latch has the most capacitance to fight
    stop = float(f"{decks.SETTLE + 12 / ranges[-1][0]:.6e}")
    folder = corner.folder / "tuning" / "common_mode"
    run(common_mode_deck(corner, netlist, 31, 0, stop), folder, "common_mode")
    data = measure.read_wrdata(folder / "clk.txt", ["v(clk)"])
    measure.require_end(data["time"], stop, "the common-mode start")
    edges = measure.edge_times(data["time"], data["v(clk)"], half)
    started = int(edges.size >= 6 and edges[-1] > stop - 3 / ranges[-1][0])
    print(f"* common-mode start at band 31 code 0: {edges.size} rising clk edges in {stop * 1e9:.2f} ns")
    print(f"common_mode_start = {started}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
