# ----------------------------------------------------------------------------
# test_noise_budget.py  Known-answer tests of the noise budget
# ----------------------------------------------------------------------------

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("noise_budget_model", ROOT / "model" / "noise_budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

sys.path.insert(0, str(ROOT / "benches"))
import noise_estimate  # noqa: E402
from ngspice import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 5e9


# ---------------------------------------------------------------- division and period jitter
def test_divide_by_16_takes_24_1_db():
    assert -100.0 - budget.divided(-100.0, 16) == pytest.approx(24.08, abs=0.01)


def test_divided_spectrum_has_a_sixteenth_of_the_phase():
    grid = budget.offsets()
    level = np.full(grid.size, -110.0)
    full = budget.rms_phase(grid, budget.from_dbc(level))
    divided = budget.rms_phase(grid, budget.from_dbc(budget.divided(level, 16)))
    assert full / divided == pytest.approx(16.0, rel=1e-9)


def test_period_jitter_grows_as_root_n():
    assert budget.accumulated_jitter(1e-12, 16) == pytest.approx(4e-12)
    assert budget.accumulated_jitter(1e-12, 1) == pytest.approx(1e-12)


def test_root_n_against_uncorrelated_periods():
    periods = np.random.default_rng(7).normal(200e-12, 1e-12, size=(20000, 16))
    spread = np.std(periods.sum(axis=1))
    assert spread == pytest.approx(budget.accumulated_jitter(1e-12, 16), rel=0.03)


def test_accumulated_jitter_refuses_no_cycles():
    with pytest.raises(budget.BudgetError):
        budget.accumulated_jitter(1e-12, 0)


# ---------------------------------------------------------------- integration
def test_flat_spectrum_integrates_to_its_rms():
    grid = budget.offsets()
    flat = budget.from_dbc(np.full(grid.size, -100.0))
    expected = math.sqrt(2e-10 * (80e6 - 12e3)) / (2 * math.pi * CARRIER)
    assert budget.rms_jitter(grid, flat, CARRIER) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(4.026e-12, rel=1e-3)


def test_falling_spectrum_integrates_to_its_rms():
    grid = budget.offsets(1e3, 1e8)
    falling = 1e-2 / grid ** 2
    expected = math.sqrt(1e-2 * (1 / 12e3 - 1 / 80e6))
    assert budget.rms_phase(grid, falling) == pytest.approx(expected, rel=1e-3)


def test_band_edges_are_kept():
    grid = budget.offsets(1e3, 1e8)
    flat = np.full(grid.size, 2e-10)
    wide = budget.rms_phase(grid, flat, 12e3, 80e6)
    narrow = budget.rms_phase(grid, flat, 12e3, 40e6)
    assert wide ** 2 / narrow ** 2 == pytest.approx((80e6 - 12e3) / (40e6 - 12e3), rel=1e-3)


@pytest.mark.parametrize("values", [
    [1e-10, float("nan"), 1e-10],
    [1e-10, -1e-10, 1e-10],
    [1e-10, 1e-10],
    ["a", "b", "c"],
])
def test_garbled_spectrum_fails(values):
    grid = np.array([1e3, 1e6, 1e9])
    with pytest.raises(budget.BudgetError):
        budget.rms_phase(grid, values)


def test_spectrum_short_of_the_band_fails():
    grid = budget.offsets(20e3, 1e8)
    with pytest.raises(budget.BudgetError):
        budget.rms_phase(grid, np.full(grid.size, 1e-10))


def test_falling_offsets_fail():
    with pytest.raises(budget.BudgetError):
        budget.rms_phase(np.array([1e9, 1e6, 1e3]), np.array([1.0, 1.0, 1.0]))


# ---------------------------------------------------------------- sources
def test_tail_current_known_answer():
    # 1 nA/rtHz through 1 MHz/uA at 1 MHz: 1 kHz/rtHz of frequency, 1e-6 rad^2/Hz of phase
    phase = budget.tail_current_phase(np.array([1e6]), np.array([1e-18]), 1e12)
    assert phase[0] == pytest.approx(1e-6)


def test_ring_node_constant_sensitivity_sees_all_white_noise():
    grid = np.array([1e6, 1e7])
    isf = np.full((1, 8), 2e-16)
    white = np.full((1, 8), 1e-24)
    density = np.full((1, 8, 2), 1e-24)
    phase = budget.ring_node_phase(grid, CARRIER, isf, density, white)
    assert phase == pytest.approx((CARRIER / grid) ** 2 * (2e-16) ** 2 * 1e-24)


def test_ring_node_zero_mean_sensitivity_folds_half_and_drops_flicker():
    grid = np.array([1e6])
    phases = np.arange(64) / 64
    isf = (2e-16 * np.cos(2 * np.pi * phases))[None, :]
    white = np.full((1, 64), 1e-24)
    # strong flicker at the offset, which a zero-mean sensitivity does not turn into phase
    density = np.full((1, 64, 1), 1e-20)
    phase = budget.ring_node_phase(grid, CARRIER, isf, density, white)
    assert phase[0] == pytest.approx((CARRIER / 1e6) ** 2 * (2e-16) ** 2 / 2 * 1e-24, rel=1e-9)


def test_ring_node_shapes_must_match():
    with pytest.raises(budget.BudgetError):
        budget.ring_node_phase(np.array([1e6]), CARRIER, np.ones((1, 8)), np.ones((1, 7, 1)), np.ones((1, 8)))


def test_delta_sigma_is_flat_in_phase_far_below_the_reference():
    reference, step = 250e6, 1.6e6
    low = budget.delta_sigma_phase(np.array([1e3, 1e4]), step, reference)
    expected = (2 * math.pi) ** 2 * step ** 2 / reference ** 3 / 6
    assert low == pytest.approx([expected, expected], rel=1e-3)


def test_timing_noise_known_answer():
    phase = budget.timing_phase(np.array([1e6]), 1e-12, 250e6)
    assert phase[0] == pytest.approx((2 * math.pi * 250e6) ** 2 * 2e-24 / 250e6)


def test_reference_profile_points():
    level = budget.dbc(budget.reference_phase(np.array([1e4, 10 ** 4.5, 1e5, 1e6, 1e8])))
    assert level == pytest.approx([-125.0, -135.0, -145.0, -155.0, -155.0])


# ---------------------------------------------------------------- loop shaping
def test_budget_shapes_each_side_by_its_own_transfer():
    grid = budget.offsets()
    flat = np.full(grid.size, 1e-12)
    half, double = np.full(grid.size, 0.5), np.full(grid.size, 2.0)
    _, jitter, total = budget.budget(grid, {"ring": flat}, {"reference": flat}, half, double, CARRIER)
    assert jitter["reference"] / jitter["ring"] == pytest.approx(4.0, rel=1e-9)
    assert total == pytest.approx(budget.power_sum(jitter.values()), rel=1e-9)


def test_budget_refuses_a_source_on_both_sides():
    grid = budget.offsets()
    flat = np.full(grid.size, 1e-12)
    with pytest.raises(budget.BudgetError):
        budget.budget(grid, {"ring": flat}, {"ring": flat}, flat, flat, CARRIER)


def test_allowed_tail_noise_gives_the_jitter_asked():
    grid = budget.offsets()
    transfer = np.ones(grid.size)
    allowed = budget.allowed_tail_current(grid, transfer, 2.65e12, CARRIER, 4e-12)
    phase = budget.tail_current_phase(grid, np.full(grid.size, allowed ** 2), 2.65e12)
    assert budget.rms_jitter(grid, phase, CARRIER) == pytest.approx(4e-12, rel=1e-6)


# ---------------------------------------------------------------- bench pieces
def test_kick_fit_recovers_steps_under_an_alternating_period():
    period, count = 200e-12, 120
    kicks = [40.3 * period, 80.7 * period]
    steps = [0.8e-12, -0.5e-12]
    edges = np.arange(count) * period + np.where(np.arange(count) % 2, 0.2e-12, 0.0)
    for kick, step in zip(kicks, steps):
        edges = edges + np.where(edges > kick, step, 0.0)
    found, spread = noise_estimate.step_fit(edges, kicks, 1.6, 2)
    assert found == pytest.approx(steps, abs=1e-16)
    assert spread < 1e-16


def test_fourier_fit_reproduces_a_harmonic():
    phases = np.arange(24) / 24 + 0.01
    values = 1.0 + 0.5 * np.sin(2 * np.pi * 2 * phases)
    fitted = noise_estimate.fourier_fit(phases, values)(np.array([0.125, 0.375]))
    assert fitted == pytest.approx([1.5, 0.5], abs=1e-9)


def test_read_noise_keeps_device_totals():
    frequency, columns = noise_estimate.read_noise(CASES / "noise_spectrum.txt")
    assert frequency == pytest.approx([1e3, 1e6, 1e9])
    assert sorted(columns) == ["n.xstage.nn1", "n.xstage.np1", "spectrum"]
    assert columns["n.xstage.np1"][1] == pytest.approx(2.0e-11)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_negative.txt", "noise_nan.txt", "absent.txt",
                                  "wave_clock.txt"])
def test_read_noise_rejects_bad_files(name):
    with pytest.raises(BenchError):
        noise_estimate.read_noise(CASES / name)


def test_tail_groups():
    assert noise_estimate.group_of("n.xdac.xt3.np1") == "dac_bias"
    assert noise_estimate.group_of("n.xbias.nn6") == "dac_bias"
    assert noise_estimate.group_of("n.xgm.np5") == "transconductor"
    assert noise_estimate.group_of("r.xfilter.r1") == "filter_pump"
    assert noise_estimate.group_of("n.xdrive_t12.nm0") == "dac_bias"
    assert noise_estimate.group_of("n.xdrive_up.nm0") == "filter_pump"
    assert noise_estimate.group_of("n.xring.xstage1.np1") is None


def test_missing_measure_fails():
    with pytest.raises(BenchError):
        noise_estimate.measure_values("white = 1e-24\n", ["white", "drive"])


def clock_wave(edges, period, step=1e-12, ramp=10e-12):
    """A 0.7 V clock with linear 10 ps ramps centred on each rising edge, sampled every step."""
    time = np.arange(0.0, edges[-1] + period, step)
    index = np.searchsorted(edges - ramp / 2, time, side="right") - 1
    start = edges[np.maximum(index, 0)] - ramp / 2
    rise = np.clip((time - start) / ramp, 0, 1)
    fall = np.clip((time - start - period / 2) / ramp, 0, 1)
    return time, np.where(index >= 0, 0.7 * (rise - fall), 0.0)


def test_ring_analysis_recovers_sensitivity_and_tail_gain():
    kick_times, kick_charges, step_time, stop = noise_estimate.kick_schedule()
    period, sensitivity, faster = 200e-12, 400.0, 0.99
    edges, time, shift = [], 0.3e-9, 0.0
    pending = list(zip(kick_times, kick_charges))
    while time < stop + period:
        while pending and pending[0][0] < time:
            shift += sensitivity * pending.pop(0)[1]
        edges.append(time + shift)
        time += period if time < step_time else period * faster
    edges = np.array(edges)
    wave_time, clock = clock_wave(edges, period)
    data = {"time": wave_time, "v(clk)": clock}
    data.update({f"v({node})": np.zeros(wave_time.size) for node in noise_estimate.NODES})
    result = noise_estimate.ring_analysis(data, 0.35, kick_times, kick_charges, step_time, stop)
    assert result["frequency"] == pytest.approx(1 / period, rel=1e-6)
    assert result["isf"] == pytest.approx(np.full(noise_estimate.KICKS, sensitivity), rel=1e-3)
    assert result["tail_gain"] == pytest.approx((1 / (period * faster) - 1 / period) / noise_estimate.TAIL_STEP, rel=1e-3)


def test_noise_deck_with_klu_is_refused(tmp_path):
    with pytest.raises(BenchError):
        noise_estimate.noise_run("title\n.options klu\n.end\n", tmp_path, "deck")
