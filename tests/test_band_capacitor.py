# ----------------------------------------------------------------------------
# test_band_capacitor.py  Known-answer tests of the band capacitor AC bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import band_capacitor  # noqa: E402
from ngspice import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "band_capacitor.log").read_text()


# ---------------------------------------------------------------- one branch
def test_branch_known_answer():
    # series R and C with wRC 0.5: the plate sits at j0.5 / (1 + j0.5)
    seen, wrc = band_capacitor.branch(84e-15, 0.2, 0.4)
    assert seen == pytest.approx(67.2e-15) and wrc == pytest.approx(0.5)


def test_branch_refuses_no_current():
    with pytest.raises(BenchError):
        band_capacitor.branch(84e-15, 1.0, 0.0)


def test_branch_refuses_non_positive_capacitance():
    with pytest.raises(BenchError):
        band_capacitor.branch(0.0, 0.2, 0.4)


# ---------------------------------------------------------------- the log
def test_bit_figures_known_answer():
    found = band_capacitor.bit_figures(LOG, 3)
    assert found["capacitance"] == pytest.approx(84e-15)
    assert found["on"] == pytest.approx(84e-15 / 1.25)
    assert found["off"] == pytest.approx(84e-15 * 0.05)
    assert found["wrc"] == pytest.approx(0.5)
    assert found["limit_hz"] == pytest.approx(2e9)


def test_bit_figures_tell_bits_apart():
    small, large = band_capacitor.bit_figures(LOG, 0), band_capacitor.bit_figures(LOG, 4)
    assert large["capacitance"] == pytest.approx(16 * small["capacitance"])
    assert small["limit_hz"] == pytest.approx(10e9)


def test_report_prints_every_bit_and_the_cell():
    lines = band_capacitor.report(LOG)
    assert sum(line.startswith("band_capacitor_bit") and "_on_ff" in line for line in lines) == 5
    assert any("12.000 fF" in line for line in lines)


def test_swapped_sign_is_refused():
    flipped = LOG.replace("imag(v(xon3.plate3)) = 4", "imag(v(xon3.plate3)) = -4")
    with pytest.raises(BenchError):
        band_capacitor.bit_figures(flipped, 3)


def test_missing_value_is_refused():
    missing = "\n".join(line for line in LOG.splitlines() if not line.startswith("real(v(xoff.plate2))"))
    with pytest.raises(BenchError):
        band_capacitor.bit_figures(missing, 2)


def test_garbled_value_is_refused():
    garbled = LOG.replace("real(v(xon1.plate1)) = ", "real(v(xon1.plate1)) = nan")
    with pytest.raises(BenchError):
        band_capacitor.bit_figures(garbled, 1)


def test_repeated_value_is_refused():
    with pytest.raises(BenchError):
        band_capacitor.bit_figures(LOG + "real(v(xon0.plate0)) = 0.5\n", 0)
