# ----------------------------------------------------------------------------
# test_blocks.py  Tests of the blocks bench's decks and jitter step
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import block_decks  # noqa: E402
import blocks  # noqa: E402
import noise_estimate  # noqa: E402
from ngspice import BenchError  # noqa: E402


# ---------------------------------------------------------------- decks and logs
def test_echoed_reads_quoted_lines():
    log = 'note\n"pump up 20 4.9E-05 5E-05 5.1E-05"\npump up 31 1 2 3\n'
    assert block_decks.echoed(log, "pump up") == [[20, 4.9e-5, 5e-5, 5.1e-5], [31, 1, 2, 3]]


@pytest.mark.parametrize("log", ["nothing here\n", '"pump up 20 nan? 5E-05"\n'])
def test_echoed_refuses(log):
    with pytest.raises(BenchError):
        block_decks.echoed(log, "pump up")


class FakeCorner:
    header, netlist = Path("/header.spice"), Path("/cells.spice")


def test_fill_refuses_unknown_and_unfilled_placeholders():
    with pytest.raises(BenchError):
        block_decks.fill("pump", FakeCorner(), NOKIT="1")
    with pytest.raises(BenchError):
        block_decks.fill("dac", FakeCorner())
    assert "@" not in block_decks.fill("dac", FakeCorner(), TAIL="0.35")


# ---------------------------------------------------------------- jitter step
def test_stopped_jitter_estimate_prints_no_figure():
    def stopped(corner, parameters):
        raise BenchError("the ring runs at 4.0344 GHz at band 7, code 358, not within 5% of 5 GHz")
    lines = blocks.jitter_lines(None, {}, stopped)
    assert lines == ["* random jitter not estimated: the ring runs at 4.0344 GHz at band 7, code 358, "
                     "not within 5% of 5 GHz"]
    assert not any(line.startswith("jitter_ps") for line in lines)


def test_jitter_estimate_report_is_printed(monkeypatch):
    monkeypatch.setattr(noise_estimate, "report", lambda estimate: [f"jitter_ps = {estimate['jitter_ps']:.3f}"])
    lines = blocks.jitter_lines(None, {}, lambda corner, parameters: {"jitter_ps": 2.96})
    assert lines[-1] == "jitter_ps = 2.960"
