# ----------------------------------------------------------------------------
# test_band_search.py  Known-answer tests of the loop bench's band search
# ----------------------------------------------------------------------------
"""The band search with a ring model in place of the ring bench.

The model ring's 1/f at code 512 rises with the band code, straight or bending
upward as the ring's own does (at ss, 1/f rose 0.0111 ns a band from band 8 to
10 and 0.0268 ns a band from 12 to 16), and the ring is 10% faster at code 768
than at 256 around its mid-code value.
"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_ring  # noqa: E402
import loop_settings  # noqa: E402
from ngspice import BenchError  # noqa: E402


def model(top, spread=0.15, bend=0.0):
    def frequency(band, code):
        return top / (1 + spread * band + bend * band ** 2) * (1 + 0.1 * (code - 512) / 512)
    return frequency


TWENTY = loop_settings.LoopRatio(20)


def search(frequency, monkeypatch):
    runs = []

    def ring_fit(corner, netlist, settings, name, setting, cycles=6):
        runs.append([band for band, _, _ in settings])
        return ([frequency(band, code) * (1 + 0.017 * up) for band, code, up in settings],
                [0.1 * up for _, _, up in settings], [50e-6 * up for _, _, up in settings])

    monkeypatch.setattr(loop_ring, "ring_fit", ring_fit)
    return loop_ring.band_search(None, None, TWENTY), runs


def answer(frequency, target=TWENTY.target):
    return max(band for band in range(32) if frequency(band, 512) >= target)


@pytest.mark.parametrize("top", [5.2e9, 6.0e9, 9.0e9, 12.0e9, 20.0e9, 30.0e9])
@pytest.mark.parametrize("bend", [0.0, 0.004, 0.01])
def test_band_is_the_slowest_at_or_above_target(top, bend, monkeypatch):
    frequency = model(top, bend=bend)
    (band, low, high, middle, gain, current), runs = search(frequency, monkeypatch)
    assert band == answer(frequency)
    assert middle == frequency(band, 512) and low < middle < high
    assert gain == pytest.approx(0.17) and current == pytest.approx(50e-6)
    # the survey, then a confirming run, and at most two more
    assert len(runs) <= 4


def test_ring_like_the_ss_corner_takes_two_runs(monkeypatch):
    # 1/f at code 512 of the ss ring bench, bands 8, 10, 11, 12 and 16, joined by straight pieces
    points = {8: 1 / 5.8695e9, 10: 1 / 5.1937e9, 11: 1 / 4.8367e9, 12: 1 / 4.4512e9, 16: 1 / 3.0123e9}

    def frequency(band, code):
        bands = sorted(points)
        low = max([b for b in bands if b <= band], default=bands[0])
        high = min([b for b in bands if b > low], default=bands[-1])
        period = points[low] + (points[high] - points[low]) * (band - low) / (high - low)
        return 1 / period * (1 + 0.1 * (code - 512) / 512)

    (band, _, _, _, _, _), runs = search(frequency, monkeypatch)
    assert band == 10
    assert runs == [list(TWENTY.survey), [10, 11, 10, 10, 10]]


def test_slowest_band_when_even_it_is_fast(monkeypatch):
    frequency = model(40.0e9, spread=0.05)
    (band, _, _, _, _, _), _ = search(frequency, monkeypatch)
    assert band == 31


def test_no_band_fast_enough_fails(monkeypatch):
    with pytest.raises(BenchError):
        search(model(4.0e9), monkeypatch)


def test_band_that_does_not_slow_down_fails(monkeypatch):
    with pytest.raises(BenchError):
        search(lambda band, code: 4.0e9 + 1e6 * band, monkeypatch)


def test_next_band_between_a_bracket():
    # 1/f straight in the band: 5 GHz falls at band 7.5
    measured = {band: 1 / (0.1e-9 + band * 0.0133333e-9) for band in (6, 10)}
    assert loop_ring.next_band(measured, 5e9) == 7
    # in either order of measurement
    assert loop_ring.next_band(dict(reversed(list(measured.items()))), 5e9) == 7
    # 2.5 GHz falls at band 22.5
    assert loop_ring.next_band({band: 1 / (0.1e-9 + band * 0.0133333e-9) for band in (20, 24)}, 2.5e9) == 22


def test_next_band_extrapolates_both_ways():
    period = {band: 0.1e-9 + band * 0.0133333e-9 for band in range(32)}
    assert loop_ring.next_band({2: 1 / period[2], 6: 1 / period[6]}, 5e9) == 7
    assert loop_ring.next_band({10: 1 / period[10], 14: 1 / period[14]}, 5e9) == 7


class Process:
    def __init__(self, name):
        self.process = name


def search_from(frequency, process, monkeypatch, setting=TWENTY):
    runs = []

    def ring_fit(corner, netlist, settings, name, fitted, cycles=6):
        assert fitted == setting
        runs.append([band for band, _, _ in settings])
        return ([frequency(band, code) * (1 + 0.017 * up) for band, code, up in settings],
                [0.1 * up for _, _, up in settings], [50e-6 * up for _, _, up in settings])

    monkeypatch.setattr(loop_ring, "ring_fit", ring_fit)
    return loop_ring.band_search(Process(process), None, setting), runs


@pytest.mark.parametrize("ratio, top, first", [(20, 6.2e9, 2), (10, 6.4e9, 15)])
def test_known_process_starts_at_the_band_of_its_table(ratio, top, first, monkeypatch):
    # tt's committed band table holds 5 GHz in band 2 and 2.5 GHz in band 15, each above its mid-range
    setting = loop_settings.LoopRatio(ratio)
    frequency = model(top, spread=0.1)
    assert answer(frequency, setting.target) == setting.first_band("tt") == first
    (band, _, _, _, _, _), runs = search_from(frequency, "tt", monkeypatch, setting)
    assert band == first and runs == [[first, first + 1, first, first, first]]


@pytest.mark.parametrize("top", [5.2e9, 6.0e9, 12.0e9, 30.0e9])
@pytest.mark.parametrize("process", ["tt", "ss", "ff", "nokit"])
def test_wrong_start_band_still_finds_the_answer(top, process, monkeypatch):
    frequency = model(top, bend=0.004)
    (band, _, _, _, _, _), runs = search_from(frequency, process, monkeypatch)
    assert band == answer(frequency)
    assert len(runs) <= 5


class Captured(Exception):
    pass


def deck_level(deck, net):
    """1 where the deck's static driver sets net high (its inverter's input at 0)."""
    return 1 if f"vset_{net} set_{net} 0 0\n" in deck else 0


def test_ring_fit_deck_drives_every_band_bit_and_senses_the_pump(monkeypatch, tmp_path):
    decks_run, started = [], []

    def capture(deck, folder, name, runner=None):
        decks_run.append(deck)
        runner(deck, folder, name)
        raise Captured

    class Corner:
        header = tmp_path / "header.spice"
        folder = tmp_path
        vdd = 0.7

    monkeypatch.setattr(loop_ring.LEDGER, "run", capture)
    monkeypatch.setattr(loop_ring.decks, "run_started", lambda deck, vdd, folder, name: started.append((vdd, name)))
    with pytest.raises(Captured):
        loop_ring.ring_fit(Corner(), "* leaves", [(7, 512, 0), (8, 512, 0), (7, 512, 1)], "band07",
                           loop_settings.LoopRatio(10))
    deck = decks_run[0]
    for bit in range(5):
        assert f"xband_drive{bit} 0 vdd_logic band_set{bit} band{bit}" in deck
    # band 7 is 00111 and band 8 is 01000, so bit 3 goes high into the second window and back
    assert deck.count("vband_set3 band_set3 0 pwl(") == 1
    assert "vpump_sense pump_out vprop 0" in deck and "ib_pump pump_out charge_pump" in deck
    # N = 10 and pump code 10 (01010) on the divider and pump
    for net, level in (("n1", 1), ("n3", 1), ("n0", 0), ("n2", 0), ("icp1", 1), ("icp3", 1), ("icp4", 0)):
        assert f"xdrive_{net} 0 vdd_logic set_{net} {net}" in deck and deck_level(deck, net) == level
    assert " klu" in deck.split(".control")[0]
    # started from the slow blocks with uic, never with a node shunt
    assert started == [(0.7, "ring")]
    assert "rshunt" not in deck and deck.count(" uic\n") == 1
