#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  Closed loop at N = 20 from the deck's own lock code
# ----------------------------------------------------------------------------
"""Command bench: the clock generator locking at N = 20.

The whole transistor deck costs about 45 ms of CPU per time point here, so 80
reference cycles at 1 ps would take about four hours a corner. Two runs serve
in its place, and each figure names its run:

- settling run: behavioural oscillator (ring, DAC and fine transconductor) and
  dividers, fitted at this corner to the transistor ring bench and to two
  open-loop runs of the transistor deck; bias, filter, PFD, pump, detector and
  the logic are the real ones. It starts at the deck's own lock code with vprop
  at vcm and 100 ps of phase error, settles 40 reference cycles, takes a 40 ps
  step of the reference phase and runs 40 more.
- transistor run: the whole transistor deck, started in lock at the same code
  with 10 ps of phase error, for ten reference cycles. It shows the count of
  ring cycles per fb period and the sign of each correction.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import decks
import measure
from ngspice import ROOT, BenchError, Corner, leaf_netlist, run
from vcd import read_bus

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
RATIO = 20
TARGET = RATIO * REFERENCE
ICP_CODE = 20
TRACKING_EXPONENT = 8
OPEN_LOOP_SPAN = 32
SETTLING_ERROR = 100e-12
TRANSISTOR_ERROR = 10e-12
STEP = 40e-12
SETTLE_CYCLES = 40
STEP_CYCLES = 40
TRANSISTOR_CYCLES = 10
LOCK_WINDOW = 10
SPUR_WINDOW = 20
DIRECTION_THRESHOLD = 15e-12
SIGN_THRESHOLD = 5e-12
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
EARLIEST_FB = 6.3e-9
OPEN_LOOP_STOP = 10.6e-9

BEHAVIOURAL = ("ring_oscillator", "feedback_divider", "integral_dac", "fine_transconductor", "output_divider",
               "output_buffer")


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


def ring_fit(corner, netlist, settings, name, settle=0.0, cycles=6):
    """Ring bench with one window per (band, code, pump_up) setting; pump_up holds the pump's up switch on.

    Each window measures the last `cycles` periods at 5 GHz, after SETTLE and
    settle (which covers vprop, following a forced pump through 2 kOhm and
    250 fF). The first window starts after a lead-in for the ring's start-up.
    Band, code and pump inputs step between windows through kit inverters.
    """
    windows, time = [], decks.LEAD
    for band, code, _ in settings:
        length = decks.SETTLE + settle + cycles / TARGET
        windows.append((band, code, time, time + length))
        time += length
    windows[0] = (windows[0][0], windows[0][1], 0.0, windows[0][3])
    stop = float(f"{time:.6e}")
    up = [bool(flag) for _, _, flag in settings]
    bands = "\n".join(
        f"vband_set{bit} band_set{bit} 0 {decks.pwl([not (band >> bit) & 1 for band, _, _ in settings], windows)}\n"
        f"xband_drive{bit} 0 vdd_logic band_set{bit} band{bit} {decks.KIT_INVERTER}" for bit in range(5))
    deck = f"""loop bench ring fit, {name}
{decks.ring_bench(corner, netlist, decks.THERMOMETER + decks.BINARY)}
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
{decks.transient(stop, "v(clk) v(vprop) v(vcm)", "ring.txt")}"""
    folder = corner.folder / "loop" / name
    run(deck, folder, "ring")
    data = measure.read_wrdata(folder / "ring.txt", ["v(clk)", "v(vprop)", "v(vcm)"])
    measure.require_end(data["time"], stop, name)
    edges = measure.edge_times(data["time"], data["v(clk)"], corner.vdd / 2)
    frequencies, offsets = [], []
    for _, _, start, end in windows:
        frequencies.append(measure.frequency(edges, first=end - cycles / TARGET, last=end))
        inside = (data["time"] > end - 0.5e-9) & (data["time"] <= end)
        offsets.append(float(np.mean(data["v(vprop)"][inside] - data["v(vcm)"][inside])))
    return frequencies, offsets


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
    confirming run measures the chosen band at codes 512, 256 and 768 and
    its slower neighbour at 512, which both decides the band and fits the code.
    A confirming run that finds the band wrong moves to the band that all
    measured bands predict. A run costs mostly its windows (about 35 s of CPU a
    nanosecond at ss), so the start band saves the survey's five nanoseconds.
    """
    band = FIRST_BAND.get(getattr(corner, "process", None))
    if band is None:
        survey, _ = ring_fit(corner, netlist, [(band, 512, 0) for band in SURVEY], "band_survey", cycles=4)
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
        settings = [(band, 512, 0), (neighbour, 512, 0), (band, 256, 0), (band, 768, 0)]
        (middle, slower, low, high), _ = ring_fit(corner, netlist, settings, f"band{band:02d}")
        print(f"* band {band:2d}: {low / 1e9:.4f} GHz at 256, {middle / 1e9:.4f} GHz at 512, "
              f"{high / 1e9:.4f} GHz at 768; band {neighbour:2d} at 512: {slower / 1e9:.4f} GHz")
        measured[band] = middle
        if band < 31:
            measured[neighbour] = slower
        if middle >= TARGET and (band == 31 or slower < TARGET):
            return band, low, high, middle
        band = next_band(measured)
    raise BenchError(f"the band search came back to band {band} without a decision")


def fine_gain_fit(corner, netlist, band):
    """Ring frequency at code 512 with vprop at vcm, then with the pump's up switch held on."""
    (still, raised), (_, offset) = ring_fit(corner, netlist, [(band, 512, 0), (band, 512, 1)], "fine_gain",
                                            settle=1.0e-9)
    print(f"* ring bench at band {band}: {still / 1e9:.4f} GHz at 512, {raised / 1e9:.4f} GHz "
          f"with vprop {offset * 1e3:+.1f} mV")
    return (raised - still) / offset / still


# ---------------------------------------------------------------- decks
def reference_source(edges, stop):
    """PWL of the reference before its driver: 20 ps edges, high for half a period or half the gap."""
    points = ["0 0"]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else edge + PERIOD
        width = min(PERIOD, following - edge) / 2
        for time, level in ((edge - 10e-12, "0"), (edge + 10e-12, "{vdd}"), (edge + width - 10e-12, "{vdd}"),
                            (edge + width + 10e-12, "0")):
            if time < stop:
                points.append(f"{time:.6e} {level}")
    return f"vreference_source reference_source 0 pwl({' '.join(points)})"


def logic(code, close_edge):
    """The integral path in d_cosim, behind kit inverters on both sides.

    ivlng hands d_cosim the output vector most significant bit first: the
    accumulator monitor (bits 87 to 68), the inverted pump enable, then the
    binary and thermometer bits, which the kit inverters turn active low.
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


def loop_deck(corner, netlist_text, stand_ins, band, code, edges, stop, close_edge, name, parameters=""):
    therm = " ".join(decks.THERMOMETER)
    icp = [(ICP_CODE >> bit) & 1 for bit in range(5)]
    ratio = [(RATIO >> bit) & 1 for bit in range(5)]
    behavioural = "ring_oscillator" in stand_ins
    waves = "v(ref) v(xcg.fb) v(xcg.vprop) v(xcg.vcm) i(vsupply)" + ("" if behavioural else " v(xcg.clk)")
    vcd = (["eprvcd xcg.clk > clk.vcd"] if behavioural else []) + [
        f"eprvcd {' '.join(f'accumulator{bit}' for bit in reversed(range(20)))} > accumulator.vcd"]
    return f"""clock generator loop, {name}
{decks.includes(corner, netlist_text, stand_ins)}
{parameters}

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

{"" if behavioural else decks.ring_start("xcg.xring")}
{decks.transient(stop, waves, "waves.txt", tmax="20p" if behavioural else "1p", extra=vcd)}"""


# ---------------------------------------------------------------- runs
WAVES = ["v(ref)", "v(xcg.fb)", "v(xcg.vprop)", "v(xcg.vcm)", "i(vsupply)"]


def simulate(corner, netlist_text, stand_ins, band, code, edges, stop, close_edge, name, parameters=""):
    folder = corner.folder / "loop" / name
    log = run(loop_deck(corner, netlist_text, stand_ins, band, code, edges, stop, close_edge, name, parameters),
              folder, "loop")
    if "integral_path_cosim: code" not in log:
        raise BenchError(f"d_cosim did not load the integral path in {name}; see {folder / 'loop.log'}")
    names = WAVES + ([] if "ring_oscillator" in stand_ins else ["v(xcg.clk)"])
    data = measure.read_wrdata(folder / "waves.txt", names)
    measure.require_end(data["time"], stop, name)
    return folder, data


def open_loop(corner, netlist_text, stand_ins, band, code, name, parameters=""):
    """The deck with the pump never enabled: fb edges, and the ring frequency late in the run."""
    stop = OPEN_LOOP_STOP
    edges = [0.5e-9 + index * PERIOD for index in range(3)]
    folder, data = simulate(corner, netlist_text, stand_ins, band, code, edges, stop, 10 ** 6, name, parameters)
    fb = measure.edge_times(data["time"], data["v(xcg.fb)"], corner.vdd / 2)
    # fb is aligned against the reference at the detector, behind its driver
    reference = measure.edge_times(data["time"], data["v(ref)"], corner.vdd / 2)
    if reference.size != len(edges):
        raise BenchError(f"{reference.size} reference edges at the detector where {len(edges)} were driven")
    driver = float(np.median(reference - np.array(edges)))
    if "ring_oscillator" in stand_ins:
        clk = clock_edges(folder)
    else:
        clk = measure.edge_times(data["time"], data["v(xcg.clk)"], corner.vdd / 2)
    frequency = measure.frequency(clk, first=stop - 2.5e-9)
    delays = [edge - clk[clk <= edge][-1] for edge in fb if np.any(clk <= edge)]
    return frequency, fb - driver, float(np.median(delays))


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
    return [grid - PERIOD / 2] + [grid + index * PERIOD for index in range(cycles + 1)]


def closed_errors(corner, data, edges):
    """Reference edges from the first active one, and the phase error at each."""
    half = corner.vdd / 2
    reference = measure.edge_times(data["time"], data["v(ref)"], half)
    fb = measure.edge_times(data["time"], data["v(xcg.fb)"], half)
    if reference.size != len(edges):
        raise BenchError(f"{reference.size} reference edges at the detector where {len(edges)} were driven")
    active = reference[CLOSE_EDGE - 1:]
    return active, measure.phase_errors(active[1:], fb)


def accumulator_changes(folder, data, reference, corner):
    """Accumulator change caused by each active reference edge, sampled at the falling edges around it."""
    times, values = read_bus(folder / "accumulator.vcd", [f"accumulator{bit}" for bit in range(20)], scale=1 / 1024)
    falling = measure.edge_times(data["time"], data["v(ref)"], corner.vdd / 2, rising=False)
    changes = []
    for edge, following in zip(reference[1:-1], reference[2:]):
        before = falling[(falling > edge) & (falling < following)]
        after = falling[falling > following]
        if before.size == 0 or after.size == 0:
            changes.append(None)
            continue
        changes.append(sample(times, values, after[0]) - sample(times, values, before[0]))
    return changes


def sample(times, values, when):
    index = np.searchsorted(times, when, side="right") - 1
    if index < 0:
        raise BenchError(f"the accumulator has no value at {when:.4g} s")
    return values[index]


def wrong_direction(errors, changes, slope, threshold, lines):
    """Cycles over threshold in which the accumulator moved so as to grow the error."""
    wrong = 0
    for index, change in enumerate(changes):
        if change is None or abs(errors[index]) <= threshold:
            continue
        # a late fb (positive error) needs a faster ring
        if change * errors[index] * slope <= 0:
            wrong += 1
            lines.append(f"* cycle {index}: accumulator moved {change:+.4f} LSB against {errors[index] * 1e12:+.1f} ps")
    return wrong


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES, help="settling and post-step cycles (design runs)")
    parser.add_argument("--skip-transistor", action="store_true", help="leave out the ten-cycle transistor run (design runs)")
    options = parser.parse_args()
    corner = Corner.from_environment()
    netlist = leaf_netlist(corner)
    print(f"* loop bench at {corner.describe()}")

    # preset from the ring bench
    band, low, high, _ = band_search(corner, netlist)
    model_code = 256 + 512 * (TARGET - low) / (high - low)
    print(f"preset_band = {band}")
    print(f"model_code = {model_code:.1f}")
    if not OPEN_LOOP_SPAN <= model_code <= 1023 - OPEN_LOOP_SPAN:
        raise BenchError(f"model code {model_code:.1f} lies outside the DAC range in band {band}")

    # deck's own lock code from two open-loop transistor runs, beside the fit of the fine gain
    model = int(round(model_code))
    low_code, high_code = model - OPEN_LOOP_SPAN, model + OPEN_LOOP_SPAN
    # The fit and the two open-loop runs, and later the settling and transistor
    # runs, are independent, so each group runs side by side to shorten the bench.
    with ThreadPoolExecutor(3) as pool:
        gain = pool.submit(fine_gain_fit, corner, netlist, band)
        low = pool.submit(open_loop, corner, netlist, (), band, low_code, "open_low")
        high = pool.submit(open_loop, corner, netlist, (), band, high_code, "open_high")
    fine_gain = gain.result()
    print(f"fine_gain_per_volt = {fine_gain:.3f}")
    (low_frequency, low_fb, low_delay), (high_frequency, high_fb, high_delay) = low.result(), high.result()
    slope = (high_frequency - low_frequency) / (high_code - low_code)
    if slope <= 0:
        raise BenchError("the open-loop runs show no rise of frequency with code")
    lock_code = low_code + (TARGET - low_frequency) / slope
    preset = int(round(lock_code))
    delay = (low_delay + high_delay) / 2
    print(f"* open loop: {low_frequency / 1e9:.5f} GHz at {low_code}, {high_frequency / 1e9:.5f} GHz at {high_code}, "
          f"clk to fb {delay * 1e12:.1f} ps")
    print(f"lock_code = {lock_code:.2f}")
    print(f"preset_code = {preset}")
    if not 0 <= preset <= 1023:
        raise BenchError(f"lock code {lock_code:.1f} lies outside the DAC range")

    share = (preset - low_code) / (high_code - low_code)
    count = min(low_fb.size, high_fb.size)
    fb = (1 - share) * low_fb[:count] + share * high_fb[:count]
    with ThreadPoolExecutor(2) as pool:
        settled = pool.submit(settling, corner, netlist, band, preset, slope, fine_gain * TARGET, delay, lock_code,
                              options.cycles)
        transistor = None if options.skip_transistor else pool.submit(transistor_cycles, corner, netlist, band,
                                                                      preset, fb, slope)
    for part in (settled, transistor):
        if part is not None:
            print("\n".join(part.result()))


def settling(corner, netlist, band, preset, slope, fine_gain, delay, lock_code, cycles):
    lines = []
    parameters = (f".param osc_f0={TARGET + slope * (preset - lock_code):.9e} osc_slope={slope:.6e} "
                  f"osc_code={preset} osc_kv={fine_gain:.6e} div_delay={delay:.4e}")
    netlist_text = leaf_netlist(corner, [name for name in BEHAVIOURAL if name not in decks.LEVELS])
    lines.append("* settling run: behavioural oscillator and dividers fitted above, every other block transistors")
    _, fb, _ = open_loop(corner, netlist_text, BEHAVIOURAL, band, preset, "settling_open", parameters)
    total = 1 + 2 * cycles
    edges = aligned_edges(fb, SETTLING_ERROR, total)
    # errors[k] belongs to edges[k + CLOSE_EDGE], so the step starts at errors[cycles]
    edges = [edge + (STEP if index >= cycles + CLOSE_EDGE else 0.0) for index, edge in enumerate(edges)]
    stop = float(f"{edges[-1] + PERIOD / 2:.6e}")
    folder, data = simulate(corner, netlist_text, BEHAVIOURAL, band, preset, edges, stop, CLOSE_EDGE, "settling",
                            parameters)
    reference, errors = closed_errors(corner, data, edges)
    for index, error in enumerate(errors):
        lines.append(f"* settling cycle {index:3d}: phase error {error * 1e12:8.2f} ps")
    window = errors[cycles - LOCK_WINDOW:cycles]
    lines.append("* lock_error_ps is from the settling run")
    lines.append(f"lock_error_ps = {abs(measure.worst_magnitude(window)) * 1e12:.3f}")
    changes = accumulator_changes(folder, data, reference, corner)
    lines.append("* wrong_direction_cycles is from the settling run")
    lines.append(f"wrong_direction_cycles = {wrong_direction(errors, changes, slope, DIRECTION_THRESHOLD, lines)}")
    clk = clock_edges(folder)
    first, last = reference[1 + cycles - min(SPUR_WINDOW, cycles // 2)], reference[1 + cycles]
    lines.append(f"settling_spur_dbc = {measure.spur_dbc(clk, REFERENCE, first, last):.2f}")
    return lines


def transistor_cycles(corner, netlist, band, preset, fb, slope):
    lines = []
    lines.append("* transistor run: the whole transistor deck, started in lock")
    edges = aligned_edges(fb, TRANSISTOR_ERROR, TRANSISTOR_CYCLES)
    stop = float(f"{edges[-1] + PERIOD / 2:.6e}")
    folder, data = simulate(corner, netlist, (), band, preset, edges, stop, CLOSE_EDGE, "transistor")
    reference, errors = closed_errors(corner, data, edges)
    half = corner.vdd / 2
    clk = measure.edge_times(data["time"], data["v(xcg.clk)"], half)
    fb_edges = measure.edge_times(data["time"], data["v(xcg.fb)"], half)
    for index, error in enumerate(errors):
        lines.append(f"* transistor cycle {index:2d}: phase error {error * 1e12:8.2f} ps")

    miscounts = 0
    for start, end in zip(fb_edges[:-1], fb_edges[1:]):
        if start < reference[1]:
            continue
        count = int(np.sum((clk > start) & (clk <= end)))
        if count != RATIO:
            miscounts += 1
            lines.append(f"* fb period from {start * 1e9:.3f} ns holds {count} ring cycles")
    lines.append(f"count_errors = {miscounts}")

    changes = accumulator_changes(folder, data, reference, corner)
    wrong = wrong_direction(errors, changes, slope, SIGN_THRESHOLD, lines)
    for index, error in enumerate(errors):
        if abs(error) <= SIGN_THRESHOLD:
            continue
        # the proportional path holds no charge, so the pump's sign shows only around its pulse
        start, end = reference[index + 1] - 0.2e-9, reference[index + 1] + 1.5e-9
        inside = (data["time"] > start) & (data["time"] < end)
        held = float(np.mean(data["v(xcg.vprop)"][inside] - data["v(xcg.vcm)"][inside]))
        if held * error <= 0:
            wrong += 1
            lines.append(f"* cycle {index}: vprop moved {held * 1e3:+.2f} mV against {error * 1e12:+.1f} ps")
    lines.append(f"wrong_sign_corrections = {wrong}")

    first, last = reference[-6], reference[-1]
    lines.append("* spur_dbc and power_mw are from the transistor run, over its last five cycles")
    lines.append(f"spur_dbc = {measure.spur_dbc(clk, REFERENCE, first, last):.2f}")
    power = measure.average_power(data["time"], data["i(vsupply)"], corner.vdd, first, last)
    lines.append("* power_mw counts every analog block of clock_generator with the 20 fF output load;")
    lines.append("* the logic, its kit interface inverters and the reference driver sit on another supply")
    lines.append(f"power_mw = {power * 1e3:.4f}")
    return lines


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
