# ----------------------------------------------------------------------------
# test_datasheet_tables.py  Results tables of datasheet and README
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_tables as tables  # noqa: E402
from signoff_values import ValuesError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_run"
FLOW = CASE / "spec" / tables.FLOW_LOGS


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


def generate(run):
    tables.main(["--run", str(run), "--commit", "abc1234", "--place", "a test run",
                 "--config", str(CASE / "clockgen.toml"), "--pending", str(run / "pending"),
                 "--datasheet", str(run / "datasheet.rst"), "--readme", str(run / "README.md")])
    return (run / "datasheet.rst").read_text(), (run / "README.md").read_text()


def readme_row(readme, quantity):
    return next(line for line in readme.splitlines() if line.startswith(f"| {quantity}"))


# ---------------------------------------------------------------- known run
def test_known_run_gives_each_row_its_figures_limit_source_and_status(run):
    _, readme = generate(run)
    assert readme_row(readme, "Closed-loop bandwidth") == (
        "| Closed-loop bandwidth at every N (model) | 3.6606 to 8.6632 MHz | 4.1147 to 8.1307 MHz "
        "| 3.8958 to 8.6511 MHz | 1.5 to 12 MHz | model | met |")
    assert readme_row(readme, "Output duty cycle with every") == (
        "| Output duty cycle with every wire load doubled | 49.043 % | 46.89 % | 51.639 % | 47 to 53 % "
        "| wire study | missed, listed |")
    assert readme_row(readme, "Random jitter").endswith("| 2.7254 ps |  |  | at most 4 ps | estimate | met |")
    assert readme_row(readme, "Output phase disturbance").endswith("| model | missed (stretch) |")
    assert readme_row(readme, "Worst setup slack").endswith("| 0.148 ns |  |  | at least 0 ns | routed logic | met |")
    assert "sign-off run of commit abc1234 (a test run)" in readme


def test_bench_log_tables_take_their_own_corner(run):
    datasheet, _ = generate(run)
    assert "     - 5 GHz, 50.05%, 9.02 / 10.61 ps\n     - 5.001 GHz, 49.37%, 13.32 / 14.74 ps" in datasheet
    assert "   * - Band at 5 GHz\n     - 7\n     - 10\n" in datasheet
    # analog 2.1109 less output path 2.0231 at tt
    assert "(difference of the two runs)\n     - 0.088\n" in datasheet
    assert "     - 1.37 at the slow corner" in datasheet
    assert "   * - Setup slack, fb\n     - +0.1480 ns\n     - +0.5858 ns" in datasheet
    assert "   * - Hold slack, ref_clk\n     - +0.0511 ns\n     - +0.0176 ns" in datasheet
    assert "     - 11910, 1392 um2 (32% of the core)" in datasheet
    assert "   * - lock ff n14\n     - 5 of 5\n     - 17.13\n     - 2.93" in datasheet
    assert "   * - Total\n     - 2.73" in datasheet


def test_only_the_marked_sections_change_and_a_rerun_changes_nothing(run):
    datasheet, readme = generate(run)
    assert datasheet.startswith("Hand-written text above.\n\n.. BEGIN GENERATED results\n")
    assert datasheet.endswith(".. END GENERATED pending\n\nHand-written text below.\n")
    assert "stale table" not in datasheet
    assert readme.endswith("<!-- END GENERATED results -->\n\nHand-written text below.\n")
    assert generate(run) == (datasheet, readme)


# ---------------------------------------------------------------- status
def test_limit_is_judged_on_both_sides_in_either_order():
    row = tables.Row("duty", "duty", "duty_pct", "", "%", 47, 53, None, None, False)
    assert [tables.within(value, row) for value in (46.9, 47.0, 53.0, 53.1)] == [False, True, True, False]
    lower = tables.Row("top", "tuning", "top_ghz", "", "GHz", 5.0, None, None, None, False)
    upper = tables.Row("jitter", "blocks", "jitter_ps", "", "ps", None, 4.0, None, None, False)
    assert (tables.within(4.9, lower), tables.within(4.9, upper)) == (False, False)
    assert (tables.within(3.9, lower), tables.within(3.9, upper)) == (False, True)


def test_span_of_a_row_does_not_follow_the_file_order(run):
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    low, high = (lines.index(f"closed_loop_bandwidth,ss,{value},MHz,schematic") for value in ("4.1147", "8.1307"))
    lines[low], lines[high] = lines[high], lines[low]
    values.write_text("\n".join(lines) + "\n")
    _, readme = generate(run)
    assert "| 4.1147 to 8.1307 MHz |" in readme_row(readme, "Closed-loop bandwidth")
    assert tables.span([8.1307, 4.1147], "MHz") == tables.span([4.1147, 8.1307], "MHz") == "4.1147 to 8.1307 MHz"


def test_row_pinned_at_settings_spans_every_point_of_its_corner(run):
    # The case lists the 0.735 V point before the 0.665 V one.
    _, readme = generate(run)
    assert readme_row(readme, "Lowest band at the lowest integral code, fast") == (
        "| Lowest band at the lowest integral code, fast transistors at 110 C and both supply ends (transistors) "
        "|  |  | 2.3457 to 2.4092 GHz | at most 2.5 GHz | schematic | met |")


def test_points_of_a_row_follow_signoff_names_in_key_order():
    assert tables.points_of("ff", {"vdd": [0.665, 0.735], "temp": 110}) == [
        "ff temp=110 vdd=0.665", "ff temp=110 vdd=0.735"]
    assert tables.points_of("tt", {"cwire": 3.0e-16}) == ["tt cwire=3e-16"]
    assert tables.points_of("ss", {}) == ["ss"]
    assert tables.folder_of("ff temp=110 vdd=0.665") == "ff_temp_110_vdd_0.665"
    assert tables.folder_of("tt cwire=3e-16") == "tt_cwire_3e-16"


@pytest.mark.parametrize("point", ["0.665", "0.735"])
def test_pinned_row_missing_one_point_fails(run, point):
    values = run / "spec" / "values.csv"
    text = values.read_text()
    line = next(line for line in text.splitlines(keepends=True) if f"ff temp=110 vdd={point}," in line)
    values.write_text(text.replace(line, ""))
    with pytest.raises(SystemExit, match=f"no figure of band_bottom_fast_hot at ff temp=110 vdd={point}"):
        generate(run)


@pytest.mark.parametrize("point", ["0.665", "0.735"])
def test_pinned_row_over_its_limit_at_either_point_is_missed(run, point):
    values = run / "spec" / "values.csv"
    text = values.read_text()
    line = next(line for line in text.splitlines(keepends=True) if f"ff temp=110 vdd={point}," in line)
    values.write_text(text.replace(line, line.replace(",2.", ",5.")))
    with pytest.raises(SystemExit, match="band_bottom_fast_hot is pass in report.json against its limit here"):
        generate(run)


def test_missed_row_not_on_the_pending_list_is_not_called_listed(run):
    (run / "pending").write_text("band_step_stretch           the stretch row reads 220.69 ps at ss\n")
    _, readme = generate(run)
    assert readme_row(readme, "Output duty cycle with every").endswith("| wire study | missed |")


def test_report_disagreeing_with_the_limit_fails(run):
    report = run / "report.json"
    report.write_text(report.read_text().replace('"status": "fail"', '"status": "pass"'))
    with pytest.raises(SystemExit, match="duty_cycle_doubled_wire is pass"):
        generate(run)


# ---------------------------------------------------------------- missing or garbled input
def test_missing_figure_of_a_failed_row_not_listed_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("duty_cycle_doubled_wire,ss cwire=3e-16,46.89,%,schematic\n", ""))
    pending = run / "pending"
    pending.write_text("".join(line for line in pending.read_text().splitlines(keepends=True)
                               if not line.startswith("clockgen:spec:duty_cycle_doubled_wire")))
    with pytest.raises(SystemExit, match="no figure of duty_cycle_doubled_wire at ss cwire=3e-16"):
        generate(run)


def test_missing_figure_of_a_met_row_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("band_top,ss,8.9322,GHz,schematic\n", ""))
    with pytest.raises(SystemExit, match="no figure of band_top at ss"):
        generate(run)


def test_missing_figure_of_a_failed_listed_row_reads_no_figure(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("duty_cycle_doubled_wire,ss cwire=3e-16,46.89,%,schematic\n", ""))
    _, readme = generate(run)
    assert readme_row(readme, "Output duty cycle with every") == (
        "| Output duty cycle with every wire load doubled | 49.043 % | no figure | 51.639 % | 47 to 53 % "
        "| wire study | missed, listed |")


def without_doubled_wire_duty_at_ss(run, log_text):
    """The run with no recorded duty at ss and doubled wire, and the bench log of that point holding log_text."""
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("duty_cycle_doubled_wire,ss cwire=3e-16,46.89,%,schematic\n", ""))
    folder = run / "spec" / "duty" / "ss_cwire_3e-16"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log_text)


def test_figure_of_a_failed_listed_row_missing_from_the_values_is_read_from_its_bench_log(run):
    without_doubled_wire_duty_at_ss(run, "* duty bench\nduty_pct = 46.5\nduty_pct = 52.25\n")
    _, readme = generate(run)
    assert readme_row(readme, "Output duty cycle with every") == (
        "| Output duty cycle with every wire load doubled | 49.043 % | 46.5 to 52.25 % (bench log) | 51.639 % "
        "| 47 to 53 % | wire study | missed, listed |")


def test_bench_log_without_the_figure_reads_no_figure(run):
    without_doubled_wire_duty_at_ss(run, "* duty bench\npower_mw = 2.1\n")
    _, readme = generate(run)
    assert "| 49.043 % | no figure | 51.639 % |" in readme_row(readme, "Output duty cycle with every")


@pytest.mark.parametrize("log_text", ["duty_pct = forty\n", "* the bench stopped before any figure\n"])
def test_garbled_bench_log_of_a_missing_figure_fails(run, log_text):
    without_doubled_wire_duty_at_ss(run, log_text)
    with pytest.raises(SystemExit):
        generate(run)


@pytest.mark.parametrize("old, new", [
    ("band_top,ss,8.9322,", "band_top,ss,eight,"),
    ("band_top,ss,8.9322,", "band_top,ss,nan,"),
    ("band_top,ss,8.9322,GHz,schematic", "band_top,ss,8.9322"),
    ("row,where,value", "name,where,value"),
])
def test_garbled_values_line_fails(run, old, new):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(SystemExit, match="datasheet_tables: .*values.csv"):
        generate(run)


@pytest.mark.parametrize("path, old, new", [
    ("spec/ratios/ss/command.log", "divide4_duty_pct = 50.282\n", ""),
    ("spec/ratios/ss/command.log", "divide4_duty_pct = 50.282", "divide4_duty_pct = fifty"),
    ("spec/loop/ff/command.log", "power_mw = ", "power = "),
    ("spec/flow/tt/command.log", "  fb          setup +0.5858 ns  hold +0.0280 ns\n", ""),
    ("spec/logic/tt/command.log", "case ", "test "),
    (f"spec/{tables.FLOW_LOGS}/6_report.log", "Total power", "Power"),
])
def test_missing_or_garbled_bench_log_fails(run, path, old, new):
    log = run / path
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(SystemExit, match="datasheet_tables: "):
        generate(run)


def test_missing_files_and_markers_fail(run, tmp_path):
    (run / "spec" / "duty" / "tt" / "command.log").unlink()
    with pytest.raises(SystemExit, match="duty/tt/command.log is missing"):
        generate(run)
    shutil.copy(CASE / "spec" / "duty" / "tt" / "command.log", run / "spec" / "duty" / "tt")
    (run / "README.md").write_text("# no markers\n")
    with pytest.raises(SystemExit, match="markers of section results"):
        generate(run)
    with pytest.raises(ValuesError, match="missing"):
        tables.read_pending(tmp_path / "nokit_pending")


# ---------------------------------------------------------------- budget keys
def test_budget_keys_leave_the_table_for_one_sentence(run):
    datasheet, readme = generate(run)
    pending = datasheet.split(".. BEGIN GENERATED pending")[1]
    assert "   * - band_step_stretch\n" in pending
    assert "   * - ci_time" not in pending
    assert "doc/design_notes.rst: ``ci_time``." in pending
    assert "`ci_time`" in readme


def test_budget_section_ends_at_the_next_heading(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("# ---------------- CPU and CI time budgets\nci_time   took 6,000 s against 2,700 s\n\n"
                      "# ---------------- loop bench\nloop_cpu_budget   not a budget here by its heading\n")
    assert tables.budget_keys(listed) == ["ci_time"]
