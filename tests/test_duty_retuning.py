# ----------------------------------------------------------------------------
# test_duty_retuning.py  Retuning of the duty bench's run without mismatch
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import duty  # noqa: E402
import measure  # noqa: E402
from ngspice import BenchError  # noqa: E402


def ring(top, bottom, dac_span):
    """Banded ring between top (band 0) and bottom (band 31) at code 0, with its DAC span."""
    spread = (top / bottom - 1) / 31
    return lambda band, code: top / (1 + spread * band) * (1 + dac_span * code / 1023)


class Counted:
    def __init__(self, frequency):
        self.frequency, self.settings = frequency, []

    def __call__(self, band, code):
        self.settings.append((band, code))
        return self.frequency(band, code)


def table_of(frequency):
    """Band table of a ring: every band at code 0 and 1023."""
    return [frequency(band, 0) for band in range(32)], [frequency(band, 1023) for band in range(32)]


# ---------------------------------------------------------------- run without mismatch
@pytest.mark.parametrize("frequency", [ring(7.7e9, 1.15e9, 0.17), ring(10.6e9, 2.82e9, 0.25)])
@pytest.mark.parametrize("scale, runs", [(1.0, 1), (0.97, 1), (0.85, 2), (1.12, 2)])
def test_ring_off_its_table_is_brought_to_5_ghz(frequency, scale, runs):
    deck = Counted(lambda band, code: scale * frequency(band, code))
    band, code, found = duty.nominal_setting(deck, table_of(frequency))
    assert found == deck.frequency(band, code)
    assert abs(found / duty.TARGET - 1) <= duty.NOMINAL_TOLERANCE
    assert 0 <= band <= 31 and 0 <= code <= 1023
    assert len(deck.settings) == runs


@pytest.mark.parametrize("level", [2.0e9, 9.0e9])
def test_ring_that_never_reaches_5_ghz_fails(level):
    deck = Counted(lambda band, code: level)
    with pytest.raises(BenchError):
        duty.nominal_setting(deck, table_of(ring(7.7e9, 1.15e9, 0.17)))
    assert len(deck.settings) <= duty.NOMINAL_TRIES


# ---------------------------------------------------------------- seed frequency runs
def test_prediction_follows_the_tail_current():
    assert duty.predicted_frequency(5e9, 2e-3, 2e-3) == pytest.approx(5e9)
    assert duty.predicted_frequency(5e9, 1e-3, 2e-3) == pytest.approx(5e9 * 0.5 ** duty.TAIL_EXPONENT)
    assert duty.predicted_frequency(5e9, 4e-3, 2e-3) == pytest.approx(5e9 * 2 ** duty.TAIL_EXPONENT)
    assert 2.5e9 < duty.predicted_frequency(5e9, 1e-3, 2e-3) < 2.9e9


@pytest.mark.parametrize("tail, nominal_tail", [(0.0, 2e-3), (-1e-3, 2e-3), (1e-3, 0.0), (float("nan"), 2e-3)])
def test_prediction_from_a_missing_current_fails(tail, nominal_tail):
    with pytest.raises(measure.MeasureError):
        duty.predicted_frequency(5e9, tail, nominal_tail)


@pytest.mark.parametrize("predicted, stop", [
    (9.3e9, 1.2e-9), (5e9, 1.2e-9), (2.5e9, 1.2e-9), (2.4e9, 2.4e-9), (1.3e9, 2.4e-9), (1.1e9, 4.8e-9),
    (0.3e9, 4.8e-9),
])
def test_frequency_run_holds_enough_periods(predicted, stop):
    assert duty.frequency_stop(predicted) == pytest.approx(stop)
