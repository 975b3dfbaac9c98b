# ----------------------------------------------------------------------------
# test_bias_check.py  Committed parameter file of the bias check
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_check  # noqa: E402
from ngspice import BenchError  # noqa: E402


def test_committed_blocks_reads_the_corner_file(tmp_path):
    (tmp_path / "ss.json").write_text(json.dumps({"corner": "ss", "icp_unit_a": 2.1e-6}))
    (tmp_path / "tt.json").write_text(json.dumps({"corner": "tt", "icp_unit_a": 2.4e-6}))
    assert bias_check.committed_blocks("ss", tmp_path) == {"corner": "ss", "icp_unit_a": 2.1e-6}
    assert bias_check.committed_blocks("tt", tmp_path)["icp_unit_a"] == 2.4e-6


def test_committed_blocks_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        bias_check.committed_blocks("ff", tmp_path)


@pytest.mark.parametrize("text", ["", '{"corner": "tt", ', "corner = tt"])
def test_committed_blocks_refuses_a_garbled_file(tmp_path, text):
    (tmp_path / "tt.json").write_text(text)
    with pytest.raises(BenchError):
        bias_check.committed_blocks("tt", tmp_path)


def test_every_corner_has_a_committed_file():
    for corner in ("tt", "ss", "ff"):
        assert bias_check.committed_blocks(corner)["corner"] == corner
