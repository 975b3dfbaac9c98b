# ----------------------------------------------------------------------------
# test_loop_settings.py  Ratio settings of the loop bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_decks  # noqa: E402
import loop_settings  # noqa: E402
import loop_stand_ins  # noqa: E402
import model_fit  # noqa: E402
from ngspice import BenchError  # noqa: E402


@pytest.mark.parametrize("ratio, target, pump, exponent", [(20, 5.0e9, 20, 8), (10, 2.5e9, 10, 10), (14, 3.5e9, 14, 9)])
def test_ratio_sets_target_pump_code_and_tracking_exponent(ratio, target, pump, exponent):
    setting = loop_settings.LoopRatio(ratio)
    assert setting.target == pytest.approx(target)
    assert (setting.icp_code, setting.tracking_exponent, setting.tag) == (pump, exponent, f"n{ratio}")


@pytest.mark.parametrize("value", [9, 21, "20", 20.0])
def test_ratio_outside_the_divider_fails(value):
    with pytest.raises(BenchError):
        loop_settings.LoopRatio(value)


def test_ratio_from_the_environment():
    assert loop_settings.loop_ratio({}).ratio == 20
    assert loop_settings.loop_ratio({"LOOP_RATIO": "12"}).ratio == 12
    for text in ("twelve", "", "8"):
        with pytest.raises(BenchError):
            loop_settings.loop_ratio({"LOOP_RATIO": text})


def test_typical_runs_both_ends_and_the_extremes_one():
    twenty, ten = loop_settings.LoopRatio(20), loop_settings.LoopRatio(10)
    assert loop_settings.bench_ratios(twenty, "tt") == (twenty, ten)
    assert loop_settings.bench_ratios(ten, "tt") == (ten,)
    assert loop_settings.bench_ratios(twenty, "ss") == (twenty,)
    assert loop_settings.bench_ratios(twenty, "ff") == (twenty,)


def test_survey_moves_slower_with_a_lower_ratio():
    assert loop_settings.LoopRatio(20).survey == (2, 6, 10, 14)
    assert loop_settings.LoopRatio(10).survey == (17, 21, 25, 29)
    assert loop_settings.LoopRatio(20).first_band("nokit") is None


def test_ladder_plusargs_keep_each_rung_and_its_length():
    arguments = loop_decks.ladder_arguments(((2, 69), (4, 32), (6, 32), (8, 32)))
    assert arguments == ["+ladder=8642", "+lengths=020020020045"]
    assert loop_decks.ladder_arguments(()) == []
    for ladder in (((0, 5),), ((16, 5),), ((2, 0),), ((2, 4096),), tuple((2, 1) for _ in range(9))):
        with pytest.raises(BenchError):
            loop_decks.ladder_arguments(ladder)


def test_loop_bands_hold_the_model_band_its_neighbours_and_the_gain_band():
    # bands 4 GHz apart in the middle; 5 GHz lies nearest the middle of band 3, 2.5 GHz of band 17
    lows = [6.0e9 - 0.2e9 * band for band in range(32)]
    highs = [low + 0.6e9 for low in lows]
    middles = [(low + high) / 2 for low, high in zip(lows, highs)]
    assert min(range(32), key=lambda band: abs(middles[band] - 5e9)) == 6
    assert model_fit.loop_bands(lows, highs, [5e9]) == [5, 6, 7, model_fit.KV_BAND]
    assert model_fit.loop_bands(lows, highs, [5e9, 2.5e9]) == [5, 6, 7, model_fit.KV_BAND, 18, 19, 20]


def test_merged_ends_take_the_measured_bands_and_refuse_an_unmeasured_choice():
    lows = [6.0e9 - 0.2e9 * band for band in range(32)]
    highs = [low + 0.6e9 for low in lows]
    measured = {(band, code): (lows[band] if code == 0 else highs[band]) * 1.001 for band in (5, 6, 7)
                for code in (0, 1023)}
    merged_lows, merged_highs = model_fit.merged_ends(measured, lows, highs, [5e9])
    assert merged_lows[6] == pytest.approx(lows[6] * 1.001) and merged_lows[10] == lows[10]
    assert merged_highs[7] == pytest.approx(highs[7] * 1.001)
    with pytest.raises(BenchError):
        model_fit.merged_ends(measured, lows, highs, [2.5e9])


def test_settling_run_that_ends_at_the_step_keeps_the_last_tracking_record():
    assert loop_stand_ins.settling_cycles(221, 0) == 223
    assert loop_stand_ins.settling_cycles(221, 20) == 241


@pytest.mark.parametrize("step_at, step_cycles", [(0, 20), (221, -1)])
def test_settling_cycles_refuse_a_run_with_no_ladder_or_negative_step(step_at, step_cycles):
    with pytest.raises(BenchError):
        loop_stand_ins.settling_cycles(step_at, step_cycles)
