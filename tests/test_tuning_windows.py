# ----------------------------------------------------------------------------
# test_tuning_windows.py  Window sizing of the tuning sweeps
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import measure  # noqa: E402
import tuning  # noqa: E402
from ngspice import BenchError  # noqa: E402


def ring(band):
    """1/f quadratic in band, as a banded ring with a slightly bent curve."""
    return 1 / (130e-12 + 18e-12 * band + 0.05e-12 * band ** 2)


def test_prediction_recovers_a_quadratic_ring():
    periods = tuning.predicted_periods({band: ring(band) for band in tuning.PROBE_BANDS})
    for band in (0, 5, 23, 31):
        assert periods[band] == pytest.approx(1 / ring(band), rel=1e-9)


def test_prediction_does_not_depend_on_probe_order():
    forward = {band: ring(band) for band in tuning.PROBE_BANDS}
    backward = {band: ring(band) for band in reversed(tuning.PROBE_BANDS)}
    assert tuning.predicted_periods(forward) == pytest.approx(tuning.predicted_periods(backward))


def test_probed_table_holds_both_codes_of_every_band():
    low_probe = {band: ring(band) for band in tuning.PROBE_BANDS}
    high_probe = {band: 1.2 * ring(band) for band in tuning.PROBE_BANDS}
    lows, highs = tuning.probed_table(low_probe, high_probe)
    assert len(lows) == len(highs) == 32
    for band in (0, 7, 31):
        assert lows[band] == pytest.approx(ring(band), rel=1e-9)
        assert highs[band] == pytest.approx(1.2 * ring(band), rel=1e-9)


def test_probed_table_with_the_codes_swapped_fails():
    low_probe = {band: ring(band) for band in tuning.PROBE_BANDS}
    high_probe = {band: 1.2 * ring(band) for band in tuning.PROBE_BANDS}
    with pytest.raises(BenchError):
        tuning.probed_table(high_probe, low_probe)


@pytest.mark.parametrize("probe", [{0: 7e9, 16: 2e9}, {0: 7e9, 16: 2e9, 30: 1.3e9}, {}])
def test_prediction_rejects_a_wrong_probe(probe):
    with pytest.raises(BenchError):
        tuning.predicted_periods(probe)


@pytest.mark.parametrize("reverse", [False, True])
def test_windows_hold_the_measured_periods(reverse):
    periods = [1 / ring(band) for band in range(32)]
    windows = tuning.sweep_windows(periods, reverse=reverse)
    assert sorted(band for band, *_ in windows) == list(range(32))
    assert windows[0][1] == pytest.approx(tuning.WARMUP_CYCLES * periods[31 if reverse else 0])
    for (band, start, stop, first), following in zip(windows, windows[1:] + [None]):
        assert first - start == pytest.approx(tuning.SETTLE_PERIODS * periods[band])
        assert stop - first >= (tuning.PERIODS + 0.25) * periods[band]
        if following is not None:
            assert following[1] == stop
    assert windows[-1][0] == (0 if reverse else 31)


@pytest.mark.parametrize("band, frequency", [(0, 5.2e9), (16, 1.34e9), (31, 0.77e9)])
def test_probe_windows_hold_the_slow_cold_ring(band, frequency):
    """Probe bands at ss, 0.665 V, -40 C and passives x 1.2, code 0."""
    _, _, stop, first = next(window for window in tuning.probe_windows() if window[0] == band)
    assert (stop - first) * frequency >= tuning.PERIODS + 0.25


# ---------------------------------------------------------------- repair sweeps
def test_windows_of_some_bands_only():
    windows = tuning.sweep_windows({8: 200e-12, 3: 100e-12})
    assert [band for band, *_ in windows] == [3, 8]
    assert windows[0][1] == pytest.approx(tuning.WARMUP_CYCLES * 100e-12)
    assert windows[1][2] - windows[1][1] == pytest.approx(2 * (windows[0][2] - windows[0][1]))


def test_repair_takes_only_the_unmeasured_bands_longer_each_time():
    periods = [100e-12, 150e-12, 200e-12]
    found = {0: 10e9, 1: None, 2: None}
    assert tuning.repair_periods(periods, found, 1) == pytest.approx({1: 300e-12, 2: 400e-12})
    assert tuning.repair_periods(periods, found, 2) == pytest.approx({1: 600e-12, 2: 800e-12})
    assert tuning.repair_periods(periods, {0: 10e9, 1: 6e9, 2: 5e9}, 1) == {}


def test_window_without_enough_periods_reads_none(tmp_path):
    times = np.arange(0, 5e-9, 1e-12)
    slow = np.sin(2 * np.pi * 1e9 * times)
    lines = ["time " + " ".join(tuning.STAGES)]
    lines += [f"{time:.6e} " + " ".join(f"{value:.6f}" for value in [slow[index]] * 4)
              for index, time in enumerate(times)]
    (tmp_path / "stages.txt").write_text("\n".join(lines) + "\n")
    windows = [(0, 0.0, 5e-9 - 1e-12, 1.2e-9), (1, 0.0, 5e-9 - 1e-12, 4.5e-9)]
    frequencies = tuning.window_frequencies(tmp_path, windows)
    assert frequencies[0] == pytest.approx(1e9, rel=1e-3)
    assert frequencies[1] is None


# ---------------------------------------------------------------- start decay
def decaying(count, first, final, ratio):
    """Edges of a ring whose period moves from first to final by ratio a cycle."""
    periods = final + (first - final) * ratio ** np.arange(count)
    return np.concatenate(([0.0], np.cumsum(periods)))


def test_decay_known_answer():
    # 1% off at the start, a third left each cycle: changes of 0.667, 0.222,
    # 0.074, 0.0247 and 0.0082% of the period
    edges = decaying(20, 101e-12, 100e-12, 1 / 3)
    assert measure.decayed_cycle(edges, 2e-4) == 4
    assert measure.decayed_cycle(edges, 4e-4) == 3
    assert measure.decayed_cycle(edges, 5e-5) == 5


@pytest.mark.parametrize("first", [101e-12, 99e-12])
def test_decay_either_sign(first):
    assert measure.decayed_cycle(decaying(20, first, 100e-12, 1 / 3), 2e-4) == 4


def test_decay_steady_ring_from_its_first_cycle():
    assert measure.decayed_cycle(np.arange(10) * 130e-12, 2e-4) == 0


def test_decay_still_moving_fails():
    with pytest.raises(measure.MeasureError):
        measure.decayed_cycle(decaying(6, 101e-12, 100e-12, 0.8), 2e-4)


@pytest.mark.parametrize("edges", [[0.0, 1e-10, 2e-10], [0.0, 2e-10, 1e-10, 3e-10, 4e-10],
                                   [0.0, 1e-10, float("nan"), 3e-10, 4e-10], []])
def test_decay_garbled_edges_fail(edges):
    with pytest.raises(measure.MeasureError):
        measure.decayed_cycle(edges, 2e-4)


def stage_file(folder, frequency_of, stop):
    times = np.arange(0, stop, 1e-12)
    phase = 2 * np.pi * np.cumsum(frequency_of(times)) * 1e-12
    lines = ["time " + " ".join(tuning.STAGES)]
    lines += [f"{time:.6e} " + " ".join([f"{np.sin(phase[index]):.6f}"] * 4) for index, time in enumerate(times)]
    (folder / "stages.txt").write_text("\n".join(lines) + "\n")


def test_start_not_decayed_before_the_first_window_fails(tmp_path):
    stage_file(tmp_path, lambda times: 1e9 * (1 + 0.05 * np.exp(-times / 1e-9)), 8e-9)
    with pytest.raises(BenchError):
        tuning.window_frequencies(tmp_path, [(0, 0.0, 8e-9 - 1e-12, 2.2e-9)])


def test_start_decayed_before_the_first_window_passes(tmp_path):
    stage_file(tmp_path, lambda times: 1e9 * (1 + 0.05 * np.exp(-times / 0.3e-9)), 8e-9)
    assert tuning.window_frequencies(tmp_path, [(0, 0.0, 8e-9 - 1e-12, 5.2e-9)])[0] == pytest.approx(1e9, rel=1e-4)


def tt_band_zero(times):
    """Band 0 at tt as the 28 to 160-fin switches run it: 146 ps, vprop recovering over about 1 ns."""
    return 6.845e9 * (1 - 0.008 * np.exp(-times / 1.05e-9))


@pytest.mark.parametrize("lead_cycles, decays", [(10, False), (tuning.WARMUP_CYCLES, True)])
def test_lead_holds_the_tt_start_of_band_zero(tmp_path, lead_cycles, decays):
    period = 1 / 6.845e9
    band, start, stop, first = tuning.sweep_windows([period], reverse=False)[0]
    shift = (lead_cycles - tuning.WARMUP_CYCLES) * period
    window = (band, start + shift, stop + shift, first + shift)
    stage_file(tmp_path, tt_band_zero, window[2] + 2e-12)
    if decays:
        assert tuning.window_frequencies(tmp_path, [window])[0] == pytest.approx(6.845e9, rel=1e-3)
    else:
        with pytest.raises((BenchError, measure.MeasureError)):
            tuning.window_frequencies(tmp_path, [window])


# ---------------------------------------------------------------- sweeps by step
def test_bands_split_by_period():
    periods = [130e-12 + 18e-12 * band for band in range(32)]
    (fast, fast_step), (slow, slow_step) = tuning.split_bands(periods, 0)
    assert (fast_step, slow_step) == (tuning.LARGEST_STEP, tuning.SLOW_STEP)
    assert max(fast) + 1 == min(slow) and sorted([*fast, *slow]) == list(range(32))
    assert periods[min(slow)] >= tuning.SLOW_PERIOD > periods[max(fast)]
    (top_fast, _), (top_slow, _) = tuning.split_bands(periods, 1023)
    assert len(top_slow) < len(slow)
    assert periods[min(top_slow)] / tuning.TOP_SPAN >= tuning.SLOW_PERIOD


def test_fast_ring_runs_in_one_sweep():
    assert tuning.split_bands([100e-12] * 32, 0) == [(dict.fromkeys(range(32), 100e-12), tuning.LARGEST_STEP)]


# ---------------------------------------------------------------- start from the slow blocks
RING_DECK = """tuning probe
.include "header.spice"
.subckt clock_generator vdd vss
xring vdd vss tail clk clkb ring_oscillator
.ends clock_generator
vsupply vdd 0 {vdd}
xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xdac    vdd 0 ib_dac t0 t1
+ tail integral_dac
xring   vdd 0 tail band0 clk clkb ring_oscillator
xdivider vdd 0 clk clkb n0 fb fbb feedback_divider
xfb      0 vdd_logic fb fb_load INVx1_ASAP7_75t_R
.ic v(xring.node1p)=0 v(xring.node1n)=0.4
.options method=trap klu
.tran 1p 7.210000e-09 0 2p uic
.control
run
wrdata clk.txt v(clk)
.endc
.end
"""


def test_subdeck_keeps_the_slow_blocks_alone():
    text = decks.ring_subdeck(RING_DECK, 0.42)
    lines = text.split("\n")
    assert "xring vdd vss tail clk clkb ring_oscillator" in lines
    assert not any(line.startswith(("xring   vdd 0", "xdivider", "xfb ", ".ic", ".tran", "wrdata", "run")) for line in lines)
    assert "xdac    vdd 0 ib_dac t0 t1\n+ tail integral_dac" in text
    assert "vrest_tail tail 0 0.42" in lines
    assert lines.count(".options method=trap") == 1 and "op" in lines and lines[-2] == ".end"


def test_subdeck_leaves_the_output_load_with_its_buffer():
    output = RING_DECK.replace("xfb      0", "xoutbuf  vdd 0 divided clk_out output_buffer\n"
                                           "cload    clk_out 0 2e-14\nxfb      0")
    text = decks.ring_subdeck(output, 0.42)
    assert "clk_out" not in text and "xfb " not in text and "xbias   vdd 0" in text


@pytest.mark.parametrize("name", ["xring   vdd", "xdivider vdd", "xdac    vdd"])
def test_subdeck_of_a_deck_without_a_block_fails(name):
    with pytest.raises(BenchError):
        decks.ring_subdeck(RING_DECK.replace(name, "xother vdd"), 0.42)


def test_conditions_hold_every_node_but_internal_ones():
    values = {"v(vdd)": 0.7, "v(xdac.vbias)": 0.3044, "v(tail)": 0.42, "v(xdac.xu1.n#int)": 0.1, "i(vsupply)": -2e-3}
    text = decks.ring_conditions(values)
    assert text == ".ic v(vdd)=0.7 v(xdac.vbias)=0.3044 v(tail)=0.42"
    assert "tail" not in decks.ring_conditions(values, leave=("tail",))
    many = {f"v(node{index})": index / 100 for index in range(17)} | {"v(vdd)": 0.7, "v(xdac.vbias)": 0.3}
    assert [len(line.split()) - 1 for line in decks.ring_conditions(many).split("\n")] == [8, 8, 3]


def test_conditions_without_the_gate_line_fail():
    with pytest.raises(BenchError):
        decks.ring_conditions({"v(vdd)": 0.7, "v(tail)": 0.42})


def test_start_goes_ahead_of_the_transient():
    text = decks.with_start(RING_DECK, ".ic v(vdd)=0.7")
    assert ".ic v(vdd)=0.7\n.tran 1p 7.210000e-09 0 2p uic" in text


@pytest.mark.parametrize("old, new", [(" 2p uic", " 2p"), ("klu", "klu rshunt=1e8"),
                                      (".control", ".tran 1p 1n 0 1p uic\n.control")])
def test_start_refuses_a_deck_it_cannot_start(old, new):
    with pytest.raises(BenchError):
        decks.with_start(RING_DECK.replace(old, new), ".ic v(vdd)=0.7")


def test_collapsed_sweep_retries_a_little_shorter_then_at_one_picosecond():
    assert tuning.retry_steps("2p") == ["2p", "1.9p", tuning.LAST_STEP]
    assert tuning.retry_steps("4p") == ["4p", "3.8p", tuning.LAST_STEP]


def test_probe_leads_with_the_guessed_cycles():
    assert tuning.probe_windows()[0][1] == pytest.approx(tuning.WARMUP_CYCLES / tuning.TOP_GUESS)
