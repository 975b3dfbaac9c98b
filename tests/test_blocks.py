# ----------------------------------------------------------------------------
# test_blocks.py  Known-answer tests of the blocks bench measurements
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402
from ngspice import BenchError  # noqa: E402


def differential(frequency, stop=3e-9, step=0.5e-12):
    time = np.arange(0.0, stop, step)
    phase = 2 * math.pi * frequency * time
    return time, 0.35 + 0.3 * np.sin(phase), 0.35 - 0.3 * np.sin(phase)


def fb_wave(clock_period, high_cycles, low_cycles, periods, start=0.1e-9, delay=30e-12, skew=0.0):
    """clk rising edges and fb edges: fb high for high_cycles, low for low_cycles, retimed by delay."""
    total = periods * (high_cycles + low_cycles) + 2
    clock = start + clock_period * np.arange(total)
    rising, falling, cycle = [], [], 0
    for _ in range(periods):
        rising.append(clock[cycle] + delay)
        cycle += high_cycles
        falling.append(clock[cycle] + delay + skew)
        cycle += low_cycles
    return clock, np.array(rising), np.array(falling)


# ---------------------------------------------------------------- ring frequency
@pytest.mark.parametrize("frequency", [1.3e9, 5e9, 9.2e9])
def test_differential_frequency(frequency):
    time, plus, minus = differential(frequency)
    assert blocks.differential_frequency(time, plus, minus, 0.2e-9, 3e-9) == pytest.approx(frequency, rel=1e-4)


def test_differential_frequency_needs_three_crossings():
    time, plus, minus = differential(1e9)
    with pytest.raises(measure.MeasureError):
        blocks.differential_frequency(time, plus, minus, 0.1e-9, 0.9e-9)


def test_swapped_inputs_keep_the_frequency():
    time, plus, minus = differential(4e9)
    assert blocks.differential_frequency(time, minus, plus, 0.1e-9, 2e-9) == pytest.approx(4e9, rel=1e-4)


# ---------------------------------------------------------------- band fit
def test_band_fit_passes_through_measured_bands():
    period = lambda band: 130e-12 + 9e-12 * band + 0.25e-12 * band ** 2
    measured = {band: 1 / period(band) for band in (0, 2, 4, 8, 16, 31)}
    fitted = blocks.fit_bands(measured)
    for band, frequency in measured.items():
        assert fitted[band] == pytest.approx(frequency, rel=1e-12)
    assert fitted[24] == pytest.approx(1 / period(24), rel=0.02)
    assert all(a > b for a, b in zip(fitted[:-1], fitted[1:]))


def test_monotone_cubic_is_exact_on_a_line():
    x = np.array([0.0, 2.0, 4.0, 8.0, 16.0, 31.0])
    assert blocks.monotone_cubic(x, 3 * x + 1, np.arange(32.0)) == pytest.approx(3 * np.arange(32.0) + 1)


@pytest.mark.parametrize("measured", [
    {0: 8e9, 16: 3e9},
    {0: 8e9, 8: 5e9, 16: 3e9},
    {0: 8e9, 8: 9e9, 31: 1.3e9},
    {0: 8e9, 8: -5e9, 31: 1.3e9},
])
def test_band_fit_refuses_bad_input(measured):
    with pytest.raises(measure.MeasureError):
        blocks.fit_bands(measured)


# ---------------------------------------------------------------- pump
def test_mismatch_sign_and_size():
    assert blocks.mismatch([55e-6], [45e-6])[0] == pytest.approx(0.2)
    assert blocks.mismatch([45e-6], [55e-6])[0] == pytest.approx(-0.2)


def test_mismatch_refuses_dead_pump():
    with pytest.raises(measure.MeasureError):
        blocks.mismatch([0.0], [0.0])


def test_unit_current():
    codes = [1, 5, 10, 20, 31]
    assert blocks.unit_current(codes, [2.5e-6 * code for code in codes]) == pytest.approx(2.5e-6)
    with pytest.raises(measure.MeasureError):
        blocks.unit_current([20], [50e-6])


# ---------------------------------------------------------------- detector
def test_decision_point_both_orders():
    offsets = [-2e-12, 3e-12, 0.5e-12, 1.5e-12]
    early = [True, False, True, False]
    for order in (slice(None), slice(None, None, -1)):
        point, width = blocks.decision_point(np.array(offsets)[order], np.array(early)[order])
        assert point == pytest.approx(1e-12) and width == pytest.approx(1e-12)


@pytest.mark.parametrize("early", [[True, True, True], [False, False, False]])
def test_decision_point_refuses(early):
    with pytest.raises(measure.MeasureError):
        blocks.decision_point([-1e-12, 0.0, 1e-12], early)
    with pytest.raises(measure.MeasureError):
        blocks.decision_point([0.0], [True])


def test_decision_point_overlap_is_negative():
    point, width = blocks.decision_point([-1e-12, 0.0, 1e-12], [False, True, True])
    assert point == pytest.approx(0.0) and width == pytest.approx(-2e-12)


# ---------------------------------------------------------------- dividers
@pytest.mark.parametrize("high_cycles, low_cycles", [(5, 6), (6, 5), (10, 10)])
def test_half_periods_find_both_orders(high_cycles, low_cycles):
    clock, rising, falling = fb_wave(0.2e-9, high_cycles, low_cycles, 3)
    high, low, counted_high, counted_low = blocks.half_periods(clock, rising, falling, high_cycles + low_cycles, 0.0)
    assert (counted_high, counted_low) == (high_cycles, low_cycles)
    assert high == pytest.approx(high_cycles * 0.2e-9) and low == pytest.approx(low_cycles * 0.2e-9)


def test_half_periods_refuse_a_wrong_ratio():
    clock, rising, falling = fb_wave(0.2e-9, 5, 6, 3)
    with pytest.raises(measure.MeasureError):
        blocks.half_periods(clock, rising, falling, 12, 0.0)


def test_duty_both_ways():
    period = 0.2e-9
    measured, other = blocks.duty_both_ways(5 * period - 2e-12, 6 * period + 2e-12, 5, 6, period)
    assert measured == pytest.approx((5 * period - 2e-12) / (11 * period))
    assert other == pytest.approx((6 * period - 2e-12) / (11 * period))


def test_counts_per_period():
    clock, rising, _ = fb_wave(0.1e-9, 10, 10, 3)
    assert blocks.counts_per_period(clock, rising, 0.0, 1e-8) == [20, 20]


# ---------------------------------------------------------------- decks and logs
def test_echoed_reads_quoted_lines():
    log = 'note\n"pump up 20 4.9E-05 5E-05 5.1E-05"\npump up 31 1 2 3\n'
    assert blocks.echoed(log, "pump up") == [[20, 4.9e-5, 5e-5, 5.1e-5], [31, 1, 2, 3]]


@pytest.mark.parametrize("log", ["nothing here\n", '"pump up 20 nan? 5E-05"\n'])
def test_echoed_refuses(log):
    with pytest.raises(BenchError):
        blocks.echoed(log, "pump up")


class FakeCorner:
    header, netlist = Path("/header.spice"), Path("/cells.spice")


def test_fill_refuses_unknown_and_unfilled_placeholders():
    with pytest.raises(BenchError):
        blocks.fill("pump", FakeCorner(), NOKIT="1")
    with pytest.raises(BenchError):
        blocks.fill("dac", FakeCorner())
    assert "@" not in blocks.fill("dac", FakeCorner(), TAIL="0.35")


def test_step_pwl_levels():
    text = blocks.step_pwl([True, False, False, True], [0.0, 1e-9, 2e-9, 3e-9])
    assert text.startswith("pwl(0 {vdd}")
    assert "1.000000e-09 0" in text and "3.000000e-09 {vdd}" in text and "2.000000e-09" not in text


# ---------------------------------------------------------------- jitter step
def test_stopped_jitter_estimate_prints_no_figure():
    def stopped(corner, parameters):
        raise BenchError("the ring runs at 4.0344 GHz at band 7, code 358, not within 5% of 5 GHz")
    lines = blocks.jitter_lines(None, {}, stopped)
    assert lines == ["* random jitter not estimated: the ring runs at 4.0344 GHz at band 7, code 358, "
                     "not within 5% of 5 GHz"]
    assert not any(line.startswith("jitter_ps") for line in lines)


def test_jitter_estimate_report_is_printed(monkeypatch):
    import noise
    monkeypatch.setattr(noise, "report", lambda estimate: [f"jitter_ps = {estimate['jitter_ps']:.3f}"])
    lines = blocks.jitter_lines(None, {}, lambda corner, parameters: {"jitter_ps": 2.96})
    assert lines[-1] == "jitter_ps = 2.960"


# ---------------------------------------------------------------- fine transconductor
def test_transconductance_keeps_its_sign():
    vprop = np.linspace(-0.1, 0.1, 11)
    currents = list(320e-6 + 4.1e-3 * vprop + 2e-3 * vprop ** 2)
    assert blocks.transconductance(currents) == pytest.approx(4.1e-3, rel=1e-9)
    assert blocks.transconductance(currents[::-1]) == pytest.approx(-4.1e-3, rel=1e-9)


@pytest.mark.parametrize("currents", [[1e-4] * 10, [1e-4] * 5 + [float("nan")] + [1e-4] * 5, []])
def test_transconductance_refuses(currents):
    with pytest.raises(BenchError):
        blocks.transconductance(currents)
