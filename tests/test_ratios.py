# ----------------------------------------------------------------------------
# test_ratios.py  Known-answer tests of the ratios bench measurements
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import measure  # noqa: E402
import ratios  # noqa: E402
from ngspice import BenchError  # noqa: E402

VDD = 0.7
CLOCK = 200e-12
STEP = 0.25e-12


def ramps(edges, rise, fall, stop, high_first=False):
    """A waveform with full-swing linear edges: rise and fall are 0 to 100% times, edges the mid-points."""
    level = int(high_first)
    points = [(0.0, level * VDD)]
    for edge in edges:
        width = fall if level else rise
        points += [(edge - width / 2, level * VDD), (edge + width / 2, (1 - level) * VDD)]
        level = 1 - level
    points.append((stop, level * VDD))
    time = np.arange(0.0, stop, STEP)
    return time, np.interp(time, *zip(*points))


def divided(ratio, stop=12e-9, delay=30e-12, rise=10e-12, fall=16e-12, high_cycles=None):
    """clk at 5 GHz and an output that rises every ratio clk cycles, high for high_cycles of them."""
    high_cycles = ratio / 2 if high_cycles is None else high_cycles
    clock_edges = [CLOCK * (index + 1) / 2 for index in range(int(2 * stop / CLOCK) - 2)]
    time, clock = ramps(clock_edges, 8e-12, 8e-12, stop)
    output_edges = []
    start = CLOCK / 2 + delay
    while start + ratio * CLOCK < stop - CLOCK:
        output_edges += [start, start + high_cycles * CLOCK]
        start += ratio * CLOCK
    _, output = ramps(output_edges, rise, fall, stop)
    return time, clock, output


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("ratio", [1, 2, 4, 8])
def test_segment_figures_known_clock(ratio):
    time, clock, output = divided(ratio)
    row = ratios.segment_figures(time, clock, output, VDD, ratio, 0.0, time[-1])
    assert row["counts"] == [ratio, ratio]
    assert row["clock_hz"] == pytest.approx(5e9, rel=1e-4)
    assert row["output_hz"] == pytest.approx(5e9 / ratio, rel=1e-4)
    assert row["duty_pct"] == pytest.approx(50.0, abs=0.05)
    # 20 to 80% of a full-swing linear edge is 0.6 of it
    assert row["rise_s"] == pytest.approx(6e-12, abs=0.05e-12)
    assert row["fall_s"] == pytest.approx(9.6e-12, abs=0.05e-12)


def test_segment_figures_see_a_factor_of_two():
    time, clock, output = divided(2)
    row = ratios.segment_figures(time, clock, output, VDD, 4, 0.0, time[-1])
    assert row["counts"] == [2, 2]
    assert ratios.ratio_errors(row["counts"], 4) == 2
    assert ratios.ratio_errors(row["counts"], 2) == 0
    assert row["output_hz"] == pytest.approx(2.5e9, rel=1e-4)


def test_duty_of_an_uneven_output():
    time, clock, output = divided(8, high_cycles=3)
    row = ratios.segment_figures(time, clock, output, VDD, 8, 0.0, time[-1])
    assert row["duty_pct"] == pytest.approx(37.5, abs=0.05)


def test_rise_and_fall_are_not_swapped():
    time, clock, output = divided(4, rise=20e-12, fall=5e-12)
    row = ratios.segment_figures(time, clock, output, VDD, 4, 0.0, time[-1])
    assert row["rise_s"] == pytest.approx(12e-12, abs=0.05e-12)
    assert row["fall_s"] == pytest.approx(3e-12, abs=0.05e-12)


def test_only_the_last_periods_of_a_segment_count():
    time, clock, output = divided(4)
    late = time >= 4e-9
    _, _, fast = divided(2)
    mixed = np.where(late, output, fast)
    row = ratios.segment_figures(time, clock, mixed, VDD, 4, 0.0, time[-1])
    assert row["counts"] == [4, 4]


# ---------------------------------------------------------------- worst values
def test_slowest_edge_in_both_orders():
    time = np.arange(0.0, 5e-9, STEP)
    for rises in ((10e-12, 30e-12), (30e-12, 10e-12)):
        _, early = ramps([1e-9, 2e-9], rises[0], 10e-12, 5e-9)
        _, late = ramps([3e-9, 4e-9], rises[1], 10e-12, 5e-9)
        wave = np.where(time < 2.5e-9, early, late)
        times = ratios.transition_times(time, wave, 0.2 * VDD, 0.8 * VDD)
        assert times.max() == pytest.approx(18e-12, abs=0.05e-12)
        assert times.min() == pytest.approx(6e-12, abs=0.05e-12)


# ---------------------------------------------------------------- missing or garbled input
def test_runt_pulse_is_no_edge():
    time = np.arange(0.0, 1e-9, STEP)
    wave = np.where((time > 0.2e-9) & (time < 0.3e-9), 0.5 * VDD, 0.0)
    wave = np.where((time > 0.5e-9) & (time < 0.7e-9), VDD, wave)
    with pytest.raises(measure.MeasureError):
        ratios.transition_times(time, wave, 0.2 * VDD, 0.8 * VDD)


def test_flat_output_fails():
    time, clock, _ = divided(4)
    with pytest.raises(measure.MeasureError):
        ratios.segment_figures(time, clock, np.zeros_like(time), VDD, 4, 0.0, time[-1])


def test_window_outside_the_run_fails():
    time, clock, output = divided(4)
    with pytest.raises(measure.MeasureError):
        ratios.segment_figures(time, clock, output, VDD, 4, 20e-9, 30e-9)


def test_nan_in_the_waveform_fails():
    time, clock, output = divided(4)
    output[len(output) // 2] = math.nan
    with pytest.raises(measure.MeasureError):
        ratios.segment_figures(time, clock, output, VDD, 4, 0.0, time[-1])


def test_ratio_errors_needs_periods():
    with pytest.raises(measure.MeasureError):
        ratios.ratio_errors([], 4)


# ---------------------------------------------------------------- deck
NETLIST = """.subckt output_divider clkb clk vdd vss sel1 sel0 out
.ends output_divider
.subckt output_buffer vdd vss in out enable
.ends output_buffer
"""
NETS = dict(vdd="vdd", vss="0", clk="clk", clkb="clkb", sel0="s0", sel1="s1", out="divided")


def test_instance_follows_port_names():
    assert ratios.instance(NETLIST, "output_divider", "xoutdiv", NETS) == \
        "xoutdiv clkb clk vdd 0 s1 s0 divided output_divider"


def test_instance_refuses_unknown_port_and_cell():
    with pytest.raises(BenchError):
        ratios.instance(NETLIST, "output_buffer", "xoutbuf", dict(vdd="vdd", vss="0", **{"in": "a"}, out="b"))
    with pytest.raises(BenchError):
        ratios.instance(NETLIST, "nokit_divider", "x1", NETS)


def test_segments_leave_the_select_time_to_settle():
    plan, stop = ratios.segments()
    assert [ratio for _, ratio, _, _ in plan] == [8, 4, 2, 1]
    assert plan[-1][3] == stop
    for (_, _, _, end), (_, ratio, start, stop_time) in zip(plan, plan[1:]):
        assert start == end
        settle = stop_time - start - (ratios.PERIODS + 0.5) * ratio / ratios.TARGET
        assert settle >= 10 / ratios.TARGET * (1 - 1e-9)


@pytest.mark.parametrize("text, target", [(None, 5e9), ("5", 5e9), ("2.5", 2.5e9), ("3", 3e9)])
def test_clock_target(monkeypatch, text, target):
    if text is None:
        monkeypatch.delenv("RATIOS_CLOCK_GHZ", raising=False)
    else:
        monkeypatch.setenv("RATIOS_CLOCK_GHZ", text)
    assert ratios.clock_target() == target


@pytest.mark.parametrize("text", ["five", "", "0", "-5", "nan", "inf"])
def test_clock_target_refuses(monkeypatch, text):
    monkeypatch.setenv("RATIOS_CLOCK_GHZ", text)
    with pytest.raises(BenchError):
        ratios.clock_target()
