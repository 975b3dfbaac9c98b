# ----------------------------------------------------------------------------
# test_duty_retuning.py  Retuning of the duty bench's run without mismatch
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import duty  # noqa: E402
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


# ---------------------------------------------------------------- crossings
@pytest.mark.parametrize("frequency, start", [
    (ring(5.2e9, 0.77e9, 0.20), duty.LOCK["ss"]),
    (ring(10.6e9, 2.82e9, 0.25), duty.LOCK["ff"]),
])
def test_crossing_ring_is_brought_to_5_ghz(frequency, start):
    assert abs(frequency(*start) / duty.TARGET - 1) > 0.3
    band, code, found = duty.nominal_setting(frequency, *start)
    assert found == frequency(band, code)
    assert abs(found / duty.TARGET - 1) <= duty.NOMINAL_TOLERANCE
    assert 0 <= band <= 31 and 0 <= code <= 1023


def test_ring_at_target_runs_once():
    frequency = Counted(lambda band, code: 5.1e9)
    assert duty.nominal_setting(frequency, 7, 358) == (7, 358, 5.1e9)
    assert frequency.settings == [(7, 358)]


@pytest.mark.parametrize("level", [2.0e9, 9.0e9])
def test_ring_that_never_reaches_5_ghz_fails(level):
    frequency = Counted(lambda band, code: level)
    with pytest.raises(BenchError):
        duty.nominal_setting(frequency, 7, 358)
    assert len(frequency.settings) <= duty.NOMINAL_TRIES
