# ----------------------------------------------------------------------------
# test_tuning_windows.py  Window sizing of the tuning sweeps
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tuning  # noqa: E402
from ngspice import BenchError  # noqa: E402


def ring(band):
    """1/f quadratic in band, as a banded ring with a slightly bent curve."""
    return 1 / (130e-12 + 18e-12 * band + 0.05e-12 * band ** 2)


def test_prediction_recovers_a_quadratic_ring():
    periods = tuning.predicted_periods({band: ring(band) for band in tuning.PROBE_BANDS})
    for band in (0, 5, 23, 31):
        assert periods[band] == pytest.approx(1 / ring(band), rel=1e-9)


def test_prediction_does_not_depend_on_probe_order():
    forward = {band: ring(band) for band in tuning.PROBE_BANDS}
    backward = {band: ring(band) for band in reversed(tuning.PROBE_BANDS)}
    assert tuning.predicted_periods(forward) == pytest.approx(tuning.predicted_periods(backward))


@pytest.mark.parametrize("probe", [{0: 7e9, 16: 2e9}, {0: 7e9, 16: 2e9, 30: 1.3e9}, {}])
def test_prediction_rejects_a_wrong_probe(probe):
    with pytest.raises(BenchError):
        tuning.predicted_periods(probe)


@pytest.mark.parametrize("reverse", [False, True])
def test_windows_hold_the_measured_periods(reverse):
    periods = [1 / ring(band) for band in range(32)]
    windows = tuning.sweep_windows(periods, reverse=reverse)
    assert sorted(band for band, *_ in windows) == list(range(32))
    assert windows[0][1] == tuning.SWEEP_LEAD
    for (band, start, stop, first), following in zip(windows, windows[1:] + [None]):
        assert first - start == pytest.approx(tuning.SETTLE_PERIODS * periods[band])
        assert stop - first >= (tuning.PERIODS + 0.25) * periods[band]
        if following is not None:
            assert following[1] == stop
    assert windows[-1][0] == (0 if reverse else 31)


@pytest.mark.parametrize("band, frequency", [(0, 5.2e9), (16, 1.34e9), (31, 0.77e9)])
def test_probe_windows_hold_the_slow_cold_ring(band, frequency):
    """Probe bands at ss, 0.665 V, -40 C and passives x 1.2, code 0."""
    _, _, stop, first = next(window for window in tuning.probe_windows() if window[0] == band)
    assert (stop - first) * frequency >= tuning.PERIODS + 0.25


# ---------------------------------------------------------------- repair sweeps
def test_windows_of_some_bands_only():
    windows = tuning.sweep_windows({8: 200e-12, 3: 100e-12})
    assert [band for band, *_ in windows] == [3, 8]
    assert windows[0][1] == pytest.approx(tuning.SWEEP_LEAD)
    assert windows[1][2] - windows[1][1] == pytest.approx(2 * (windows[0][2] - windows[0][1]))


def test_repair_takes_only_the_unmeasured_bands_longer_each_time():
    periods = [100e-12, 150e-12, 200e-12]
    found = {0: 10e9, 1: None, 2: None}
    assert tuning.repair_periods(periods, found, 1) == pytest.approx({1: 300e-12, 2: 400e-12})
    assert tuning.repair_periods(periods, found, 2) == pytest.approx({1: 600e-12, 2: 800e-12})
    assert tuning.repair_periods(periods, {0: 10e9, 1: 6e9, 2: 5e9}, 1) == {}


def test_window_without_enough_periods_reads_none(tmp_path):
    times = np.arange(0, 3e-9, 1e-12)
    slow = np.sin(2 * np.pi * 1e9 * times)
    lines = ["time " + " ".join(tuning.STAGES)]
    lines += [f"{time:.6e} " + " ".join(f"{value:.6f}" for value in [slow[index]] * 4)
              for index, time in enumerate(times)]
    (tmp_path / "stages.txt").write_text("\n".join(lines) + "\n")
    windows = [(0, 0.0, 3e-9 - 1e-12, 0.2e-9), (1, 0.0, 3e-9 - 1e-12, 2.5e-9)]
    frequencies = tuning.window_frequencies(tmp_path, windows)
    assert frequencies[0] == pytest.approx(1e9, rel=1e-3)
    assert frequencies[1] is None
