# ----------------------------------------------------------------------------
# test_matching.py  Known-answer tests of the detector and duty measures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import matching  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
SLOT = 800e-12
STARTS = [800e-12, 1600e-12]


def ramp_wave(time, rises, falls, edge=20e-12):
    """A 0 to VDD wave with linear edges centred on the given times."""
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return VDD * wave


def slots_case(ref_delay, fb_delay, decisions, early_level=None):
    time = np.arange(0.0, 2.2e-9, 0.5e-12)
    ref = ramp_wave(time, [start + ref_delay for start in STARTS], [start + ref_delay + SLOT / 2 for start in STARTS])
    fb = ramp_wave(time, [start + fb_delay for start in STARTS], [start + fb_delay + SLOT / 2 for start in STARTS])
    early = np.zeros_like(time)
    for start, decision in zip(STARTS, decisions):
        early[time >= start + 100e-12] = VDD * decision
    if early_level is not None:
        early[time >= STARTS[-1] + 100e-12] = early_level
    earlyb = VDD - early
    return time, ref, fb, early, earlyb


# ---------------------------------------------------------------- decision slots
def test_decision_slots_offset_and_decision():
    slots = matching.decision_slots(*slots_case(10e-12, 15e-12, [1, 0]), VDD, STARTS, SLOT)
    assert [slot.offset for slot in slots] == pytest.approx([5e-12, 5e-12], abs=0.05e-12)
    assert [slot.decision for slot in slots] == [1, 0]
    assert slots[0].ref == pytest.approx(STARTS[0] + 10e-12, abs=0.05e-12)
    assert slots[0].fb == pytest.approx(STARTS[0] + 15e-12, abs=0.05e-12)


def test_decision_slots_sign_is_fb_minus_ref():
    slots = matching.decision_slots(*slots_case(15e-12, 10e-12, [1, 1]), VDD, STARTS, SLOT)
    assert slots[0].offset == pytest.approx(-5e-12, abs=0.05e-12)


def test_decision_slots_swapped_outputs_swap_decision():
    time, ref, fb, early, earlyb = slots_case(0.0, 3e-12, [1, 0])
    slots = matching.decision_slots(time, ref, fb, earlyb, early, VDD, STARTS, SLOT)
    assert [slot.decision for slot in slots] == [0, 1]


def test_decision_slots_refuse_undecided_latch():
    with pytest.raises(MeasureError):
        matching.decision_slots(*slots_case(0.0, 3e-12, [1, 0], early_level=VDD / 2), VDD, STARTS, SLOT)


def test_decision_slots_refuse_stuck_outputs():
    time, ref, fb, early, _ = slots_case(0.0, 3e-12, [1, 1])
    with pytest.raises(MeasureError):
        matching.decision_slots(time, ref, fb, early, early, VDD, STARTS, SLOT)


def test_decision_slots_refuse_missing_edge():
    time, ref, fb, early, earlyb = slots_case(0.0, 3e-12, [1, 0])
    with pytest.raises(MeasureError):
        matching.decision_slots(time, ref, np.zeros_like(fb), early, earlyb, VDD, STARTS, SLOT)


def test_decision_slots_refuse_slot_past_the_run():
    time, ref, fb, early, earlyb = slots_case(0.0, 3e-12, [1, 0])
    keep = time < STARTS[-1] + 300e-12
    with pytest.raises(MeasureError):
        matching.decision_slots(time[keep], ref[keep], fb[keep], early[keep], earlyb[keep], VDD, STARTS, SLOT)


# ---------------------------------------------------------------- flip bracket
def test_flip_bracket_known_answer():
    assert matching.flip_bracket([-3e-12, -1e-12, 1e-12, 3e-12], [1, 1, 0, 0]) == (-1e-12, 1e-12)


def test_flip_bracket_any_order():
    assert matching.flip_bracket([3e-12, -1e-12, 1e-12, -3e-12], [0, 1, 0, 1]) == (-1e-12, 1e-12)


def test_flip_bracket_mix_within_tolerance_is_the_flip():
    offsets = [-2e-12, 0.10e-12, 0.12e-12, 0.15e-12, 2e-12]
    assert matching.flip_bracket(offsets, [1, 0, 1, 0, 0], 0.5e-12) == (0.10e-12, 0.12e-12)
    assert matching.flip_bracket(offsets[::-1], [0, 0, 1, 0, 1], 0.5e-12) == (0.10e-12, 0.12e-12)
    with pytest.raises(MeasureError):
        matching.flip_bracket(offsets, [1, 0, 1, 0, 0])
    with pytest.raises(MeasureError):
        matching.flip_bracket([-2e-12, -1e-12, 1e-12, 2e-12], [1, 0, 1, 0], 0.5e-12)


@pytest.mark.parametrize("offsets, decisions", [
    ([-1, 0, 1], [0, 0, 1]),
    ([-1, 0, 1], [1, 0, 1]),
    ([-1, 0, 1], [1, 1, 1]),
    ([-1, 0, 1], [1, 0]),
    ([], []),
    ([-1, 1], [1, 2]),
])
def test_flip_bracket_refuses(offsets, decisions):
    with pytest.raises(MeasureError):
        matching.flip_bracket(offsets, decisions)


# ---------------------------------------------------------------- raw state
def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())


def test_last_point_reads_nodes_only(tmp_path):
    names = ["time", "v(a)", "v(n.x1.nn1#t)", "i(vsupply)", "v(x1.b)"]
    write_raw(tmp_path / "state.raw", names, [[0.0, 0.1, 0.2, 0.3, 0.4], [1e-9, 0.5, 0.6, 0.7, 0.65]])
    assert matching.last_point(tmp_path / "state.raw") == {"v(a)": 0.5, "v(x1.b)": 0.65}


def test_last_point_refuses_short_file(tmp_path):
    write_raw(tmp_path / "state.raw", ["time", "v(a)"], [[0.0, 0.1], [1e-9, 0.5]], points=3)
    with pytest.raises(MeasureError):
        matching.last_point(tmp_path / "state.raw")


def test_last_point_refuses_missing_or_text_file(tmp_path):
    with pytest.raises(MeasureError):
        matching.last_point(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(MeasureError):
        matching.last_point(tmp_path / "text.raw")
