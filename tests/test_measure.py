# ----------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(frequency, duty=0.5, stop=10e-9, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


# ---------------------------------------------------------------- files
def test_read_wrdata_columns():
    data = measure.read_wrdata(CASES / "wave_clock.txt", ["v(clk)", "v(ref)"])
    assert data["v(clk)"][1] == 0.7 and data["v(ref)"][2] == 0.7
    assert data["time"][-1] == pytest.approx(4e-10)


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "absent.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["v(clk)"])


def test_read_wrdata_rejects_missing_column():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wave_clock.txt", ["v(fb)"])


def test_require_end():
    measure.require_end(np.array([0, 1e-9]), 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.require_end(np.array([0, 0.5e-9]), 1e-9)


# ---------------------------------------------------------------- edges
def test_edge_times_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.7, 0.7, 0.0])
    assert measure.edge_times(time, voltage, 0.35) == pytest.approx([0.5])
    assert measure.edge_times(time, voltage, 0.35, rising=False) == pytest.approx([2.5])


def test_edge_times_rejects_nan():
    with pytest.raises(measure.MeasureError):
        measure.edge_times([0, 1, 2], [0, float("nan"), 1], 0.5)


def test_frequency_of_a_known_clock():
    time, voltage = square(5e9)
    edges = measure.edge_times(time, voltage, 0.35)
    assert measure.frequency(edges) == pytest.approx(5e9, rel=1e-4)
    halved = measure.frequency(edges[::2])
    assert halved == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])


def clock_crossings(frequency, stop, delay=0.0):
    time, clk = square(frequency, stop=stop, delay=delay)
    clkb = 0.7 - clk
    return [measure.edge_times(time, wave, 0.35, rising) for wave in (clk, clkb) for rising in (True, False)]


def test_crossing_frequency_known_clock():
    crossings = clock_crossings(4e9, 5e-9, delay=37e-12)
    assert measure.crossing_frequency(crossings, 1e-9, 1.5625e-9) == pytest.approx(4e9, rel=1e-3)
    assert measure.crossing_frequency(crossings[:1], 1e-9, 4e-9, periods=4) == pytest.approx(4e9, rel=1e-3)


def test_crossing_frequency_takes_the_last_periods():
    # 2 GHz up to 2 ns, then 4 GHz: the window's last two periods read 4 GHz, not the mean
    slow = np.arange(0.1e-9, 2e-9, 0.5e-9)
    fast = slow[-1] + np.arange(1, 8) * 0.25e-9
    edges = np.concatenate([slow, fast])
    assert measure.crossing_frequency([edges], 0.0, 3e-9) == pytest.approx(4e9, rel=1e-6)
    assert measure.crossing_frequency([edges], 0.0, 1.7e-9) == pytest.approx(2e9, rel=1e-6)


def test_crossing_frequency_needs_distinct_phases():
    # clk and clkb cross together, so a window of 2.4 periods starting just
    # after their crossings holds two periods of no type; eight stage phases do
    time, clk = square(1e9, stop=6e-9, delay=0.05e-9)
    pair = [measure.edge_times(time, wave, 0.35, rising) for wave in (clk, 0.7 - clk) for rising in (True, False)]
    with pytest.raises(measure.MeasureError):
        measure.crossing_frequency(pair, 1.06e-9, 3.46e-9)
    stages = []
    for stage in range(4):
        time, wave = square(1e9, stop=6e-9, delay=0.05e-9 + stage * 0.125e-9)
        stages += [measure.edge_times(time, wave, 0.35, rising) for rising in (True, False)]
    assert measure.crossing_frequency(stages, 1.06e-9, 3.46e-9) == pytest.approx(1e9, rel=1e-3)


def test_crossing_frequency_short_window_fails():
    crossings = clock_crossings(1e9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_frequency(crossings, 1e-9, 2.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_frequency([], 0.0, 5e-9)


def test_duty_cycle_known_and_swapped():
    time, voltage = square(1e9, duty=0.3)
    rising = measure.edge_times(time, voltage, 0.35)
    falling = measure.edge_times(time, voltage, 0.35, rising=False)
    assert measure.duty_cycle(rising, falling) == pytest.approx(0.3, abs=2e-3)
    assert measure.duty_cycle(falling, rising) == pytest.approx(0.7, abs=2e-3)


# ---------------------------------------------------------------- phase
def test_phase_errors_sign():
    reference = np.arange(10) * 4e-9 + 1e-9
    late = measure.phase_errors(reference, reference + 30e-12)
    early = measure.phase_errors(reference, reference - 30e-12)
    assert late == pytest.approx(np.full(10, 30e-12))
    assert early == pytest.approx(np.full(10, -30e-12))


def test_phase_errors_picks_nearest_edge():
    reference = np.array([1e-9, 5e-9, 9e-9])
    feedback = np.array([0.2e-9, 1.05e-9, 4.9e-9, 8.1e-9, 9.02e-9])
    assert measure.phase_errors(reference, feedback) == pytest.approx([50e-12, -100e-12, 20e-12])


def test_phase_errors_missing_feedback_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(np.array([1e-9, 5e-9, 9e-9]), np.array([1e-9, 5e-9]) + 0)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(np.array([1e-9, 5e-9, 9e-9]), np.array([3e-9]))


@pytest.mark.parametrize("values, worst", [([3.0, -7.0, 5.0], -7.0), ([-7.0, 3.0, 8.0], 8.0), ([8.0, -7.0], 8.0)])
def test_worst_magnitude_in_both_orders(values, worst):
    assert measure.worst_magnitude(values) == worst
    assert measure.worst_magnitude(values[::-1]) == worst


# ---------------------------------------------------------------- tuning
def test_band_overlap_known():
    ranges = [(4.4e9, 5.6e9), (4.0e9, 5.0e9), (3.7e9, 4.5e9)]
    # pairs: (5.0 - 4.4) / 4.4 = 13.6 %, (4.5 - 4.0) / 4.0 = 12.5 %
    assert measure.band_overlap(ranges) == pytest.approx(12.5)
    assert measure.band_overlap(ranges[:2]) == pytest.approx(100 * 0.6 / 4.4)


def test_band_overlap_worst_in_both_orders():
    first = [(4.4e9, 5.6e9), (4.0e9, 4.5e9), (3.0e9, 4.2e9)]
    # pairs: 1.4 %, 5 %
    assert measure.band_overlap(first) == pytest.approx(100 * 0.1 / 4.4)
    second = [(4.4e9, 5.6e9), (4.0e9, 5.0e9), (3.9e9, 4.02e9)]
    # pairs: 13.6 %, 0.5 %
    assert measure.band_overlap(second) == pytest.approx(0.5)


def test_band_overlap_gap_and_swapped_order_are_negative():
    ranges = [(5.0e9, 5.5e9), (4.0e9, 4.5e9)]
    assert measure.band_overlap(ranges) == pytest.approx(-10.0)
    assert measure.band_overlap([(4.0e9, 4.5e9), (5.0e9, 5.5e9)]) == pytest.approx(37.5)


def test_band_overlap_rejects_bad_ranges():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap([(5e9, 4e9), (3e9, 4e9)])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap([(5e9, 6e9)])


def test_largest_band_step_both_orders():
    assert measure.largest_band_step([5.5e9, 5.0e9, 4.9e9]) == pytest.approx(10.0)
    assert measure.largest_band_step([5.0e9, 4.9e9, 4.41e9]) == pytest.approx(100 * (4.9 / 4.41 - 1))


# ---------------------------------------------------------------- spur
def modulated_edges(carrier, reference, peak_seconds, cycles=40):
    count = np.arange(int(cycles * carrier / reference))
    ideal = count / carrier
    return ideal + peak_seconds * np.sin(2 * math.pi * reference * ideal)


def test_spur_known_tone():
    carrier, reference = 5e9, 250e6
    peak = 1e-12
    beta = 2 * math.pi * carrier * peak
    edges = modulated_edges(carrier, reference, peak)
    assert measure.spur_dbc(edges, reference, 0, 1) == pytest.approx(20 * math.log10(beta / 2), abs=0.1)
    doubled = measure.spur_dbc(modulated_edges(carrier, reference, 2 * peak), reference, 0, 1)
    assert doubled - measure.spur_dbc(edges, reference, 0, 1) == pytest.approx(6.02, abs=0.1)


def test_spur_ignores_other_tones_and_ramp():
    carrier, reference = 5e9, 250e6
    count = np.arange(800)
    ideal = count / carrier * 1.001
    edges = ideal + 1e-12 * np.sin(2 * math.pi * 2 * reference * ideal)
    assert measure.spur_dbc(edges, reference, 0, 1) < -60


def test_spur_holds_under_a_settling_curve():
    # 3 reference cycles of a loop settling from 2 ps a cycle (time constant 0.5 cycle)
    carrier, reference = 5e9, 250e6
    ideal = np.arange(61) / carrier
    settling = 2e-12 / (1 - math.exp(-2)) * np.exp(-2 * reference * ideal)
    assert measure.spur_dbc(ideal + settling, reference, 0, 1) < -60
    peak = 0.1e-12
    tone = peak * np.sin(2 * math.pi * reference * ideal + 0.3)
    expected = 20 * math.log10(math.pi * carrier * peak)
    assert measure.spur_dbc(ideal + tone, reference, 0, 1) == pytest.approx(expected, abs=0.1)
    # near the -35 dBc limit the settling moves the figure by 0.5 dB at most
    near_limit = 10 * tone
    assert measure.spur_dbc(ideal + near_limit + settling, reference, 0, 1) == pytest.approx(expected + 20, abs=0.6)
    curved = ideal + tone + 1e-12 * (reference * ideal) ** 2
    assert measure.spur_dbc(curved, reference, 0, 1) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("constant", [0.1, 0.2, 0.3, 0.5, 1, 2, 5, 20])
def test_spur_of_a_settling_loop_moving_2ps_a_cycle(constant):
    carrier, reference = 5e9, 250e6
    ideal = np.arange(61) / carrier
    settling = 2e-12 / (1 - math.exp(-1 / constant)) * np.exp(-reference * ideal / constant)
    assert measure.spur_dbc(ideal + settling, reference, 0, 1) < -54.5


def test_spur_needs_cycles():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(10) * 2e-10, 250e6, 0, 1)


# ---------------------------------------------------------------- power
def test_average_power_known():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert measure.average_power(time, current, 0.7, 0, 1e-9) == pytest.approx(0.7e-3)
    assert measure.average_power(time, current, 0.7, 2e-9, 3e-9) == pytest.approx(2.1e-3)
    assert measure.average_power(time, -current, 0.7, 0, 1e-9) == pytest.approx(-0.7e-3)


def test_average_power_window_outside_run():
    with pytest.raises(measure.MeasureError):
        measure.average_power([0.0, 1e-9], [-1e-3, -1e-3], 0.7, 0, 2e-9)


# ---------------------------------------------------------------- worst seed
@pytest.mark.parametrize("values, worst", [
    ([49.0, 52.5], 52.5),
    ([52.5, 49.0], 52.5),
    ([47.2, 51.0], 47.2),
    ([51.0, 47.2], 47.2),
    ([50.4, 49.9, 49.1], 49.1),
])
def test_furthest_from_both_orders_and_sides(values, worst):
    assert measure.furthest_from(values, 50.0) == worst


@pytest.mark.parametrize("values", [[], [50.0, float("nan")]])
def test_furthest_from_refuses(values):
    with pytest.raises(measure.MeasureError):
        measure.furthest_from(values, 50.0)


# ---------------------------------------------------------------- duty
def duty_edges(duty, period=200e-12, cycles=5):
    rises = [index * period for index in range(1, cycles + 1)]
    return np.array(rises), np.array([rise + duty * period for rise in rises])


def test_cycle_duties_known_answer():
    rising, falling = duty_edges(0.3)
    assert measure.cycle_duties(rising, falling) == pytest.approx([30.0] * 4)


def test_cycle_duties_swapped_edges_give_the_complement():
    rising, falling = duty_edges(0.3)
    assert measure.cycle_duties(falling, rising) == pytest.approx([70.0] * 4)


@pytest.mark.parametrize("rising, falling", [
    ([1e-10, 3e-10], [4e-10]),
    ([1e-10, 3e-10], [1.5e-10, 2e-10]),
    ([1e-10], [1.5e-10]),
])
def test_cycle_duties_refuse(rising, falling):
    with pytest.raises(measure.MeasureError):
        measure.cycle_duties(rising, falling)


# ---------------------------------------------------------------- cycle count
def test_cycles_per_period_known_answer():
    clock = 0.1e-9 * np.arange(62)
    output = np.array([0.05e-9, 2.05e-9, 4.05e-9, 5.95e-9])
    assert measure.cycles_per_period(clock, output) == [20, 20, 19]


def test_cycles_per_period_swapped_inputs_fail():
    clock = 0.1e-9 * np.arange(1, 62)
    with pytest.raises(measure.MeasureError):
        measure.cycles_per_period(np.array([2.05e-9, 4.05e-9]), clock)


def test_cycles_per_period_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.cycles_per_period([1e-9, 2e-9], [1.5e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycles_per_period([], [1e-9, 2e-9])
