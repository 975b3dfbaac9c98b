# ----------------------------------------------------------------------------
# test_band_table.py  Tests of the band table comparison of the blocks bench
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import band_table  # noqa: E402

LOWS = [5.0e9 * 0.92 ** (band - 7) * 0.85 for band in range(32)]
HIGHS = [5.0e9 * 0.92 ** (band - 7) * 1.15 for band in range(32)]


def parameter_file(folder, corner="tt", lows=LOWS, highs=HIGHS, **changes):
    data = {"corner": corner, "band_low_hz": list(lows), "band_high_hz": list(highs)}
    data.update(changes)
    (folder / f"{corner}.json").write_text(json.dumps(data))
    return folder


def figure(lines):
    found = [line for line in lines if line.startswith(band_table.FIGURE + " = ")]
    assert len(found) <= 1
    return float(found[0].split("=")[1]) if found else None


# ---------------------------------------------------------------- known tables
def test_equal_tables_give_zero(tmp_path):
    assert figure(band_table.report("tt", LOWS, HIGHS, parameter_file(tmp_path))) == 0.0


def test_known_difference_in_percent_of_the_measured_band():
    committed = list(LOWS)
    committed[12] = LOWS[12] * 1.02
    percent, band, end = band_table.largest_difference(LOWS, HIGHS, committed, HIGHS)
    assert percent == pytest.approx(2.0, rel=1e-9)
    assert (band, end) == (12, "code 0")


def test_slow_file_reads_as_large_as_fast_file():
    committed = list(HIGHS)
    committed[3] = HIGHS[3] * 0.97
    percent, band, end = band_table.largest_difference(LOWS, HIGHS, LOWS, committed)
    assert percent == pytest.approx(3.0, rel=1e-9)
    assert (band, end) == (3, "code 1023")


@pytest.mark.parametrize("first, second, worst", [(1.01, 1.04, 20), (1.04, 1.01, 5)])
def test_worst_band_picked_in_both_orders(first, second, worst):
    committed = list(LOWS)
    committed[5], committed[20] = LOWS[5] * first, LOWS[20] * second
    percent, band, _ = band_table.largest_difference(LOWS, HIGHS, committed, HIGHS)
    assert percent == pytest.approx(4.0, rel=1e-9)
    assert band == worst


def test_worst_end_picked_in_both_orders():
    lows, highs = list(LOWS), list(HIGHS)
    lows[9], highs[9] = LOWS[9] * 1.005, HIGHS[9] * 1.015
    assert band_table.largest_difference(LOWS, HIGHS, lows, highs)[2] == "code 1023"
    lows[9], highs[9] = LOWS[9] * 1.015, HIGHS[9] * 1.005
    assert band_table.largest_difference(LOWS, HIGHS, lows, highs)[2] == "code 0"


# ---------------------------------------------------------------- swapped order
def test_reversed_band_order_is_a_large_difference(tmp_path):
    folder = parameter_file(tmp_path, lows=LOWS[::-1], highs=HIGHS[::-1])
    assert figure(band_table.report("tt", LOWS, HIGHS, folder)) > 100


def test_swapped_ends_are_a_large_difference(tmp_path):
    folder = parameter_file(tmp_path, lows=HIGHS, highs=LOWS)
    assert figure(band_table.report("tt", LOWS, HIGHS, folder)) == pytest.approx(100 * 0.30 / 0.85, abs=1e-4)


# ---------------------------------------------------------------- failures
def test_missing_file_prints_no_figure(tmp_path):
    lines = band_table.report("tt", LOWS, HIGHS, tmp_path)
    assert figure(lines) is None
    assert "not compared" in lines[0]


def test_file_of_another_corner_fails(tmp_path):
    (tmp_path / "ss.json").write_text((parameter_file(tmp_path, corner="tt") / "tt.json").read_text())
    with pytest.raises(band_table.TableError, match="corner 'tt'"):
        band_table.committed_table("ss", tmp_path)


def test_missing_entry_fails(tmp_path):
    data = {"corner": "tt", "band_low_hz": LOWS}
    (tmp_path / "tt.json").write_text(json.dumps(data))
    with pytest.raises(band_table.TableError, match="band_high_hz"):
        band_table.committed_table("tt", tmp_path)
    assert figure(band_table.report("tt", LOWS, HIGHS, tmp_path)) is None


@pytest.mark.parametrize("values", [LOWS[:31], LOWS[:31] + ["5e9"], LOWS[:31] + [0.0], LOWS[:31] + [float("nan")]])
def test_short_or_garbled_table_fails(tmp_path, values):
    with pytest.raises(band_table.TableError):
        band_table.committed_table("tt", parameter_file(tmp_path, lows=values))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "tt.json").write_text('{"corner": "tt", "band_low_hz": [1e9,,\n')
    with pytest.raises(band_table.TableError, match="not a readable"):
        band_table.committed_table("tt", tmp_path)


def test_short_measured_table_fails():
    with pytest.raises(band_table.TableError):
        band_table.largest_difference(LOWS[:31], HIGHS, LOWS, HIGHS)
