# ----------------------------------------------------------------------------
# test_power_up.py  Known-answer tests of the power-up settling figures
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError  # noqa: E402
from power_up_measure import settle_time, share_at, waveform  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TAU = 4e-6


def exponential(final=2e-3, stop=60e-6, step=5e-9):
    time = np.arange(0.0, stop, step)
    return time, final * (1.0 - np.exp(-time / TAU))


# ---------------------------------------------------------------- settle time
def test_settle_time_of_an_exponential():
    time, values = exponential()
    assert settle_time(time, values, 2e-3, 0.01) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_time_of_an_exponential_in_a_wider_band():
    time, values = exponential()
    assert settle_time(time, values, 2e-3, 0.05) == pytest.approx(TAU * math.log(20), rel=1e-3)


def test_settle_time_counts_from_start():
    time, values = exponential()
    assert settle_time(time, values, 2e-3, 0.01, start=1e-9) == pytest.approx(TAU * math.log(100) - 1e-9,
                                                                              rel=1e-3)


def test_settle_time_of_a_negative_signal_from_above():
    time, _ = exponential()
    values = -1e-5 + 3e-5 * np.exp(-time / TAU)
    assert settle_time(time, values, -1e-5, 0.01) == pytest.approx(TAU * math.log(300), rel=1e-3)


def test_settle_time_reports_the_last_entry():
    time = np.array([0.0, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6])
    values = np.array([0.0, 1.0, 1.0, 1.5, 1.0, 1.0, 1.0])
    assert settle_time(time, values, 1.0, 0.01) == pytest.approx(30e-6 + 10e-6 * 0.49 / 0.5)


def test_settle_time_of_a_signal_settled_from_the_start():
    time = np.linspace(0.0, 10e-6, 11)
    assert settle_time(time, np.full(11, 1.002), 1.0, 0.01, start=1e-6) == 0.0


def test_settle_time_refuses_a_signal_that_never_settles():
    time, values = exponential(stop=10e-6)
    with pytest.raises(MeasureError):
        settle_time(time, values, 2e-3, 0.01)


def test_settle_time_refuses_a_signal_settled_for_less_than_hold():
    time, values = exponential(stop=20e-6)
    assert settle_time(time, values, 2e-3, 0.01) < 20e-6
    with pytest.raises(MeasureError):
        settle_time(time, values, 2e-3, 0.01, hold=5e-6)


@pytest.mark.parametrize("final, band", [(0.0, 0.01), (float("nan"), 0.01), ("2e-3", 0.01), (2e-3, 0.0),
                                         (2e-3, 1.5)])
def test_settle_time_refuses_a_bad_final_value_or_band(final, band):
    time, values = exponential()
    with pytest.raises(MeasureError):
        settle_time(time, values, final, band)


@pytest.mark.parametrize("time, values", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([0.0, 0.0, 1.0], [1.0, 1.0, 1.0]),
                                          ([0.0, 1.0, 2.0], [1.0, float("inf"), 1.0])])
def test_settle_time_refuses_bad_samples(time, values):
    with pytest.raises(MeasureError):
        settle_time(time, values, 1.0, 0.01)


# ---------------------------------------------------------------- share
def test_share_of_an_exponential_after_one_time_constant():
    time, values = exponential()
    assert share_at(time, values, 2e-3, TAU) == pytest.approx(100 * (1 - math.exp(-1)), rel=1e-4)


def test_share_refuses_a_moment_outside_the_record():
    time, values = exponential()
    with pytest.raises(MeasureError):
        share_at(time, values, 2e-3, 70e-6)


# ---------------------------------------------------------------- files
def test_waveform_file_known_answer():
    time, current = waveform(CASES / "power_up_wave.txt", "i(vtail_dac)")
    assert settle_time(time, current, 2e-3, 0.01) == pytest.approx(25e-6)
    assert share_at(time, current, 2e-3, 5e-6) == pytest.approx(37.5)


@pytest.mark.parametrize("name", ["power_up_missing.txt", "power_up_garbled.txt", "power_up_nan.txt"])
def test_waveform_refuses_a_missing_or_garbled_file(name):
    with pytest.raises(MeasureError):
        waveform(CASES / name, "i(vtail_dac)")


def test_waveform_refuses_a_missing_column():
    with pytest.raises(MeasureError):
        waveform(CASES / "power_up_wave.txt", "v(vbias)")
