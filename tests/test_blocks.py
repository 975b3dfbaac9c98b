# ----------------------------------------------------------------------------
# test_blocks.py  Tests of the blocks bench's decks and jitter step
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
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


# ---------------------------------------------------------------- ring decks
def test_ring_deck_sets_band_bits_and_code_through_their_inverters():
    text = block_decks.ring_text(FakeCorner(), 22, 1023, 4e-9, 2e-12)
    # band 22 is 10110 and the inverters' inputs carry the opposite levels
    for bit, level in enumerate(["{vdd}", "0", "0", "{vdd}", "0"]):
        assert f"vset_band{bit} set_band{bit} 0 {level}\n" in text
    assert "vset_code set_code 0 {vdd}\n" in text
    assert ".tran 1p 4.000000e-09 0 2p uic" in text and "rshunt" not in text
    assert "vset_code set_code 0 0\n" in block_decks.ring_text(FakeCorner(), 22, 0, 4e-9, 2e-12)
    with pytest.raises(BenchError):
        block_decks.ring_text(FakeCorner(), 22, 512, 4e-9, 2e-12)


def test_band_start_takes_the_band_drivers_levels():
    values = {"v(vdd)": 0.7, "v(xdac.vbias)": 0.3, "v(vdd_logic)": 0.7}
    values.update({f"v(set_band{bit})": 0.7 for bit in range(5)})
    values.update({f"v(band{bit})": 0.0 for bit in range(5)})
    chosen = block_decks.band_start(values, 9, 0.7)
    assert [chosen[f"v(band{bit})"] for bit in range(5)] == [0.7, 0.0, 0.0, 0.7, 0.0]
    assert [chosen[f"v(set_band{bit})"] for bit in range(5)] == [0.0, 0.7, 0.7, 0.0, 0.7]
    assert chosen["v(xdac.vbias)"] == 0.3 and values["v(band0)"] == 0.0
    del values["v(band4)"]
    with pytest.raises(BenchError):
        block_decks.band_start(values, 9, 0.7)


def test_ring_length_warms_up_with_time_or_periods_and_picks_the_step():
    warmup, stop, step = block_decks.ring_length(150e-12, 0)
    assert warmup == pytest.approx(block_decks.RING_WARMUP) and step == block_decks.RING_STEP
    assert stop == pytest.approx(warmup + 2.25 * block_decks.RING_MARGIN * 150e-12, rel=1e-6)
    warmup, _, step = block_decks.ring_length(1.2e-9, 0)
    assert warmup == pytest.approx(block_decks.RING_WARMUP_PERIODS * 1.2e-9) and step == block_decks.RING_SLOW_STEP
    # a code-0 period just over the split is fast enough at code 1023 for the short step
    assert block_decks.ring_length(400e-12, 0)[2] == block_decks.RING_SLOW_STEP
    assert block_decks.ring_length(400e-12, 1023)[2] == block_decks.RING_STEP
    assert block_decks.ring_length(150e-12, 0, stretch=2)[0] == pytest.approx(2 * block_decks.RING_WARMUP)


def ring_waves(frequency, stop, settle=None, tail=0.36):
    """Four stage differences an eighth of a period apart, the first period stretched where settle is given."""
    time = np.arange(0.0, stop, 0.25e-12)
    phase = 2 * np.pi * frequency * time
    if settle is not None:
        phase = phase - settle * np.exp(-time / 1e-9)
    data = {"time": time, "v(tail)": np.full(time.size, tail)}
    for index, name in enumerate(block_decks.STAGES):
        data[name] = 0.3 * np.sin(phase - index * np.pi / 4)
    return data


@pytest.mark.parametrize("frequency", [1.4e9, 5e9, 8.3e9])
def test_ring_frequency_known_answer(frequency):
    warmup, stop, _ = block_decks.ring_length(1 / frequency, 0)
    found, tail = block_decks.ring_frequency(ring_waves(frequency, stop), warmup, stop, "test")
    assert found == pytest.approx(frequency, rel=1e-4)
    assert tail == pytest.approx(0.36)


def test_ring_frequency_refuses_a_short_window_and_an_undecayed_start():
    warmup, stop, _ = block_decks.ring_length(1 / 5e9, 0)
    assert block_decks.ring_frequency(ring_waves(5e9, stop), warmup, warmup + 1.5 / 5e9, "short")[0] is None
    # a start whose phase lags by 5 rad e^(-t/1 ns) still changes the period by
    # about 0.2% a period at the end of the warmup, and one of 0.2 rad by 0.01%
    assert block_decks.ring_frequency(ring_waves(5e9, stop, settle=5.0), warmup, stop, "moving")[0] is None
    assert block_decks.ring_frequency(ring_waves(5e9, stop, settle=0.2), warmup, stop, "settling")[0] == \
        pytest.approx(5e9, rel=1e-3)


def test_predicted_periods_pass_through_the_probe():
    probe = {0: 5.6e9, 16: 2.3e9, 31: 1.42e9}
    periods = block_decks.predicted_periods(probe)
    for band, frequency in probe.items():
        assert periods[band] == pytest.approx(1 / frequency, rel=1e-9)
    assert all(a < b for a, b in zip(periods[:-1], periods[1:]))


# ---------------------------------------------------------------- noise lock setting
def test_lock_setting_takes_the_slowest_band_at_mid_code():
    lows = [5.6e9 / (1 + 0.09 * band) for band in range(32)]
    highs = [1.4 * low for low in lows]
    band, code = noise_estimate.lock_setting(lows, highs)
    assert (lows[band] + highs[band]) / 2 >= 5e9 > (lows[band + 1] + highs[band + 1]) / 2
    assert code == round(1023 * (5e9 - lows[band]) / (highs[band] - lows[band]))
    assert lows[band] + (highs[band] - lows[band]) * code / 1023 == pytest.approx(5e9, rel=2e-3)


@pytest.mark.parametrize("lows, highs", [
    ([4e9] * 32, [4.5e9] * 32),
    ([5.6e9, 4.0e9], [7.0e9, 4.9e9]),
    ([5.2e9, 3.0e9], [4.9e9, 3.5e9]),
])
def test_lock_setting_refuses_a_table_without_5_ghz(lows, highs):
    with pytest.raises(BenchError):
        noise_estimate.lock_setting(lows, highs)
