# ----------------------------------------------------------------------------
# test_drift.py  Ramp drift from the temperature file and the band step runner
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import band_step  # noqa: E402
import logic  # noqa: E402
import simulation  # noqa: E402


def write_temperature(folder, settings, temperatures=(-40, 25, 110), commit="5270666"):
    """A temperature file with {ratio: (band, code, frequencies)}."""
    data = {"generated": "test file", "parameters_commit": commit, "temperatures_c": list(temperatures),
            "settings": [{"ratio": ratio, "band": band, "code": code, "frequency_hz": list(frequencies)}
                         for ratio, (band, code, frequencies) in settings.items()]}
    path = folder / "temperature.json"
    path.write_text(json.dumps(data))
    return path


# ---------------------------------------------------------------- ramp drift
def test_drift_is_the_measured_frequency_against_25_c(tmp_path):
    path = write_temperature(tmp_path, {10: (20, 584, (2.31e9, 2.2e9, 2.046e9)),
                                        20: (8, 549, (4.32e9, 4.0e9, 3.6e9))})
    cold, hot, band, code = logic.ramp_drift(10, path)
    assert cold == pytest.approx(0.05, abs=1e-9) and hot == pytest.approx(-0.07, abs=1e-9)
    assert (band, code) == (20, 584)
    cold, hot, band, code = logic.ramp_drift(20, path)
    assert cold == pytest.approx(0.08, abs=1e-9) and hot == pytest.approx(-0.10, abs=1e-9)
    assert (band, code) == (8, 549)


def test_drift_keeps_cold_and_hot_apart(tmp_path):
    # a ring faster when hot keeps its signs
    path = write_temperature(tmp_path, {20: (8, 549, (3.6e9, 4.0e9, 4.32e9))})
    cold, hot, _, _ = logic.ramp_drift(20, path)
    assert cold == pytest.approx(-0.10, abs=1e-9) and hot == pytest.approx(0.08, abs=1e-9)


def test_missing_ratio_fails(tmp_path):
    path = write_temperature(tmp_path, {10: (20, 584, (2.31e9, 2.2e9, 2.046e9))})
    with pytest.raises(simulation.ModelError):
        logic.ramp_drift(20, path)


def test_other_temperatures_fail(tmp_path):
    path = write_temperature(tmp_path, {20: (8, 549, (4.32e9, 4.0e9, 3.6e9))}, temperatures=(-40, 27, 110))
    with pytest.raises(simulation.ModelError):
        logic.ramp_drift(20, path)


@pytest.mark.parametrize("frequencies", [(4.32e9, 4.0e9), (4.32e9, 0.0, 3.6e9), (4.32e9, float("nan"), 3.6e9),
                                         (4.32e9, "4.0 GHz", 3.6e9)])
def test_bad_frequencies_fail(tmp_path, frequencies):
    path = write_temperature(tmp_path, {20: (8, 549, frequencies)})
    with pytest.raises(simulation.ModelError):
        logic.ramp_drift(20, path)


def test_garbled_or_missing_file_fails(tmp_path):
    path = write_temperature(tmp_path, {20: (8, 549, (4.32e9, 4.0e9, 3.6e9))})
    path.write_text(path.read_text()[:-30])
    with pytest.raises(simulation.ModelError):
        logic.ramp_drift(20, path)
    with pytest.raises(simulation.ModelError):
        logic.ramp_drift(20, tmp_path / "absent.json")


def test_stale_note_names_both_commits(tmp_path):
    tt = ROOT / "model" / "parameters" / "tt.json"
    current = json.loads(tt.read_text())["commit"]
    path = write_temperature(tmp_path, {20: (8, 549, (4.32e9, 4.0e9, 3.6e9))}, commit=current)
    assert logic.stale_note(path, tt) is None
    path = write_temperature(tmp_path, {20: (8, 549, (4.32e9, 4.0e9, 3.6e9))}, commit="0000000")
    note = logic.stale_note(path, tt)
    assert "0000000" in note and current in note


def test_committed_file_gives_every_ramp_ratio():
    for name, _, _, case, options in logic.CASES:
        if case == "ramp":
            cold, hot, _, _ = logic.ramp_drift(int(options[0].split("=")[1]))
            assert name.endswith(options[0].split("=")[1]) and cold != hot


# ---------------------------------------------------------------- band step runner
FIGURES = {"band_step_slower_ps": 13.4, "band_step_faster_ps": 0.8, "jump_slower_lsb": 289.0,
           "jump_faster_lsb": -316.0, "band_step_ps": 13.4}


def run_main(monkeypatch, capsys, figures, failures=()):
    monkeypatch.setattr(band_step, "band_step", lambda *arguments: (figures, list(failures), 1.0))
    monkeypatch.setattr(sys, "argv", ["band_step.py", "unused.json", "--folder", "unused"])
    code = band_step.main()
    return code, capsys.readouterr().out


def test_band_step_printed(monkeypatch, capsys):
    code, out = run_main(monkeypatch, capsys, FIGURES)
    assert code == 0 and out.strip().endswith("band_step_ps = 13.400")


def test_band_step_missing_figure_fails(monkeypatch, capsys):
    figures = dict(FIGURES)
    del figures["band_step_ps"]
    code, out = run_main(monkeypatch, capsys, figures)
    assert code == 1 and "band_step_ps =" not in out


def test_band_step_failed_check_prints_its_figure_and_fails(monkeypatch, capsys):
    code, out = run_main(monkeypatch, capsys, FIGURES, [("lock_held", "100 good cycles of 200")])
    assert code == band_step.FAILED_CHECKS and "band_step_ps = 13.400" in out and "lock_held" in out


# ---------------------------------------------------------------- ramp step lines
def test_step_lines_are_taken_in_order(tmp_path):
    log = tmp_path / "ramp.log"
    log.write_text("check lock pass N = 18\n"
                   "step 1 trial band 11 to 12 at code 657: jump 224 LSB, due 262.1, record error -38.1 LSB\n"
                   "figure steps_slower 2\n"
                   "step 2 drift band 12 to 11 at code 896: jump -262 LSB, due -262.1, record error 0.1 LSB\n")
    lines = logic.step_lines(log)
    assert [line.split()[1] for line in lines] == ["1", "2"]
    assert "trial band 11 to 12" in lines[0] and "drift band 12 to 11" in lines[1]


def test_step_lines_of_a_missing_log_fail(tmp_path):
    with pytest.raises(simulation.ModelError):
        logic.step_lines(tmp_path / "absent.log")
