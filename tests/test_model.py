# ----------------------------------------------------------------------------
# test_model.py  Tests of the real-number model and its runner
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import cold_start  # noqa: E402
import simulation  # noqa: E402

GOOD_LOG = """check lock pass N = 20, 1024 cycles within 25 ps
figure lock_us 16.95
check held fail 1000 good cycles
assertion code_wrap failures 2
assertion icp_range failures 0
case done, 1 checks failed
"""


# ---------------------------------------------------------------- parameter files
def test_missing_key_fails(tmp_path):
    data = json.loads((ROOT / "model" / "parameters" / "tt.json").read_text())
    del data["kv_fine_per_v"]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(simulation.ModelError, match="kv_fine_per_v"):
        simulation.load_parameters(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"fref_hz": 2.5e8, ')
    with pytest.raises(simulation.ModelError):
        simulation.load_parameters(path)


def test_short_band_table_fails(tmp_path):
    data = json.loads((ROOT / "model" / "parameters" / "tt.json").read_text())
    data["band_high_hz"] = data["band_high_hz"][:31]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(simulation.ModelError, match="32 values"):
        simulation.load_parameters(path)


def test_defaults_and_flat_file(tmp_path):
    data = json.loads((ROOT / "tests" / "cases" / "loop_blocks.json").read_text())
    del data["fb_duty"]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    parameters = simulation.load_parameters(path)
    assert parameters["fb_duty"] == [0.5] * 11
    simulation.write_flat(simulation.scaled(parameters, 0.5), tmp_path / "flat.txt")
    lines = {line.split()[0]: line.split()[1:] for line in (tmp_path / "flat.txt").read_text().splitlines()}
    assert float(lines["band_low_hz"][31]) == pytest.approx(574.5e6 / 2, rel=1e-6)
    assert float(lines["kv_fine_per_v"][0]) == pytest.approx(1.69)


# ---------------------------------------------------------------- log parsing
def test_log_parsed():
    result = simulation.parse_log("case", GOOD_LOG, 0)
    assert result.figures == {"lock_us": 16.95}
    assert [what for what, _ in result.failures()] == ["held", "assertion code_wrap"]


def test_unfinished_log_fails():
    with pytest.raises(simulation.ModelError, match="did not finish"):
        simulation.parse_log("case", GOOD_LOG.replace("case done, 1 checks failed\n", ""), 0)


def test_crashed_run_fails():
    with pytest.raises(simulation.ModelError, match="did not finish"):
        simulation.parse_log("case", GOOD_LOG, 1)


def test_garbled_figure_fails():
    with pytest.raises(simulation.ModelError, match="not a number"):
        simulation.parse_log("case", GOOD_LOG.replace("16.95", "16.9.5"), 0)


def test_count_mismatch_fails():
    with pytest.raises(simulation.ModelError, match="failed checks"):
        simulation.parse_log("case", GOOD_LOG.replace("case done, 1", "case done, 0"), 0)


# ---------------------------------------------------------------- model blocks
def test_model_blocks(tmp_path):
    # The testbench expects fb high for exactly half the period at N = 11.
    parameters = simulation.load_parameters(ROOT / "model" / "parameters" / "tt.json")
    parameters["fb_duty"] = [0.5] * 11
    flat = tmp_path / "tt.txt"
    simulation.write_flat(parameters, flat)
    image = tmp_path / "blocks.vvp"
    sources = [str(ROOT / "model" / name) for name in simulation.MODEL_SOURCES[:5]]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_blocks_tb"] + sources
                   + [str(ROOT / "tests" / "rtl" / "model_blocks_tb.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(image), f"+parameters={flat}"], capture_output=True, text=True).stdout
    checks = [line.split()[1:3] for line in log.splitlines() if line.startswith("check ")]
    assert len(checks) == 9, log
    assert all(state == "pass" for _, state in checks), log


def test_model_assertions(tmp_path):
    flat = tmp_path / "tt.txt"
    simulation.write_flat(simulation.load_parameters(ROOT / "model" / "parameters" / "tt.json"), flat)
    image = tmp_path / "assertions.vvp"
    sources = [str(ROOT / "model" / name) for name in simulation.MODEL_SOURCES[:6]]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_assertions_tb"] + sources
                   + [str(ROOT / "tests" / "cases" / "logic_stub.sv"),
                      str(ROOT / "tests" / "rtl" / "model_assertions_tb.sv")],
                   check=True)
    log = subprocess.run(["vvp", "-n", str(image), f"+parameters={flat}"], capture_output=True, text=True).stdout
    checks = [line.split()[1:3] for line in log.splitlines() if line.startswith("check ")]
    assert len(checks) == 8, log
    assert all(state == "pass" for _, state in checks), log


# ---------------------------------------------------------------- cold start figure
def case(locked, **figures):
    result = simulation.CaseResult("cold")
    result.checks.append(("lock", locked, ""))
    result.figures.update(figures)
    return result


def test_lock_outcome_locked_and_not():
    assert cold_start.lock_outcome(case(True, lock_us=16.8)) == (True, 16.8)
    assert cold_start.lock_outcome(case(False, waited_us=100.0)) == (False, 100.0)


@pytest.mark.parametrize("result", [
    case(True), case(False), case(True, waited_us=100.0), case(False, lock_us=16.8),
    case(True, lock_us=16.8, waited_us=100.0), simulation.CaseResult("cold", figures={"lock_us": 16.8}),
])
def test_lock_outcome_refuses_a_contradiction(result):
    assert cold_start.lock_outcome(result) is None


@pytest.mark.parametrize("times", [{10: 16.7, 15: 12.0, 20: 14.2}, {20: 14.2, 15: 12.0, 10: 16.7}])
def test_worst_lock_in_both_orders(times):
    figure, about = cold_start.worst_lock(times, None)
    assert figure == 16.7 and "N = 10" in about


def test_worst_lock_is_the_time_waited_without_lock():
    figure, about = cold_start.worst_lock({10: 16.7}, (11, 100.0))
    assert figure == 100.0 and "lower bound" in about


def test_worst_lock_needs_a_run():
    with pytest.raises(simulation.ModelError):
        cold_start.worst_lock({}, None)


def test_cold_start_without_lock_for_a_negative_fine_gain(tmp_path):
    parameters = json.loads((ROOT / "model" / "parameters" / "tt.json").read_text())
    parameters["kv_fine_per_v"] = -parameters["kv_fine_per_v"]
    path = tmp_path / "negative.json"
    path.write_text(json.dumps(parameters))
    times, unlocked, failures = cold_start.cold_start(path, [10, 20], tmp_path)
    assert times == {} and failures == []
    assert unlocked == (10, pytest.approx(100.0))
