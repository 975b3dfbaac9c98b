# ----------------------------------------------------------------------------
# test_loop_model.py  Known-answer tests of the loop model
# ----------------------------------------------------------------------------

import copy
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

# The bench of the same name in benches/ may already own the module name loop.
SPEC = importlib.util.spec_from_file_location("loop_model", Path(__file__).resolve().parents[1] / "model" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

CASES = Path(__file__).resolve().parent / "cases"


def proportional(icp=50e-6, n=20, c_ripple=1e-18, kv_fraction=1.69, dac_step=0.0, **extra):
    """Loop at N with the integral path off (no DAC step) unless asked."""
    fref = 250e6
    values = dict(fref_hz=fref, n=n, fvco_hz=n * fref, icp_a=icp, r_ohm=2000.0, c_ripple_f=c_ripple,
                  kv_fine_hz_per_v=kv_fraction * n * fref, dac_step_hz=dac_step, k=8, bbpd_jitter_s=3.5e-12,
                  latency_s=8e-9)
    values.update(extra)
    return loop.LoopParameters(**values)


def second_order(damping):
    """Small proportional gain with the DAC step set for the damping asked.

    Far below the reference the loop is Kp / s + Ki / s^2 with Kp = beta / T and
    Ki = A / T^2, so damping = Kp / (2 sqrt(Ki)) and A = (beta / (2 damping))^2.
    """
    p = proportional(icp=3e-6, latency_s=0.0)
    per_hz = p.period_s / p.fvco_hz * p.accumulator_gain * loop.BBPD_GAIN / p.bbpd_jitter_s
    return proportional(icp=3e-6, latency_s=0.0, dac_step=(p.beta / (2 * damping)) ** 2 / per_hz)


def known_peaking_db(damping):
    """Peak of |(2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)|, at x = w^2 / wn^2."""
    x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    return 10 * math.log10((1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x))


def blocks_file():
    return json.loads((CASES / "loop_blocks.json").read_text())


# ---------------------------------------------------------------- bandwidth
def test_proportional_bandwidth_small_gain():
    p = proportional(icp=10e-6)
    assert loop.bandwidth_hz(p) == pytest.approx(loop.proportional_bandwidth_hz(p), rel=0.03)
    assert loop.proportional_bandwidth_hz(p) == pytest.approx(10e-6 * 2000 * 1.69 * 5e9 / (2 * math.pi * 20))


def test_sampled_loop_reads_above_the_formula_at_full_gain():
    # one pole at 1 - beta per reference cycle: cos(wT) = (1 + (1 - b)^2 - 2 b^2) / (2 (1 - b))
    p = proportional()
    beta = p.beta
    angle = math.acos((1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta)))
    assert loop.bandwidth_hz(p) == pytest.approx(angle * p.fref_hz / (2 * math.pi), rel=0.005)


def test_doubling_icp_doubles_bandwidth():
    single, double = proportional(icp=5e-6), proportional(icp=10e-6)
    assert loop.bandwidth_hz(double) / loop.bandwidth_hz(single) == pytest.approx(2.0, rel=0.02)


def test_bandwidth_falls_with_n_at_fixed_icp():
    assert loop.bandwidth_hz(proportional(icp=10e-6, n=10)) == pytest.approx(
        loop.bandwidth_hz(proportional(icp=10e-6, n=20)), rel=0.01)


# ---------------------------------------------------------------- peaking
@pytest.mark.parametrize("damping", [0.5, 0.707, 1.0])
def test_second_order_peaking(damping):
    assert loop.peaking_db(second_order(damping)) == pytest.approx(known_peaking_db(damping), abs=0.1)


def test_pure_proportional_loop_has_no_peaking():
    assert loop.peaking_db(proportional(icp=10e-6)) == pytest.approx(0.0, abs=0.01)


def test_peaking_rises_as_jitter_falls():
    p = loop.parameters_for(blocks_file(), 10, 3.5e-12)
    assert loop.peaking_db(p.with_jitter(1.75e-12)) > loop.peaking_db(p)


def test_unstable_loop_is_refused():
    p = proportional(icp=700e-6)
    assert not loop.is_stable(p)
    with pytest.raises(loop.ModelError):
        loop.bandwidth_hz(p)
    with pytest.raises(loop.ModelError):
        loop.peaking_db(p)


# ---------------------------------------------------------------- transfers
def test_transfers_add_to_one():
    p = loop.parameters_for(blocks_file(), 15, 3.5e-12)
    f = np.geomspace(1e4, 1e8, 50)
    assert np.allclose(loop.reference_transfer(p, f) / p.n + loop.oscillator_transfer(p, f), 1.0)


def test_reference_transfer_is_n_far_inside_the_loop():
    p = loop.parameters_for(blocks_file(), 12, 3.5e-12)
    assert abs(loop.reference_transfer(p, 1e3)) == pytest.approx(12, rel=1e-3)
    assert abs(loop.oscillator_transfer(p, 1e3)) < 1e-3


def test_open_loop_refuses_zero_offset():
    with pytest.raises(loop.ModelError):
        loop.open_loop(proportional(), [0.0, 1e6])


# ---------------------------------------------------------------- step response
def test_proportional_step_is_geometric():
    p = proportional()
    errors = loop.step_response(p, 40e-12, 10, linear=True)
    assert errors[0] == pytest.approx(-40e-12)
    assert errors == pytest.approx(-40e-12 * (1 - p.beta) ** np.arange(10), rel=1e-3)


def test_later_reference_reads_negative_then_settles():
    p = loop.parameters_for(blocks_file(), 20, 3.5e-12)
    errors = loop.step_response(p, 40e-12, 60)
    assert errors[0] < -30e-12
    assert abs(errors[-10:]).max() < 5e-12


def test_step_response_follows_latency():
    p = loop.parameters_for(blocks_file(), 20, 3.5e-12)
    late = loop.LoopParameters(**{**vars(p), "latency_s": 4 / p.fref_hz})
    early, delayed = loop.step_response(p, 40e-12, 40, linear=True), loop.step_response(late, 40e-12, 40, linear=True)
    assert np.allclose(early[:3], delayed[:3], rtol=0, atol=1e-18)
    assert abs(early[3] - delayed[3]) > 1e-14


def loaded_state(p, error_s=-4e-12, code_mean=300.25):
    """A settled state whose codes sit at their mean, with the accumulator there too."""
    return loop.LoopState(error_s=error_s, accumulator=code_mean, residue=0.5, codes=(300, 301, 300, 300),
                          code_mean=code_mean)


def test_balance_code_known_answer():
    p = proportional(icp=20e-6, dac_step=1.2e6, pfd_reset_s=30e-12, pump_mismatch=0.1)
    state = loaded_state(p, error_s=5e-12)
    charge = 20e-6 * (1.05 * 35e-12 - 0.95 * 30e-12)
    expected = 300.25 + 2000.0 * p.kv_fine_hz_per_v / p.fvco_hz * charge / p.lsb_shift_s
    assert loop.balance_code(p, state) == pytest.approx(expected, rel=1e-12)
    # a held error of the other sign moves the balance the other way
    assert loop.balance_code(p, loaded_state(p, error_s=-40e-12)) < 300.25 < loop.balance_code(p, state)


def test_loaded_state_without_a_step_holds_its_error():
    p = loop.parameters_for(blocks_file(), 20, 3.5e-12)
    state = loop.LoopState(error_s=-6e-12, accumulator=300.0, residue=0.0, codes=(300, 300, 300, 300), code_mean=300.0)
    held = loop.step_response(p, 0.0, 3, start=state)
    assert held[0] == pytest.approx(-6e-12)
    # the first cycles are set by the loaded state alone, before any decision reaches the DAC
    assert held[1] == pytest.approx(-6e-12, abs=1e-15)


def test_loaded_step_starts_from_the_held_error():
    p = loop.parameters_for(blocks_file(), 20, 3.5e-12)
    state = loaded_state(p, error_s=-5.5e-12)
    errors = loop.step_response(p, 40e-12, 20, start=state)
    assert errors[0] == pytest.approx(-45.5e-12)
    # a later step the other way: both steps show at their cycles
    both = loop.step_response(p, 40e-12, 20, start=state, steps={10: -40e-12})
    assert both[:10] == pytest.approx(errors[:10])
    assert both[10] - errors[10] == pytest.approx(40e-12)


def test_loaded_accumulator_moves_the_held_error_by_its_lsb():
    p = loop.parameters_for(blocks_file(), 20, 3.5e-12)
    state = loop.LoopState(error_s=0.0, accumulator=300.0, residue=0.0, codes=(300, 300, 300, 300), code_mean=300.0)
    raised = loop.LoopState(error_s=0.0, accumulator=301.0, residue=0.0, codes=(301, 301, 301, 301), code_mean=300.0)
    # one LSB above the balance moves fb one LSB shift earlier on the first cycle
    first = loop.step_response(p, 0.0, 2, start=state)
    moved = loop.step_response(p, 0.0, 2, start=raised)
    assert first[1] - moved[1] == pytest.approx(p.lsb_shift_s, rel=1e-6)


@pytest.mark.parametrize("change", [dict(codes=(300,)), dict(residue=1.5), dict(residue=-0.1)])
def test_garbled_loaded_state_fails(change):
    p = loop.parameters_for(blocks_file(), 20, 3.5e-12)
    state = loop.LoopState(**{**vars(loaded_state(p)), **change})
    with pytest.raises(loop.ModelError):
        loop.step_response(p, 40e-12, 5, start=state)


def test_loaded_state_refuses_the_linear_loop():
    p = loop.parameters_for(blocks_file(), 20, 3.5e-12)
    with pytest.raises(loop.ModelError):
        loop.step_response(p, 40e-12, 5, linear=True, start=loaded_state(p))


def test_pump_charge_follows_each_pfd_gain():
    p = proportional(icp=20e-6, pfd_reset_s=30e-12, pfd_gain_up=0.9, pfd_gain_down=1.1)
    assert loop.pump_charge(p, 20e-12) == pytest.approx(20e-6 * 0.9 * 20e-12)
    assert loop.pump_charge(p, -20e-12) == pytest.approx(-20e-6 * 1.1 * 20e-12)
    # swapped gains swap the charges
    swapped = proportional(icp=20e-6, pfd_reset_s=30e-12, pfd_gain_up=1.1, pfd_gain_down=0.9)
    assert loop.pump_charge(swapped, 20e-12) == pytest.approx(-loop.pump_charge(p, -20e-12))


def test_pfd_gains_come_from_the_pulse_widening():
    blocks = {**blocks_file(), "pfd_late_s": 18e-12, "pfd_early_s": 22e-12}
    p = loop.parameters_for(blocks, 20, 3.5e-12)
    assert (p.pfd_gain_up, p.pfd_gain_down) == pytest.approx((0.9, 1.1))
    assert loop.parameters_for(blocks_file(), 20, 3.5e-12).pfd_gain_up == 1.0
    for garbled in (-1e-12, "22p", float("nan")):
        with pytest.raises(loop.ModelError):
            loop.parameters_for({**blocks, "pfd_early_s": garbled}, 20, 3.5e-12)


def test_fine_gain_at_band_known_answer():
    # 2.72 mS moving the ring as 0.587 uA moves it by one 1.66 MHz DAC step
    assert loop.fine_gain_at_band(2.72e-3, 1.66e6, 0.587e-6) == pytest.approx(7.692e9, rel=1e-3)
    with pytest.raises(loop.ModelError):
        loop.fine_gain_at_band(2.72e-3, 1.66e6, 0.0)


def test_fine_gain_follows_the_band_that_holds_fvco():
    blocks = {**blocks_file(), "fine_gm_s": 2.72e-3, "dac_lsb_a": 0.587e-6}
    p = loop.parameters_for(blocks, 20, 3.5e-12)
    assert p.kv_fine_hz_per_v == pytest.approx(2.72e-3 * p.dac_step_hz / 0.587e-6)
    # twice the gm, twice the gain; without gm the bench's Kv_fine per volt stands
    doubled = loop.parameters_for({**blocks, "fine_gm_s": 5.44e-3}, 20, 3.5e-12)
    assert doubled.kv_fine_hz_per_v == pytest.approx(2 * p.kv_fine_hz_per_v)
    plain = loop.parameters_for(blocks_file(), 20, 3.5e-12)
    assert plain.kv_fine_hz_per_v == pytest.approx(blocks_file()["kv_fine_per_v"] * 20 * 250e6)


def test_loop_parameters_need_no_divider_figures():
    blocks = blocks_file()
    del blocks["fb_duty"], blocks["divider_delay_s"]
    assert loop.parameters_for(blocks, 20, 3.5e-12).n == 20
    with pytest.raises(loop.ModelError):
        loop.check_blocks(blocks)


# ---------------------------------------------------------------- parameter file
def test_tracking_exponent():
    assert [loop.tracking_exponent(n, 8) for n in range(10, 21)] == [10, 10, 9, 9, 9, 9, 9, 8, 8, 8, 8]
    assert loop.tracking_exponent(10, 10) == 10
    assert loop.tracking_exponent(20, 0) == 0


def test_icp_code_follows_n():
    assert [loop.icp_code(n, 16) for n in (10, 15, 20)] == [10, 15, 20]
    assert loop.icp_code(20, 25) == 31


def test_parameters_from_file():
    p = loop.parameters_for(blocks_file(), 20, 3.5e-12)
    assert p.icp_a == pytest.approx(50e-6)
    assert p.kv_fine_hz_per_v == pytest.approx(1.69 * 5e9)
    assert p.k == 8 and p.latency_s == pytest.approx(8e-9)
    assert p.dac_step_hz == pytest.approx((5.75e9 - 4.25e9) / 1023)


def test_band_nearest_its_middle_is_chosen():
    blocks = blocks_file()
    assert loop.band_for(blocks, 5.0e9) == 7
    assert loop.band_for(blocks, 4.5e9) == 8


def test_read_blocks(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks_file()))
    assert loop.read_blocks(path)["corner"] == "tt"


@pytest.mark.parametrize("garble", [
    lambda b: b.pop("r_ohm"),
    lambda b: b.update(r_ohm=-2000),
    lambda b: b.update(kv_fine_per_v="1.69"),
    lambda b: b.update(icp_unit_a=float("nan")),
    lambda b: b.update(band_low_hz=b["band_low_hz"][:31]),
    lambda b: b.update(fb_duty=[0.5] * 10),
    lambda b: b["band_high_hz"].__setitem__(3, 1e6),
    lambda b: b.update(corner=None),
])
def test_garbled_parameter_file_fails(garble):
    blocks = copy.deepcopy(blocks_file())
    garble(blocks)
    with pytest.raises(loop.ModelError):
        loop.parameters_for(loop.check_blocks(blocks), 20, 3.5e-12)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(loop.ModelError):
        loop.read_blocks(path)
    with pytest.raises(loop.ModelError):
        loop.read_blocks(tmp_path / "absent.json")


@pytest.mark.parametrize("change", [
    dict(r_ohm=0.0), dict(icp_a=float("inf")), dict(k=11), dict(k=7.5), dict(n=20.5),
    dict(fvco_hz=2.5e9), dict(bbpd_jitter_s=-1e-12), dict(latency_s=-1e-9), dict(c_ripple_f="250f"),
])
def test_garbled_parameters_fail(change):
    with pytest.raises(loop.ModelError):
        proportional(**change)


def test_ratio_outside_range_fails():
    with pytest.raises(loop.ModelError):
        loop.parameters_for(blocks_file(), 21, 3.5e-12)
    with pytest.raises(loop.ModelError):
        loop.parameters_for(blocks_file(), 20, 3.5e-12, k_base=11)


# ---------------------------------------------------------------- worst over N
def test_worst_over_both_orders():
    rising = {10: 3.1, 15: 5.0, 20: 7.2}
    falling = dict(reversed(list(rising.items())))
    for values in (rising, falling):
        assert loop.worst_over(values) == (20, 7.2)
        assert loop.worst_over(values, largest=False) == (10, 3.1)


def test_worst_over_refuses_garbage():
    with pytest.raises(loop.ModelError):
        loop.worst_over({})
    with pytest.raises(loop.ModelError):
        loop.worst_over({10: 1.0, 11: float("nan")})


# ---------------------------------------------------------------- command line
def test_command_prints_both_bandwidth_ends(capsys):
    assert loop.main([str(CASES / "loop_blocks.json")]) == 0
    lines = capsys.readouterr().out.split("\n")
    bandwidths = [float(line.split("=")[1]) for line in lines if line.startswith("bandwidth_mhz =")]
    assert len(bandwidths) == 2 and 1.5 < bandwidths[0] < bandwidths[1] < 12
    assert sum(line.startswith("* N = ") for line in lines) == 11
    assert sum(line.startswith("peaking_db =") for line in lines) == 1


def test_command_fails_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps({**blocks_file(), "r_ohm": "2k"}))
    assert loop.main([str(path)]) == 1
    assert "peaking_db" not in capsys.readouterr().out


# ---------------------------------------------------------------- sign of the proportional path
def test_negative_fine_gain_makes_the_loop_unstable():
    assert loop.is_stable(proportional())
    p = proportional(kv_fraction=-1.69)
    assert p.beta == pytest.approx(-proportional().beta)
    assert not loop.is_stable(p)


def test_negative_fine_gain_is_carried_from_the_parameter_file():
    blocks = {**blocks_file(), "kv_fine_per_v": -1.69}
    p = loop.parameters_for(blocks, 20, 3.5e-12)
    assert p.kv_fine_hz_per_v == pytest.approx(-1.69 * 5e9)
    assert loop.unstable_ratios(blocks) == list(loop.RATIOS)
    assert loop.unstable_ratios(blocks_file()) == []


def test_command_gives_no_bandwidth_for_an_unstable_loop(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps({**blocks_file(), "kv_fine_per_v": -1.69}))
    assert loop.main([str(path)]) == loop.UNSTABLE
    out = capsys.readouterr().out
    assert "unstable at N = 10" in out
    assert "bandwidth_mhz" not in out and "peaking_db" not in out
