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
    output logic [62:0] wide,
    output logic        single
);
endmodule
"""


# ---------------------------------------------------------------- ports
def test_ports_and_widths():
    found = logic_reset.ports(HEADER, "top_example")
    assert found == [("input", "ref_clk", 1), ("input", "reset_n", 1), ("input", "address", 4),
                     ("output", "wide", 63), ("output", "single", 1)]


def test_the_real_top_has_94_output_bits():
    text = (Path(logic_reset.ROOT) / "rtl" / "clock_generator_logic.sv").read_text()
    outputs = [width for direction, _, width in logic_reset.ports(text) if direction == "output"]
    assert sum(outputs) == 94


@pytest.mark.parametrize("text", [HEADER.replace("output logic        single", "output wire single"),
                                  HEADER.replace("top_example", "other")])
def test_bad_headers_fail(text):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.ports(text, "top_example")


# ---------------------------------------------------------------- results
def test_parse_known_answer():
    log = "noise\nRESULT in_reset unknown=5 total=6\nRESULT after_reset unknown=3 total=6\n"
    assert logic_reset.parse(log, 6) == {"in_reset": 5, "after_reset": 3}


@pytest.mark.parametrize("log", [
    "",
    "RESULT in_reset unknown=0 total=6\n",
    "RESULT in_reset unknown=0 total=6\nRESULT after_reset unknown=zero total=6\n",
    "RESULT in_reset unknown=0 total=6\nRESULT after_reset unknown=0 total=5\n",
    "RESULT in_reset unknown=0 total=6\nRESULT in_reset unknown=0 total=6\nRESULT after_reset unknown=0 total=6\n",
    "RESULT in_reset unknown=7 total=6\nRESULT after_reset unknown=0 total=6\n",
])
def test_parse_refuses_bad_logs(log):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.parse(log, 6)


# ---------------------------------------------------------------- simulation
def test_simulation_counts_unknown_bits(tmp_path):
    counts, total = logic_reset.simulate([CASES / "logic_reset_partial.sv"], tmp_path, "partial_top")
    assert total == 6
    assert counts == {"in_reset": 5, "after_reset": 3}


def test_compile_failure_fails(tmp_path):
    with pytest.raises(logic_reset.BenchError):
        logic_reset.simulate([CASES / "logic_reset_broken.sv"], tmp_path, "partial_top")
