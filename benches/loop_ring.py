# ----------------------------------------------------------------------------
# loop_ring.py  Ring bench fits that preset the loop runs
# ----------------------------------------------------------------------------
"""Ring bench runs of the loop bench: the band search, the model code, the fine gain and the pump current."""

import numpy as np

import decks
import measure
from loop_settings import PUMP_SETTLE
from ngspice import LEDGER, BenchError


# ---------------------------------------------------------------- running tail
running_tail = {"fit": {}, "deck": {}}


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


# ---------------------------------------------------------------- ring bench fits
# From the slow blocks' operating point, vcm and vprop settle over about 3 ns.
START_WARMUP = 3.0e-9


def ring_fit(corner, netlist, settings, name, setting, cycles=6):
    """Ring bench with one window per (band, code, pump_up) setting; pump_up holds the pump's up switch on.

    The divider and pump run at the ratio and pump code of setting, a
    LoopRatio. Each window measures the last `cycles` periods at its target
    after SETTLE, and a window with the pump up waits PUMP_SETTLE longer for
    vprop, which follows the pump through the filter's R and ripple C. The deck starts as
    the tuning decks do, from its slow blocks' operating point with uic and
    no node shunt, and its first window starts after START_WARMUP. Returns the
    frequency, vprop - vcm and the pump's output current of each window.
    """
    target = setting.target
    windows, start = [], START_WARMUP
    for band, code, up in settings:
        length = decks.SETTLE + (PUMP_SETTLE if up else 0.0) + cycles / target
        windows.append((band, code, start, start + length))
        start += length
    windows[0] = (windows[0][0], windows[0][1], 0.0, windows[0][3])
    stop = float(f"{start:.6e}")
    up = [bool(flag) for _, _, flag in settings]
    bands = "\n".join(
        f"vband_set{bit} band_set{bit} 0 {decks.pwl([not (band >> bit) & 1 for band, _, _ in settings], windows)}\n"
        f"xband_drive{bit} 0 vdd_logic band_set{bit} band{bit} {decks.KIT_INVERTER}" for bit in range(5))
    bench = decks.ring_bench(corner, netlist, decks.THERMOMETER + decks.BINARY, ratio=setting.ratio,
                             pump_code=setting.icp_code)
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
{decks.dac_drivers([code for _, code, _ in settings], windows)}

{decks.ring_start("xring")}
{decks.transient(stop, "v(clk) v(vprop) v(vcm) i(vpump_sense) v(tail)", "ring.txt", start=True)}"""
    folder = corner.folder / "loop" / name
    LEDGER.run(deck, folder, "ring", runner=lambda text, where, deck_name: decks.run_started(text, corner.vdd, where,
                                                                                            deck_name))
    data = measure.read_wrdata(folder / "ring.txt", ["v(clk)", "v(vprop)", "v(vcm)", "i(vpump_sense)", "v(tail)"])
    measure.require_end(data["time"], stop, name)
    edges = measure.edge_times(data["time"], data["v(clk)"], corner.vdd / 2)
    frequencies, offsets, currents = [], [], []
    for _, _, _, end in windows:
        frequencies.append(measure.frequency(edges, first=end - cycles / target, last=end))
        inside = (data["time"] > end - 0.5e-9) & (data["time"] <= end)
        offsets.append(float(np.mean(data["v(vprop)"][inside] - data["v(vcm)"][inside])))
        currents.append(float(np.mean(data["i(vpump_sense)"][inside])))
    for (band, code, up), (_, _, _, end) in zip(settings, windows):
        if not up:
            inside = (data["time"] > end - cycles / target) & (data["time"] <= end)
            running_tail["fit"][(band, code)] = float(np.mean(data["v(tail)"][inside]))
    return frequencies, offsets, currents


def next_band(measured, target):
    """Band to try next, from the mid-code frequency of every band measured so far.

    1/f is interpolated between the fastest measured band under the target and
    the slowest one at or above it. 1/f bends upward with the band code, so a
    straight line through two bands four apart lands within one band of the
    answer, where the slope of two neighbours had overshot by one at ss.
    Without a bracket the two measured bands nearest the target extrapolate.
    """
    fast = [band for band, frequency in measured.items() if frequency >= target]
    slow = [band for band, frequency in measured.items() if frequency < target]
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
    guess = int(np.floor(low + (1 / target - 1 / measured[low]) / slope))
    if fast and slow:
        guess = min(max(guess, low), high - 1)
    return min(31, max(0, guess))


def band_search(corner, netlist, setting):
    """Highest band code (lowest frequency) whose mid-code frequency is still at or above the target.

    At a process with a band table the search starts at the band that the
    table gives for the target of setting, a LoopRatio; elsewhere a
    survey run measures four bands four apart at code 512 in short windows. A
    confirming run measures the chosen band at codes 512, 256 and 768, its
    slower neighbour at 512, and the band again with the pump's up switch held
    on, which both decides the band and fits the code, the fine gain and the
    pump current. A confirming run that finds the band wrong moves to the band
    that all measured bands predict.

    Returns the band, its frequencies at 256, 768 and 512, the fine gain (per
    volt of vprop - vcm) and the pump current.
    """
    target = setting.target
    band = setting.first_band(getattr(corner, "process", None))
    if band is None:
        survey, _, _ = ring_fit(corner, netlist, [(band, 512, 0) for band in setting.survey],
                                f"{setting.tag}/band_survey", setting, cycles=4)
        measured = dict(zip(setting.survey, survey))
        print("* band survey at code 512: " + ", ".join(f"band {band} {frequency / 1e9:.4f} GHz"
                                                        for band, frequency in measured.items()))
        band = next_band(measured, target)
    else:
        measured = {}
        print(f"* band search at N = {setting.ratio} starts at band {band}, from the band table of this process")
    tried = set()
    while band not in tried:
        tried.add(band)
        neighbour = min(band + 1, 31)
        settings = [(band, 512, 0), (neighbour, 512, 0), (band, 256, 0), (band, 768, 0), (band, 512, 1)]
        (middle, slower, low, high, raised), offsets, currents = ring_fit(corner, netlist, settings,
                                                                          f"{setting.tag}/band{band:02d}", setting)
        print(f"* band {band:2d}: {low / 1e9:.4f} GHz at 256, {middle / 1e9:.4f} GHz at 512, "
              f"{high / 1e9:.4f} GHz at 768; band {neighbour:2d} at 512: {slower / 1e9:.4f} GHz")
        measured[band] = middle
        if band < 31:
            measured[neighbour] = slower
        if middle >= target and (band == 31 or slower < target):
            offset = offsets[4] - offsets[0]
            if offset <= 0:
                raise BenchError(f"vprop did not rise with the pump's up switch on ({offset * 1e3:+.2f} mV)")
            print(f"* band {band:2d} with the pump up: {raised / 1e9:.4f} GHz, vprop {offset * 1e3:+.1f} mV, "
                  f"pump current {currents[4] * 1e6:.2f} uA")
            return band, low, high, middle, (raised - middle) / offset / middle, currents[4]
        band = next_band(measured, target)
    raise BenchError(f"the band search came back to band {band} without a decision")
