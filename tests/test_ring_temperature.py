# ----------------------------------------------------------------------------
# test_ring_temperature.py  Known-answer tests of the ring temperature bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import ring_temperature  # noqa: E402
import simulation  # noqa: E402
from ngspice import BenchError  # noqa: E402


def table(span=1.24):
    """tt parameters with band b at 5.4 GHz / 1.07^b at code 0 and span times that at code 1023."""
    parameters = simulation.load_parameters(ROOT / "model" / "parameters" / "tt.json")
    low = [5.4e9 / 1.07 ** band for band in range(32)]
    parameters["band_low_hz"] = low
    parameters["band_high_hz"] = [value * span for value in low]
    return parameters


# ---------------------------------------------------------------- lock settings
def test_lock_setting_known_answer():
    band, code, frequency = ring_temperature.lock_setting(table(), 20)
    assert (band, code) == (3, 572)
    assert frequency == pytest.approx(5e9, rel=1e-3)
    band, code, frequency = ring_temperature.lock_setting(table(), 10)
    assert (band, code) == (13, 493)
    assert frequency == pytest.approx(2.5e9, rel=1e-3)


def test_lock_setting_keeps_the_slowest_band_that_reaches():
    # band 4 reaches 122/128 of 5 GHz at mid-code only when it is raised by 2%
    parameters = table()
    parameters["band_low_hz"][4] *= 1.02
    parameters["band_high_hz"][4] *= 1.02
    assert ring_temperature.lock_setting(parameters, 20)[0] == 3
    parameters["band_low_hz"][4] *= 1.02
    parameters["band_high_hz"][4] *= 1.02
    assert ring_temperature.lock_setting(parameters, 20)[0] == 4


def test_lock_setting_beyond_every_band_fails():
    with pytest.raises(BenchError):
        ring_temperature.lock_setting(table(), 80)


def test_lock_setting_off_the_dac_fails():
    # a narrow span puts 5 GHz above code 1023 of the band that reaches at mid-code
    with pytest.raises(BenchError):
        ring_temperature.lock_setting(table(span=1.02), 20)


# ---------------------------------------------------------------- deck
def test_deck_drives_band_and_code():
    corner = type("Corner", (), {"header": Path("header.spice")})()
    text = ring_temperature.deck(corner, "* leaves", 8, 549, 3e-9)
    assert "vset_band3 set_band3 0 0" in text and "vset_band2 set_band2 0 {vdd}" in text
    # DAC inputs are active low: 34 units and binary bits 0 and 2 on
    inputs = text.split("xdac    vdd 0 ib_dac ")[1].split()[:67]
    assert inputs.count("dac_low") == 36 and inputs[63:] == ["dac_low", "dac_high", "dac_low", "dac_high"]
    assert " uic" in text and "rshunt" not in text


# ---------------------------------------------------------------- measurement
FREQUENCY = 4e9


def write_stages(path, frequency=FREQUENCY, stop=20 / FREQUENCY, start_share=0.05, decay_cycles=2.0, step=1e-12):
    """Stage waves an eighth of a period apart, the ring start_share fast at first and decaying."""
    time = np.arange(0.0, stop + step / 2, step)
    tau = decay_cycles / frequency
    phase = 2 * math.pi * frequency * (time + start_share * tau * (1 - np.exp(-time / tau)))
    columns = [np.sin(phase - index * math.pi / 4) for index in range(4)]
    lines = ["time " + " ".join(ring_temperature.STAGES)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settled_frequency_known_answer(tmp_path):
    path = write_stages(tmp_path / "stages.txt")
    frequency, decayed = ring_temperature.settled_frequency(path, 14 / FREQUENCY, 20 / FREQUENCY)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert 5 <= decayed <= 13


def test_settled_frequency_follows_the_ring(tmp_path):
    path = write_stages(tmp_path / "stages.txt", frequency=2 * FREQUENCY, stop=20 / FREQUENCY)
    frequency, _ = ring_temperature.settled_frequency(path, 14 / FREQUENCY, 20 / FREQUENCY)
    assert frequency == pytest.approx(2 * FREQUENCY, rel=1e-4)


def test_start_not_decayed_in_the_lead_fails(tmp_path):
    path = write_stages(tmp_path / "stages.txt")
    with pytest.raises(measure.MeasureError):
        ring_temperature.settled_frequency(path, 4 / FREQUENCY, 20 / FREQUENCY)


def test_run_ended_early_fails(tmp_path):
    path = write_stages(tmp_path / "stages.txt", stop=16 / FREQUENCY)
    with pytest.raises(measure.MeasureError):
        ring_temperature.settled_frequency(path, 10 / FREQUENCY, 20 / FREQUENCY)


def test_garbled_wave_fails(tmp_path):
    path = write_stages(tmp_path / "stages.txt")
    lines = path.read_text().split("\n")
    lines[500] = lines[500].rsplit(" ", 1)[0] + " garbled"
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        ring_temperature.settled_frequency(path, 14 / FREQUENCY, 20 / FREQUENCY)


def test_missing_stage_fails(tmp_path):
    path = write_stages(tmp_path / "stages.txt")
    path.write_text(path.read_text().replace("stage4", "other", 1))
    with pytest.raises(measure.MeasureError):
        ring_temperature.settled_frequency(path, 14 / FREQUENCY, 20 / FREQUENCY)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        ring_temperature.settled_frequency(tmp_path / "stages.txt", 14 / FREQUENCY, 20 / FREQUENCY)
