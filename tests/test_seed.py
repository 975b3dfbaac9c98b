# ----------------------------------------------------------------------------
# test_seed.py  Operating point seeds and the whole deck's start
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import loop_ring  # noqa: E402
import ngspice  # noqa: E402
import start_check  # noqa: E402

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


# ---------------------------------------------------------------- start from the slow blocks
LEVEL = """.subckt top vdd vss a b
xbias    vdd vss ib vcm bias
xdac     vdd vss ib
+ t0 t1 tail integral_dac
xring    vdd vss tail clk ring_oscillator
.ends top
"""


def test_level_instances_keep_continuation_lines_in_the_asked_order():
    text = decks.level_instances(LEVEL, ("xdac", "xbias"))
    assert text.split("\n") == ["xdac     vdd vss ib", "+ t0 t1 tail integral_dac", "xbias    vdd vss ib vcm bias"]


def test_level_without_an_asked_instance_fails():
    with pytest.raises(ngspice.BenchError, match="xgm"):
        decks.level_instances(LEVEL, ("xbias", "xgm"))


def test_start_conditions_hold_the_clock_generator_supplies_and_pins_only():
    values = {"time": 0.0, "v(vdd)": 0.7, "v(xcg.xdac.vbias)": 0.304, "v(xcg.vcm)": 0.35, "v(t0)": 0.0,
              "v(set_t0)": 0.7, "v(xdrive_t0.n1)": 0.1, "i(v.xcg.vrest_tail)": 2e-3, "v(xcg.xdac.n1#body)": 0.2}
    text = decks.start_conditions(values, {"logic_t0": 0.7})
    assert text == ".ic v(vdd)=0.7 v(xcg.xdac.vbias)=0.304 v(xcg.vcm)=0.35 v(t0)=0 v(logic_t0)=0.7"


def test_start_conditions_break_into_lines_of_eight():
    values = {"v(vdd)": 0.7, f"v({decks.GATE_LINE})": 0.3, **{f"v(xcg.n{index})": 0.1 for index in range(10)}}
    lines = decks.start_conditions(values).split("\n")
    assert [line.count("v(") for line in lines] == [8, 4]


@pytest.mark.parametrize("missing", ["v(vdd)", f"v({decks.GATE_LINE})"])
def test_start_without_supply_or_gate_line_fails(missing):
    values = {"v(vdd)": 0.7, f"v({decks.GATE_LINE})": 0.3}
    del values[missing]
    with pytest.raises(ngspice.BenchError):
        decks.start_conditions(values)


def test_driver_levels_put_the_source_opposite_the_pin():
    levels = decks.driver_levels(["band0", "band1"], [1, 0], 0.63)
    assert levels == {"vdd_logic": 0.63, "set_band0": 0.0, "band0": 0.63, "set_band1": 0.63, "band1": 0.0}


def test_started_transient_has_uic_and_no_shunt():
    text = decks.transient(5e-9, "v(a)", "a.txt", start=True)
    assert ".tran 1p 5.000000e-09 0 1p uic" in text and "rshunt" not in text and "klu" in text
    assert "uic" not in decks.transient(5e-9, "v(a)", "a.txt") and "rshunt=1e8" in decks.transient(5e-9, "v(a)", "a.txt")


class SubdeckCorner:
    header = Path("header.spice")


def test_start_subdeck_sets_the_preset_code_and_holds_the_tail():
    text = decks.start_subdeck(SubdeckCorner, "* leaves", (), 0x125, 0.3546, 20, "start test")
    assert text.startswith("start test\n") and "vrest_tail tail vss 0.3546" in text
    # code 0x125: units 18 on (pins low), binary 0101
    assert "vset_t17 set_t17 0 {vdd}" in text and "vset_t18 set_t18 0 0" in text
    assert "vset_b0 set_b0 0 {vdd}" in text and "vset_b1 set_b1 0 0" in text and "vset_b2 set_b2 0 {vdd}" in text
    # icp 20 = 10100, and the pump off
    assert "vset_icp2 set_icp2 0 0" in text and "vset_icp0 set_icp0 0 {vdd}" in text
    assert "vset_pump_enable set_pump_enable 0 {vdd}" in text
    assert "rshunt" not in text and "\nop\n" in text and "xring" not in text and "xdivider" not in text
    for name in decks.SLOW_BLOCKS:
        assert f"\n{name} " in text


def test_tail_voltage_interpolates_and_prefers_the_whole_deck(monkeypatch):
    monkeypatch.setattr(loop_ring, "running_tail", {"fit": {(7, 256): 0.34, (7, 768): 0.38, (8, 512): 0.5}, "deck": {}})
    assert loop_ring.tail_voltage(7, 512) == pytest.approx(0.36)
    assert loop_ring.tail_voltage(7, 1024) == pytest.approx(0.40)
    assert loop_ring.tail_voltage(8, 100) == pytest.approx(0.5)
    loop_ring.running_tail["deck"].update({(7, 480): 0.350, (7, 544): 0.354})
    assert loop_ring.tail_voltage(7, 512) == pytest.approx(0.352)
    with pytest.raises(ngspice.BenchError):
        loop_ring.tail_voltage(9, 512)


def test_period_means_of_a_rising_current():
    time = np.linspace(0, 10e-9, 10001)
    current = 1e-3 + 1e-6 * time / 1e-9
    clk = np.arange(0.05e-9, 10e-9, 0.2e-9)
    means = start_check.period_means(time, current, clk, 2.0e-9, 10)
    starts = [start for start, _, _ in means]
    assert starts == pytest.approx([2.05e-9, 4.05e-9, 6.05e-9])
    assert [value for _, value, _ in means] == pytest.approx([1e-3 + 3.05e-6, 1e-3 + 5.05e-6, 1e-3 + 7.05e-6], rel=1e-6)
    assert means[0][2] == pytest.approx(5e9)


def test_period_means_refuse_a_sparse_wave():
    time = np.linspace(0, 10e-9, 20)
    with pytest.raises(ngspice.BenchError):
        start_check.period_means(time, time, np.arange(0.05e-9, 10e-9, 0.2e-9), 2.0e-9, 10)


def test_probe_brings_the_divide_by_4_node_out_once():
    netlist = f"* leaves\n{start_check.OUTPUT_DIVIDER}\nN1 div4 a b c\n.ends\n"
    assert f"{start_check.OUTPUT_DIVIDER} div4\n" in start_check.probed(netlist)
    with pytest.raises(ngspice.BenchError):
        start_check.probed(netlist.replace("sel1", "select1"))


def test_raw_point_reads_the_last_point(tmp_path):
    raw = tmp_path / "jump.raw"
    raw.write_text("Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                   "\t2\tv(b)\tvoltage\nValues:\n 0\t0.0\n\t0.1\n\t0.2\n\n 1\t1e-12\n\t0.3\n\t0.4\n\n")
    assert ngspice.raw_point(raw, -1) == {"time": 1e-12, "v(a)": 0.3, "v(b)": 0.4}
    assert ngspice.raw_point(raw, 0) == {"time": 0.0, "v(a)": 0.1, "v(b)": 0.2}
    raw.write_text(raw.read_text().replace("\t0.4\n", ""))
    with pytest.raises(ngspice.BenchError):
        ngspice.raw_point(raw, -1)


def test_compensation_sets_slow_nodes_across_their_jump_and_leaves_fast_ones():
    values = {"time": 0.0, "v(vdd)": 0.7, "v(xcg.xdac.vbias)": 0.3044, "v(xcg.xring.node1p)": 0.2,
              "v(n.xcg.np2#di)": 0.3}
    jumped = {"time": 2e-10, "v(vdd)": 0.7, "v(xcg.xdac.vbias)": 0.3056, "v(xcg.xring.node1p)": 0.05,
              "v(n.xcg.np2#di)": 0.1}
    result = decks.compensated(values, jumped)
    assert result["v(xcg.xdac.vbias)"] == pytest.approx(0.3032)
    assert result["v(vdd)"] == 0.7 and result["v(xcg.xring.node1p)"] == 0.2 and result["v(n.xcg.np2#di)"] == 0.3
    del jumped["v(xcg.xdac.vbias)"]
    with pytest.raises(ngspice.BenchError):
        decks.compensated(values, jumped)


def test_start_transient_replaces_the_operating_point():
    subdeck = decks.start_subdeck(SubdeckCorner, "* leaves", (), 512, 0.35, 20, "start test")
    text = decks.start_transient(subdeck, {"v(vdd)": 0.7, f"v({decks.GATE_LINE})": 0.3})
    assert "\nop\n" not in text and "tran 1p 2.000e-10 uic\nwrite jump.raw" in text
    assert ".ic v(vdd)=0.7 v(xcg.xdac.vbias)=0.3\n.options method=trap klu" in text
    with pytest.raises(ngspice.BenchError):
        decks.start_transient(subdeck.replace("op\n", ""), {})


def test_kick_nodes_are_left_to_the_kick():
    values = {"v(vdd)": 0.7, f"v({decks.GATE_LINE})": 0.3, "v(xcg.xring.node1p)": 0.17, "v(xcg.xring.node2p)": 0.17}
    text = decks.start_conditions(values, leave=["xcg.xring.node1p"])
    assert "node1p" not in text and "v(xcg.xring.node2p)=0.17" in text


OP_DECK = "op test\nv1 vdd 0 0.7\n.options method=trap\n.control\nop\nwrite start.raw\necho BENCH_DONE\n.endc\n.end\n"
FAILED = "Error: The operating point could not be simulated successfully.\nBENCH_DONE\n"


def fake_points(monkeypatch, converges_from, gate):
    """Operating point runs that fail without a shunt under converges_from; gate gives v(a) per shunt."""
    decks_run = []

    def run_once(text, folder, name):
        shunt = next((word for word in text.split() if word.startswith("rshunt=")), None)
        decks_run.append((name, shunt))
        conductance = 0.0 if shunt is None else 1 / float(shunt.split("=")[1])
        if conductance < converges_from:
            (Path(folder) / f"{name}.log").write_text(FAILED)
            return FAILED
        (Path(folder) / "start.raw").write_text(
            "Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(a)\tvoltage\n"
            f"Values:\n 0\t0.7\n\t{gate(conductance)}\n\n")
        (Path(folder) / f"{name}.log").write_text("BENCH_DONE\n")
        return "BENCH_DONE\n"

    monkeypatch.setattr(ngspice, "_run_once", run_once)
    return decks_run


def test_operating_point_without_a_shunt_is_kept(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "_start_shunt", {})
    runs = fake_points(monkeypatch, 0.0, lambda conductance: 0.3)
    ngspice.solved(OP_DECK, tmp_path, "start", "start.raw", ["v(a)"])
    assert runs == [("start", None)]


def test_weakest_converging_shunt_is_kept_and_its_pull_printed(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ngspice, "_start_shunt", {})
    runs = fake_points(monkeypatch, 1e-10, lambda conductance: 0.3 - 1e6 * conductance)
    ngspice.solved(OP_DECK, tmp_path, "start", "start.raw", ["v(a)"])
    assert runs == [("start", None), ("start", "rshunt=1e12"), ("start", "rshunt=1e11"), ("start", "rshunt=1e10"),
                    ("start_stronger", "rshunt=1e+09"), ("start", "rshunt=1e10")]
    # the next deck of that name starts from the shunt that converged
    runs.clear()
    ngspice.solved(OP_DECK, tmp_path, "start", "start.raw", ["v(a)"])
    assert runs[0] == ("start", "rshunt=1e10")
    # 1 GOhm pulls v(a) 1 mV, 10 GOhm 0.1 mV: a ninth of the difference
    assert "rshunt=1e10, which shifts v(a) -0.0001\n" in capsys.readouterr().out
    assert ngspice.first_point(tmp_path / "start.raw")["v(a)"] == pytest.approx(0.3 - 1e-4)


def test_operating_point_failing_with_every_shunt_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "_start_shunt", {})
    fake_points(monkeypatch, 1.0, lambda conductance: 0.3)
    with pytest.raises(ngspice.BenchError, match="every shunt"):
        ngspice.solved(OP_DECK, tmp_path, "start", "start.raw")


def test_deck_without_plain_options_cannot_take_a_shunt(monkeypatch, tmp_path):
    fake_points(monkeypatch, 0.0, lambda conductance: 0.3)
    with pytest.raises(ngspice.BenchError):
        ngspice.solved(OP_DECK.replace(".options method=trap\n", ""), tmp_path, "start", "start.raw")
