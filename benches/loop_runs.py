# ----------------------------------------------------------------------------
# loop_runs.py  Whole-deck runs of the loop bench
# ----------------------------------------------------------------------------
"""The start of every loop deck, the open-loop run and the transistor run."""

import re

import numpy as np

import decks
import loop_measure
import measure
from loop_comparison import model_beside
from loop_decks import loop_deck, start_levels
from loop_ring import running_tail, tail_voltage
from loop_settings import (CLOSE_EDGE, EARLIEST_FB, EARLY_STEP, GATE_WINDOW, LATE_START, LEAST_JUDGED, OPEN_LOOP_WINDOW,
                           PERIOD, PROBE_TAIL, REFERENCE, SETTLED_DRIFT, SIGN_THRESHOLD, SWITCH_SETTLE, WAVES)
from loop_waves import accumulator, closed_errors, integral_records, window_mean
from ngspice import LEDGER, BenchError, first_point, raw_point, solved


# ---------------------------------------------------------------- start
def started(corner, netlist_text, stand_ins, band, code, folder, name, setting):
    """.ic lines of the slow blocks at the preset code, and the sub-deck's gate line voltage."""
    tail = tail_voltage(band, code)
    subdeck = decks.start_subdeck(corner, netlist_text, stand_ins, code, tail, setting.icp_code,
                                  f"loop start, {name}, N = {setting.ratio}")
    watched = [f"v({decks.GATE_LINE})", "i(v.xcg.vrest_tail)"]
    LEDGER.run(subdeck, folder, "start", label=f"{setting.tag}/{name} (start)",
               runner=lambda deck, place, label: solved(deck, place, label, "start.raw", watched))
    values = first_point(folder / "start.raw")
    LEDGER.run(decks.start_transient(subdeck, values), folder, "start_jump",
               label=f"{setting.tag}/{name} (start_jump)")
    jumped = raw_point(folder / "jump.raw", -1)
    gate_vector = f"v({decks.GATE_LINE})"
    gate = values[gate_vector]
    print(f"* run {setting.tag}/{name}: started at code {code} from the slow blocks' operating point, tail held at "
          f"{tail * 1e3:.2f} mV, DAC gate line {gate * 1e3:.3f} mV, {(jumped[gate_vector] - gate) * 1e3:+.3f} mV "
          f"after the sub-deck's own start, set against it", flush=True)
    kick = re.findall(r"v\(([^)]+)\)", decks.ring_start("xcg.xring"))
    levels = start_levels(corner, band, values, tail, setting, "ring_oscillator" in stand_ins)
    conditions = decks.start_conditions(decks.compensated(values, jumped), levels, kick)
    return conditions, gate


def start_probe(corner, netlist_text, setting):
    """The start sub-deck at code 512 with the tail at PROBE_TAIL, solved only for its node shunt.

    ngspice.solved keeps the weakest shunt that converged for the name start,
    and every later start sub-deck of the bench begins from it.
    """
    folder = corner.folder / "loop" / "start_probe"
    subdeck = decks.start_subdeck(corner, netlist_text, (), 512, PROBE_TAIL, setting.icp_code,
                                  "loop start, node shunt probe")
    LEDGER.run(subdeck, folder, "start", runner=lambda deck, place, label: solved(deck, place, label, "start.raw"))


def simulate(corner, netlist_text, stand_ins, band, code, edges, stop, close_edge, name, setting, parameters="",
             **logic_options):
    """One loop deck at the ratio of setting, started with uic from the slow blocks' operating point at its preset code."""
    folder = corner.folder / "loop" / setting.tag / name
    folder.mkdir(parents=True, exist_ok=True)
    start, gate = started(corner, netlist_text, stand_ins, band, code, folder, name, setting)
    deck = loop_deck(corner, netlist_text, stand_ins, band, code, edges, stop, close_edge, name, setting, parameters,
                     start=start, **logic_options)
    log = LEDGER.run(deck, folder, "loop", label=f"{setting.tag}/{name} (loop)")
    if "integral_path_cosim: code" not in log:
        raise BenchError(f"d_cosim did not load the integral path in {name}; see {folder / 'loop.log'}")
    gate_wave = f"v({decks.GATE_LINE})"
    names = WAVES + [gate_wave] + ([] if "ring_oscillator" in stand_ins else ["v(xcg.clk)"])
    data = measure.read_wrdata(folder / "waves.txt", names)
    measure.require_end(data["time"], stop, name)
    after = window_mean(data, gate_wave, *GATE_WINDOW)
    last = window_mean(data, gate_wave, stop - 1.0e-9, stop)
    print(f"* run {setting.tag}/{name}: DAC gate line {after * 1e3:.3f} mV over {GATE_WINDOW[0] * 1e9:.1f} to "
          f"{GATE_WINDOW[1] * 1e9:.1f} ns ({(after - gate) * 1e3:+.3f} mV against the sub-deck), "
          f"{last * 1e3:.3f} mV in the last ns", flush=True)
    return folder, data


# ---------------------------------------------------------------- open-loop run
def open_loop(corner, netlist, band, low_code, high_code, setting):
    """The whole deck with the pump never enabled, at low_code and then at high_code.

    Each frequency is taken over N ring periods, one fb period, from
    OPEN_LOOP_WINDOW at low_code and from SWITCH_SETTLE after the code switch
    at high_code. Each window holds one reference edge near its start, with
    the disturbance it brings. A whole fb period also cancels any pattern of
    the divider's periods. The logic loads a code only on a
    rising clock, so the switch falls while the reference is low.
    """
    switch = OPEN_LOOP_WINDOW + PERIOD + 0.05e-9
    edges = [0.5e-9, 0.5e-9 + PERIOD, switch + SWITCH_SETTLE + 0.05e-9]
    stop = float(f"{switch + SWITCH_SETTLE + PERIOD + 0.3e-9:.6e}")
    folder, data = simulate(corner, netlist, (), band, low_code, edges, stop, 10 ** 6, "open_loop", setting,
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
        ratio = setting.ratio
        if later.size < ratio + 1:
            raise BenchError(f"fewer than {ratio + 1} ring edges after {first * 1e9:.2f} ns in the open-loop run")
        start, end = clk[later[0]], clk[later[0] + ratio]
        result[f"f_{key}"] = ratio / (end - start)
        result[f"v_{key}"] = window_mean(data, "v(xcg.tail)", start, end)
        result[f"i_{key}"] = window_mean(data, "i(v.xcg.vtail_sense)", start, end)
    running_tail["deck"].update({(band, low_code): result["v_low"], (band, high_code): result["v_high"]})
    result["fb"] = fb_rise[fb_rise < switch] - driver
    result["timing"] = loop_measure.divider_timing(clk, fb_rise, fb_fall, fbb_rise, fbb_fall, 1.0e-9)
    return result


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


# ---------------------------------------------------------------- transistor run
def transistor_cycles(corner, netlist, band, preset, fb, slope, zero, balance, lines, segments, name, blocks, setting):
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
    folder, data = simulate(corner, netlist, (), band, preset, edges, stop, CLOSE_EDGE, name, setting)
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
        model_beside(blocks(), errors, integral_records(folder), segments, balance, lines, name, setting.ratio)
    except (BenchError, measure.MeasureError) as error:
        lines.append(f"* no model beside the {name} run: {error}")

    miscounts, periods, notes = loop_measure.count_errors(clk, fb_edges, reference[1], setting.ratio)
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
