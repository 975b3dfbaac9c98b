# ----------------------------------------------------------------------------
# test_block_measure.py  Known-answer tests of the block measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import block_measure  # noqa: E402
import measure  # noqa: E402
from ngspice import BenchError  # noqa: E402


def fb_wave(clock_period, high_cycles, low_cycles, periods, start=0.1e-9, delay=30e-12, skew=0.0):
    """clk rising edges and fb edges: fb high for high_cycles, low for low_cycles, retimed by delay."""
    total = periods * (high_cycles + low_cycles) + 2
    clock = start + clock_period * np.arange(total)
    rising, falling, cycle = [], [], 0
    for _ in range(periods):
        rising.append(clock[cycle] + delay)
        cycle += high_cycles
        falling.append(clock[cycle] + delay + skew)
        cycle += low_cycles
    return clock, np.array(rising), np.array(falling)

# ---------------------------------------------------------------- pump
def test_mismatch_sign_and_size():
    assert block_measure.mismatch([55e-6], [45e-6])[0] == pytest.approx(0.2)
    assert block_measure.mismatch([45e-6], [55e-6])[0] == pytest.approx(-0.2)


def test_mismatch_refuses_dead_pump():
    with pytest.raises(measure.MeasureError):
        block_measure.mismatch([0.0], [0.0])


def test_unit_current():
    codes = [1, 5, 10, 20, 31]
    assert block_measure.unit_current(codes, [2.5e-6 * code for code in codes]) == pytest.approx(2.5e-6)
    with pytest.raises(measure.MeasureError):
        block_measure.unit_current([20], [50e-6])


# ---------------------------------------------------------------- detector
def test_decision_point_both_orders():
    offsets = [-2e-12, 3e-12, 0.5e-12, 1.5e-12]
    early = [True, False, True, False]
    for order in (slice(None), slice(None, None, -1)):
        point, width = block_measure.decision_point(np.array(offsets)[order], np.array(early)[order])
        assert point == pytest.approx(1e-12) and width == pytest.approx(1e-12)


@pytest.mark.parametrize("early", [[True, True, True], [False, False, False]])
def test_decision_point_refuses(early):
    with pytest.raises(measure.MeasureError):
        block_measure.decision_point([-1e-12, 0.0, 1e-12], early)
    with pytest.raises(measure.MeasureError):
        block_measure.decision_point([0.0], [True])


def test_decision_point_overlap_is_negative():
    point, width = block_measure.decision_point([-1e-12, 0.0, 1e-12], [False, True, True])
    assert point == pytest.approx(0.0) and width == pytest.approx(-2e-12)


# ---------------------------------------------------------------- dividers
@pytest.mark.parametrize("high_cycles, low_cycles", [(5, 6), (6, 5), (10, 10)])
def test_half_periods_find_both_orders(high_cycles, low_cycles):
    clock, rising, falling = fb_wave(0.2e-9, high_cycles, low_cycles, 3)
    high, low, counted_high, counted_low = block_measure.half_periods(clock, rising, falling, high_cycles + low_cycles, 0.0)
    assert (counted_high, counted_low) == (high_cycles, low_cycles)
    assert high == pytest.approx(high_cycles * 0.2e-9) and low == pytest.approx(low_cycles * 0.2e-9)


def test_half_periods_refuse_a_wrong_ratio():
    clock, rising, falling = fb_wave(0.2e-9, 5, 6, 3)
    with pytest.raises(measure.MeasureError):
        block_measure.half_periods(clock, rising, falling, 12, 0.0)


def test_duty_both_ways():
    period = 0.2e-9
    measured, other = block_measure.duty_both_ways(5 * period - 2e-12, 6 * period + 2e-12, 5, 6, period)
    assert measured == pytest.approx((5 * period - 2e-12) / (11 * period))
    assert other == pytest.approx((6 * period - 2e-12) / (11 * period))


# ---------------------------------------------------------------- fine transconductor
def test_transconductance_keeps_its_sign():
    vprop = np.linspace(-0.1, 0.1, 11)
    currents = list(320e-6 + 4.1e-3 * vprop + 2e-3 * vprop ** 2)
    assert block_measure.transconductance(currents) == pytest.approx(4.1e-3, rel=1e-9)
    assert block_measure.transconductance(currents[::-1]) == pytest.approx(-4.1e-3, rel=1e-9)


@pytest.mark.parametrize("currents", [[1e-4] * 10, [1e-4] * 5 + [float("nan")] + [1e-4] * 5, []])
def test_transconductance_refuses(currents):
    with pytest.raises(BenchError):
        block_measure.transconductance(currents)
