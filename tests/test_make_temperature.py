# ----------------------------------------------------------------------------
# test_make_temperature.py  Tests of the ring temperature file generator
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model" / "parameters"))
import make_temperature  # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "ring_temperature_run.json"
# frequency share against 25 C at -40, 25 and 110 C, N = 10 and N = 20
SHARES = {-40.0: (1.05, 1.08), 25.0: (1.0, 1.0), 110.0: (0.93, 0.90)}


def record(temp, shares=None):
    data = json.loads(KNOWN.read_text())
    data["temp"] = temp
    for setting, share in zip(data["settings"], shares or SHARES[temp]):
        setting["frequency_hz"] *= share
    return data


def written(folder, data, name=None):
    path = Path(folder) / (name or f"run_{data['temp']}.json")
    path.write_text(json.dumps(data))
    return path


def runs(folder, records):
    return [make_temperature.read_run(written(folder, data, f"run{index}.json")) for index, data in enumerate(records)]


# ---------------------------------------------------------------- known runs
def test_known_runs_give_their_frequencies(tmp_path):
    commit, coefficients = make_temperature.gathered(runs(tmp_path, [record(temp) for temp in (-40.0, 25.0, 110.0)]))
    assert commit == "1234abc"
    assert [(item["ratio"], item["band"], item["code"]) for item in coefficients] == [(10, 20, 584), (20, 8, 549)]
    assert coefficients[0]["frequency_hz"] == pytest.approx([2.52e9, 2.4e9, 2.232e9])
    assert coefficients[1]["frequency_hz"] == pytest.approx([5.184e9, 4.8e9, 4.32e9])


def test_runs_are_put_in_temperature_order(tmp_path):
    _, coefficients = make_temperature.gathered(runs(tmp_path, [record(temp) for temp in (110.0, -40.0, 25.0)]))
    assert coefficients[0]["frequency_hz"] == pytest.approx([2.52e9, 2.4e9, 2.232e9])


def test_slower_when_hot_in_both_orders():
    assert make_temperature.slower_when_hot([5.2e9, 5.0e9, 4.7e9])
    assert not make_temperature.slower_when_hot([4.7e9, 5.0e9, 5.2e9])
    assert not make_temperature.slower_when_hot([5.2e9, 5.0e9, 5.1e9])


def test_file_names_generator_run_and_flags(tmp_path):
    records = [record(-40.0), record(25.0), record(110.0, (1.02, 1.01))]
    commit, coefficients = make_temperature.gathered(runs(tmp_path, records))
    data = make_temperature.temperature_file(coefficients, "abc1234", commit)
    assert next(iter(data)) == "generated"
    assert "make_temperature.py" in data["generated"] and "abc1234" in data["generated"]
    assert "--at temp=-40,25,110" in data["generated"]
    assert data["temperatures_c"] == [-40.0, 25.0, 110.0]
    assert [item["slower_when_hot"] for item in data["settings"]] == [False, False]
    assert data["settings"][1]["frequency_hz"] == [5.184e9, 4.8e9, 4.848e9]


def test_main_writes_the_file(tmp_path, capsys):
    paths = [written(tmp_path, record(temp)) for temp in (-40.0, 25.0, 110.0)]
    assert make_temperature.main(["--commit", "HEAD", "--folder", str(tmp_path), *map(str, paths)]) == 0
    data = json.loads((tmp_path / "temperature.json").read_text())
    assert data["parameters_commit"] == "1234abc"
    assert [item["slower_when_hot"] for item in data["settings"]] == [True, True]
    out = capsys.readouterr().out
    assert "+5.000% at -40 C and -7.000% at 110 C" in out and "+8.000% at -40 C and -10.000% at 110 C" in out


# ---------------------------------------------------------------- refused runs
def test_missing_temperature_fails(tmp_path):
    with pytest.raises(make_temperature.TemperatureError):
        make_temperature.gathered(runs(tmp_path, [record(-40.0), record(25.0)]))


def test_repeated_temperature_fails(tmp_path):
    with pytest.raises(make_temperature.TemperatureError):
        make_temperature.gathered(runs(tmp_path, [record(-40.0), record(25.0), record(110.0), record(25.0)]))


def test_setting_moved_between_temperatures_fails(tmp_path):
    hot = record(110.0)
    hot["settings"][1]["code"] = 550
    with pytest.raises(make_temperature.TemperatureError):
        make_temperature.gathered(runs(tmp_path, [record(-40.0), record(25.0), hot]))


def test_ratio_missing_at_one_temperature_fails(tmp_path):
    for index in (0, 2):
        records = [record(temp) for temp in (-40.0, 25.0, 110.0)]
        del records[index]["settings"][1]
        with pytest.raises(make_temperature.TemperatureError):
            make_temperature.gathered(runs(tmp_path, records))


def test_different_tt_files_fail(tmp_path):
    hot = record(110.0)
    hot["parameters_commit"] = "5678def"
    with pytest.raises(make_temperature.TemperatureError):
        make_temperature.gathered(runs(tmp_path, [record(-40.0), record(25.0), hot]))


@pytest.mark.parametrize("change", [
    lambda data: data.update(process="ss"),
    lambda data: data.update(vdd=0.665),
    lambda data: data.update(bench="tuning"),
    lambda data: data.update(temp="hot"),
    lambda data: data.update(settings=[]),
    lambda data: data["settings"][0].update(frequency_hz=-2.4e9),
    lambda data: data["settings"][0].update(frequency_hz=float("nan")),
    lambda data: data["settings"][0].update(band=32),
    lambda data: data["settings"][0].update(code="584"),
    lambda data: data["settings"][1].update(ratio=10),
    lambda data: data["settings"][0].pop("frequency_hz"),
])
def test_bad_record_fails(tmp_path, change):
    data = record(25.0)
    change(data)
    with pytest.raises(make_temperature.TemperatureError):
        make_temperature.read_run(written(tmp_path, data))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "run.json"
    path.write_text(KNOWN.read_text()[:-40])
    with pytest.raises(make_temperature.TemperatureError):
        make_temperature.read_run(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(make_temperature.TemperatureError):
        make_temperature.read_run(tmp_path / "absent.json")


def test_unknown_commit_fails(tmp_path):
    paths = [written(tmp_path, record(temp)) for temp in (-40.0, 25.0, 110.0)]
    assert make_temperature.main(["--commit", "nosuchcommit", "--folder", str(tmp_path), *map(str, paths)]) == 1
    assert not (tmp_path / "temperature.json").exists()
