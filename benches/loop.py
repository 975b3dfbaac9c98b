#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  Closed transistor loop at N = 20 from its own lock code
# ----------------------------------------------------------------------------
"""Command bench: the whole clock generator locking at N = 20.

The bench first measures what the preset needs on the leaf cells (the band and
a model code at 5 GHz), then runs the whole deck twice open-loop at the model
code +- 32 LSB to find the deck's own lock code. The closed loop then starts
from that code at tracking gain with vprop at vcm and 100 ps of phase error,
settles for 40 reference cycles, takes a 40 ps step of the reference phase and
runs 40 more cycles.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import decks
import measure
import tuning
from ngspice import ROOT, BenchError, Corner, leaf_netlist, run

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
RATIO = 20
TARGET = RATIO * REFERENCE
ICP_CODE = 20
TRACKING_EXPONENT = 8
OPEN_LOOP_SPAN = 32
INITIAL_ERROR = 100e-12
STEP = 40e-12
SETTLE_CYCLES = 40
STEP_CYCLES = 40
LOCK_WINDOW = 10
DIRECTION_THRESHOLD = 15e-12

# Two preset edges load the code, then the regular reference grid starts.
PRESET_EDGES = (0.2e-9, 1.0e-9)
GRID_START = 2.0e-9
CLOSE_EDGE = 7

LEAF_STAND_INS = {"pfd", "charge_pump", "bang_bang_detector", "fine_transconductor", "bias", "output_divider",
                  "output_buffer"}


# ---------------------------------------------------------------- preset from the leaves
def preset(corner, netlist, stand_ins):
    """Band with 5 GHz at or below its mid code, and a model code there, from ring and DAC runs."""
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if tuning.simulate(corner, netlist, trial, 512, TARGET, stand_ins=stand_ins) >= TARGET:
            band = trial
    low = tuning.simulate(corner, netlist, band, 256, TARGET, stand_ins=stand_ins)
    high = tuning.simulate(corner, netlist, band, 768, TARGET, stand_ins=stand_ins)
    code = 256 + 512 * (TARGET - low) / (high - low)
    print(f"* preset band {band}: {low / 1e9:.4f} GHz at code 256, {high / 1e9:.4f} GHz at code 768")
    if not OPEN_LOOP_SPAN <= code <= 1023 - OPEN_LOOP_SPAN:
        raise BenchError(f"model code {code:.1f} for 5 GHz lies outside the DAC range in band {band}")
    return band, int(round(code))


# ---------------------------------------------------------------- reference
def reference_edges(grid_offset, cycles, step_cycle=None):
    """Rising edges of the reference: two preset edges, then a 4 ns grid."""
    edges = list(PRESET_EDGES)
    for index in range(1, cycles + 1):
        edge = GRID_START + grid_offset + index * PERIOD
        if step_cycle is not None and index >= step_cycle:
            edge += STEP
        edges.append(edge)
    return edges


def reference_source(edges, stop):
    """PWL of the reference before its driver: 20 ps edges, high for 2 ns or half the gap."""
    points = [("0", "0")]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else stop
        width = min(PERIOD / 2, (following - edge) / 2)
        points += [(edge - 10e-12, "0"), (edge + 10e-12, "{vdd}"), (edge + width - 10e-12, "{vdd}"),
                   (edge + width + 10e-12, "0")]
    text = " ".join(f"{time if isinstance(time, str) else f'{time:.6e}'} {level}" for time, level in points)
    return f"vreference_source reference_source 0 pwl({text})"


# ---------------------------------------------------------------- deck
def logic(code, close_edge):
    """The integral path in d_cosim, behind kit inverters on both sides.

    ivlng hands d_cosim the output vector most significant bit first: the
    accumulator monitor (bits 87 to 68), then the pump enable, the binary and
    the thermometer bits, each of the last three inverted for its kit inverter.
    """
    cosim = ROOT / "build" / "cosim" / "integral_path_cosim.vvp"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing: run make cosim")
    driven = ["pump_enable"] + decks.BINARY[::-1] + decks.THERMOMETER[::-1]
    monitors = [f"accumulator{bit}" for bit in reversed(range(20))]
    digital = " ".join(f"digital_{net}" for net in driven)
    lines = [
        "* reference and early into the logic",
        f"xlogic_reference 0 vdd_logic ref logic_ref_n {decks.KIT_INVERTER}",
        f"xlogic_early 0 vdd_logic bbpd_early logic_early_n {decks.KIT_INVERTER}",
        f"xlogic_late 0 vdd_logic bbpd_late logic_late_n {decks.KIT_INVERTER}",
        "alogic_inputs [logic_ref_n logic_early_n] [digital_ref_n digital_early_n] logic_adc",
        f"alogic [digital_ref_n digital_early_n] [{' '.join(monitors)} {digital}] integral_path",
        f'.model integral_path d_cosim simulation="ivlng" delay=20p sim_args=["{cosim}" '
        f'"+code={code}" "+k={TRACKING_EXPONENT}" "+tracking=1" "+close={close_edge}"]',
        f"alogic_outputs [{digital}] [{' '.join('logic_' + net for net in driven)}] logic_dac",
        "* DAC bits and pump enable out of the logic",
    ]
    for net in driven:
        lines.append(f"xlogic_out_{net} 0 vdd_logic logic_{net} {net} {decks.KIT_INVERTER}")
    lines += [
        ".model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model logic_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)",
        "* The bridged DAC bits made the time step collapse at reference edges, which a",
        "* tighter charge tolerance avoids.",
        ".option chgtol=1e-16",
    ]
    return "\n".join(lines)


def loop_deck(corner, netlist_text, stand_ins, band, code, edges, stop, close_edge, name):
    therm = " ".join(decks.THERMOMETER)
    icp = [(ICP_CODE >> bit) & 1 for bit in range(5)]
    ratio = [(RATIO >> bit) & 1 for bit in range(5)]
    return f"""clock generator loop, {name}
{decks.includes(corner, netlist_text, stand_ins)}

vsupply vdd 0 {{vdd}}
vlogic  vdd_logic 0 {{vdd}}

* reference through its driver
{reference_source(edges, stop)}
xref_driver1 0 vdd_logic reference_source reference_mid {decks.KIT_INVERTER}
xref_driver2 0 vdd_logic reference_mid ref {decks.KIT_INVERTER}

xcg vdd 0 ref clk_out {' '.join(decks.BAND)} {therm} {' '.join(decks.BINARY)}
+ icp0 icp1 icp2 icp3 icp4 pump_enable n0 n1 n2 n3 n4 sel0 sel1 bbpd_early bbpd_late clock_generator
cload clk_out 0 20f

* registers
{decks.static_drivers(decks.BAND, decks.band_bits(band))}
{decks.static_drivers([f"icp{bit}" for bit in range(5)], icp)}
{decks.static_drivers([f"n{bit}" for bit in range(5)], ratio)}
{decks.static_drivers(["sel0", "sel1"], [0, 0])}

{logic(code, close_edge)}

{"" if "ring_oscillator" in stand_ins else tuning.ring_start("xcg.xring")}
.options method=trap
.tran 1p {stop:.6e} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ref) v(xcg.fb) v(xcg.clk) i(vsupply)
eprvcd {' '.join(f"accumulator{bit}" for bit in reversed(range(20)))} > accumulator.vcd
echo BENCH_DONE
.endc
.end
"""


# ---------------------------------------------------------------- runs
def waves(folder, stop, name):
    data = measure.read_wrdata(folder / "waves.txt", ["v(ref)", "v(xcg.fb)", "v(xcg.clk)", "i(vsupply)"])
    measure.require_end(data["time"], stop, name)
    return data


def open_loop(corner, netlist_text, stand_ins, band, code):
    stop = float(f"{GRID_START + (CLOSE_EDGE + 1) * PERIOD:.6e}")
    edges = reference_edges(0.0, CLOSE_EDGE)
    folder = corner.folder / "loop" / f"open_code{code:04d}"
    run(loop_deck(corner, netlist_text, stand_ins, band, code, edges, stop, 10 ** 6, f"open loop at code {code}"),
        folder, "open")
    data = waves(folder, stop, f"open loop at code {code}")
    half = corner.vdd / 2
    fb = measure.edge_times(data["time"], data["v(xcg.fb)"], half)
    clk = measure.edge_times(data["time"], data["v(xcg.clk)"], half)
    frequency = measure.frequency(clk, first=stop - 3 * PERIOD)
    return frequency, fb


def accumulator_trace(path):
    """The accumulator monitor from the VCD that eprvcd wrote, as (time, value in LSB)."""
    from vcd import read_bus
    return read_bus(path, [f"accumulator{bit}" for bit in range(20)], scale=1 / 1024)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default="", help="comma-separated blocks to replace by their behavioural stand-ins")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES, help="settling and post-step cycles (design runs)")
    options = parser.parse_args()
    stand_ins = [name for name in options.stand_in.split(",") if name]
    corner = Corner.from_environment()
    netlist_text = leaf_netlist(corner, [name for name in stand_ins if name in LEAF_STAND_INS])
    print(f"* loop bench at {corner.describe()}" + (f", stand-ins: {', '.join(stand_ins)}" if stand_ins else ""))

    band, model_code = preset(corner, netlist_text, stand_ins)
    print(f"preset_band = {band}")
    print(f"model_code = {model_code}")

    low_code, high_code = model_code - OPEN_LOOP_SPAN, model_code + OPEN_LOOP_SPAN
    low_frequency, low_fb = open_loop(corner, netlist_text, stand_ins, band, low_code)
    high_frequency, high_fb = open_loop(corner, netlist_text, stand_ins, band, high_code)
    slope = (high_frequency - low_frequency) / (high_code - low_code)
    if slope == 0:
        raise BenchError("the open-loop runs show no change of frequency with code")
    lock_code = low_code + (TARGET - low_frequency) / slope
    print(f"* open loop: {low_frequency / 1e9:.5f} GHz at {low_code}, {high_frequency / 1e9:.5f} GHz at {high_code}")
    if not 0 <= lock_code <= 1023:
        raise BenchError(f"lock code {lock_code:.1f} lies outside the DAC range")
    preset_code = int(round(lock_code))
    print(f"lock_code = {lock_code:.2f}")
    print(f"preset_code = {preset_code}")

    # closing edge: the reference grid edge CLOSE_EDGE + 1 lands INITIAL_ERROR before fb
    close_time = GRID_START + (CLOSE_EDGE + 1) * PERIOD
    share = (preset_code - low_code) / (high_code - low_code)
    count = min(low_fb.size, high_fb.size)
    predicted = (1 - share) * low_fb[:count] + share * high_fb[:count]
    fb_edge = predicted[np.argmin(np.abs(predicted - close_time))]
    offset = fb_edge - INITIAL_ERROR - close_time
    cycles = CLOSE_EDGE + 1 + 2 * options.cycles
    step_cycle = CLOSE_EDGE + 1 + options.cycles
    edges = reference_edges(offset, cycles, step_cycle)
    stop = float(f"{edges[-1] + PERIOD / 2:.6e}")
    folder = corner.folder / "loop" / "closed"
    run(loop_deck(corner, netlist_text, stand_ins, band, preset_code, edges, stop, len(PRESET_EDGES) + CLOSE_EDGE,
                  "closed loop"), folder, "closed")
    data = waves(folder, stop, "closed loop")
    report(corner, data, edges, step_cycle, slope, folder)


def report(corner, data, edges, step_cycle, slope, folder):
    half = corner.vdd / 2
    reference = measure.edge_times(data["time"], data["v(ref)"], half)
    fb = measure.edge_times(data["time"], data["v(xcg.fb)"], half)
    grid = reference[len(PRESET_EDGES):]
    closed = grid[CLOSE_EDGE:]
    errors = measure.phase_errors(closed, fb)
    before_step = step_cycle - CLOSE_EDGE - 1
    for index, error in enumerate(errors):
        print(f"* cycle {index:3d}: phase error {error * 1e12:8.2f} ps")
    lock_error = measure.worst_magnitude(errors[before_step - LOCK_WINDOW:before_step])
    print(f"lock_error_ps = {abs(lock_error) * 1e12:.3f}")

    settled_first, settled_last = closed[before_step - 20], closed[before_step]
    clk = measure.edge_times(data["time"], data["v(xcg.clk)"], half)
    print(f"spur_dbc = {measure.spur_dbc(clk, REFERENCE, settled_first, settled_last):.2f}")
    power = measure.average_power(data["time"], data["i(vsupply)"], corner.vdd, settled_first, settled_last)
    print("* power_mw counts every analog block of clock_generator with the 20 fF output load;")
    print("* the logic, its kit interface inverters and the reference driver sit on another supply")
    print(f"power_mw = {power * 1e3:.4f}")

    times, values = accumulator_trace(folder / "accumulator.vcd")
    falling = measure.edge_times(data["time"], data["v(ref)"], half, rising=False)
    wrong = 0
    for index, edge in enumerate(closed[:-2]):
        if abs(errors[index]) <= DIRECTION_THRESHOLD:
            continue
        after = falling[falling > closed[index + 1]]
        before = falling[falling > edge]
        if after.size == 0 or before.size == 0:
            raise BenchError("no falling reference edge to sample the accumulator")
        change = sample(times, values, after[0]) - sample(times, values, before[0])
        # a late fb (positive error) needs a faster ring
        if change * errors[index] * slope <= 0:
            wrong += 1
            print(f"* cycle {index}: accumulator moved {change:+.4f} LSB against {errors[index] * 1e12:+.1f} ps")
    print(f"wrong_direction_cycles = {wrong}")


def sample(times, values, when):
    index = np.searchsorted(times, when, side="right") - 1
    if index < 0:
        raise BenchError(f"the accumulator has no value at {when:.4g} s")
    return values[index]


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
