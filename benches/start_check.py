#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# start_check.py  Loop deck start with a capacitor on a new port
# ----------------------------------------------------------------------------
"""Command bench: the loop deck's open-loop start with one more node.

The output divider's divide-by-4 stage is brought out on a new port of the
clock generator and loaded with 2 fF, a change that adds no device at DC and
that once stopped the deck's operating point at ff. The deck then starts as
every loop run does, and the tail current is printed for each fb period
after the start.
"""

import argparse
import sys

import numpy as np

import decks
import measure
from loop_ring import ring_fit, tail_voltage
from loop_runs import simulate
from loop_settings import PERIOD, loop_ratio
from ngspice import LEDGER, BenchError, Corner, first_point, leaf_netlist, solved

CODE        = 512
PROBE       = "2f"
SETTLED     = 2.0e-9
PERIODS     = 3
LSB_SPAN    = 32

OUTPUT_DIVIDER = ".subckt output_divider vdd vss clk clkb sel0 sel1 out"
PROBE_EDIT = ("xoutdiv  vdd vss clk clkb sel0 sel1 divided output_divider",
              f"xoutdiv  vdd vss clk clkb sel0 sel1 divided count_clock output_divider\n"
              f"cprobe   count_clock vss {PROBE}")


def probed(netlist):
    """The leaf netlist with the output divider's divide-by-4 node on a port of its own."""
    if netlist.count(OUTPUT_DIVIDER + "\n") != 1:
        raise BenchError("the netlist holds no single output divider with the expected ports")
    return netlist.replace(OUTPUT_DIVIDER + "\n", OUTPUT_DIVIDER + " div4\n")


def tail_current(values):
    """Current of the sub-deck's tail source, out of the DAC."""
    found = [value for name, value in values.items() if name.startswith("i(") and "vrest_tail" in name]
    if len(found) != 1:
        raise BenchError("the start operating point holds no single tail source current")
    return found[0]


def lsb_current(corner, netlist, band, folder):
    """DAC current of one LSB at CODE, from the slow blocks' sub-deck at CODE and CODE + LSB_SPAN."""
    currents = []
    for code in (CODE, CODE + LSB_SPAN):
        tail = tail_voltage(band, CODE)
        deck = decks.start_subdeck(corner, netlist, (), code, tail, loop_ratio().icp_code, f"start check LSB, {code}")
        LEDGER.run(deck, folder / f"lsb{code}", "start",
                   runner=lambda text, place, label: solved(text, place, label, "start.raw"))
        currents.append(tail_current(first_point(folder / f"lsb{code}" / "start.raw")))
    step = (currents[1] - currents[0]) / LSB_SPAN
    if step == 0:
        raise BenchError("the DAC current does not move with its code in the start sub-deck")
    return abs(step)


def period_means(time, current, clk, first, ratio):
    """Mean tail current over each run of ratio ring periods from the first ring edge after first."""
    later = clk[clk >= first]
    means = []
    for index in range(0, later.size - ratio, ratio):
        inside = (time >= later[index]) & (time < later[index + ratio])
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"fewer than ten points in the ring periods from {later[index] * 1e9:.3f} ns")
        means.append((later[index], float(np.mean(current[inside])), ratio / (later[index + ratio] - later[index])))
    return means


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = Corner.from_environment()
    setting = loop_ratio()
    band = setting.first_band(corner.process)
    if band is None:
        raise BenchError(f"no start band is known at process {corner.process}")
    print(f"* start check at {corner.describe()}, band {band}, code {CODE}, {PROBE} on the new port count_clock")
    print("* no prescaler cell exists in this design, so the prescaler case has no cell to run")
    netlist = leaf_netlist(corner)
    (frequency,), _, _ = ring_fit(corner, netlist, [(band, CODE, 0)], "start_tail", setting)
    print(f"* ring bench at code {CODE}: {frequency / 1e9:.4f} GHz, tail {tail_voltage(band, CODE) * 1e3:.2f} mV")

    folder = corner.folder / "loop" / "start_check"
    lsb = lsb_current(corner, netlist, band, folder)
    edges = [0.5e-9 + index * PERIOD for index in range(PERIODS + 1)]
    stop = float(f"{SETTLED + PERIODS * PERIOD + 0.5e-9:.6e}")
    _, data = simulate(corner, probed(netlist), (), band, CODE, edges, stop, 10 ** 6, "start_check",
                       setting, level_edits=[PROBE_EDIT])
    clk = measure.edge_times(data["time"], data["v(xcg.clk)"], corner.vdd / 2)
    fb = measure.edge_times(data["time"], data["v(xcg.fb)"], corner.vdd / 2)
    if clk.size < setting.ratio * PERIODS or fb.size < 3:
        raise BenchError(f"the ring did not start: {clk.size} ring and {fb.size} fb edges in {stop * 1e9:.1f} ns")
    print(f"* first ring edge at {clk[0] * 1e12:.0f} ps, fb periods "
          + " ".join(f"{period * 1e9:.4f}" for period in np.diff(fb)) + " ns")

    means = period_means(data["time"], data["i(v.xcg.vtail_sense)"], clk, SETTLED, setting.ratio)
    if len(means) < 2:
        raise BenchError(f"{len(means)} settled fb periods, two or more needed for a drift")
    for start, current, rate in means:
        print(f"* from {start * 1e9:6.3f} ns: tail {current * 1e6:9.3f} uA, ring {rate / 1e9:.5f} GHz")
    drift = means[-1][1] - means[0][1]
    print(f"* tail drift over {len(means)} fb periods from {SETTLED * 1e9:.1f} ns, DAC LSB {lsb * 1e6:.4f} uA "
          f"at code {CODE} in the start sub-deck")
    print(f"start_tail_drift_ua = {drift * 1e6:.4f}")
    print(f"start_tail_drift_lsb = {drift / lsb:.3f}")
    print(f"* start check total: {LEDGER.cpu():.1f} s CPU")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"start check failed: {error}", file=sys.stderr)
        sys.exit(1)
