# ----------------------------------------------------------------------------
# loop_stand_ins.py  Stand-in runs: settling and balance
# ----------------------------------------------------------------------------
"""Runs with the behavioural ring and dividers fitted to the open-loop transistor run."""

import numpy as np

import decks
import loop_measure
import measure
from loop_runs import aligned_edges, simulate
from loop_settings import (ACQUISITION_CYCLES, BALANCE_HOLD, BALANCE_SHIFT, BALANCE_STEP, BEHAVIOURAL, BRIDGE_EDGE,
                           CLOSE_EDGE, DIRECTION_THRESHOLD, EARLIEST_FB, FREQUENCY_STEP, LADDER, LEAST_JUDGED,
                           OPEN_LOOP_WINDOW, PERIOD, RATIO, SETTLED_LIMIT, SETTLED_WINDOW, SETTLING_CAP, SETTLING_ERROR,
                           SHIFT_SETTLE, STEP, STEP_CYCLES, SWITCH_SETTLE, TRACKING_EXPONENT)
from loop_waves import accumulator, clock_edges, closed_errors, gain_steps, integral_records, window_mean
from ngspice import BenchError, leaf_netlist


# ---------------------------------------------------------------- stand-ins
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


# ---------------------------------------------------------------- settling run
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
