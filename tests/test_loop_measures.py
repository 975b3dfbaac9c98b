# ----------------------------------------------------------------------------
# test_loop_measures.py  Known-answer tests of the loop bench judgements
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 4e-9


# ---------------------------------------------------------------- accumulator
def accumulator_run(steps):
    """Reference edges every 4 ns and an accumulator that moves by steps[i] at rising edge i + 1."""
    reference = np.arange(len(steps) + 1) * PERIOD + 1e-9
    falling = reference + PERIOD / 2
    times = np.concatenate(([0.0], reference[1:] + 30e-12))
    values = 300.0 + np.concatenate(([0.0], np.cumsum(steps)))
    return times, values, reference, falling


def test_accumulator_changes_known_answer():
    steps = [1.0, -1.0, 0.25, 0.0, -0.5]
    times, values, reference, falling = accumulator_run(steps)
    changes = loop_measure.accumulator_changes(times, values, reference, falling)
    # the change an edge causes lands at the following rising edge
    assert changes[:-1] == pytest.approx(steps)
    assert changes[-1] is None


def test_accumulator_changes_are_not_taken_from_the_wrong_edge():
    steps = [0.0, 2.0, 0.0, 0.0]
    times, values, reference, falling = accumulator_run(steps)
    changes = loop_measure.accumulator_changes(times, values, reference, falling)
    assert changes[0] == pytest.approx(0.0) and changes[1] == pytest.approx(2.0)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short"])
def test_accumulator_changes_refuse_garbled_input(garble):
    times, values, reference, falling = accumulator_run([1.0, 1.0, 1.0])
    if garble == "nan":
        values[2] = math.nan
    elif garble == "backwards":
        times = times[::-1]
    else:
        values = values[:-1]
    with pytest.raises(MeasureError):
        loop_measure.accumulator_changes(times, values, reference, falling)


# ---------------------------------------------------------------- integral direction
ERRORS = np.array([30e-12, 20e-12, -25e-12, 3e-12, -18e-12, 16e-12])
RIGHT = [1.0, 1.0, -1.0, -1.0, -1.0, 1.0]


def test_wrong_direction_known_answer():
    wrong, judged, notes = loop_measure.wrong_direction(ERRORS, RIGHT, 1.6e6, 15e-12)
    assert (wrong, judged) == (0, 5)
    changes = list(RIGHT)
    changes[2] = 1.0
    wrong, judged, notes = loop_measure.wrong_direction(ERRORS, changes, 1.6e6, 15e-12)
    assert (wrong, judged) == (1, 5) and "cycle 2" in notes[0]


def test_wrong_direction_catches_a_swapped_sign():
    wrong, judged, _ = loop_measure.wrong_direction(ERRORS, [-change for change in RIGHT], 1.6e6, 15e-12)
    assert wrong == judged == 5
    # a DAC that slows the ring as the code rises reverses the right direction
    wrong, _, _ = loop_measure.wrong_direction(ERRORS, RIGHT, -1.6e6, 15e-12)
    assert wrong == 5


def test_wrong_direction_counts_a_stuck_accumulator():
    wrong, judged, _ = loop_measure.wrong_direction(ERRORS, [0.0] * 6, 1.6e6, 15e-12)
    assert wrong == judged == 5


def test_wrong_direction_threshold_and_missing_cycles():
    _, judged, _ = loop_measure.wrong_direction(ERRORS, RIGHT, 1.6e6, 5e-12)
    assert judged == 5
    _, judged, _ = loop_measure.wrong_direction(ERRORS, [None] * 5 + [1.0], 1.6e6, 15e-12)
    assert judged == 1


@pytest.mark.parametrize("changes, slope", [(RIGHT[:-1], 1.6e6), (RIGHT, 0.0), (RIGHT[:-1] + [math.nan], 1.6e6)])
def test_wrong_direction_refuses_garbled_input(changes, slope):
    with pytest.raises(MeasureError):
        loop_measure.wrong_direction(ERRORS, changes, slope, 15e-12)


# ---------------------------------------------------------------- pump
def pump_run(errors, gain=0.12e9, zero=0.3e-3):
    """vprop - vcm that holds zero + gain x error through the window after each edge."""
    reference = np.arange(len(errors)) * PERIOD + 1e-9
    time = np.arange(0.0, reference[-1] + 2e-9, 5e-12)
    vprop = np.full(time.size, 0.35)
    for edge, error in zip(reference, errors):
        inside = (time > edge - 0.2e-9) & (time < edge + 1.5e-9)
        vprop[inside] += zero + gain * error
    return time, vprop, np.full(time.size, 0.35), reference


def test_held_response_and_zero_error_fit_known_answer():
    errors = np.array([25e-12, 20e-12, 15e-12, -25e-12, -20e-12, -16e-12])
    time, vprop, vcm, reference = pump_run(errors)
    held = loop_measure.held_response(time, vprop, vcm, reference)
    assert held == pytest.approx(0.3e-3 + 0.12e9 * errors, abs=1e-7)
    zero, gain = loop_measure.zero_error_response(errors, held)
    assert zero == pytest.approx(0.3e-3, abs=1e-6) and gain == pytest.approx(0.12e9, rel=1e-3)


def test_zero_error_fit_refuses_a_falling_response_and_a_narrow_span():
    errors = np.array([25e-12, 10e-12, -25e-12])
    with pytest.raises(MeasureError):
        loop_measure.zero_error_response(errors, -0.1e9 * errors)
    with pytest.raises(MeasureError):
        loop_measure.zero_error_response(np.array([1e-12, 2e-12, 3e-12]), np.array([1e-4, 2e-4, 3e-4]))


def test_wrong_sign_subtracts_the_zero_error_response():
    errors = np.array([25e-12, 20e-12, 8e-12, -25e-12, -20e-12, -8e-12])
    held = 0.6e-3 + 0.02e9 * errors
    # against zero every cycle reads positive, so the early ones look wrong
    wrong, judged, _ = loop_measure.wrong_sign(errors, held, 0.0, 5e-12)
    assert (wrong, judged) == (3, 6)
    wrong, judged, _ = loop_measure.wrong_sign(errors, held, 0.6e-3, 5e-12)
    assert (wrong, judged) == (0, 6)


def test_wrong_sign_catches_a_swapped_pump():
    errors = np.array([25e-12, 20e-12, -25e-12, -20e-12, 12e-12])
    wrong, judged, _ = loop_measure.wrong_sign(errors, 0.6e-3 - 0.05e9 * errors, 0.6e-3, 5e-12)
    assert wrong == judged == 5


def test_wrong_sign_counts_a_dead_pump():
    errors = np.array([25e-12, 20e-12, -25e-12, -20e-12, 12e-12])
    wrong, judged, _ = loop_measure.wrong_sign(errors, np.full(5, 0.6e-3), 0.6e-3, 5e-12)
    assert wrong == judged == 5


@pytest.mark.parametrize("garble", ["nan", "short", "window"])
def test_pump_judgement_refuses_garbled_input(garble):
    errors = np.array([25e-12, -25e-12, 20e-12])
    time, vprop, vcm, reference = pump_run(errors)
    with pytest.raises(MeasureError):
        if garble == "nan":
            vprop[100] = math.nan
            loop_measure.held_response(time, vprop, vcm, reference)
        elif garble == "short":
            loop_measure.wrong_sign(errors, np.zeros(2), 0.0, 5e-12)
        else:
            loop_measure.held_response(time[:-200], vprop[:-200], vcm[:-200], reference)


# ---------------------------------------------------------------- divider
def ring_edges(periods=120, period=200e-12):
    return np.arange(periods) * period + 10e-12


def divider_run(high=10, rise=36e-12, fall=30e-12, complement=(-2.5e-12, -2.7e-12)):
    clk = ring_edges()
    starts = clk[::20][:-1]
    fb_rise = starts + rise
    fb_fall = clk[10::20][:fb_rise.size] + fall + (high - 10) * 200e-12
    return clk, fb_rise, fb_fall, fb_fall + complement[1], fb_rise + complement[0]


def test_count_errors_known_answer():
    clk = ring_edges()
    fb = clk[::20] + 36e-12
    assert loop_measure.count_errors(clk, fb, 0.0, 20)[:2] == (0, 5)
    short = np.delete(fb, 2)
    short = np.insert(short, 2, clk[39] + 36e-12)
    errors, periods, notes = loop_measure.count_errors(clk, short, 0.0, 20)
    assert (errors, periods) == (2, 5) and "19" in notes[0] and "21" in notes[1]


def test_count_errors_refuses_a_stopped_clock_and_garbled_edges():
    clk = ring_edges()
    fb = clk[::20] + 36e-12
    with pytest.raises(MeasureError):
        loop_measure.count_errors(clk[:70], fb, 0.0, 20)
    with pytest.raises(MeasureError):
        loop_measure.count_errors(clk, np.array([fb[0], math.nan, fb[2]]), 0.0, 20)
    with pytest.raises(MeasureError):
        loop_measure.count_errors(clk, fb, 1.0, 20)


def test_divider_timing_known_answer():
    timing = loop_measure.divider_timing(*divider_run(), 0.0)
    assert timing["rise"] == pytest.approx(36e-12) and timing["fall"] == pytest.approx(30e-12)
    assert timing["high"] == 10 and timing["duty"] == pytest.approx((2000e-12 - 6e-12) / 4000e-12)
    assert timing["fbb_fall"] == pytest.approx(-2.5e-12) and timing["fbb_rise"] == pytest.approx(-2.7e-12)


def test_divider_timing_tells_rise_from_fall():
    timing = loop_measure.divider_timing(*divider_run(high=11, rise=30e-12, fall=45e-12), 0.0)
    assert timing["high"] == 11 and timing["rise"] == pytest.approx(30e-12)
    assert timing["fall"] == pytest.approx(45e-12)


def test_divider_timing_refuses_a_far_complement_and_garbled_edges():
    with pytest.raises(MeasureError):
        loop_measure.divider_timing(*divider_run(complement=(-80e-12, 0.0)), 0.0)
    clk, fb_rise, fb_fall, fbb_rise, fbb_fall = divider_run()
    with pytest.raises(MeasureError):
        loop_measure.divider_timing(clk, fb_rise, fb_fall[:1], fbb_rise, fbb_fall, 0.0)
    fb_rise[2] = math.nan
    with pytest.raises(MeasureError):
        loop_measure.divider_timing(clk, fb_rise, fb_fall, fbb_rise, fbb_fall, 0.0)


# ---------------------------------------------------------------- settling and agreement
def test_settled_cycles_known_answer():
    errors = np.array([25.0, 15.0, 8.0, 4.0, 3.5, 3.2, 3.0]) * 1e-12
    assert loop_measure.settled_cycles(errors) == 3
    with pytest.raises(MeasureError):
        loop_measure.settled_cycles(errors[:5])


def decay(ratio, cycles=24, step=-40e-12, settled=2e-12):
    return settled + step * ratio ** np.arange(cycles)


def test_agreement_known_answer_and_factor_of_two():
    measured = decay(0.85)
    assert loop_measure.agreement(measured, measured + 5e-12, 2e-12, 7e-12) == pytest.approx(0.0, abs=1e-9)
    # one sequence with a known difference: 10% of the measured response everywhere
    assert loop_measure.agreement(measured, 2e-12 + 1.1 * (measured - 2e-12), 2e-12, 2e-12) == pytest.approx(10.0)
    # a model with half the loop gain (0.925 a cycle against 0.85) is far outside 20%
    assert loop_measure.agreement(measured, decay(0.925), 2e-12, 2e-12) > 40
    # unequal sequences in both orders differ, because the measured RMS divides
    forward = loop_measure.agreement(measured, decay(0.8), 2e-12, 2e-12)
    backward = loop_measure.agreement(decay(0.8), measured, 2e-12, 2e-12)
    assert forward != pytest.approx(backward) and 5 < forward < 30


def test_agreement_refuses_flat_short_and_garbled_input():
    with pytest.raises(MeasureError):
        loop_measure.agreement(np.full(24, 2e-12), decay(0.85), 2e-12, 2e-12)
    with pytest.raises(MeasureError):
        loop_measure.agreement(decay(0.85)[:20], decay(0.85), 2e-12, 2e-12)
    garbled = decay(0.85)
    garbled[3] = math.nan
    with pytest.raises(MeasureError):
        loop_measure.agreement(garbled, decay(0.85), 2e-12, 2e-12)
    with pytest.raises(MeasureError):
        loop_measure.agreement(decay(0.85), decay(0.85), math.nan, 2e-12)


# ---------------------------------------------------------------- integral path records
def record_line(cycle, tracking, k, accumulator, residue=0, code=None):
    code = int(accumulator) // 1024 if code is None else code
    return (f"integral_path_cosim: cycle {cycle} tracking {tracking} k {k} accumulator {accumulator} "
            f"residue {residue} code {code}")


def test_cosim_records_known_answer():
    log = "\n".join(["ngspice header", "integral_path_cosim: code 360, k 8",
                     record_line(1, 0, 0, 368640, 0, 360), record_line(2, 1, 4, 369152, 512, 361)])
    records = loop_measure.cosim_records(log)
    assert [record["cycle"] for record in records] == [1, 2]
    assert records[1]["accumulator"] == pytest.approx(360.5)
    assert records[1]["residue"] == pytest.approx(0.5)
    assert (records[0]["tracking"], records[1]["tracking"], records[1]["k"], records[1]["code"]) == (False, True, 4, 361)


@pytest.mark.parametrize("log", [
    "no records at all",
    record_line(1, 0, 0, 368640) + "\n" + "integral_path_cosim: cycle 2 tracking 1 k 4 accumulator x",
    record_line(1, 0, 0, 368640) + "\n" + record_line(3, 0, 0, 368640),
    record_line(1, 0, 0, 368640) + "\n" + record_line(1, 0, 0, 368640),
])
def test_cosim_records_refuse_garbled_logs(log):
    with pytest.raises(MeasureError):
        loop_measure.cosim_records(log)


def records_of(values, exponents):
    return [{"cycle": index + 1, "tracking": exponent > 0, "k": exponent, "accumulator": value,
             "residue": 0.0, "code": 300} for index, (value, exponent) in enumerate(zip(values, exponents))]


def walk(decisions, exponent, start=300.0):
    """Accumulator before a rung and after each decision (+1 up, -1 down) at 2^-exponent."""
    return list(start + np.concatenate(([0.0], np.cumsum(decisions))) * 2.0 ** -exponent)


def dither(cycles):
    return [1, 1, -1, -1] * (cycles // 4)


def test_rung_balance_known_answer_in_both_directions():
    # 12 of 16 decisions up is a net 8 of 16
    decisions = [1, 1, 1, -1] * 4
    assert loop_measure.rung_balance(walk(decisions, 8), 8, 16, 0.5) == (pytest.approx(0.5), 16)
    assert loop_measure.rung_balance(walk([-d for d in decisions], 8), 8, 16, 0.5) == (pytest.approx(-0.5), 16)
    # the same moves read at twice the gain are half the balance
    assert loop_measure.rung_balance(walk(decisions, 8), 7, 16, 0.5)[0] == pytest.approx(0.25)


def test_accumulator_still_moving_at_the_tracking_gain_fails():
    # 1/256 LSB every cycle for 32 cycles: two 16-cycle means differ by 0.0625 LSB only
    balance, settled = loop_measure.rung_balance(walk([1] * 32, 8), 8, 16, 0.5)
    assert balance == pytest.approx(1.0)
    assert settled is None
    balance, settled = loop_measure.rung_balance(walk([-1] * 32, 10), 10, 32, 0.5)
    assert balance == pytest.approx(-1.0)
    assert settled is None


def test_rung_cut_short_while_moving_fails():
    # 2^-4 for the sequencer's 32 cycles, 24 of them still walking up
    balance, settled = loop_measure.rung_balance(walk([1] * 24 + dither(8), 4), 4, 16, 0.5)
    assert balance == pytest.approx(0.5) and settled == 32
    balance, settled = loop_measure.rung_balance(walk([1] * 28 + dither(4), 4), 4, 16, 0.5)
    assert balance == pytest.approx(0.75) and settled is None


def test_settled_rung_passes_and_gives_its_cycles():
    # 12 cycles walking down, then dithering: every window from cycle 18 on is within 0.5
    balance, settled = loop_measure.rung_balance(walk([-1] * 12 + dither(20), 6), 6, 16, 0.5)
    assert balance == pytest.approx(0.0)
    assert settled == 18


def test_settled_limit_cycle_passes_a_window_of_the_lock_detector():
    # runs of 20 decisions each way: a 16-cycle window sits inside one run, 32 cycles hold both
    decisions = [1] * 12 + [-1] * 20
    assert loop_measure.rung_balance(walk(decisions, 6), 6, 32, 0.5) == (pytest.approx(-0.25), 32)
    assert loop_measure.rung_balance(walk(decisions, 6), 6, 16, 0.5) == (pytest.approx(-1.0), None)


@pytest.mark.parametrize("values, exponent, window, limit", [
    ([300.0, math.nan] * 17, 8, 16, 0.5),
    ([300.0] * 10, 8, 16, 0.5),
    ([], 8, 16, 0.5),
    ("garbage", 8, 16, 0.5),
    ([300.0] * 33, 0, 16, 0.5),
    ([300.0] * 33, 8, 16, 0.0),
])
def test_rung_balance_refuses_garbled_or_short_input(values, exponent, window, limit):
    with pytest.raises(MeasureError):
        loop_measure.rung_balance(values, exponent, window, limit)


def ladder_run(decisions_by_rung, shift=4):
    """Records from the loop closing: shift acquisition cycles, then each rung's (exponent, decisions)."""
    values, exponents = [300.0] * shift, [0] * shift
    for exponent, decisions in decisions_by_rung:
        moved = walk(decisions, exponent, values[-1])[1:]
        values += moved
        exponents += [exponent] * len(moved)
    return records_of(values, exponents)


def test_ladder_settling_judges_every_rung():
    rungs = [(2, 24, 16), (4, 32, 16), (8, 32, 32)]
    records = ladder_run([(2, [1] * 4 + dither(20)), (4, dither(32)), (8, [1] * 32)])
    errors = np.concatenate((np.zeros(4 + 24 + 32), np.linspace(-3e-12, 3e-12, 32))) + 10e-12
    judged = loop_measure.ladder_settling(records, errors, rungs, 5, 0.5)
    assert [rung["exponent"] for rung in judged] == [2, 4, 8]
    assert [(rung["first"], rung["last"]) for rung in judged] == [(5, 28), (29, 60), (61, 92)]
    assert [rung["settled"] for rung in judged] == [16, 16, None]
    assert judged[2]["balance"] == pytest.approx(1.0)
    assert judged[0]["mean"] == pytest.approx(10e-12)
    assert judged[2]["ripple"] == pytest.approx(3e-12)
    assert judged[2]["worst"] == pytest.approx(13e-12)


def test_ladder_settling_refuses_a_wrong_gain_or_missing_records():
    rungs = [(4, 32, 16), (8, 32, 32)]
    records = ladder_run([(4, dither(32)), (6, dither(32))])
    errors = np.zeros(68)
    with pytest.raises(MeasureError):
        loop_measure.ladder_settling(records, errors, rungs, 5, 0.5)
    records = ladder_run([(4, dither(32)), (8, dither(32))])
    with pytest.raises(MeasureError):
        loop_measure.ladder_settling(records[:50], errors, rungs, 5, 0.5)
    with pytest.raises(MeasureError):
        loop_measure.ladder_settling(records, errors[:40], rungs, 5, 0.5)
    with pytest.raises(MeasureError):
        loop_measure.ladder_settling(records, errors, [], 5, 0.5)


def test_settled_error_known_answer():
    errors = np.array([-6.0, -4.0, -5.0, -3.0]) * 1e-12
    mean, ripple, worst = loop_measure.settled_error(errors)
    assert mean == pytest.approx(-4.5e-12)
    assert ripple == pytest.approx(1.5e-12)
    assert worst == pytest.approx(6e-12)
    # the largest magnitude is found whichever sign it has
    assert loop_measure.settled_error(-errors)[2] == pytest.approx(6e-12)
    assert loop_measure.settled_error(errors[::-1])[:2] == pytest.approx((mean, ripple))


@pytest.mark.parametrize("errors", [[1e-12], [1e-12, math.nan], "garbled"])
def test_settled_error_refuses_short_or_garbled_input(errors):
    with pytest.raises(MeasureError):
        loop_measure.settled_error(errors)


def ladder_log(*lines):
    return "\n".join(["integral_path_cosim: cycle 5 tracking 1 k 2 accumulator 0 residue 0 code 0", *lines])


def test_ladder_rungs_known_answer():
    log = ladder_log("integral_path_cosim: gain step at cycle 20 to k 4",
                     '"integral_path_cosim: gain step at cycle 52 to k 8"',
                     "integral_path_cosim: gain step at cycle 116 to k 8",
                     "integral_path_cosim: ladder done at cycle 116")
    assert loop_measure.ladder_rungs(log, 5, 2, 150) == ([(2, 16), (4, 32), (8, 64), (8, 34)], ("done", 116))
    rungs, end = loop_measure.ladder_rungs(log, 5, 2, 100)
    assert rungs == [(2, 16), (4, 32), (8, 48)] and end is None


def test_ladder_rungs_unfinished():
    log = ladder_log("integral_path_cosim: gain step at cycle 20 to k 4")
    assert loop_measure.ladder_rungs(log, 5, 2, 60) == ([(2, 16), (4, 40)], None)


@pytest.mark.parametrize("lines, last", [
    (["integral_path_cosim: gain step at cycle 20 to k x"], 100),
    (["integral_path_cosim: gain step at cycle 52 to k 8", "integral_path_cosim: gain step at cycle 20 to k 4"], 100),
    (["integral_path_cosim: gain step at cycle 20 to k 4", "integral_path_cosim: gain step at cycle 20 to k 6"], 100),
    (["integral_path_cosim: gain step at cycle 3 to k 4"], 100),
    (["integral_path_cosim: gain step at cycle 20 to k 4", "integral_path_cosim: ladder done at cycle 30"], 100),
    (["integral_path_cosim: ladder done at cycle"], 100),
    (["integral_path_cosim: gain step at cycle 20 to k 4", "integral_path_cosim: ladder done at cycle 20",
      "integral_path_cosim: ladder failed at cycle 40 at k 4"], 100),
    (["integral_path_cosim: gain step at cycle 20 to k 4", "integral_path_cosim: ladder failed at cycle 148 at k 4"],
     200),
    ([], 4),
])
def test_ladder_rungs_refuse_garbled_steps(lines, last):
    with pytest.raises(MeasureError):
        loop_measure.ladder_rungs(ladder_log(*lines), 5, 2, last)
