# ----------------------------------------------------------------------------
# test_vcd.py  Known-answer tests of the VCD bus reader
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import vcd  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BITS = ["a0", "a1", "a2"]


def test_bus_values_and_times():
    times, values = vcd.read_bus(CASES / "bus_vcd.txt", BITS)
    assert list(values) == [5, 6, 7]
    assert times == pytest.approx([0, 4e-9, 8e-9])


def test_bit_order_matters():
    times, values = vcd.read_bus(CASES / "bus_vcd.txt", BITS[::-1])
    assert list(values) == [5, 3, 7]


def test_scale():
    _, values = vcd.read_bus(CASES / "bus_vcd.txt", BITS, scale=0.5)
    assert list(values) == [2.5, 3.0, 3.5]


@pytest.mark.parametrize("name", ["bus_unknown_vcd.txt", "bus_garbled_vcd.txt", "absent_vcd.txt"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        vcd.read_bus(CASES / name, BITS)


def test_missing_bit_fails():
    with pytest.raises(measure.MeasureError):
        vcd.read_bus(CASES / "bus_vcd.txt", BITS + ["a3"])
