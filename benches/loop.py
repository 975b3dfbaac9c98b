#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  Closed loop at N = 20 from the deck's own lock code
# ----------------------------------------------------------------------------
"""Command bench: the clock generator locking at N = 20.

The whole transistor deck costs 15 to 25 s of CPU per simulated nanosecond,
so the closed loop is split into two runs, and each figure names its run:

- settling run: behavioural ring and dividers, fitted at this corner to the
  open-loop transistor run; the DAC, fine transconductor, bias, filter, PFD,
  pump, detector and the logic are the real ones. It starts 8 LSB below the
  lock code at acquisition gain, shifts gear and steps the gain down to the
  tracking gain, is judged once the accumulator has stopped, and takes a step
  of the reference phase, which the loop model of the block fits, loaded with
  the run's state, is compared with.
- transistor run: the whole transistor deck at the lock code and tracking
  gain, closed where the pump balances, then stepped late and then early, for
  the count of ring cycles per fb period, the sign of each correction, the
  spur and the power.

A short stand-in run at the transistor run's preset gives the pump's balance,
so the transistor run need not wait for the settling run, which is queued
beside it on an idle core.
"""

import argparse
import json
import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

import block_fits
import decks
import loop_measure
import measure
import spare
from ngspice import ROOT, BenchError, Corner, first_point, leaf_netlist, raw_point, run, solved, thread_cpu
from vcd import read_bus

# ---------------------------------------------------------------- loop settings
REFERENCE         = 250e6
PERIOD            = 1 / REFERENCE
RATIO             = 20
TARGET            = RATIO * REFERENCE
ICP_CODE          = 20
TRACKING_EXPONENT = 8
OPEN_LOOP_SPAN    = 32

# ---------------------------------------------------------------- settling run
SETTLING_ERROR     = 100e-12
FREQUENCY_STEP     = 8
ACQUISITION_CYCLES = 24
SHIFT_SETTLE       = 8
STEP               = 40e-12
STEP_CYCLES        = 20
DIRECTION_THRESHOLD = 15e-12
# After the gear shift the gain steps through 2^-2 and 2^-4 to the tracking
# gain, each rung held until the accumulator stops or for RUNG_CYCLES at most.
# The tracking gain alone would take over 2,000 cycles to remove the 9 LSB
# that the acquisition hunt can leave. The run fails its lock figure unless the
# accumulator has stopped at the tracking gain within SETTLING_CAP cycles of
# the gear shift, where the reference steps.
LADDER          = (2, 4)
RUNG_CYCLES     = 40
SETTLED_WINDOW  = 16
SETTLED_LIMIT   = 0.1
SETTLING_CAP    = 96

# ---------------------------------------------------------------- balance run
# The settling run's tracking cycles, from which the pump's balance used to be
# taken, hold mostly late fb errors of 2 to 22 ps. The balance run steps the
# reference early by BALANCE_SHIFT after BALANCE_HOLD cycles, so its errors
# fall on the same side, where the held response's slope is the same.
BALANCE_HOLD    = 6
BALANCE_STEP    = 10
BALANCE_SHIFT   = 20e-12

# ---------------------------------------------------------------- transistor run
SEGMENTS        = (3, 3, 3)
LONG_SEGMENTS   = (4, 3, 10)
LATE_START      = 25e-12
EARLY_STEP      = 40e-12
SIGN_THRESHOLD  = 5e-12
LEAST_JUDGED    = 5
# The spur fit takes out a quadratic trend, and a loop settling with a first
# move of 2 ps a cycle puts at most -54.6 dBc into its tone over three
# cycles, for time constants of 0.1 to 20 cycles (tests/test_measure.py).
SETTLED_DRIFT   = 2e-12

# The pump is enabled after two reference edges. fb edges that come before any
# reference edge leave the PFD one fb edge ahead, and a reference edge half a
# period early, with no fb edge before the next one, brings it back.
CLOSE_EDGE = 2

# Bands that the band search surveys first, four apart, around those that hold 5 GHz.
SURVEY = (2, 6, 10, 14)
# Band of the sign-off run of commit 8cfaa64 at each process, where the search
# starts without a survey. A wrong start costs runs, never the answer: the
# confirming run decides, and the bands it measures predict the next.
FIRST_BAND = {"tt": 7, "ss": 10, "ff": 8}
PUMP_SETTLE = 1.0e-9

# ---------------------------------------------------------------- open-loop run
# vprop leaves the operating point about 2 mV below vcm and takes some 4 ns to
# settle, so the first window starts after it. The loop closes on the second
# regular fb edge, because the grid needs a regular fb edge one period before
# the first active reference edge and the first fb edge (near 0 ns) is not one.
OPEN_LOOP_WINDOW = 4.4e-9
SWITCH_SETTLE    = 0.5e-9
EARLIEST_FB      = 6.3e-9
BRIDGE_EDGE      = 15e-12

# ---------------------------------------------------------------- start
# Every whole-deck run starts from the slow blocks' operating point at its
# preset code (decks.start_subdeck), with the tail held at the ring's running
# voltage. That voltage comes from the open-loop run once it has been made,
# and from the ring bench fits of the band search before. The gate line is
# read over the nanosecond before the first open-loop window.
GATE_WINDOW = (OPEN_LOOP_WINDOW - 1.0e-9, OPEN_LOOP_WINDOW)
# At ff the start sub-deck converges only with a 10 GOhm node shunt, after
# three failed solves of about 2 minutes each. A probe at a typical running
# tail voltage pays them on an idle core beside the ring bench.
PROBE_TAIL = 0.35
running_tail = {"fit": {}, "deck": {}}

BEHAVIOURAL_STEP = "20p"
BEHAVIOURAL = ("ring_oscillator", "feedback_divider", "output_divider", "output_buffer")
WAVES = ["v(ref)", "v(xcg.fb)", "v(xcg.fbb)", "v(xcg.vprop)", "v(xcg.vcm)", "v(xcg.tail)",
         "i(v.xcg.vtail_sense)", "i(vsupply)"]


# ---------------------------------------------------------------- CPU record
class Ledger:
    """CPU and wall time of every ngspice run of the bench, from whichever thread ran it."""

    def __init__(self):
        self.cpu = 0.0
        self.wall = 0.0
        self.start = time.monotonic()
        self.lock = threading.Lock()

    def run(self, deck, folder, name, runner=None):
        # wait4 in ngspice.py counts each thread's own runs, where RUSAGE_CHILDREN would mix in the other threads.
        before = thread_cpu()
        start = time.monotonic()
        log = runner(deck, folder, name) if runner else run(deck, folder, name)
        cpu = thread_cpu() - before
        wall = time.monotonic() - start
        with self.lock:
            self.cpu += cpu
            self.wall += wall
        print(f"* run {folder.name} ({name}): {cpu:7.1f} s CPU, {wall:7.1f} s wall", flush=True)
        return log

    def total(self):
        return (f"* loop bench total: {self.cpu / 60:.1f} CPU-minutes, {self.wall / 60:.1f} minutes in ngspice, "
                f"{(time.monotonic() - self.start) / 60:.1f} minutes of wall time")


LEDGER = Ledger()


# ---------------------------------------------------------------- ring bench fits
def dac_drivers(codes, windows):
    """Each DAC input through its own kit inverter, stepping with the windows. Inputs are active low."""
    bits = [decks.code_bits(code) for code in codes]
    lines = []
    for index, net in enumerate(decks.THERMOMETER + decks.BINARY):
        levels = [column[index] for column in bits]
        lines.append(f"vset_{net} set_{net} 0 {decks.pwl(levels, windows)}")
        lines.append(f"xdrive_{net} 0 vdd_logic set_{net} {net} {decks.KIT_INVERTER}")
    return "\n".join(lines)


def ring_fit(corner, netlist, settings, name, cycles=6):
    """Ring bench with one window per (band, code, pump_up) setting; pump_up holds the pump's up switch on.

    Each window measures the last `cycles` periods at 5 GHz after SETTLE, and
    a window with the pump up waits PUMP_SETTLE longer for vprop, which
    follows the pump through 2 kOhm and 250 fF. The first window starts after
    a start-up interval for the ring's start-up. Returns the frequency, vprop - vcm and
    the pump's output current of each window.
    """
    windows, start = [], decks.LEAD
    for band, code, up in settings:
        length = decks.SETTLE + (PUMP_SETTLE if up else 0.0) + cycles / TARGET
        windows.append((band, code, start, start + length))
        start += length
    windows[0] = (windows[0][0], windows[0][1], 0.0, windows[0][3])
    stop = float(f"{start:.6e}")
    up = [bool(flag) for _, _, flag in settings]
    bands = "\n".join(
        f"vband_set{bit} band_set{bit} 0 {decks.pwl([not (band >> bit) & 1 for band, _, _ in settings], windows)}\n"
        f"xband_drive{bit} 0 vdd_logic band_set{bit} band{bit} {decks.KIT_INVERTER}" for bit in range(5))
    bench = decks.ring_bench(corner, netlist, decks.THERMOMETER + decks.BINARY)
    pump = " ib_pump vprop charge_pump"
    if bench.count(pump) != 1:
        raise BenchError("the ring bench has no single pump output to sense")
    bench = bench.replace(pump, " ib_pump pump_out charge_pump\nvpump_sense pump_out vprop 0")
    deck = f"""loop bench ring fit, {name}
{bench}
{bands}
{decks.static_drivers(["dn"], [0])}
{decks.static_drivers(["dnb"], [1])}
vset_up set_up 0 {decks.pwl([not flag for flag in up], windows)}
xdrive_up 0 vdd_logic set_up up {decks.KIT_INVERTER}
vset_upb set_upb 0 {decks.pwl(up, windows)}
xdrive_upb 0 vdd_logic set_upb upb {decks.KIT_INVERTER}
vset_enable set_enable 0 {decks.pwl([not flag for flag in up], windows)}
xdrive_enable 0 vdd_logic set_enable pump_enable {decks.KIT_INVERTER}
{dac_drivers([code for _, code, _ in settings], windows)}

{decks.ring_start("xring")}
{decks.transient(stop, "v(clk) v(vprop) v(vcm) i(vpump_sense) v(tail)", "ring.txt")}"""
    folder = corner.folder / "loop" / name
    LEDGER.run(with_klu(deck), folder, "ring")
    data = measure.read_wrdata(folder / "ring.txt", ["v(clk)", "v(vprop)", "v(vcm)", "i(vpump_sense)", "v(tail)"])
    measure.require_end(data["time"], stop, name)
    edges = measure.edge_times(data["time"], data["v(clk)"], corner.vdd / 2)
    frequencies, offsets, currents = [], [], []
    for _, _, _, end in windows:
        frequencies.append(measure.frequency(edges, first=end - cycles / TARGET, last=end))
        inside = (data["time"] > end - 0.5e-9) & (data["time"] <= end)
        offsets.append(float(np.mean(data["v(vprop)"][inside] - data["v(vcm)"][inside])))
        currents.append(float(np.mean(data["i(vpump_sense)"][inside])))
    for (band, code, up), (_, _, _, end) in zip(settings, windows):
        if not up:
            inside = (data["time"] > end - cycles / TARGET) & (data["time"] <= end)
            running_tail["fit"][(band, code)] = float(np.mean(data["v(tail)"][inside]))
    return frequencies, offsets, currents


def next_band(measured):
    """Band to try next, from the mid-code frequency of every band measured so far.

    1/f is interpolated between the fastest measured band under the target and
    the slowest one at or above it. 1/f bends upward with the band code, so a
    straight line through two bands four apart lands within one band of the
    answer, where the slope of two neighbours had overshot by one at ss.
    Without a bracket the two measured bands nearest the target extrapolate.
    """
    fast = [band for band, frequency in measured.items() if frequency >= TARGET]
    slow = [band for band, frequency in measured.items() if frequency < TARGET]
    if 0 in slow:
        raise BenchError(f"band 0 runs at {measured[0] / 1e9:.4f} GHz at code 512, under the target")
    if fast and slow:
        low, high = max(fast), min(slow)
    elif fast:
        low, high = sorted(fast)[-2:] if len(fast) > 1 else (fast[0], fast[0])
    else:
        low, high = sorted(slow)[:2] if len(slow) > 1 else (slow[0], slow[0])
    if low == high:
        raise BenchError(f"one band measured ({low}); the band search needs two")
    slope = (1 / measured[high] - 1 / measured[low]) / (high - low)
    if slope <= 0:
        raise BenchError(f"band {high} is not slower than band {low}")
    guess = int(np.floor(low + (1 / TARGET - 1 / measured[low]) / slope))
    if fast and slow:
        guess = min(max(guess, low), high - 1)
    return min(31, max(0, guess))


def band_search(corner, netlist):
    """Highest band code (lowest frequency) whose mid-code frequency is still at or above 5 GHz.

    At a process with a known start band the search starts there; elsewhere a
    survey run measures four bands four apart at code 512 in short windows. A
    confirming run measures the chosen band at codes 512, 256 and 768, its
    slower neighbour at 512, and the band again with the pump's up switch held
    on, which both decides the band and fits the code, the fine gain and the
    pump current. A confirming run that finds the band wrong moves to the band
    that all measured bands predict.

    Returns the band, its frequencies at 256, 768 and 512, the fine gain (per
    volt of vprop - vcm) and the pump current.
    """
    band = FIRST_BAND.get(getattr(corner, "process", None))
    if band is None:
        survey, _, _ = ring_fit(corner, netlist, [(band, 512, 0) for band in SURVEY], "band_survey", cycles=4)
        measured = dict(zip(SURVEY, survey))
        print("* band survey at code 512: " + ", ".join(f"band {band} {frequency / 1e9:.4f} GHz"
                                                        for band, frequency in measured.items()))
        band = next_band(measured)
    else:
        measured = {}
        print(f"* band search starts at band {band}, the band of the last sign-off run at this process")
    tried = set()
    while band not in tried:
        tried.add(band)
        neighbour = min(band + 1, 31)
        settings = [(band, 512, 0), (neighbour, 512, 0), (band, 256, 0), (band, 768, 0), (band, 512, 1)]
        (middle, slower, low, high, raised), offsets, currents = ring_fit(corner, netlist, settings,
                                                                          f"band{band:02d}")
        print(f"* band {band:2d}: {low / 1e9:.4f} GHz at 256, {middle / 1e9:.4f} GHz at 512, "
              f"{high / 1e9:.4f} GHz at 768; band {neighbour:2d} at 512: {slower / 1e9:.4f} GHz")
        measured[band] = middle
        if band < 31:
            measured[neighbour] = slower
        if middle >= TARGET and (band == 31 or slower < TARGET):
            offset = offsets[4] - offsets[0]
            if offset <= 0:
                raise BenchError(f"vprop did not rise with the pump's up switch on ({offset * 1e3:+.2f} mV)")
            print(f"* band {band:2d} with the pump up: {raised / 1e9:.4f} GHz, vprop {offset * 1e3:+.1f} mV, "
                  f"pump current {currents[4] * 1e6:.2f} uA")
            return band, low, high, middle, (raised - middle) / offset / middle, currents[4]
        band = next_band(measured)
    raise BenchError(f"the band search came back to band {band} without a decision")


# ---------------------------------------------------------------- decks
def with_klu(deck):
    """KLU on the transient decks, unless the deck pieces already set it."""
    if "klu" in deck.split(".control")[0].lower():
        return deck
    return deck.replace(decks.OPTIONS, decks.OPTIONS + " klu", 1)


def reference_source(edges, stop):
    """PWL of the reference before its driver: 20 ps edges, high for half a period or half the gap."""
    points = ["0 0"]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else edge + PERIOD
        width = min(PERIOD, following - edge) / 2
        for moment, level in ((edge - 10e-12, "0"), (edge + 10e-12, "{vdd}"), (edge + width - 10e-12, "{vdd}"),
                              (edge + width + 10e-12, "0")):
            if moment < stop:
                points.append(f"{moment:.6e} {level}")
    return f"vreference_source reference_source 0 pwl({' '.join(points)})"


def logic(code, close_edge, tracking=1, shift=0, switch=None, ladder=()):
    """The integral path in d_cosim, behind kit inverters on both sides.

    ivlng hands d_cosim the output vector most significant bit first: the
    accumulator monitor (bits 87 to 68), the inverted pump enable, then the
    binary and thermometer bits, which the kit inverters turn active low.
    switch is (time, code) of a second code load in an open-loop run.
    """
    cosim = ROOT / "build" / "cosim" / "integral_path_cosim.vvp"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing: run make cosim")
    driven = ["pump_enable"] + decks.BINARY[::-1] + decks.THERMOMETER[::-1]
    monitors = [f"accumulator{bit}" for bit in reversed(range(20))]
    digital = " ".join(f"digital_{net}" for net in driven)
    arguments = [f"+code={code}", f"+k={TRACKING_EXPONENT}", f"+tracking={tracking}", f"+close={close_edge}",
                 f"+shift={shift}"]
    if switch is not None:
        arguments += [f"+switch={round(switch[0] * 1e12)}", f"+code2={switch[1]}"]
    if ladder:
        arguments += ["+ladder=" + "".join(f"{exponent:x}" for exponent in reversed(ladder)), f"+rung={RUNG_CYCLES}"]
    lines = [
        "* reference and early into the logic",
        f"xlogic_reference 0 vdd_logic ref logic_ref_n {decks.KIT_INVERTER}",
        f"xlogic_early 0 vdd_logic bbpd_early logic_early_n {decks.KIT_INVERTER}",
        f"xlogic_late 0 vdd_logic bbpd_late logic_late_n {decks.KIT_INVERTER}",
        f"xlogic_fb 0 vdd_logic fb_out logic_fb_n {decks.KIT_INVERTER}",
        "alogic_inputs [logic_ref_n logic_early_n] [digital_ref_n digital_early_n] logic_adc",
        f"alogic [digital_ref_n digital_early_n] [{' '.join(monitors)} {digital}] integral_path",
        f'.model integral_path d_cosim simulation="ivlng" delay=20p sim_args=["{cosim}" '
        + " ".join(f'"{argument}"' for argument in arguments) + "]",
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


def sensed_levels(corner, netlist_text, stand_ins, level_edits=()):
    """Deck includes with a 0 V source between the tail and the ring, so the tail current can be read.

    level_edits are (old, new) replacements in the clock generator level, each found once.
    """
    text = decks.includes(corner, netlist_text, stand_ins)
    top = ROOT / "spice" / "clock_generator.spice"
    line = f'.include "{top}"'
    ring = "xring    vdd vss tail"
    level = top.read_text()
    if line not in text or level.count(ring) != 1:
        raise BenchError("the clock generator level has no single ring instance on its tail")
    for old, new in level_edits:
        if level.count(old) != 1:
            raise BenchError(f"the clock generator level holds {level.count(old)} copies of {old!r}")
        level = level.replace(old, new)
    return text.replace(line, level.replace(ring, "vtail_sense tail ring_tail 0\nxring    vdd vss ring_tail"))


def loop_deck(corner, netlist_text, stand_ins, band, code, edges, stop, close_edge, name, parameters="",
              tracking=1, shift=0, switch=None, level_edits=(), start="", ladder=()):
    therm = " ".join(decks.THERMOMETER)
    icp = [(ICP_CODE >> bit) & 1 for bit in range(5)]
    ratio = [(RATIO >> bit) & 1 for bit in range(5)]
    behavioural = "ring_oscillator" in stand_ins
    waves = " ".join(WAVES) + f" v({decks.GATE_LINE})" + ("" if behavioural else " v(xcg.clk)")
    vcd = (["eprvcd xcg.clk > clk.vcd"] if behavioural and close_edge > CLOSE_EDGE else []) + [
        f"eprvcd {' '.join(f'accumulator{bit}' for bit in reversed(range(20)))} > accumulator.vcd"]
    deck = f"""clock generator loop, {name}
{sensed_levels(corner, netlist_text, stand_ins, level_edits)}
{parameters}

vsupply vdd 0 {{vdd}}
vlogic  vdd_logic 0 {{vdd}}

* reference through its driver
{reference_source(edges, stop)}
xref_driver1 0 vdd_logic reference_source reference_mid {decks.KIT_INVERTER}
xref_driver2 0 vdd_logic reference_mid ref {decks.KIT_INVERTER}

xcg vdd 0 ref clk_out {' '.join(decks.BAND)} {therm} {' '.join(decks.BINARY)}
+ icp0 icp1 icp2 icp3 icp4 pump_enable n0 n1 n2 n3 n4 sel0 sel1 bbpd_early bbpd_late fb_out clock_generator
cload clk_out 0 20f

* registers
{decks.static_drivers(decks.BAND, decks.band_bits(band))}
{decks.static_drivers([f"icp{bit}" for bit in range(5)], icp)}
{decks.static_drivers([f"n{bit}" for bit in range(5)], ratio)}
{decks.static_drivers(["sel0", "sel1"], [0, 0])}

{logic(code, close_edge, tracking, shift, switch, ladder)}

* start from the slow blocks' operating point
{start}
{"" if behavioural else decks.ring_start("xcg.xring")}
{decks.transient(stop, waves, "waves.txt", tmax=BEHAVIOURAL_STEP if behavioural else "1p", extra=vcd, start=True)}"""
    return with_klu(deck)


# ---------------------------------------------------------------- runs
def tail_voltage(band, code):
    """Running tail voltage at a code, on the line through the two nearest codes measured in the band.

    The whole deck's own figures are used once the open-loop run has made them.
    """
    for source in ("deck", "fit"):
        known = sorted((abs(measured - code), measured, voltage)
                       for (measured_band, measured), voltage in running_tail[source].items() if measured_band == band)
        if len(known) > 1:
            (_, first, low), (_, second, high) = known[:2]
            return low + (high - low) * (code - first) / (second - first)
        if known:
            return known[0][2]
    raise BenchError(f"no running tail voltage is known in band {band}")


def start_levels(corner, band, values, tail, behavioural=False):
    """Initial voltages of the loop deck's drivers, which the slow blocks' sub-deck does not hold.

    The stand-in ring's tail sits between two voltage sources and has no
    matrix entry of its own, where KLU refuses an .ic, so it is left out.
    """
    levels = {}
    for nets, bits in ((decks.BAND, decks.band_bits(band)),
                       ([f"icp{bit}" for bit in range(5)], [(ICP_CODE >> bit) & 1 for bit in range(5)]),
                       ([f"n{bit}" for bit in range(5)], [(RATIO >> bit) & 1 for bit in range(5)]),
                       (["sel0", "sel1"], [0, 0])):
        levels.update(decks.driver_levels(nets, bits, corner.vdd))
    for net in ["pump_enable"] + decks.BINARY + decks.THERMOMETER:
        if f"v({net})" not in values:
            raise BenchError(f"the start operating point holds no level of {net}")
        levels[f"logic_{net}"] = corner.vdd - values[f"v({net})"]
    if not behavioural:
        levels["xcg.ring_tail"] = tail
    return levels


def started(corner, netlist_text, stand_ins, band, code, folder, name):
    """.ic lines of the slow blocks at the preset code, and the sub-deck's gate line voltage."""
    tail = tail_voltage(band, code)
    subdeck = decks.start_subdeck(corner, netlist_text, stand_ins, code, tail, ICP_CODE, f"loop start, {name}")
    watched = [f"v({decks.GATE_LINE})", "i(v.xcg.vrest_tail)"]
    LEDGER.run(subdeck, folder, "start", lambda deck, place, label: solved(deck, place, label, "start.raw", watched))
    values = first_point(folder / "start.raw")
    LEDGER.run(decks.start_transient(subdeck, values), folder, "start_jump")
    jumped = raw_point(folder / "jump.raw", -1)
    gate_vector = f"v({decks.GATE_LINE})"
    gate = values[gate_vector]
    print(f"* run {name}: started at code {code} from the slow blocks' operating point, tail held at "
          f"{tail * 1e3:.2f} mV, DAC gate line {gate * 1e3:.3f} mV, {(jumped[gate_vector] - gate) * 1e3:+.3f} mV "
          f"after the sub-deck's own start, set against it", flush=True)
    kick = re.findall(r"v\(([^)]+)\)", decks.ring_start("xcg.xring"))
    levels = start_levels(corner, band, values, tail, "ring_oscillator" in stand_ins)
    conditions = decks.start_conditions(decks.compensated(values, jumped), levels, kick)
    return conditions, gate


def start_probe(corner, netlist_text):
    """The start sub-deck at code 512 with the tail at PROBE_TAIL, solved only for its node shunt.

    ngspice.solved keeps the weakest shunt that converged for the name start,
    and every later start sub-deck of the bench begins from it.
    """
    folder = corner.folder / "loop" / "start_probe"
    subdeck = decks.start_subdeck(corner, netlist_text, (), 512, PROBE_TAIL, ICP_CODE, "loop start, node shunt probe")
    LEDGER.run(subdeck, folder, "start", lambda deck, place, label: solved(deck, place, label, "start.raw"))


def simulate(corner, netlist_text, stand_ins, band, code, edges, stop, close_edge, name, parameters="", **logic_options):
    """One loop deck, started with uic from the slow blocks' operating point at its preset code."""
    folder = corner.folder / "loop" / name
    folder.mkdir(parents=True, exist_ok=True)
    start, gate = started(corner, netlist_text, stand_ins, band, code, folder, name)
    deck = loop_deck(corner, netlist_text, stand_ins, band, code, edges, stop, close_edge, name, parameters,
                     start=start, **logic_options)
    log = LEDGER.run(deck, folder, "loop")
    if "integral_path_cosim: code" not in log:
        raise BenchError(f"d_cosim did not load the integral path in {name}; see {folder / 'loop.log'}")
    gate_wave = f"v({decks.GATE_LINE})"
    names = WAVES + [gate_wave] + ([] if "ring_oscillator" in stand_ins else ["v(xcg.clk)"])
    data = measure.read_wrdata(folder / "waves.txt", names)
    measure.require_end(data["time"], stop, name)
    after = window_mean(data, gate_wave, *GATE_WINDOW)
    last = window_mean(data, gate_wave, stop - 1.0e-9, stop)
    print(f"* run {name}: DAC gate line {after * 1e3:.3f} mV over {GATE_WINDOW[0] * 1e9:.1f} to "
          f"{GATE_WINDOW[1] * 1e9:.1f} ns ({(after - gate) * 1e3:+.3f} mV against the sub-deck), "
          f"{last * 1e3:.3f} mV in the last ns", flush=True)
    return folder, data


def window_mean(data, name, first, last):
    inside = (data["time"] >= first) & (data["time"] <= last)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"fewer than ten points of {name} between {first:.4g} and {last:.4g} s")
    return float(np.mean(data[name][inside]))


def open_loop(corner, netlist, band, low_code, high_code):
    """The whole deck with the pump never enabled, at low_code and then at high_code.

    Each frequency is taken over 20 ring periods, one fb period, from
    OPEN_LOOP_WINDOW at low_code and from SWITCH_SETTLE after the code switch
    at high_code. Each window holds one reference edge near its start, with
    the disturbance it brings. The even count also cancels the alternating
    period of the divider's first stage. The logic loads a code only on a
    rising clock, so the switch falls while the reference is low.
    """
    switch = OPEN_LOOP_WINDOW + PERIOD + 0.05e-9
    edges = [0.5e-9, 0.5e-9 + PERIOD, switch + SWITCH_SETTLE + 0.05e-9]
    stop = float(f"{switch + SWITCH_SETTLE + PERIOD + 0.3e-9:.6e}")
    folder, data = simulate(corner, netlist, (), band, low_code, edges, stop, 10 ** 6, "open_loop",
                            switch=(switch, high_code))
    half = corner.vdd / 2
    reference = measure.edge_times(data["time"], data["v(ref)"], half)
    falling = measure.edge_times(data["time"], data["v(ref)"], half, rising=False)
    if reference.size != len(edges):
        raise BenchError(f"{reference.size} reference edges at the detector where {len(edges)} were driven")
    if not np.any((falling < switch - 0.1e-9) & (falling > reference[1])) or np.any(np.abs(reference - switch) < 0.1e-9):
        raise BenchError("the code switch does not fall while the reference is low")
    driver = float(np.median(reference - np.array(edges)))
    clk = measure.edge_times(data["time"], data["v(xcg.clk)"], half)
    fb_rise = measure.edge_times(data["time"], data["v(xcg.fb)"], half)
    fb_fall = measure.edge_times(data["time"], data["v(xcg.fb)"], half, rising=False)
    fbb_rise = measure.edge_times(data["time"], data["v(xcg.fbb)"], half)
    fbb_fall = measure.edge_times(data["time"], data["v(xcg.fbb)"], half, rising=False)

    result = {"driver": driver, "switch": switch, "codes": (low_code, high_code)}
    for key, first in (("low", OPEN_LOOP_WINDOW), ("high", switch + SWITCH_SETTLE)):
        later = np.nonzero(clk >= first)[0]
        if later.size < RATIO + 1:
            raise BenchError(f"fewer than {RATIO + 1} ring edges after {first * 1e9:.2f} ns in the open-loop run")
        start, end = clk[later[0]], clk[later[0] + RATIO]
        result[f"f_{key}"] = RATIO / (end - start)
        result[f"v_{key}"] = window_mean(data, "v(xcg.tail)", start, end)
        result[f"i_{key}"] = window_mean(data, "i(v.xcg.vtail_sense)", start, end)
    running_tail["deck"].update({(band, low_code): result["v_low"], (band, high_code): result["v_high"]})
    result["fb"] = fb_rise[fb_rise < switch] - driver
    result["timing"] = loop_measure.divider_timing(clk, fb_rise, fb_fall, fbb_rise, fbb_fall, 1.0e-9)
    return result


def clock_edges(folder):
    times, values = read_bus(folder / "clk.vcd", ["xcg.clk"])
    rising = np.nonzero(np.diff(values) > 0)[0] + 1
    return times[rising]


def aligned_edges(fb, error, cycles):
    """Reference grid whose first active edge lands error before the first fb edge after EARLIEST_FB."""
    later = fb[fb >= EARLIEST_FB]
    if later.size == 0:
        raise BenchError(f"no fb edge after {EARLIEST_FB * 1e9:.1f} ns in the open-loop run")
    grid = later[0] - error - PERIOD
    edges = [grid - PERIOD / 2] + [grid + index * PERIOD for index in range(cycles + 1)]
    if edges[0] < 0.2e-9 or not np.any(np.abs(fb - grid - error) < 0.1e-9):
        raise BenchError("the reference grid has no early edge or no regular fb edge before its first active edge")
    return edges


def closed_errors(corner, data, edges):
    """Reference edges from the first active one, and the phase error at each edge after it."""
    half = corner.vdd / 2
    reference = measure.edge_times(data["time"], data["v(ref)"], half)
    fb = measure.edge_times(data["time"], data["v(xcg.fb)"], half)
    if reference.size != len(edges):
        raise BenchError(f"{reference.size} reference edges at the detector where {len(edges)} were driven")
    active = reference[CLOSE_EDGE - 1:]
    return active, measure.phase_errors(active[1:], fb)


def accumulator(folder, data, reference, corner):
    """Accumulator change caused by each active reference edge, and the accumulator's times and values."""
    times, values = read_bus(folder / "accumulator.vcd", [f"accumulator{bit}" for bit in range(20)], scale=1 / 1024)
    falling = measure.edge_times(data["time"], data["v(ref)"], corner.vdd / 2, rising=False)
    return loop_measure.accumulator_changes(times, values, reference[1:], falling), times, values


# ---------------------------------------------------------------- settling run
def stand_in_parameters(opened, timing, currents=None):
    """Parameters of the behavioural ring and divider from the open-loop transistor run.

    currents holds the tail currents that the stand-in deck itself draws at
    the two codes of the open-loop run, which the frequency line then passes
    through. Without it the transistor deck's currents are used.
    """
    currents = currents or (opened["i_low"], opened["i_high"])
    half_bridge = BRIDGE_EDGE / 2
    rise, fall = timing["rise"] - half_bridge, timing["fall"] - half_bridge
    complement_fall, complement_rise = rise + timing["fbb_fall"], fall + timing["fbb_rise"]
    base_rise = min(rise, complement_fall) - 1e-12
    base_fall = min(fall, complement_rise) - 1e-12
    if base_rise <= 0 or base_fall <= 0:
        raise BenchError("a divider delay is shorter than half a bridge edge")
    values = {
        "ring_i_low": opened["i_low"], "ring_i_high": opened["i_high"],
        "ring_v_low": opened["v_low"], "ring_v_high": opened["v_high"],
        "ring_control_low": currents[0], "ring_control_high": currents[1],
        "ring_f_low": opened["f_low"], "ring_f_high": opened["f_high"],
        "div_high": timing["high"],
        "div_base_rise": base_rise, "div_base_fall": base_fall,
        "div_fb_rise": rise - base_rise, "div_fb_fall": fall - base_fall,
        "div_fbb_fall": complement_fall - base_rise, "div_fbb_rise": complement_rise - base_fall,
    }
    return "\n".join(f".param {name}={value:.9g}" for name, value in values.items())


def stand_ins(corner, band, lock_code, opened, slope, lines):
    """Stand-in ring and divider fitted to the open-loop run, and their fb edges at the settling run's preset.

    Returns the stand-in netlist, its parameters, the fb edges less the
    reference driver's delay, and the preset code.
    """
    netlist_text = leaf_netlist(corner, [name for name in BEHAVIOURAL if name not in decks.LEVELS])
    parameters = stand_in_parameters(opened, opened["timing"])
    preset = int(round(lock_code)) - FREQUENCY_STEP

    # The stand-in deck's DAC and transconductor deliver slightly less current
    # into the fitted tail load than into the transistor ring (5 uA of 2 mA at
    # tt), so the frequency line is pinned to the stand-in deck's own currents
    # at the two codes of the open-loop run.
    low_code, high_code = opened["codes"]
    edges = [0.5e-9, 0.5e-9 + PERIOD, opened["switch"] + SWITCH_SETTLE + 0.05e-9]
    stop = float(f"{opened['switch'] + SWITCH_SETTLE + PERIOD + 0.3e-9:.6e}")
    folder, data = simulate(corner, netlist_text, BEHAVIOURAL, band, low_code, edges, stop, 10 ** 6, "settling_fit",
                            parameters, switch=(opened["switch"], high_code))
    clk = clock_edges(folder)
    currents = []
    for first in (OPEN_LOOP_WINDOW, opened["switch"] + SWITCH_SETTLE):
        later = clk[clk >= first]
        if later.size < RATIO + 1:
            raise BenchError(f"the stand-in ring stopped before {first * 1e9:.2f} ns")
        currents.append(window_mean(data, "i(v.xcg.vtail_sense)", later[0], later[RATIO]))
    lines.append(f"* stand-in tail current {currents[0] * 1e6:.2f} uA at {low_code} and {currents[1] * 1e6:.2f} uA at "
                 f"{high_code}, against {opened['i_low'] * 1e6:.2f} and {opened['i_high'] * 1e6:.2f} uA on transistors")
    parameters = stand_in_parameters(opened, opened["timing"], currents)

    # fb timing of the stand-ins at the preset code
    edges = [0.5e-9 + index * PERIOD for index in range(3)]
    stop = float(f"{EARLIEST_FB + PERIOD + 0.3e-9:.6e}")
    folder, data = simulate(corner, netlist_text, BEHAVIOURAL, band, preset, edges, stop, 10 ** 6, "settling_open",
                            parameters)
    reference = measure.edge_times(data["time"], data["v(ref)"], corner.vdd / 2)
    driver = float(np.median(reference - np.array(edges)))
    fb = measure.edge_times(data["time"], data["v(xcg.fb)"], corner.vdd / 2) - driver
    clk = clock_edges(folder)
    fb_fall = measure.edge_times(data["time"], data["v(xcg.fb)"], corner.vdd / 2, rising=False)
    fbb = [measure.edge_times(data["time"], data["v(xcg.fbb)"], corner.vdd / 2, rising=rising)
           for rising in (True, False)]
    timing = loop_measure.divider_timing(clk, fb + driver, fb_fall, *fbb, 1.0e-9)
    lines.append(f"* stand-in divider: fb rise {timing['rise'] * 1e12:.1f} ps, fall {timing['fall'] * 1e12:.1f} ps, "
                 f"duty {timing['duty'] * 100:.2f}%, fbb {timing['fbb_fall'] * 1e12:+.1f} / "
                 f"{timing['fbb_rise'] * 1e12:+.1f} ps")
    later = clk[clk >= OPEN_LOOP_WINDOW]
    expected = opened["f_low"] + slope * (preset - low_code)
    lines.append(f"* stand-in ring at {preset}: {RATIO / (later[RATIO] - later[0]) / 1e9:.5f} GHz, "
                 f"{expected / 1e9:.5f} GHz on the line through the transistor deck's two codes")
    return netlist_text, parameters, fb, preset


def settling(corner, band, lock_code, slope, stand, lines):
    """Acquisition from FREQUENCY_STEP LSB below the lock code, the gear shift, then a reference phase step."""
    netlist_text, parameters, fb, preset = stand
    lines.append(f"* settling run: behavioural ring and dividers, every other block transistors; "
                 f"preset {preset} at acquisition gain")

    # acquisition, gear shift, gain ladder to the tracking gain, step
    shift = ACQUISITION_CYCLES
    step_at = shift + SETTLING_CAP
    total = step_at + STEP_CYCLES
    edges = aligned_edges(fb, SETTLING_ERROR, total)
    # errors[k] belongs to edges[k + CLOSE_EDGE]
    edges = [edge + (STEP if index >= step_at + CLOSE_EDGE else 0.0) for index, edge in enumerate(edges)]
    stop = float(f"{edges[-1] + PERIOD / 2:.6e}")
    folder, data = simulate(corner, netlist_text, BEHAVIOURAL, band, preset, edges, stop, CLOSE_EDGE, "settling",
                            parameters, tracking=0, shift=shift, ladder=LADDER)
    reference, errors = closed_errors(corner, data, edges)
    changes, times, values = accumulator(folder, data, reference, corner)
    records = integral_records(folder)
    for index, error in enumerate(errors):
        change = "" if changes[index] is None else f", accumulator {changes[index]:+.4f} LSB"
        lines.append(f"* settling cycle {index:3d}: phase error {error * 1e12:8.2f} ps{change}")
    lines += [f"* {line}" for line in gain_steps(folder)]

    # integral path in acquisition
    codes = [loop_measure.sample(times, values, edge) for edge in reference[1:shift + 2]]
    lines.append(f"* accumulator {codes[0]:.3f} at the first active edge, {max(codes):.3f} at most in acquisition, "
                 f"{loop_measure.sample(times, values, reference[shift + 3]):.3f} after the gear shift")
    # The accumulator change at edge shift - 1 comes with the gear shift, not
    # from a decision at acquisition gain, so it is not judged.
    acquisition = shift - 1
    wrong, judged, notes = loop_measure.wrong_direction(errors[:acquisition], changes[:acquisition], slope,
                                                        DIRECTION_THRESHOLD)
    lines += [f"* {note}" for note in notes]
    if judged < LEAST_JUDGED:
        raise BenchError(f"{judged} acquisition cycles over {DIRECTION_THRESHOLD * 1e12:.0f} ps, "
                         f"{LEAST_JUDGED} or more needed to judge the integral path")
    lines.append(f"* wrong_direction_cycles is from the settling run, {judged} acquisition cycles judged")
    lines.append(f"wrong_direction_cycles = {wrong}")

    # lock judged once the accumulator has stopped at the tracking gain
    # Record n is printed after the reference edge of errors[n - 1], so the
    # records before the step are those of cycles up to step_at.
    first = records[0]["cycle"]
    before = [record for record in records if record["cycle"] <= step_at]
    point = loop_measure.settled_point(before, TRACKING_EXPONENT, SETTLED_WINDOW, SETTLED_LIMIT)
    held = loop_measure.held_response(data["time"], data["v(xcg.vprop)"], data["v(xcg.vcm)"],
                                      reference[1:][shift + SHIFT_SETTLE:])
    zero, gain = loop_measure.zero_error_response(errors[shift + SHIFT_SETTLE:], held)
    lines.append(f"* held vprop at zero phase error {zero * 1e3:+.4f} mV, {gain * 1e3 * 1e-12:.4f} mV per ps, "
                 f"so the pump balances at {-zero / gain * 1e12:+.2f} ps (settling run, tracking cycles)")
    result = {"step": errors[step_at:], "zero": zero, "gain": gain, "settled": None}
    if point is None:
        lines.append(f"* lock_error_ps not measured: the accumulator's {SETTLED_WINDOW}-cycle mean did not stop "
                     f"within {SETTLED_LIMIT} LSB at 2^-{TRACKING_EXPONENT} in the {SETTLING_CAP} cycles after the "
                     f"gear shift")
        return result
    settled_cycle = before[point]["cycle"]
    window = errors[settled_cycle - SETTLED_WINDOW:settled_cycle]
    mean, ripple, worst = loop_measure.settled_error(window)
    accumulators = [record["accumulator"] for record in before[point - SETTLED_WINDOW + 1:point + 1]]
    lines.append(f"* settled after {settled_cycle - shift} cycles at tracking gain and its ladder "
                 f"({settled_cycle} from the loop closing): the accumulator's {SETTLED_WINDOW}-cycle mean "
                 f"{np.mean(accumulators):.4f} LSB moved under {SETTLED_LIMIT} LSB")
    lines.append(f"* settled phase error {mean * 1e12:+.2f} ps, ripple +-{ripple * 1e12:.2f} ps, "
                 f"cycles {settled_cycle - SETTLED_WINDOW} to {settled_cycle - 1}")
    lines.append(f"* lock_error_ps is from the settling run, the largest error over those cycles")
    lines.append(f"lock_error_ps = {worst * 1e12:.3f}")

    # baseline and integral path state at the step
    baseline = errors[step_at - SETTLED_WINDOW:step_at]
    by_cycle = {record["cycle"]: record for record in records}
    if first > step_at - SETTLED_WINDOW + 2 or step_at + 2 not in by_cycle:
        raise BenchError("the integral path records do not cover the cycles around the step")
    # The code decided at errors[n] drives the DAC from record n + 3 on.
    codes = [by_cycle[cycle]["code"] for cycle in range(step_at + 2, step_at - 2, -1)]
    code_mean = float(np.mean([by_cycle[cycle]["code"] for cycle in range(step_at - SETTLED_WINDOW + 3,
                                                                          step_at + 3)]))
    result.update(settled=float(np.mean(baseline)), code=by_cycle[step_at + 1]["accumulator"],
                  state=dict(error_s=float(np.mean(baseline)), accumulator=by_cycle[step_at + 1]["accumulator"],
                             residue=by_cycle[step_at + 2]["residue"], codes=tuple(codes), code_mean=code_mean))
    lines.append(f"* settling run holds {np.mean(baseline) * 1e12:+.2f} ps before the step at accumulator "
                 f"{result['code']:.4f}, mean code {code_mean:.3f}, against the lock code {lock_code:.2f} of the "
                 f"open-loop transistor run")
    return result


# ---------------------------------------------------------------- balance run
def balance_run(corner, band, preset, stand, scale, lines):
    """Held vprop at zero phase error and its slope, from a short stand-in run at the transistor run's preset.

    The loop closes at tracking gain on the stand-in fb edges, scaled by
    scale to the preset's frequency.
    """
    netlist_text, parameters, fb, _ = stand
    edges = aligned_edges(fb * scale, 0.0, BALANCE_HOLD + BALANCE_STEP)
    edges = [edge - (BALANCE_SHIFT if index >= BALANCE_HOLD + CLOSE_EDGE else 0.0) for index, edge in enumerate(edges)]
    stop = float(f"{edges[-1] + PERIOD / 2:.6e}")
    lines.append(f"* balance run: behavioural ring and dividers at code {preset} and tracking gain, "
                 f"{BALANCE_HOLD} cycles from the closing, {BALANCE_STEP} after a {BALANCE_SHIFT * 1e12:.0f} ps step "
                 f"early")
    _, data = simulate(corner, netlist_text, BEHAVIOURAL, band, preset, edges, stop, CLOSE_EDGE, "balance",
                       parameters)
    reference, errors = closed_errors(corner, data, edges)
    held = loop_measure.held_response(data["time"], data["v(xcg.vprop)"], data["v(xcg.vcm)"], reference[1:])
    for index, (error, value) in enumerate(zip(errors, held)):
        lines.append(f"* balance cycle {index:2d}: phase error {error * 1e12:8.2f} ps, held vprop {value * 1e3:+.3f} mV")
    zero, gain = loop_measure.zero_error_response(errors, held)
    lines.append(f"* held vprop at zero phase error {zero * 1e3:+.4f} mV, {gain * 1e3 * 1e-12:.4f} mV per ps, "
                 f"so the pump balances at {-zero / gain * 1e12:+.2f} ps (balance run)")
    return zero, gain


def integral_records(folder):
    """Per-cycle records of the integral path from a run's log."""
    try:
        log = (folder / "loop.log").read_text()
    except OSError as error:
        raise BenchError(f"no log of {folder.name}: {error}") from error
    return loop_measure.cosim_records(log)


def gain_steps(folder):
    return [line.split(": ", 1)[1] for line in (folder / "loop.log").read_text().splitlines()
            if "integral_path_cosim: gain step" in line]


# ---------------------------------------------------------------- model comparison
def model_parameters(blocks):
    """Loop model at N = 20 from the block fits, as the blocks bench builds it."""
    model = loop_model()
    try:
        return model, model.parameters_for(blocks, RATIO, model.BUDGET_JITTER_S, k_base=8, icp_base=16)
    except model.ModelError as error:
        raise BenchError(f"loop model: {error}") from error


def loop_model():
    sys.path.insert(0, str(ROOT))
    try:
        from model import loop as model
    except ImportError as error:
        raise BenchError(f"the loop model cannot be imported ({error})") from error
    return model


def model_agreement(settled, blocks, lines):
    """The block-fit model from the settling run's state at the step, against the run's response."""
    model, parameters = model_parameters(blocks)
    lines.append(f"* model from the block fits: beta {parameters.beta:.4f} per cycle, Icp "
                 f"{parameters.icp_a * 1e6:.2f} uA, Kv_fine {parameters.kv_fine_hz_per_v / 1e9:.3f} GHz/V, "
                 f"DAC step {parameters.dac_step_hz / 1e6:.4f} MHz, BBPD offset "
                 f"{parameters.bbpd_offset_s * 1e12:+.3f} ps, pump mismatch {parameters.pump_mismatch * 100:+.2f}%, "
                 f"PFD reset {parameters.pfd_reset_s * 1e12:.1f} ps, k {parameters.k}")
    if settled["settled"] is None:
        lines.append("* agreement_pct not measured: the settling run's baseline had not settled at the step")
        return
    state = model.LoopState(**settled["state"])
    measured = settled["step"]
    try:
        modelled = model.step_response(parameters, STEP, len(measured), start=state)
    except model.ModelError as error:
        raise BenchError(f"loop model: {error}") from error
    lines.append(f"* model loaded at the step: accumulator {state.accumulator:.4f}, residue {state.residue:.4f}, "
                 f"codes {', '.join(map(str, state.codes))}, balance code {model.balance_code(parameters, state):.3f}")
    for index, (run_error, model_error) in enumerate(zip(measured, modelled)):
        lines.append(f"* after the step, cycle {index:2d}: settling run {run_error * 1e12:8.2f} ps, "
                     f"model {model_error * 1e12:8.2f} ps")
    lines.append("* agreement_pct is the settling run against the model, each less its error before the step")
    figure = loop_measure.agreement(measured, modelled, settled["settled"], state.error_s)
    lines.append(f"agreement_pct = {figure:.2f}")


def model_beside(blocks, errors, records, segments, balance, lines, name):
    """The block-fit model beside the transistor run's late and early steps (printed, not judged)."""
    model, parameters = model_parameters(blocks)
    settled, late, early = segments
    by_cycle = {record["cycle"]: record for record in records}
    if any(cycle not in by_cycle for cycle in range(1, settled + 3)):
        raise BenchError(f"the {name} run's integral path records do not cover its first {settled + 2} cycles")
    state = model.LoopState(error_s=float(np.mean(errors[:settled])),
                            accumulator=by_cycle[settled + 1]["accumulator"],
                            residue=by_cycle[settled + 2]["residue"],
                            codes=tuple(by_cycle[cycle]["code"] for cycle in range(settled + 2, settled - 2, -1)),
                            code_mean=float(np.mean([by_cycle[cycle]["code"] for cycle in range(1, settled + 3)])))
    try:
        modelled = model.step_response(parameters, -(LATE_START - balance), late + early, start=state,
                                       steps={late: EARLY_STEP})
    except model.ModelError as error:
        raise BenchError(f"loop model: {error}") from error
    measured = np.asarray(errors[settled:settled + late + early])
    for index, (run_error, model_error) in enumerate(zip(measured, modelled)):
        lines.append(f"* {name} run against the model, cycle {settled + index:2d}: {run_error * 1e12:8.2f} ps and "
                     f"{model_error * 1e12:8.2f} ps")
    for label, part in (("late", slice(0, late)), ("early", slice(late, late + early))):
        difference = np.sqrt(np.mean((measured[part] - modelled[part]) ** 2))
        lines.append(f"* {name} run's {label} step: model RMS difference {difference * 1e12:.2f} ps over "
                     f"{part.stop - part.start} cycles")


# ---------------------------------------------------------------- transistor run
def transistor_cycles(corner, netlist, band, preset, fb, slope, zero, balance, lines, segments, name, blocks):
    """The whole transistor deck at tracking gain: settled, then late, then early.

    The loop closes at balance, the phase error that the balance run predicts
    for the preset code, so the first segment is settled from its start. The
    reference then steps LATE_START - balance early and later EARLY_STEP late.
    blocks gives the block fits, and is called only once the run has ended.
    """
    settled, late, early = segments
    lines.append(f"* {name} run: the whole transistor deck at code {preset}, {settled} cycles from "
                 f"{balance * 1e12:+.1f} ps, {late} after a step to about {LATE_START * 1e12:+.0f} ps, "
                 f"{early} after a {EARLY_STEP * 1e12:.0f} ps step early")
    edges = aligned_edges(fb, balance, settled + late + early)
    shifts = [0.0] * len(edges)
    for index in range(len(edges)):
        if index >= settled + CLOSE_EDGE:
            shifts[index] -= LATE_START - balance
        if index >= settled + late + CLOSE_EDGE:
            shifts[index] += EARLY_STEP
    edges = [edge + shift for edge, shift in zip(edges, shifts)]
    # The run ends just after the last falling reference edge, so the accumulator change of the edge before is seen.
    stop = float(f"{edges[-1] + PERIOD / 2 + 0.1e-9:.6e}")
    folder, data = simulate(corner, netlist, (), band, preset, edges, stop, CLOSE_EDGE, name)
    reference, errors = closed_errors(corner, data, edges)
    half = corner.vdd / 2
    clk = measure.edge_times(data["time"], data["v(xcg.clk)"], half)
    fb_edges = measure.edge_times(data["time"], data["v(xcg.fb)"], half)
    changes, _, _ = accumulator(folder, data, reference, corner)
    held = loop_measure.held_response(data["time"], data["v(xcg.vprop)"], data["v(xcg.vcm)"], reference[1:])
    for index, error in enumerate(errors):
        change = "" if changes[index] is None else f", accumulator {changes[index] * 1024:+.0f}/1024 LSB"
        lines.append(f"* {name} cycle {index:2d}: phase error {error * 1e12:8.2f} ps, held vprop "
                     f"{(held[index] - zero) * 1e3:+.3f} mV{change}")
    try:
        model_beside(blocks(), errors, integral_records(folder), segments, balance, lines, name)
    except (BenchError, measure.MeasureError) as error:
        lines.append(f"* no model beside the {name} run: {error}")

    miscounts, periods, notes = loop_measure.count_errors(clk, fb_edges, reference[1], RATIO)
    lines += [f"* {note}" for note in notes]
    lines.append(f"* count_errors is from the {name} run, {periods} fb periods")
    lines.append(f"count_errors = {miscounts}")

    judged = slice(settled, None)
    wrong_integral, judged_integral, notes = loop_measure.wrong_direction(errors[judged], changes[judged], slope,
                                                                          SIGN_THRESHOLD)
    lines += [f"* {note}" for note in notes]
    wrong_pump, judged_pump, notes = loop_measure.wrong_sign(errors[judged], held[judged], zero, SIGN_THRESHOLD)
    lines += [f"* {note}" for note in notes]
    # A figure that cannot be judged is left out, so its row fails while the others still count.
    if min(judged_integral, judged_pump) < LEAST_JUDGED:
        lines.append(f"* wrong_sign_corrections not measured: {judged_integral} accumulator and {judged_pump} pump "
                     f"corrections judged, {LEAST_JUDGED} or more of each needed")
    else:
        lines.append(f"* wrong_sign_corrections is from the {name} run: {judged_integral} accumulator and "
                     f"{judged_pump} pump corrections judged after cycle {settled - 1}, vprop less its "
                     f"zero-error response of {zero * 1e3:+.4f} mV")
        lines.append(f"wrong_sign_corrections = {wrong_integral + wrong_pump}")

    # power over the cycles near balance, and the spur where they have settled
    # The supply current does not follow a phase error of a few ps, so power
    # is taken over those cycles whether or not they move. The spur is read
    # from settled cycles alone.
    start, end = reference[1], reference[1 + settled]
    power = measure.average_power(data["time"], data["i(vsupply)"], corner.vdd, start, end)
    lines.append(f"* power_mw is from the {name} run, cycles 0 to {settled - 1}, the analog supply alone: every")
    lines.append("* analog block of clock_generator and the 20 fF output load; the logic, its kit interface")
    lines.append("* inverters and the reference driver are on another supply")
    lines.append(f"power_mw = {power * 1e3:.4f}")
    drift = np.abs(np.diff(errors[:settled]))
    if drift.size == 0 or np.max(drift) > SETTLED_DRIFT:
        lines.append(f"* spur_dbc not measured: the first {settled} cycles move up to "
                     f"{np.max(drift) * 1e12:.2f} ps a cycle, over {SETTLED_DRIFT * 1e12:.0f} ps")
        return
    lines.append(f"* spur_dbc is from the same cycles, where the phase error moves {np.max(drift) * 1e12:.2f} ps "
                 "a cycle at most")
    lines.append(f"spur_dbc = {measure.spur_dbc(clk, REFERENCE, start, end):.2f}")


# ---------------------------------------------------------------- main
def compare_again(path):
    """The model comparison once more, on the block fits and step that a loop bench run kept."""
    try:
        kept = json.loads(Path(path).read_text())
        settled = {"step": np.array(kept["step"]), "settled": kept["settled"], "state": kept["state"]}
        blocks = kept["blocks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: not a kept comparison ({error})") from error
    lines = []
    try:
        model_agreement(settled, blocks, lines)
    finally:
        print("\n".join(lines), flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__, epilog="LOOP_LONG=1 runs the longer transistor run")
    parser.add_argument("--comparison", help="compare the model again with the comparison.json of a run")
    options = parser.parse_args()
    if options.comparison:
        compare_again(options.comparison)
        return
    corner = Corner.from_environment()
    netlist = leaf_netlist(corner)
    print(f"* loop bench at {corner.describe()}", flush=True)
    lines = []

    # start sub-deck's node shunt and block fits of the loop model, on idle cores while the ring bench runs
    loop_model()
    probe = spare.submit(start_probe, corner, netlist)
    fits = block_fits.Runner(corner)
    queued = block_fits.submit_model_fits(fits)

    # preset from the ring bench
    band, low, high, _, fine_gain, pump_current = band_search(corner, netlist)
    spare.result(probe)
    model_code = 256 + 512 * (TARGET - low) / (high - low)
    print(f"preset_band = {band}")
    print(f"model_code = {model_code:.1f}")
    print(f"fine_gain_per_volt = {fine_gain:.3f}")
    print(f"pump_current_ua = {pump_current * 1e6:.3f}", flush=True)
    if not OPEN_LOOP_SPAN <= model_code <= 1023 - OPEN_LOOP_SPAN:
        raise BenchError(f"model code {model_code:.1f} lies outside the DAC range in band {band}")

    # deck's own lock code from the open-loop transistor run
    model = int(round(model_code))
    low_code, high_code = model - OPEN_LOOP_SPAN, model + OPEN_LOOP_SPAN
    opened = open_loop(corner, netlist, band, low_code, high_code)
    slope = (opened["f_high"] - opened["f_low"]) / (high_code - low_code)
    if slope <= 0:
        raise BenchError("the open-loop run shows no rise of frequency with code")
    lock_code = low_code + (TARGET - opened["f_low"]) / slope
    preset = int(round(lock_code))
    timing = opened["timing"]
    print(f"* open loop: {opened['f_low'] / 1e9:.5f} GHz at {low_code}, {opened['f_high'] / 1e9:.5f} GHz at "
          f"{high_code}; tail {opened['v_low'] * 1e3:.2f} mV {opened['i_low'] * 1e6:.1f} uA and "
          f"{opened['v_high'] * 1e3:.2f} mV {opened['i_high'] * 1e6:.1f} uA")
    print(f"* divider: clk to fb rise {timing['rise'] * 1e12:.1f} ps, fall {timing['fall'] * 1e12:.1f} ps, "
          f"high {timing['high']} ring cycles, duty {timing['duty'] * 100:.2f}%, fbb after fb "
          f"{timing['fbb_fall'] * 1e12:+.1f} ps falling, {timing['fbb_rise'] * 1e12:+.1f} ps rising")
    print(f"dac_step_mhz = {slope / 1e6:.4f}")
    print(f"lock_code = {lock_code:.2f}")
    print(f"preset_code = {preset}", flush=True)
    if not (0 <= preset - FREQUENCY_STEP and preset <= 1023):
        raise BenchError(f"lock code {lock_code:.1f} lies outside the DAC range")

    # stand-ins and the pump's balance at the preset code
    # fb at the preset code scales from the low-code part of the open-loop run,
    # which ends at the switch, so the fb edges after it are carried on at the preset's frequency.
    lines = []
    stand = stand_ins(corner, band, lock_code, opened, slope, lines)
    frequency = opened["f_low"] + slope * (preset - low_code)
    try:
        zero, gain = balance_run(corner, band, preset, stand, (opened["f_low"] + slope * (stand[3] - low_code))
                                 / frequency, lines)
    finally:
        print("\n".join(lines), flush=True)
    fb = opened["fb"] * opened["f_low"] / frequency
    fb = np.concatenate((fb, fb[-1] + RATIO / frequency * np.arange(1, 3)))
    hold = PERIOD * slope / (pump_current * 2000.0 * corner.params["res_factor"] * fine_gain * TARGET)
    balance = -zero / gain + (lock_code - preset) * hold
    print(f"* balance at code {preset}: {balance * 1e12:+.2f} ps, the pump's balance in the balance run and "
          f"{hold * 1e12:.2f} ps per LSB of the lock code's rounding", flush=True)

    # settling run on an idle core beside the transistor run
    # Each run needs the other only for the printed comparisons, so the
    # settling run is queued ahead of any block fit still waiting, and the
    # transistor run goes first in this thread.
    settling_lines = []
    settling_task = spare.submit_first(settling, corner, band, lock_code, slope, stand, settling_lines)
    fitted = {}

    def blocks():
        if "blocks" not in fitted:
            fitted["blocks"] = block_fits.model_fits(fits, queued)
        return fitted["blocks"]

    name, segments = ("transistor_long", LONG_SEGMENTS) if os.environ.get("LOOP_LONG") else ("transistor", SEGMENTS)
    lines = []
    failure = None
    try:
        transistor_cycles(corner, netlist, band, preset, fb, slope, zero, balance, lines, segments, name, blocks)
    except (BenchError, measure.MeasureError) as error:
        failure = error
    finally:
        print("\n".join(lines), flush=True)

    # settling run and the model
    try:
        settled = spare.result(settling_task)
    finally:
        print("\n".join(settling_lines), flush=True)
    settled_balance = -settled["zero"] / settled["gain"] + (lock_code - preset) * hold
    print(f"* balance at code {preset}: {balance * 1e12:+.2f} ps from the balance run, "
          f"{settled_balance * 1e12:+.2f} ps from the settling run's tracking cycles "
          f"({(balance - settled_balance) * 1e12:+.2f} ps)", flush=True)
    lines = []
    blocks()
    print(f"* block fits for the model: {sum(fits.cpu.values()):.1f} s CPU", flush=True)
    # The block fits and the run's step go into the run folder, so a model
    # change can be compared with the same transistor run.
    comparison = {"blocks": fitted["blocks"], "step": [float(value) for value in settled["step"]],
                  "settled": settled["settled"], "state": settled.get("state")}
    (corner.folder / "loop" / "comparison.json").write_text(json.dumps(comparison, indent=1) + "\n")
    try:
        model_agreement(settled, fitted["blocks"], lines)
    finally:
        print("\n".join(lines), flush=True)
    if failure is not None:
        raise failure
    print(LEDGER.total())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(LEDGER.total())
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
