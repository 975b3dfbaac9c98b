# ----------------------------------------------------------------------------
# test_bias_seeds.py  Reading one run of the bias seed deck
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_seeds  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngspice import BenchError  # noqa: E402

LOG = (Path(__file__).resolve().parent / "cases" / "bias_seed_run.log").read_text()


def test_seed_figures_known_answer():
    found = bias_seeds.seed_figures(LOG)
    assert found["units"] == {"pump": 1e-5, "dac": 1.1e-5, "gm": 9e-6}
    assert found["base"] == pytest.approx(1.86e-3)
    # (51 + 49) / 2 uA over code 20, and (51 - 49) / 50
    assert found["pump"] == pytest.approx(2.5e-6)
    assert found["mismatch"] == pytest.approx(0.04)
    # 80 uA over 40 mV
    assert found["gm"] == pytest.approx(2e-3)


def test_seed_figures_keep_a_swapped_pump_sign():
    swapped = LOG.replace("up 5.1", "up 4.7")
    assert bias_seeds.seed_figures(swapped)["mismatch"] == pytest.approx(-0.02 / 0.48)


@pytest.mark.parametrize("broken", [
    LOG.replace("seed units 1.000000e-05 1.100000e-05 9.000000e-06", "seed units 1.000000e-05 1.100000e-05"),
    LOG.replace("seed base", "base"),
    LOG.replace("seed gm 1.000000e-05 5.000000e-05 9.000000e-05", "seed gm 1.000000e-05 9.000000e-05"),
    LOG.replace("seed pump down 4.900000e-05", "seed pump down nan?"),
    "",
])
def test_seed_figures_refuse_missing_or_garbled_lines(broken):
    with pytest.raises(BenchError):
        bias_seeds.seed_figures(broken)


def test_checked_refuses_a_zero_nominal():
    found = bias_seeds.seed_figures(LOG)
    found["gm"] = 0.0
    with pytest.raises(MeasureError):
        bias_seeds.checked(found)
