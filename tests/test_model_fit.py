# ----------------------------------------------------------------------------
# test_model_fit.py  Known-answer tests of the band table
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model_fit  # noqa: E402


def measured(bands=32):
    table = {}
    for band in range(bands):
        table[band, 0] = 5.6e9 / (1 + 0.09 * band)
        table[band, 1023] = 1.25 * table[band, 0]
    return table


# ---------------------------------------------------------------- band table
def test_band_ends_are_the_measured_frequencies_in_band_order():
    table = measured()
    lows, highs = model_fit.band_ends(table)
    assert len(lows) == len(highs) == 32
    assert lows[0] == pytest.approx(5.6e9) and lows[31] == pytest.approx(5.6e9 / 3.79)
    assert highs[31] == pytest.approx(1.25 * 5.6e9 / 3.79)
    assert all(high > low for low, high in zip(lows, highs))


def test_band_ends_keep_codes_apart():
    table = measured()
    table[7, 0], table[7, 1023] = 3.1e9, 3.9e9
    lows, highs = model_fit.band_ends(table)
    assert (lows[7], highs[7]) == (3.1e9, 3.9e9)


@pytest.mark.parametrize("change", [
    lambda table: table.pop((13, 0)),
    lambda table: table.pop((31, 1023)),
    lambda table: table.update({(4, 0): 0.0}),
    lambda table: table.update({(4, 1023): -2e9}),
    lambda table: table.update({(20, 0): float("nan")}),
])
def test_band_ends_refuse_a_missing_or_bad_band(change):
    table = measured()
    change(table)
    with pytest.raises(measure.MeasureError):
        model_fit.band_ends(table)
