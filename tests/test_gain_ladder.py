# ----------------------------------------------------------------------------
# test_gain_ladder.py  The sequencer's gain ladder as the loop bench runs it
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gain_ladder  # noqa: E402
import loop_decks  # noqa: E402
import loop_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def probe_text(gains, first=300):
    """Probe lines for (override, exponent, tracking, ladder, failed) at consecutive edges."""
    return "\n".join(f"gain_ladder_probe: edge {first + index} override {override} exponent {exponent} "
                     f"tracking {tracking} ladder {climbing} failed {failed}"
                     for index, (override, exponent, tracking, climbing, failed) in enumerate(gains))


BALANCED = probe_text([(1, 2, 0, 0, 0)] * 5 + [(1, 4, 0, 1, 0)] * 3 + [(1, 6, 0, 1, 0)] * 3
                      + [(0, 2, 1, 0, 0)] * 4)
HELD = probe_text([(1, 2, 0, 0, 0)] * 5 + [(1, 4, 0, 1, 0)] * 12 + [(1, 6, 0, 1, 0)] * 12
                  + [(0, 2, 1, 0, 0)] * 4)


# ---------------------------------------------------------------- probe output
def test_parse_probe_known_answer():
    assert gain_ladder.parse_probe("VCD info\n" + BALANCED) == (((2, 5),), ((4, 3), (6, 3)), False)
    assert gain_ladder.parse_probe(HELD) == (((2, 5),), ((4, 12), (6, 12)), False)
    failed = probe_text([(1, 2, 0, 0, 0)] * 5 + [(1, 4, 0, 1, 0)] * 12 + [(0, 2, 0, 0, 1)] * 4)
    assert gain_ladder.parse_probe(failed) == (((2, 5),), ((4, 12),), True)


@pytest.mark.parametrize("text", [
    "",
    probe_text([(1, 2, 0, 0, 0)] * 5),
    probe_text([(0, 2, 1, 0, 0)] * 3),
    probe_text([(1, 2, 0, 0, 0), (0, 2, 0, 0, 0), (0, 2, 1, 0, 0)]),
    probe_text([(1, 4, 0, 1, 0), (1, 2, 0, 0, 0), (0, 2, 1, 0, 0)]),
    probe_text([(1, 2, 0, 0, 0)] * 3) + "\n" + probe_text([(0, 2, 1, 0, 0)], first=310),
    probe_text([(1, 2, 0, 0, 0)] * 3) + "\ngain_ladder_probe: edge 303 override 1 exponent x tracking 0 ladder 0 "
                                        "failed 0",
    probe_text([(1, 2, 0, 0, 0)] * 3).replace(" ladder 0 failed 0", ""),
])
def test_parse_probe_refuses_garbled_output(text):
    with pytest.raises(MeasureError):
        gain_ladder.parse_probe(text)


def test_ladder_from_balanced_and_held_runs():
    ladder = gain_ladder.sequencer_ladder_from(BALANCED, HELD)
    assert ladder == gain_ladder.SequencerLadder(((2, 5),), (4, 6), 3, 12)
    assert ladder.longest() == 5 + 2 * 12
    assert ladder.covered(2) == 5 + 2 * 3
    assert ladder.covered(5) == 5 + 5 * 3
    assert ladder.covered(9) == 5 + 2 * 12
    with pytest.raises(MeasureError):
        ladder.covered(1)


@pytest.mark.parametrize("balanced, held", [
    (HELD, HELD),
    (BALANCED, BALANCED),
    (probe_text([(1, 2, 0, 0, 0)] * 5 + [(1, 4, 0, 1, 0)] * 3 + [(1, 6, 0, 1, 0)] * 4 + [(0, 2, 1, 0, 0)]), HELD),
    (probe_text([(1, 2, 0, 0, 0)] * 5 + [(1, 6, 0, 1, 0)] * 3 + [(1, 4, 0, 1, 0)] * 3 + [(0, 2, 1, 0, 0)]), HELD),
    (BALANCED, probe_text([(1, 2, 0, 0, 0)] * 4 + [(1, 4, 0, 1, 0)] * 12 + [(1, 6, 0, 1, 0)] * 12
                          + [(0, 2, 1, 0, 0)])),
    (BALANCED, probe_text([(1, 2, 0, 0, 0)] * 5 + [(1, 4, 0, 1, 0)] * 3 + [(1, 6, 0, 1, 0)] * 3
                          + [(0, 2, 1, 0, 0)])),
    (BALANCED, probe_text([(1, 2, 0, 0, 0)] * 5 + [(1, 4, 0, 1, 0)] * 12 + [(0, 2, 0, 0, 1)])),
    (BALANCED, probe_text([(1, 2, 0, 0, 0)] * 5 + [(1, 4, 0, 1, 0)] * 12 + [(1, 6, 0, 1, 0)] * 11
                          + [(0, 2, 1, 0, 0)])),
    (BALANCED, probe_text([(1, 2, 0, 0, 0)] * 5 + [(1, 6, 0, 1, 0)] * 12 + [(1, 4, 0, 1, 0)] * 12
                          + [(0, 2, 1, 0, 0)])),
])
def test_ladder_refuses_runs_that_disagree(balanced, held):
    with pytest.raises(MeasureError):
        gain_ladder.sequencer_ladder_from(balanced, held)


def test_loop_ladder_holds_slow_rungs_at_the_tracking_gain():
    rungs = ((2, 69), (4, 32), (6, 32), (8, 32))
    assert gain_ladder.loop_ladder(rungs, 10) == rungs
    assert gain_ladder.loop_ladder(rungs, 8) == rungs
    assert gain_ladder.loop_ladder(rungs, 5) == ((2, 69), (4, 32), (5, 32), (5, 32))
    assert gain_ladder.loop_ladder(((6, 3), (4, 3)), 5) == ((5, 3), (4, 3))
    assert gain_ladder.loop_ladder(((2, 3),), 1) == ((2, 3),)
    with pytest.raises(MeasureError):
        gain_ladder.loop_ladder(rungs, 0)


# ---------------------------------------------------------------- RTL runs
def test_sequencer_ladder_from_the_rtl(tmp_path):
    ladder = gain_ladder.sequencer_ladder(tmp_path)
    assert ladder.fixed == ((2, 69),)
    assert ladder.exponents == (4, 6, 8)
    assert (ladder.least, ladder.bound) == (32, 128)


def wrapper_log(folder, arguments):
    image = folder / "driver.vvp"
    sources = [ROOT / "tests" / "cases" / "cosim_driver.sv", ROOT / "benches" / "cosim" / "integral_path_cosim.sv",
               ROOT / "rtl" / "integral_path.sv", ROOT / "rtl" / "gain_ladder.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_driver", "-o", str(image)] + [str(path) for path in sources],
                   check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(image)] + arguments, check=True, capture_output=True, text=True).stdout


def wrapper_arguments(k):
    return ["+code=500", f"+k={k}", "+shift=24", *loop_decks.ladder_arguments(((2, 69),)), "+climb=1"]


def test_wrapper_steps_the_ladder_on_balanced_windows(tmp_path):
    log = wrapper_log(tmp_path, wrapper_arguments(10))
    rungs, end = loop_measure.ladder_rungs(log, 25, 2, 300)
    assert rungs == [(2, 69), (4, 32), (6, 32), (8, 32), (10, 111)]
    assert end == ("done", 189)
    records = loop_measure.cosim_records(log)
    assert [record["k"] for record in records if 93 <= record["cycle"] <= 95] == [2, 4, 4]
    assert [record["k"] for record in records if 189 <= record["cycle"] <= 190] == [8, 10]


def test_wrapper_ladder_holds_at_the_tracking_gain(tmp_path):
    rungs, end = loop_measure.ladder_rungs(wrapper_log(tmp_path, wrapper_arguments(5)), 25, 2, 300)
    assert rungs == [(2, 69), (4, 32), (5, 32), (5, 32), (5, 111)]
    assert end == ("done", 189)


def test_wrapper_ladder_steps_at_its_bound(tmp_path):
    log = wrapper_log(tmp_path, wrapper_arguments(10) + ["+held=600", "+last=600"])
    rungs, end = loop_measure.ladder_rungs(log, 25, 2, 590)
    assert rungs == [(2, 69), (4, 128), (6, 128), (8, 128), (10, 113)]
    assert end == ("done", 93 + 3 * 128)
    records = loop_measure.cosim_records(log)
    assert all(record["k"] == 4 for record in records if 95 <= record["cycle"] <= 93 + 128)
    assert all(record["k"] == 10 for record in records if 93 + 3 * 128 + 2 <= record["cycle"] <= 590)
