# ----------------------------------------------------------------------------
# test_wire_study_table.py  Datasheet table of the doubled wire load
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wire_study_table as study  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wire_values.csv"


def test_pairs_take_each_load_from_its_own_row():
    found = {(quantity, corner): (default, doubled)
             for quantity, _, corner, default, doubled in study.pairs(study.read_values(CASE))}
    assert found[("Top frequency", "ss")] == (8.9, 8.8)
    assert found[("Static phase error, worst seed", "ss")] == (6.7, 8.0)
    assert found[("Duty cycle, worst seed", "ff")] == (52.1, 47.2)
    assert found[("Ring and output path power at 5 GHz", "tt")] == (1.5, 1.6)


def test_change_has_the_sign_of_doubled_less_default():
    text = study.table(study.read_values(CASE), "a test run")
    ff_duty = text.split("Duty cycle, worst seed (%)\n     - ff\n")[1].split("\n")[:3]
    assert ff_duty == ["     - 52.1", "     - 47.2", "     - -4.9 (-9.4%)"]


def test_holding_factor_follows_the_slowest_top_in_either_order():
    values = study.read_values(CASE)
    assert study.holding_factor(values) == pytest.approx(5.0 / 8.8)
    values[("band_top_doubled_wire", "tt cwire=3e-16")] = [8.0]
    assert study.holding_factor(values) == pytest.approx(5.0 / 8.0)


def test_missing_row_fails(tmp_path):
    short = tmp_path / "values.csv"
    short.write_text("\n".join(line for line in CASE.read_text().splitlines() if "duty_cycle_doubled" not in line))
    with pytest.raises(study.TableError, match="duty_cycle_doubled_wire"):
        study.pairs(study.read_values(short))


def test_garbled_or_absent_file_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text(CASE.read_text().replace("band_top,tt,9.3", "band_top,tt,nine"))
    with pytest.raises(study.TableError, match="band_top"):
        study.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("band_top tt 9.3\n")
    with pytest.raises(study.TableError):
        study.read_values(headless)
    with pytest.raises(study.TableError, match="missing"):
        study.read_values(tmp_path / "none.csv")


def test_default_load_named_or_not_reads_the_same(tmp_path):
    named = tmp_path / "values.csv"
    named.write_text(CASE.read_text().replace("output_path_power,tt,", "output_path_power,tt cwire=1.5e-16,"))
    assert study.read_values(named)[("output_path_power", "tt")] == [1.5]
    twice = tmp_path / "twice.csv"
    twice.write_text(CASE.read_text() + "output_path_power,tt cwire=1.5e-16,1.7,u,schematic\n")
    with pytest.raises(study.TableError, match="twice"):
        study.read_values(twice)
