# ----------------------------------------------------------------------------
# test_model_fit.py  Known-answer tests of the band fit
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model_fit  # noqa: E402


# ---------------------------------------------------------------- band fit
def test_band_fit_passes_through_measured_bands():
    period = lambda band: 130e-12 + 9e-12 * band + 0.25e-12 * band ** 2
    measured = {band: 1 / period(band) for band in (0, 2, 4, 8, 16, 31)}
    fitted = model_fit.fit_bands(measured)
    for band, frequency in measured.items():
        assert fitted[band] == pytest.approx(frequency, rel=1e-12)
    assert fitted[24] == pytest.approx(1 / period(24), rel=0.02)
    assert all(a > b for a, b in zip(fitted[:-1], fitted[1:]))


def test_monotone_cubic_is_exact_on_a_line():
    x = np.array([0.0, 2.0, 4.0, 8.0, 16.0, 31.0])
    assert model_fit.monotone_cubic(x, 3 * x + 1, np.arange(32.0)) == pytest.approx(3 * np.arange(32.0) + 1)


@pytest.mark.parametrize("measured", [
    {0: 8e9, 16: 3e9},
    {0: 8e9, 8: 5e9, 16: 3e9},
    {0: 8e9, 8: 9e9, 31: 1.3e9},
    {0: 8e9, 8: -5e9, 31: 1.3e9},
])
def test_band_fit_refuses_bad_input(measured):
    with pytest.raises(measure.MeasureError):
        model_fit.fit_bands(measured)
