# ----------------------------------------------------------------------------
# test_seed.py  Seeding a failed operating point from a stronger node shunt
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ngspice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECK = """seed test
v1 vdd 0 0.7
.ic v(xcg.xring.node1p)=0
.options method=trap rshunt=1e8
.tran 1p 5e-09 0 1p
.control
run
wrdata waves.txt v(vdd)
echo BENCH_DONE
.endc
.end
"""


def test_first_point_reads_the_first_values_only():
    values = ngspice.first_point(CASES / "seed_raw.txt")
    assert values["v(xcg.xring.node1p)"] == pytest.approx(0.331)
    assert values["i(vsupply)"] == pytest.approx(-3.4e-3)
    assert values["time"] == 0.0


@pytest.mark.parametrize("cut", ["No. Variables", "v(xcg.xring.node1p)", "Values:", "3.310000"])
def test_first_point_refuses_a_cut_file(cut, tmp_path):
    text = (CASES / "seed_raw.txt").read_text()
    garbled = tmp_path / "seed.raw"
    garbled.write_text(text[:text.index(cut) + 4])
    with pytest.raises(ngspice.BenchError):
        ngspice.first_point(garbled)


def test_first_point_refuses_a_garbled_value(tmp_path):
    garbled = tmp_path / "seed.raw"
    garbled.write_text((CASES / "seed_raw.txt").read_text().replace("3.310000000000000e-01", "3.31O0e-01", 1))
    with pytest.raises(ngspice.BenchError):
        ngspice.first_point(garbled)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ngspice.BenchError):
        ngspice.first_point(tmp_path / "seed.raw")


def fake_runs(monkeypatch, seed_log="BENCH_DONE\n"):
    decks = {}

    def run_once(text, folder, name):
        decks[name] = text
        if name.endswith("_seed"):
            shutil.copy(CASES / "seed_raw.txt", Path(folder) / "seed.raw")
            return seed_log
        return "BENCH_DONE\n"

    monkeypatch.setattr(ngspice, "_run_once", run_once)
    return decks


def test_seeded_deck_sets_node_voltages_before_the_transient(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch)
    text = ngspice.seeded(DECK, tmp_path, "loop")
    # the seed run holds the strong shunt, one point, and writes the raw file
    assert "rshunt=1e7" in decks["loop_seed"] and "rshunt=1e8" not in decks["loop_seed"]
    assert ".tran 1p 1p 0 1p" in decks["loop_seed"] and "write seed.raw" in decks["loop_seed"]
    assert ".ic v(xcg.xring.node1p)=0" in decks["loop_seed"]
    seed_lines = decks["loop_seed"].splitlines()
    assert seed_lines[seed_lines.index(".control"):] == [
        ".control", "set filetype=ascii", "run", "write seed.raw", "echo BENCH_DONE", ".endc", ".end"]
    # the real deck keeps its own shunt, transient and control, with the first point as .nodeset
    assert "rshunt=1e8" in text and ".tran 1p 5e-09 0 1p" in text and "wrdata waves.txt" in text
    nodeset = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(vdd)=0.7 v(xcg.xring.node1p)=0.331"]
    assert text.index(".nodeset") < text.index(".tran")


def test_seed_runs_without_klu_and_the_deck_keeps_it(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch)
    text = ngspice.seeded(DECK.replace("rshunt=1e8", "rshunt=1e8 klu"), tmp_path, "loop")
    assert ".options method=trap rshunt=1e7\n" in decks["loop_seed"]
    assert ".options method=trap rshunt=1e8 klu\n" in text


def test_seed_that_fails_its_operating_point_fails(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, "Error: The operating point could not be simulated successfully.\nBENCH_DONE\n")
    with pytest.raises(ngspice.BenchError):
        ngspice.seeded(DECK, tmp_path, "loop")
    # the kick continuation, under the deck's own shunt, was tried last
    assert "rshunt=1e8" in decks["loop_seed"] and "rshunt=1e6" not in decks["loop_seed"]


def test_deck_without_transient_cannot_be_seeded(monkeypatch, tmp_path):
    fake_runs(monkeypatch)
    with pytest.raises(ngspice.BenchError):
        ngspice.seeded(DECK.replace(".tran 1p 5e-09 0 1p\n", ""), tmp_path, "loop")


def test_failed_operating_point_runs_again_seeded_and_is_remembered(monkeypatch, tmp_path):
    calls = []

    def run_once(text, folder, name):
        calls.append((name, ".nodeset" in text))
        if name.endswith("_seed"):
            shutil.copy(CASES / "seed_raw.txt", Path(folder) / "seed.raw")
            return "BENCH_DONE\n"
        failing = name == "loop" and ".nodeset" not in text
        log = "Error: The operating point could not be simulated\n" if failing else "BENCH_DONE\n"
        (Path(folder) / f"{name}.log").write_text(log)
        return log

    monkeypatch.setattr(ngspice, "_run_once", run_once)
    monkeypatch.setattr(ngspice, "_seeded", set())
    ngspice.run(DECK, tmp_path / "first", "loop")
    assert calls == [("loop", False), ("loop_seed", False), ("loop", True)]
    assert (tmp_path / "first" / "loop_unseeded.log").is_file()
    calls.clear()
    ngspice.run(DECK, tmp_path / "second", "loop")
    assert calls == [("loop_seed", False), ("loop", True)]
    calls.clear()
    ngspice.run(DECK, tmp_path / "third", "ring")
    assert calls == [("ring", False)]


def test_kick_is_scaled_in_every_value_and_expression():
    line = ".ic v(xring.node1p)=0 v(xring.node1n)=0.4 v(fbb)={vdd}"
    assert ngspice.scaled_ic(line, 0.5) == ".ic v(xring.node1p)=0 v(xring.node1n)=0.2 v(fbb)={(vdd)*0.5}"


@pytest.mark.parametrize("line", [".ic v(a)=0.4x", ".ic nothing here"])
def test_kick_that_cannot_be_scaled_fails(line):
    with pytest.raises(ngspice.BenchError):
        ngspice.scaled_ic(line, 0.5)


def test_kick_continuation_seeds_after_both_shunts(monkeypatch, tmp_path):
    seeds = []

    def run_once(text, folder, name):
        seeds.append(text)
        if "node1n)=0.2" in text:
            shutil.copy(CASES / "seed_raw.txt", Path(folder) / "seed.raw")
            return "BENCH_DONE\n"
        return "Error: The operating point could not be simulated successfully.\nBENCH_DONE\n"

    monkeypatch.setattr(ngspice, "_run_once", run_once)
    kicked = DECK.replace(".ic v(xcg.xring.node1p)=0", ".ic v(xcg.xring.node1p)=0 v(xcg.xring.node1n)=0.4")
    text = ngspice.seeded(kicked, tmp_path, "ratios")
    assert ["rshunt=1e7" in seeds[0], "rshunt=1e6" in seeds[1], "rshunt=1e8" in seeds[2]] == [True] * 3
    assert "node1n)=0.4" in seeds[1] and "node1n)=0.2" in seeds[2]
    # the real deck keeps its full kick and its own shunt, seeded from the scaled one
    assert ".ic v(xcg.xring.node1p)=0 v(xcg.xring.node1n)=0.4" in text and "rshunt=1e8" in text
    assert ".nodeset" in text and len(seeds) == 3


def test_every_seed_failing_fails_and_names_the_kicks(monkeypatch, tmp_path):
    fake_runs(monkeypatch, "Error: The operating point could not be simulated successfully.\nBENCH_DONE\n")
    kicked = DECK.replace(".ic v(xcg.xring.node1p)=0", ".ic v(xcg.xring.node1p)=0 v(xcg.xring.node1n)=0.4")
    with pytest.raises(ngspice.BenchError, match="1e6, 1e8 with the kick at 0.5, 1e8 with the kick at 0.75"):
        ngspice.seeded(kicked, tmp_path, "ratios")


def test_deck_without_a_kick_names_only_the_shunt_seeds(monkeypatch, tmp_path):
    fake_runs(monkeypatch, "Error: The operating point could not be simulated successfully.\nBENCH_DONE\n")
    unkicked = DECK.replace(".ic v(xcg.xring.node1p)=0\n", "")
    with pytest.raises(ngspice.BenchError, match=r"\(1e7, 1e6 Ohm\)"):
        ngspice.seeded(unkicked, tmp_path, "loop")
