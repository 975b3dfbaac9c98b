# ----------------------------------------------------------------------------
# test_logic_reset.py  Known-answer tests of the logic reset bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic_reset  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HEADER = """
module top_example (
    input  logic        ref_clk,          // reference
    input  logic        reset_n,
    // bus
    input  logic [3:0]  address,
    input  logic        fb,
    input  logic        ring_clk,
    input  logic        bbpd_early,
    output logic        lock,
    output logic [62:0] wide,
    output logic        single
);
endmodule
"""


def run_log(unknown, lock="LOCK 11", total=6, reset_cycles=3, names=" wide"):
    """Log of a run with one count a cycle, reset cycles first."""
    lines = ["VCD info: nothing", f"OUTPUTS total={total}"]
    for cycle, count in enumerate(unknown, 1):
        phase = "reset" if cycle <= reset_cycles else "run"
        lines.append(f"CHECK {cycle} {phase} {count}{names if count else ''}")
    lines += [lock, f"END cycles={len(unknown)}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- ports
def test_ports_and_widths():
    found = logic_reset.ports(HEADER, "top_example")
    assert found == [("input", "ref_clk", 1), ("input", "reset_n", 1), ("input", "address", 4),
                     ("input", "fb", 1), ("input", "ring_clk", 1), ("input", "bbpd_early", 1),
                     ("output", "lock", 1), ("output", "wide", 63), ("output", "single", 1)]


def test_the_real_top_has_94_output_bits():
    text = (Path(logic_reset.ROOT) / "rtl" / "clock_generator_logic.sv").read_text()
    outputs = [width for direction, _, width in logic_reset.ports(text) if direction == "output"]
    assert sum(outputs) == 94


@pytest.mark.parametrize("text", [HEADER.replace("output logic        single", "output wire single"),
                                  HEADER.replace("top_example", "other")])
def test_bad_headers_fail(text):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.ports(text, "top_example")


# ---------------------------------------------------------------- testbench
def test_every_clock_input_follows_the_loop():
    bench, total = logic_reset.testbench(logic_reset.ports(HEADER, "top_example"), "top_example")
    assert total == 65
    assert {"fb", "bbpd_early"} <= set(logic_reset.DRIVEN)
    for name, source in logic_reset.DRIVEN.items():
        assert f"assign {name} = {source};" in bench
    assert "assign observed = {lock, wide, single};" in bench


@pytest.mark.parametrize("port", [*logic_reset.DRIVEN, "address", "lock"])
def test_a_missing_driven_port_fails(port):
    text = "\n".join(line for line in HEADER.splitlines() if f" {port}," not in line)
    with pytest.raises(logic_reset.BenchError):
        logic_reset.testbench(logic_reset.ports(text, "top_example"), "top_example")


# ---------------------------------------------------------------- results
def test_parse_clean_run():
    summary = logic_reset.parse(run_log([0] * 13), 6, run_cycles=10)
    assert summary == {"worst": 0, "unknown_cycles": 0, "first_unknown": None, "first_names": "",
                       "lock_cycle": 11, "cycles": 13}


def test_parse_run_with_unknowns():
    counts = [0, 0, 0, 0, 2, 5, 3, 0, 0, 0, 0, 1, 0]
    summary = logic_reset.parse(run_log(counts, lock="LOCK 9"), 6, run_cycles=10)
    assert summary == {"worst": 5, "unknown_cycles": 4, "first_unknown": 5, "first_names": "wide",
                       "lock_cycle": 9, "cycles": 13}
    assert logic_reset.unknown_outputs(summary) == 5


def test_figure_of_a_clean_run():
    assert logic_reset.unknown_outputs(logic_reset.parse(run_log([0] * 13), 6, run_cycles=10)) == 0


def test_clean_run_without_lock_fails():
    summary = logic_reset.parse(run_log([0] * 13, lock="LOCK none"), 6, run_cycles=10)
    assert summary["lock_cycle"] is None
    with pytest.raises(logic_reset.BenchError):
        logic_reset.unknown_outputs(summary)


def test_unknowns_without_lock_give_the_figure():
    summary = logic_reset.parse(run_log([0, 0, 0, 67, 67] + [67] * 8, lock="LOCK none", total=94), 94, run_cycles=10)
    assert logic_reset.unknown_outputs(summary) == 67
    assert summary["first_unknown"] == 4


def test_full_length_run_passes_and_a_short_one_fails():
    full = [0] * (logic_reset.RESET_CYCLES + logic_reset.RUN_CYCLES)
    assert logic_reset.parse(run_log(full, lock="LOCK 4125"), 6)["cycles"] == len(full)
    for cycles in (3999, logic_reset.RUN_CYCLES - 1):
        short = [0] * (logic_reset.RESET_CYCLES + cycles)
        with pytest.raises(logic_reset.BenchError):
            logic_reset.parse(run_log(short, lock="LOCK 30"), 6)


CLEAN = run_log([0] * 13)


@pytest.mark.parametrize("log", [
    "",
    "VCD info: nothing\n",
    CLEAN.replace("END cycles=13\n", ""),
    CLEAN.replace("LOCK 11\n", ""),
    CLEAN.split("CHECK 9")[0],
    CLEAN.replace("CHECK 7 run 0", "CHECK 7 run zero"),
    CLEAN.replace("CHECK 7 run 0", "CHECK 7 run"),
    CLEAN.replace("CHECK 7 run 0\n", ""),
    CLEAN.replace("CHECK 7 run 0", "CHECK 8 run 0"),
    CLEAN.replace("CHECK 7 run 0", "CHECK 7 reset 0"),
    CLEAN.replace("CHECK 7 run 0", "CHECK 7 run 7 wide"),
    CLEAN.replace("CHECK 7 run 0", "CHECK 7 run 2"),
    CLEAN.replace("CHECK 7 run 0", "CHECK 7 run 0 wide"),
    CLEAN.replace("OUTPUTS total=6", "OUTPUTS total=5"),
    CLEAN.replace("OUTPUTS total=6\n", ""),
    CLEAN.replace("END cycles=13", "END cycles=12"),
    CLEAN.replace("END cycles=13", "END cycles=13 garbled"),
    CLEAN.replace("LOCK 11", "LOCK 14"),
    CLEAN.replace("LOCK 11", "LOCK 0"),
    CLEAN + "CHECK 14 run 0\n",
    CLEAN + "END cycles=13\n",
])
def test_parse_refuses_bad_logs(log):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.parse(log, 6, run_cycles=10)


# ---------------------------------------------------------------- simulation
def test_simulation_counts_unknown_bits(tmp_path):
    summary, total = logic_reset.simulate([CASES / "logic_reset_partial.sv"], tmp_path, "partial_top", 20)
    assert total == 84
    assert summary == {"worst": 5, "unknown_cycles": 23, "first_unknown": 1,
                       "first_names": "floating late", "lock_cycle": None, "cycles": 23}
    log = (tmp_path / "simulation.log").read_text()
    assert "CHECK 3 reset 5 floating late" in log
    assert "CHECK 4 run 3 floating" in log


# With band 8 at mid-code the ring model runs at 4.95 GHz, so 64 fb edges at
# N = 20 take about 65 reference cycles.
def test_clocks_and_detector_toggle(tmp_path):
    summary, _ = logic_reset.simulate([CASES / "logic_reset_clean.sv"], tmp_path, "clean_top", 100)
    assert summary["worst"] == 0
    assert 62 <= summary["lock_cycle"] <= 72


def test_compile_failure_fails(tmp_path):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.simulate([CASES / "logic_reset_broken.sv"], tmp_path, "partial_top")
