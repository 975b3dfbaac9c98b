# ----------------------------------------------------------------------------
# test_gain_ladder.py  The sequencer's gain ladder as the loop bench reads it
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gain_ladder  # noqa: E402
from measure import MeasureError  # noqa: E402


def probe_text(gains, first=300):
    """Probe lines for (override, exponent, tracking) at consecutive edges."""
    return "\n".join(f"gain_ladder_probe: edge {first + index} override {override} exponent {exponent} "
                     f"tracking {tracking}" for index, (override, exponent, tracking) in enumerate(gains))


def test_parse_ladder_known_answer():
    gains = [(1, 2, 0)] * 5 + [(1, 4, 0)] * 3 + [(1, 6, 0)] * 2 + [(0, 2, 1)] * 4
    assert gain_ladder.parse_ladder("VCD info\n" + probe_text(gains)) == ((2, 5), (4, 3), (6, 2))


@pytest.mark.parametrize("text", [
    "",
    probe_text([(1, 2, 0)] * 5),
    probe_text([(0, 2, 1)] * 3),
    probe_text([(1, 2, 0), (0, 2, 0), (0, 2, 1)]),
    probe_text([(1, 2, 0)] * 3) + "\n" + probe_text([(0, 2, 1)], first=310),
    probe_text([(1, 2, 0)] * 3) + "\ngain_ladder_probe: edge 303 override 1 exponent x tracking 0",
])
def test_parse_ladder_refuses_garbled_output(text):
    with pytest.raises(MeasureError):
        gain_ladder.parse_ladder(text)


def test_loop_ladder_holds_slow_rungs_at_the_tracking_gain():
    rungs = ((2, 69), (4, 32), (6, 32), (8, 32))
    assert gain_ladder.loop_ladder(rungs, 10) == rungs
    assert gain_ladder.loop_ladder(rungs, 8) == rungs
    assert gain_ladder.loop_ladder(rungs, 5) == ((2, 69), (4, 32), (5, 32), (5, 32))
    assert gain_ladder.loop_ladder(((6, 3), (4, 3)), 5) == ((5, 3), (4, 3))
    assert gain_ladder.loop_ladder(((2, 3),), 1) == ((2, 3),)
    with pytest.raises(MeasureError):
        gain_ladder.loop_ladder(rungs, 0)


def test_sequencer_ladder_from_the_rtl(tmp_path):
    rungs = gain_ladder.sequencer_ladder(tmp_path)
    exponents = [exponent for exponent, _ in rungs]
    assert exponents == sorted(set(exponents))
    assert all(cycles >= 16 for _, cycles in rungs)
