# ----------------------------------------------------------------------------
# test_register_ranges.py  Loop model sweep over the register ranges
# ----------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import register_ranges as ranges  # noqa: E402

PARAMETERS = ROOT / "model" / "parameters"


def blocks(corner="tt"):
    return ranges.loop.read_blocks(PARAMETERS / f"{corner}.json")


# ---------------------------------------------------------------- one setting
def test_setting_figures_follow_the_loop_model():
    table = ranges.loop.figures(blocks(), k_base=8, icp_base=16)
    lowest = min(min(row["bandwidth_hz"]) for row in table.values())
    highest = max(max(row["bandwidth_hz"]) for row in table.values())
    peaking = max(max(row["peaking_db"]) for row in table.values())
    assert ranges.setting_figures(blocks(), 16, 8) == pytest.approx((lowest, highest, peaking))


def test_unstable_setting_has_no_figures():
    assert ranges.setting_figures(blocks(), 16, 0) is None
    assert not ranges.holds(None)


def test_holds_at_the_limits():
    assert ranges.holds((1.5e6, 12e6, 1.5))
    assert not ranges.holds((1.49e6, 5e6, 0.5))
    assert not ranges.holds((2e6, 12.01e6, 0.5))
    assert not ranges.holds((2e6, 5e6, 1.51))


# ---------------------------------------------------------------- sweep tables
TABLE = {
    ("tt", 14, 8): (2.5e6, 5.0e6, 0.8),
    ("ss", 14, 8): (1.8e6, 4.0e6, 1.4),
    ("ff", 24, 8): (5.3e6, 11.6e6, 0.2),
    ("ff", 24, 10): (5.4e6, 11.5e6, 0.1),
}


def test_worst_picks_each_extreme():
    lowest, highest, peaked = ranges.worst(TABLE)
    assert lowest == (("ss", 14, 8), 1.8e6)
    assert highest == (("ff", 24, 8), 11.6e6)
    assert peaked == (("ss", 14, 8), 1.4)


@pytest.mark.parametrize("table", [
    {},
    {**TABLE, ("tt", 16, 0): None},
    {**TABLE, ("tt", 16, 8): (2e6, math.nan, 0.5)},
    {**TABLE, ("tt", 16, 8): (2e6, 5e6)},
    {**TABLE, ("tt", 16, 8): (2e6, "5e6", 0.5)},
])
def test_worst_refuses_unstable_and_garbled_tables(table):
    with pytest.raises(ranges.ModelError):
        ranges.worst(table)


def test_failing_names_the_first_limit_missed():
    assert ranges.failing(TABLE) is None
    assert ranges.failing({("tt", 13, 8): (1.4e6, 4e6, 0.5)}) == "bandwidth 1.400 MHz at tt, icp_base 13, k_base 8"
    assert ranges.failing({("ff", 25, 8): (5e6, 12.091e6, 0.2)}) == "bandwidth 12.091 MHz at ff, icp_base 25, k_base 8"
    assert ranges.failing({("tt", 14, 7): (2e6, 5e6, 1.502)}) == "peaking 1.502 dB at tt, icp_base 14, k_base 7"
    assert ranges.failing({("ss", 16, 0): None}) == "unstable at ss, icp_base 16, k_base 0"


def test_sweep_needs_a_parameter_file():
    with pytest.raises(ranges.ModelError):
        ranges.sweep({}, [16], [8])


# ---------------------------------------------------------------- ranges
def test_past_ends_leave_out_values_the_model_cannot_take():
    found = [(name, value, list(icp), list(k)) for name, value, icp, k in ranges.past_ends((14, 24), (8, 10))]
    assert found == [("icp_base", 13, [13], [8, 9, 10]), ("icp_base", 25, [25], [8, 9, 10]),
                     ("k_base", 7, list(range(14, 25)), [7])]
    assert [name for name, *_ in ranges.past_ends((1, 25), (0, 10))] == []


@pytest.mark.parametrize("icp_range, k_range", [((24, 14), (8, 10)), ((14, 24), (8.5, 10))])
def test_garbled_range_fails(icp_range, k_range):
    with pytest.raises(ranges.ModelError):
        ranges.inside(icp_range, k_range)


def test_register_block_accepts_the_swept_ranges():
    text = (ROOT / "rtl" / "register_block.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"localparam logic \[7:0\] (\w+)\s*=\s*8'd(\d+);", text)}
    assert (found["PUMP_LOW"], found["PUMP_HIGH"]) == ranges.ICP_BASE_RANGE
    assert (found["GAIN_LOW"], found["GAIN_HIGH"]) == ranges.K_BASE_RANGE


# ---------------------------------------------------------------- report
def test_report_of_an_unstable_range_gives_no_figures():
    lines = ranges.report({"tt": blocks()}, icp_range=(16, 16), k_range=(0, 0))
    assert "* no register range figures: unstable at tt, icp_base 16, k_base 0" in lines
    assert not any(line.startswith("register_range_") for line in lines)
    assert "* k_base 1: fails, unstable at tt, icp_base 16, k_base 1" in lines


def test_report_of_one_setting_gives_its_figures():
    figures = ranges.setting_figures(blocks(), 16, 8)
    lines = ranges.report({"tt": blocks()}, icp_range=(16, 16), k_range=(8, 8))
    assert f"register_range_bandwidth_mhz = {figures[0] / 1e6:.4f}" in lines
    assert f"register_range_bandwidth_mhz = {figures[1] / 1e6:.4f}" in lines
    assert f"register_range_peaking_db = {figures[2]:.4f}" in lines


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ranges.ModelError):
        ranges.read_corners(tmp_path)
    garbled = json.loads((PARAMETERS / "tt.json").read_text())
    del garbled["r_ohm"]
    (tmp_path / "tt.json").write_text(json.dumps(garbled))
    with pytest.raises(ranges.ModelError):
        ranges.read_corners(tmp_path, ("tt",))
