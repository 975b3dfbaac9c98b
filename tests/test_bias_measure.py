# ----------------------------------------------------------------------------
# test_bias_measure.py  Known-answer tests of the bias seed figures
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

NOMINAL = {"pump": 10e-6, "dac": 20e-6}


# ---------------------------------------------------------------- unit currents
def test_largest_deviation_known_answer():
    seeded = {1: {"pump": 11e-6, "dac": 20e-6}, 2: {"pump": 10e-6, "dac": 17e-6}}
    percent, seed, output = bias_measure.largest_deviation(NOMINAL, seeded)
    assert percent == pytest.approx(-15.0) and (seed, output) == (2, "dac")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_largest_deviation_in_both_orders(order):
    cases = {1: {"pump": 12e-6, "dac": 20e-6}, 2: {"pump": 10e-6, "dac": 22e-6}}
    seeded = {seed: cases[seed] for seed in order}
    percent, seed, output = bias_measure.largest_deviation(NOMINAL, seeded)
    assert percent == pytest.approx(20.0) and (seed, output) == (1, "pump")


def test_largest_deviation_keeps_the_sign_of_a_low_seed():
    percent, _, _ = bias_measure.largest_deviation({"pump": 10e-6}, {3: {"pump": 5e-6}})
    assert percent == pytest.approx(-50.0)


@pytest.mark.parametrize("nominal, seeded", [
    ({}, {1: {"pump": 1e-5}}),
    ({"pump": 1e-5}, {}),
    ({"pump": 1e-5}, {1: {"dac": 1e-5}}),
    ({"pump": -1e-5}, {1: {"pump": 1e-5}}),
    ({"pump": 1e-5}, {1: {"pump": float("nan")}}),
    ({"pump": 1e-5}, {1: {"pump": "1e-5"}}),
])
def test_largest_deviation_refuses_missing_or_garbled_currents(nominal, seeded):
    with pytest.raises(MeasureError):
        bias_measure.largest_deviation(nominal, seeded)


# ---------------------------------------------------------------- band table
def test_shifted_bands_known_answer():
    # 1 GHz per mA across the band, DAC 1 to 2 mA: 10 % more current moves the
    # low end by 0.1 GHz and the high end by 0.2 GHz
    lows, highs = bias_measure.shifted_bands([3e9], [4e9], 1e-3, 2e-3, 1.1)
    assert lows[0] == pytest.approx(3.1e9) and highs[0] == pytest.approx(4.2e9)
    lows, highs = bias_measure.shifted_bands([3e9], [4e9], 1e-3, 2e-3, 0.9)
    assert lows[0] == pytest.approx(2.9e9) and highs[0] == pytest.approx(3.8e9)


def test_shifted_bands_unchanged_at_unit_scale():
    assert bias_measure.shifted_bands([3e9, 4e9], [3.5e9, 4.6e9], 1e-3, 2e-3, 1.0) == ([3e9, 4e9], [3.5e9, 4.6e9])


@pytest.mark.parametrize("arguments", [
    ([3e9], [4e9, 5e9], 1e-3, 2e-3, 1.0),
    ([], [], 1e-3, 2e-3, 1.0),
    ([3e9], [4e9], 2e-3, 1e-3, 1.0),
    ([3e9], [4e9], 1e-3, 2e-3, 0.0),
    ([3e9], [float("inf")], 1e-3, 2e-3, 1.0),
])
def test_shifted_bands_refuses_bad_tables(arguments):
    with pytest.raises(MeasureError):
        bias_measure.shifted_bands(*arguments)


def test_largest_shift_known_answer_and_sign():
    assert bias_measure.largest_shift([2e9, 4e9], [3e9, 5e9], [2.1e9, 4e9], [3e9, 4e9]) == pytest.approx(-20.0)
    assert bias_measure.largest_shift([2e9, 4e9], [3e9, 5e9], [2e9, 4e9], [3.3e9, 5.1e9]) == pytest.approx(10.0)


def test_largest_shift_refuses_unequal_tables():
    with pytest.raises(MeasureError):
        bias_measure.largest_shift([2e9], [3e9], [2e9, 3e9], [3e9])


# ---------------------------------------------------------------- coverage
def test_coverage_without_gap():
    assert bias_measure.coverage_gaps([2.4e9, 3.5e9, 4.4e9], [3.6e9, 4.5e9, 5.2e9], 2.5e9, 5.0e9) == []


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_coverage_finds_a_gap_whatever_the_band_order(order):
    bands = [(2.4e9, 3.4e9), (3.5e9, 4.5e9), (4.4e9, 5.2e9)]
    lows = [bands[index][0] for index in order]
    highs = [bands[index][1] for index in order]
    gaps = bias_measure.coverage_gaps(lows, highs, 2.5e9, 5.0e9)
    assert len(gaps) == 1 and gaps[0] == pytest.approx((3.4e9, 3.5e9))


def test_coverage_finds_both_ends_uncovered():
    gaps = bias_measure.coverage_gaps([2.6e9], [4.9e9], 2.5e9, 5.0e9)
    assert gaps == [(2.5e9, 2.6e9), (4.9e9, 5.0e9)]


@pytest.mark.parametrize("lows, highs", [([3e9], [2e9]), ([], []), ([3e9], [math.nan]), ([3e9, 4e9], [5e9])])
def test_coverage_refuses_bad_tables(lows, highs):
    with pytest.raises(MeasureError):
        bias_measure.coverage_gaps(lows, highs, 2.5e9, 5.0e9)
