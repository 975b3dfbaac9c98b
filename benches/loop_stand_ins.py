# ----------------------------------------------------------------------------
# loop_stand_ins.py  Stand-in runs: settling and balance
# ----------------------------------------------------------------------------
"""Runs with the behavioural ring and dividers fitted to the open-loop transistor run."""

import numpy as np

import decks
import loop_measure
import measure
from gain_ladder import loop_ladder
from loop_runs import aligned_edges, simulate
from loop_settings import (ACQUISITION_CYCLES, BALANCE_HOLD, BALANCE_LIMIT, BALANCE_SHIFT, BALANCE_STEP,
                           BALANCE_WINDOW, BASELINE_WINDOW, BEHAVIOURAL, BRIDGE_EDGE, CLOSE_EDGE, DIRECTION_THRESHOLD,
                           EARLIEST_FB, FREQUENCY_STEP, LEAST_JUDGED, OPEN_LOOP_WINDOW, PERIOD, SETTLING_ERROR,
                           LADDER_WINDOWS, SHIFT_SETTLE, STEP, STEP_CYCLES, SWITCH_SETTLE, TRACKING_CYCLES)
from loop_waves import accumulator, clock_edges, closed_errors, gain_steps, integral_records, window_mean
from ngspice import BenchError, leaf_netlist


# ---------------------------------------------------------------- stand-ins
def stand_in_parameters(opened, timing, ratio, currents=None):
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
        "div_factor": ratio, "div_high": timing["high"],
        "div_base_rise": base_rise, "div_base_fall": base_fall,
        "div_fb_rise": rise - base_rise, "div_fb_fall": fall - base_fall,
        "div_fbb_fall": complement_fall - base_rise, "div_fbb_rise": complement_rise - base_fall,
    }
    return "\n".join(f".param {name}={value:.9g}" for name, value in values.items())


def stand_ins(corner, band, lock_code, opened, slope, lines, setting):
    """Stand-in ring and divider fitted to the open-loop run, and their fb edges at the settling run's preset.

    Returns the stand-in netlist, its parameters, the fb edges less the
    reference driver's delay, and the preset code.
    """
    netlist_text = leaf_netlist(corner, [name for name in BEHAVIOURAL if name not in decks.LEVELS])
    parameters = stand_in_parameters(opened, opened["timing"], setting.ratio)
    preset = int(round(lock_code)) - FREQUENCY_STEP

    # The stand-in deck's DAC and transconductor deliver slightly less current
    # into the fitted tail load than into the transistor ring (5 uA of 2 mA at
    # tt), so the frequency line is pinned to the stand-in deck's own currents
    # at the two codes of the open-loop run.
    low_code, high_code = opened["codes"]
    edges = [0.5e-9, 0.5e-9 + PERIOD, opened["switch"] + SWITCH_SETTLE + 0.05e-9]
    stop = float(f"{opened['switch'] + SWITCH_SETTLE + PERIOD + 0.3e-9:.6e}")
    folder, data = simulate(corner, netlist_text, BEHAVIOURAL, band, low_code, edges, stop, 10 ** 6, "settling_fit",
                            setting, parameters, switch=(opened["switch"], high_code))
    clk = clock_edges(folder)
    currents = []
    ratio = setting.ratio
    for first in (OPEN_LOOP_WINDOW, opened["switch"] + SWITCH_SETTLE):
        later = clk[clk >= first]
        if later.size < ratio + 1:
            raise BenchError(f"the stand-in ring stopped before {first * 1e9:.2f} ns")
        currents.append(window_mean(data, "i(v.xcg.vtail_sense)", later[0], later[ratio]))
    lines.append(f"* stand-in tail current {currents[0] * 1e6:.2f} uA at {low_code} and {currents[1] * 1e6:.2f} uA at "
                 f"{high_code}, against {opened['i_low'] * 1e6:.2f} and {opened['i_high'] * 1e6:.2f} uA on transistors")
    parameters = stand_in_parameters(opened, opened["timing"], ratio, currents)

    # fb timing of the stand-ins at the preset code
    edges = [0.5e-9 + index * PERIOD for index in range(3)]
    stop = float(f"{EARLIEST_FB + PERIOD + 0.3e-9:.6e}")
    folder, data = simulate(corner, netlist_text, BEHAVIOURAL, band, preset, edges, stop, 10 ** 6, "settling_open",
                            setting, parameters)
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
    lines.append(f"* stand-in ring at {preset}: {ratio / (later[ratio] - later[0]) / 1e9:.5f} GHz, "
                 f"{expected / 1e9:.5f} GHz on the line through the transistor deck's two codes")
    return netlist_text, parameters, fb, preset


# ---------------------------------------------------------------- settling run
# A run that ends at the step still needs the integral path's record of the
# last tracking cycle, which comes one reference edge after its phase error.
RECORD_TAIL = 2


def settling_cycles(step_at, step_cycles):
    """Reference edges of a settling run with step_cycles after the step at step_at."""
    if step_at < 1 or step_cycles < 0:
        raise BenchError(f"a settling run with its step at cycle {step_at} and {step_cycles} cycles after it")
    return step_at + max(step_cycles, RECORD_TAIL)


def settling(corner, band, lock_code, slope, stand, lines, setting, ladder, step_cycles=STEP_CYCLES):
    """Acquisition from FREQUENCY_STEP LSB below the lock code, the sequencer's gain ladder, then a phase step.

    ladder is the sequencer's ladder as gain_ladder.sequencer_ladder reads
    it. The wrapper holds its fixed rungs and then runs rtl/gain_ladder.sv on
    the detector's decisions, and the step comes after a ladder of
    LADDER_WINDOWS windows and TRACKING_CYCLES. Returns the figures of the
    run: lock_error (None unless the ladder reached tracking TRACKING_CYCLES
    or more before the step and every rung settled),
    wrong_direction, and the step_cycles after the step with the state before
    it. With no step cycles the run ends at the step.
    """
    netlist_text, parameters, fb, preset = stand
    tag = setting.tag
    exponent = setting.tracking_exponent
    fixed = loop_ladder(ladder.fixed, exponent)
    lines.append(f"* {tag} settling run: behavioural ring and dividers, every other block transistors; "
                 f"preset {preset} at acquisition gain, then "
                 + "".join(f"2^-{gain} for {cycles}, " for gain, cycles in fixed)
                 + "the gain ladder at " + ", ".join(f"2^-{min(gain, exponent)}" for gain in ladder.exponents)
                 + f", each rung {ladder.least} to {ladder.bound} cycles, the run covering "
                 f"{LADDER_WINDOWS} windows of {ladder.least} cycles, and 2^-{exponent} for "
                 f"{TRACKING_CYCLES} cycles or more")

    # acquisition, gear shift, fixed rungs, gain ladder to the tracking gain, step
    shift = ACQUISITION_CYCLES
    step_at = shift + ladder.covered(LADDER_WINDOWS) + TRACKING_CYCLES
    total = settling_cycles(step_at, step_cycles)
    edges = aligned_edges(fb, SETTLING_ERROR, total)
    # errors[k] belongs to edges[k + CLOSE_EDGE]
    edges = [edge + (STEP if step_cycles and index >= step_at + CLOSE_EDGE else 0.0)
             for index, edge in enumerate(edges)]
    stop = float(f"{edges[-1] + PERIOD / 2:.6e}")
    folder, data = simulate(corner, netlist_text, BEHAVIOURAL, band, preset, edges, stop, CLOSE_EDGE, "settling",
                            setting, parameters, tracking=0, shift=shift, ladder=fixed, climb=True)
    reference, errors = closed_errors(corner, data, edges)
    changes, times, values = accumulator(folder, data, reference, corner)
    records = integral_records(folder)
    for index, error in enumerate(errors):
        change = "" if changes[index] is None else f", accumulator {changes[index]:+.4f} LSB"
        lines.append(f"* {tag} settling cycle {index:3d}: phase error {error * 1e12:8.2f} ps{change}")
    lines += [f"* {tag} {line}" for line in gain_steps(folder)]

    # integral path in acquisition
    codes = [loop_measure.sample(times, values, edge) for edge in reference[1:shift + 2]]
    lines.append(f"* {tag} accumulator {codes[0]:.3f} at the first active edge, {max(codes):.3f} at most in "
                 f"acquisition, {loop_measure.sample(times, values, reference[shift + 3]):.3f} after the gear shift")
    # The accumulator change at edge shift - 1 comes with the gear shift, not
    # from a decision at acquisition gain, so it is not judged.
    acquisition = shift - 1
    wrong, judged, notes = loop_measure.wrong_direction(errors[:acquisition], changes[:acquisition], slope,
                                                        DIRECTION_THRESHOLD)
    lines += [f"* {tag} {note}" for note in notes]
    if judged < LEAST_JUDGED:
        raise BenchError(f"{judged} acquisition cycles over {DIRECTION_THRESHOLD * 1e12:.0f} ps at N = "
                         f"{setting.ratio}, {LEAST_JUDGED} or more needed to judge the integral path")
    lines.append(f"* {tag} wrong_direction_cycles from the settling run: {wrong} of {judged} acquisition cycles")

    # every rung judged on the detector's balance, then the tracking gain
    first_exponent = fixed[0][0] if fixed else min(ladder.exponents[0], exponent)
    try:
        rungs, end = loop_measure.ladder_rungs((folder / "loop.log").read_text(), shift + 1, first_exponent,
                                               step_at)
    except OSError as error:
        raise BenchError(f"no log of the settling run: {error}") from error
    climbed = end is not None and end[0] == "done" and end[1] <= step_at - TRACKING_CYCLES
    if climbed and len(rungs) != len(fixed) + len(ladder.exponents) + 1:
        raise BenchError(f"the settling run ran {len(rungs)} rungs to the step, where the sequencer runs "
                         f"{len(fixed)} fixed rungs, {len(ladder.exponents)} of its ladder and tracking")
    judged_rungs = [(gain, cycles, min(BALANCE_WINDOW, cycles)) for gain, cycles in rungs]
    held = loop_measure.held_response(data["time"], data["v(xcg.vprop)"], data["v(xcg.vcm)"],
                                      reference[1:][shift + SHIFT_SETTLE:])
    zero, gain = loop_measure.zero_error_response(errors[shift + SHIFT_SETTLE:], held)
    lines.append(f"* {tag} held vprop at zero phase error {zero * 1e3:+.4f} mV, {gain * 1e3 * 1e-12:.4f} mV per "
                 f"ps, so the pump balances at {-zero / gain * 1e12:+.2f} ps (settling run, tracking cycles)")
    result = {"step": errors[step_at:step_at + step_cycles], "zero": zero, "gain": gain, "settled": None,
              "lock_error": None, "wrong_direction": wrong}
    rungs_judged = loop_measure.ladder_settling(records, errors, judged_rungs, shift + 1, BALANCE_LIMIT)
    for index, rung in enumerate(rungs_judged):
        if climbed and index == len(rungs_judged) - 1:
            name = "tracking"
        elif index < len(fixed):
            name = f"fixed rung {index}"
        else:
            name = f"ladder rung {index - len(fixed)}"
        taken = ("unsettled" if rung["settled"] is None
                 else f"settled after {rung['settled']} of {rung['cycles']} cycles")
        lines.append(f"* {tag} {name} at 2^-{rung['exponent']}, cycles {rung['first']} to {rung['last']} "
                     f"({rung['cycles']} cycles): balance {rung['balance']:+.3f} over the last {rung['window']} "
                     f"cycles, {taken}; phase error {rung['mean'] * 1e12:+.2f} ps, ripple "
                     f"+-{rung['ripple'] * 1e12:.2f} ps, largest {rung['worst'] * 1e12:.2f} ps")
    unsettled = [index for index, rung in enumerate(rungs_judged) if rung["settled"] is None]
    final = rungs_judged[-1]
    if not climbed:
        ended = (f"the ladder reached tracking at cycle {end[1]}, fewer than {TRACKING_CYCLES} cycles before "
                 f"the step at cycle {step_at}" if end is not None
                 else f"the ladder had not reached tracking by the step at cycle {step_at}, after "
                 f"{LADDER_WINDOWS} windows")
        lines.append(f"* {tag} lock_error_ps not measured: {ended}")
        unsettled = unsettled or [len(rungs_judged) - 1]
    elif unsettled:
        lines.append(f"* {tag} lock_error_ps not measured: rungs {', '.join(map(str, unsettled))} ended with the "
                     f"detector's balance over {BALANCE_LIMIT}, so the accumulator was still moving")
    else:
        result["lock_error"] = final["worst"]
        lines.append(f"* {tag} lock_error_ps from the settling run: the largest error over cycles "
                     f"{final['last'] - final['window'] + 1} to {final['last']} at 2^-{exponent}, "
                     f"{final['worst'] * 1e12:.3f} ps")

    # baseline and integral path state at the step
    if unsettled or not step_cycles:
        return result
    baseline = errors[step_at - BASELINE_WINDOW:step_at]
    by_cycle = {record["cycle"]: record for record in records}
    if records[0]["cycle"] > step_at - BASELINE_WINDOW + 2 or step_at + 2 not in by_cycle:
        raise BenchError("the integral path records do not cover the cycles around the step")
    # The code decided at errors[n] drives the DAC from record n + 3 on.
    codes = [by_cycle[cycle]["code"] for cycle in range(step_at + 2, step_at - 2, -1)]
    code_mean = float(np.mean([by_cycle[cycle]["code"] for cycle in range(step_at - BASELINE_WINDOW + 3,
                                                                          step_at + 3)]))
    result.update(settled=float(np.mean(baseline)), code=by_cycle[step_at + 1]["accumulator"],
                  state=dict(error_s=float(np.mean(baseline)), accumulator=by_cycle[step_at + 1]["accumulator"],
                             residue=by_cycle[step_at + 2]["residue"], codes=tuple(codes), code_mean=code_mean))
    lines.append(f"* {tag} settling run holds {np.mean(baseline) * 1e12:+.2f} ps before the step at accumulator "
                 f"{result['code']:.4f}, mean code {code_mean:.3f}, against the lock code {lock_code:.2f} of the "
                 f"open-loop transistor run")
    return result


# ---------------------------------------------------------------- balance run
def balance_run(corner, band, preset, stand, scale, lines, setting):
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
                       setting, parameters)
    reference, errors = closed_errors(corner, data, edges)
    held = loop_measure.held_response(data["time"], data["v(xcg.vprop)"], data["v(xcg.vcm)"], reference[1:])
    for index, (error, value) in enumerate(zip(errors, held)):
        lines.append(f"* balance cycle {index:2d}: phase error {error * 1e12:8.2f} ps, held vprop {value * 1e3:+.3f} mV")
    zero, gain = loop_measure.zero_error_response(errors, held)
    lines.append(f"* held vprop at zero phase error {zero * 1e3:+.4f} mV, {gain * 1e3 * 1e-12:.4f} mV per ps, "
                 f"so the pump balances at {-zero / gain * 1e12:+.2f} ps (balance run)")
    return zero, gain
