# ----------------------------------------------------------------------------
# test_mismatch.py  Tests of the seeded device mismatch
# ----------------------------------------------------------------------------

import re
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402
import ngspice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HIERARCHY = (CASES / "mismatch_hierarchy.spice").read_text()
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"


def device_lines(text):
    return [line for line in text.split("\n") if line[:1] in "Nn"]


# ---------------------------------------------------------------- seeds
def test_same_seed_same_text():
    assert mismatch.with_mismatch(HIERARCHY, 7) == mismatch.with_mismatch(HIERARCHY, 7)


def test_different_seed_different_values():
    first = mismatch.draws(mismatch.with_mismatch(HIERARCHY, 1))
    second = mismatch.draws(mismatch.with_mismatch(HIERARCHY, 2))
    assert len(first) == len(second)
    assert all(a != b for a, b in zip(first, second))


def test_values_follow_the_seeded_generator():
    generator = __import__("random").Random(5)
    expected = [generator.gauss(0.0, 0.01) for _ in range(9)]
    assert mismatch.draws(mismatch.with_mismatch(HIERARCHY, 5)) == pytest.approx(expected, rel=1e-6)


def test_sigma_within_sampling_error():
    flat = "\n".join(f"N{index} d g s b nmos_lvt l=20n nfin=1" for index in range(4000))
    values = mismatch.draws(mismatch.with_mismatch(flat, 3))
    assert len(values) == 4000
    # standard error of sigma is sigma / sqrt(2 n), 0.11 mV here
    assert statistics.pstdev(values) == pytest.approx(0.01, abs=4e-4)
    assert abs(statistics.fmean(values)) < 6e-4
    values = mismatch.draws(mismatch.with_mismatch(flat, 3, sigma=0.02))
    assert statistics.pstdev(values) == pytest.approx(0.02, abs=8e-4)


# ---------------------------------------------------------------- coverage
def test_every_device_of_every_instance_drawn_once():
    text = mismatch.with_mismatch(HIERARCHY, 1)
    drawn = [line for line in device_lines(text) if "delvtrand" in line]
    assert all(line.count("delvtrand=") == 1 for line in device_lines(text) if "delvtrand" in line)

    # two pairs of two inverters of two devices, and the top-level device
    assert len(drawn) == 9
    assert len(set(mismatch.draws(text))) == 9

    # one copy per inverter instance, each used once
    copies = re.findall(r"(?m)^\.subckt (inverter_mc\d+)", text)
    assert sorted(copies) == [f"inverter_mc{index}" for index in range(1, 5)]
    for copy in copies:
        assert len(re.findall(rf"(?m)^x\S+ .* {copy}$", text)) == 1


def test_untouched_lines_stay():
    text = mismatch.with_mismatch(HIERARCHY, 1)
    assert "$x=0.071 $y=0.162" in text
    assert re.search(r"(?ms)^\.subckt unused .*?^NN1 out in vss vss nmos_lvt l=20n nfin=1$", text)
    assert ".subckt wires a b" in text and "xwire a b wires" in text
    assert "noise v(b) vin dec 10 1 1e9" in text
    assert "delvtrand" not in text.split(".subckt unused")[1].split(".ends")[0]


def test_includes_with_subcircuits_are_read_in(tmp_path):
    (tmp_path / "cells.spice").write_text(HIERARCHY.split("xfirst")[0])
    deck = '.include "cells.spice"\n.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"\nx1 vdd 0 a b pair\n'
    text = mismatch.with_mismatch(deck, 1, folder=tmp_path)
    assert len(mismatch.draws(text)) == 4
    assert '.include "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"' in text


# ---------------------------------------------------------------- refusals
@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".ends pair\n", ""),
    lambda text: text.replace(".subckt wires a b\n", ""),
    lambda text: text.replace("NTOP b in 0 0 nmos_lvt l=20n nfin=1", "NTOP b in nmos_lvt"),
    lambda text: text.replace("NTOP b in 0 0 nmos_lvt l=20n nfin=1", "NTOP b in 0 0 nmos_lvt delvtrand=0.01"),
    lambda text: text.replace("x2 vdd vss middle out inverter", "x2 vdd vss middle out inverted"),
    lambda text: text.replace("x1 vdd vss in middle inverter", "x1 vdd vss in middle pair"),
    lambda text: text + '\n.include "absent_cells.spice"\n',
    lambda text: "* nothing here\nR1 a b 1k\n",
])
def test_garbled_netlist_fails(edit):
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(edit(HIERARCHY), 1)


@pytest.mark.parametrize("seed, sigma", [(1.5, 0.01), (1, 0.0), (1, -0.01)])
def test_bad_seed_or_sigma_fails(seed, sigma):
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(HIERARCHY, seed, sigma)


# ---------------------------------------------------------------- in ngspice
def test_two_instances_switch_at_different_levels(tmp_path):
    deck = (CASES / "mismatch_inverters.spice").read_text()
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    nominal = ngspice.measures(ngspice.run(deck, tmp_path, "nominal"))
    first = ngspice.measures(ngspice.run(mismatch.with_mismatch(deck, 3), tmp_path, "seed3"))
    again = ngspice.measures(ngspice.run(mismatch.with_mismatch(deck, 3), tmp_path, "seed3_again"))

    # without mismatch the two inverters agree
    assert nominal["trip1"] == pytest.approx(nominal["trip2"], abs=1e-6)

    # each instance holds its own draw, and the thresholds move apart
    values = mismatch.draws(mismatch.with_mismatch(deck, 3))
    printed = re.findall(r"(?m)^@n\.x(\d)\.np1\[delvtrand\]\s*=\s*(\S+)", (tmp_path / "seed3.log").read_text())
    assert [float(value) for _, value in printed] == pytest.approx([values[0], values[2]], rel=1e-5)
    assert abs(first["trip1"] - first["trip2"]) > 1e-3
    assert first == again
