# ----------------------------------------------------------------------------
# test_crossings_table.py  Corner crossing table generator
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings_table  # noqa: E402
from crossings_table import Garbled  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


@pytest.fixture
def runs(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(CASES, copy)
    return copy


def run_of(found, crossing, bench):
    return next(run for run in found if (run.crossing, run.bench) == (crossing, bench))


# ---------------------------------------------------------------- known tables
def test_known_table_gives_its_rows(runs):
    run = run_of(crossings_table.read_runs(runs), "rc_high", "detector")
    assert [(row.name, row.worst, row.where, row.status) for row in run.rows] == [
        ("static_phase_error", "9.25", "tt cwire=1.5e-16 seed 2", "met"),
        ("static_phase_error_doubled_wire", "-17.5", "tt cwire=1.5e-16 seed 3", "missed"),
    ]
    assert run.exit_status == 1 and run.commit == "c223482"
    assert run.cpu_seconds == pytest.approx(161.75)
    assert not run.failed


def test_unmeasured_rows_fail_with_their_reason(runs):
    run = run_of(crossings_table.read_runs(runs), "ss_cold", "tuning")
    assert [row.name for row in run.rows] == ["band_bottom", "band_top", "ring_common_mode_start"]
    assert run.rows[2].status == "not measured (stretch)"
    assert run.failed
    assert all("no crossing type with 2 periods" in row.reason for row in run.rows)


def test_document_shows_failures_and_statuses(runs):
    text = crossings_table.render(crossings_table.read_runs(runs), "abc1234", "runs")
    assert "tools/crossings_table.py at commit abc1234" in text.splitlines()[3]
    assert "failed: no table.md or values.csv: RuntimeError: ngspice on ring.sp" in text
    assert "failed: not measured, tuning bench failed: crossing_frequency: no crossing type" in text
    assert "     - missed" in text and "     - met" in text


# ---------------------------------------------------------------- failed runs
def test_missing_table_fails_the_run(runs):
    (runs / "rc_high" / "detector" / "spec" / "table.md").unlink()
    run = run_of(crossings_table.read_runs(runs), "rc_high", "detector")
    assert run.failed and run.failure.startswith("no table.md:")


def test_missing_values_fails_the_run(runs):
    (runs / "rc_high" / "detector" / "spec" / "values.csv").unlink()
    run = run_of(crossings_table.read_runs(runs), "rc_high", "detector")
    assert run.failed and run.failure.startswith("no values.csv:")


def test_unfinished_run_fails(runs):
    (runs / "rc_high" / "detector.status").unlink()
    run = run_of(crossings_table.read_runs(runs), "rc_high", "detector")
    assert run.failed and "did not finish" in run.failure


def test_failed_exit_with_every_row_met_fails(runs):
    table = runs / "rc_high" / "detector" / "spec" / "table.md"
    table.write_text("\n".join(table.read_text().splitlines()[:3]) + "\n")
    values = runs / "rc_high" / "detector" / "spec" / "values.csv"
    values.write_text("\n".join(values.read_text().splitlines()[:4]) + "\n")
    log = runs / "rc_high" / "detector.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "doubled" not in line)
                   + "\ndetector failed: time step too small\n")
    run = run_of(crossings_table.read_runs(runs), "rc_high", "detector")
    assert run.failed and run.failure == "exit status 1: detector failed: time step too small"


# ---------------------------------------------------------------- garbled inputs
@pytest.mark.parametrize("old, new", [
    ("| met |", "| fine |"),
    ("| 9.25 | ps", "| nine | ps"),
    ("| Row | Limit |", "| Name | Limit |"),
    ("| at most 15 | 9.25 |", "| at most 15 |"),
])
def test_garbled_table_fails(runs, old, new):
    table = runs / "rc_high" / "detector" / "spec" / "table.md"
    table.write_text(table.read_text().replace(old, new, 1))
    with pytest.raises(Garbled):
        crossings_table.read_runs(runs)


@pytest.mark.parametrize("old, new", [
    (",9.25,", ",nine,"),
    ("row,where,value", "name,where,value"),
    ("seed 2,9.25,ps,configured", "seed 2,9.25"),
    (",9.25,", ",9.5,"),
])
def test_garbled_values_fail(runs, old, new):
    values = runs / "rc_high" / "detector" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new, 1))
    with pytest.raises(Garbled):
        crossings_table.read_runs(runs)


def test_log_disagreeing_with_table_fails(runs):
    log = runs / "rc_high" / "detector.log"
    log.write_text(log.read_text().replace("row static_phase_error, met", "row static_phase_error, missed"))
    with pytest.raises(Garbled):
        crossings_table.read_runs(runs)


def test_unknown_crossing_fails(runs):
    shutil.copytree(runs / "rc_high", runs / "nokit_corner")
    with pytest.raises(Garbled):
        crossings_table.read_runs(runs)


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(Garbled):
        crossings_table.read_runs(tmp_path)


def test_reason_drops_wrapping_and_paths():
    text = ("1 of 1 runs gave no value: at ss cwire=1.5e-16 temp=-40.0, the command of bench blocks exited "
            "with 1: blocks bench failed: ngspice on /work/x/blocks/ring/ring.sp: Error: Transient op failed, "
            "timestep too small; see /work/x/blocks/ring/rin; see build/x/command.log")
    assert crossings_table.short_reason(text) == (
        "blocks bench failed: ngspice on ring.sp: Error: Transient op failed, timestep too small")


def test_reason_drops_the_point_and_the_printed_names():
    text = ("1 of 1 runs gave no value: at tt cap_factor=1.2 cwire=1.5e-16 res_factor=1.2, no line "
            "'jitter_ps = number' was printed (only: pump_mismatch_pct, dac_step_lsb, kv_fine_per_v, vcm_shift_mv and 4 more); see build/x/command.log")
    assert crossings_table.short_reason(text) == "no line 'jitter_ps = number' was printed"
