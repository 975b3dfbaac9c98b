# ----------------------------------------------------------------------------
# test_wire_load.py  Wire load on every net of the built leaves
# ----------------------------------------------------------------------------
"""Reads build/netlist/ (make netlist) and the hand-written ring level.

The doubled-wire rows are worth nothing if a net of the ring, its band
switches, its buffer or the detector escapes the wire load, or if a bench deck
changes with it. The netlists are parsed here on their own, not through
tools/add_wire_load.py.
"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import detector  # noqa: E402
import duty  # noqa: E402
import tuning  # noqa: E402
from ngspice import Corner  # noqa: E402

SUPPLIES = {"vdd", "vss", "0", "gnd"}
WIRE_STUDY = ["ring_stage", "band_capacitor", "ring_buffer", "bang_bang_detector"]
LEAVES = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))


# ---------------------------------------------------------------- parsing
def statements(text):
    """Logical lines, continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuit(text):
    """Ports, devices and wire loads of the one .subckt of a leaf netlist."""
    body = statements(text)
    heads = [index for index, line in enumerate(body) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(body) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ValueError("a leaf netlist must hold exactly one .subckt")
    ports = body[heads[0]].split()[2:]
    devices, wires = [], {}
    for line in body[heads[0] + 1:ends[0]]:
        words = line.split()
        if words[0].lower().startswith("cwire_"):
            wires.setdefault(words[1], []).append((words[2], words[3]))
        else:
            devices.append(words)
    return ports, devices, wires


def device_nets(words):
    letter = words[0][0].upper()
    if letter in "RC":
        return words[1:3]
    if letter in "NM":
        return words[1:5]
    if letter == "X":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    raise ValueError(f"unexpected element {words[0]}")


def unloaded_nets(text):
    """Nets of a leaf without exactly one {cwire} to vss, and wire loads of another form."""
    ports, devices, wires = subcircuit(text)
    nets = set(ports)
    for words in devices:
        nets.update(device_nets(words))
    nets = {net for net in nets if net.lower() not in SUPPLIES}
    missing = sorted(net for net in nets if wires.get(net) != [("vss", "{cwire}")])
    stray = sorted(net for net in wires if net not in nets)
    return missing, stray


# ---------------------------------------------------------------- the parser itself
LEAF = """* leaf
.subckt cell vdd vss in out
NP1 out in vdd vdd pmos_lvt l=20n nfin=2
NN1 out in mid vss nmos_lvt l=20n
+ nfin=2
NN2 mid in vss vss nmos_lvt l=20n nfin=2
Cwire_in in vss {cwire}
Cwire_out out vss {cwire}
Cwire_mid mid vss {cwire}
.ends cell
"""


def test_fully_loaded_leaf_passes():
    assert unloaded_nets(LEAF) == ([], [])


def test_inner_net_without_load_is_found():
    assert unloaded_nets(LEAF.replace("Cwire_mid mid vss {cwire}\n", "")) == (["mid"], [])


def test_load_of_another_value_or_to_another_node_is_found():
    assert unloaded_nets(LEAF.replace("Cwire_out out vss {cwire}", "Cwire_out out vss 0.15f"))[0] == ["out"]
    assert unloaded_nets(LEAF.replace("Cwire_in in vss {cwire}", "Cwire_in in vdd {cwire}"))[0] == ["in"]


def test_doubled_load_on_one_net_is_found():
    doubled = LEAF.replace("Cwire_in in vss {cwire}", "Cwire_in in vss {cwire}\nCwire_in2 in vss {cwire}")
    assert unloaded_nets(doubled)[0] == ["in"]


def test_garbled_leaf_fails():
    with pytest.raises(ValueError):
        unloaded_nets(LEAF.replace(".ends cell", ""))
    with pytest.raises(ValueError):
        unloaded_nets(LEAF.replace("NN2", "QN2"))


# ---------------------------------------------------------------- the built leaves
@pytest.mark.parametrize("cell", LEAVES)
def test_every_net_of_every_leaf_carries_one_wire_load(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlist"
    assert unloaded_nets(path.read_text()) == ([], [])


def test_wire_study_cells_are_leaves():
    assert set(WIRE_STUDY) <= set(LEAVES)


def test_ring_level_holds_leaf_instances_alone():
    """Every net of the hand-written ring lands on leaf ports, so it carries their loads."""
    body = statements((ROOT / "spice" / "ring_oscillator.spice").read_text())
    inside = body[1:-1]
    assert body[0].lower().startswith(".subckt") and body[-1].lower().startswith(".ends")
    for words in (line.split() for line in inside):
        assert words[0][0].upper() == "X", f"{words[0]} is not a leaf instance"
        assert words[-1] in LEAVES, f"{words[0]} instantiates {words[-1]}"


# ---------------------------------------------------------------- bench decks
def corner(cwire):
    return Corner("tt", "tt", 0.7, 25.0, {"res_factor": 1.0, "cap_factor": 1.0, "cwire": cwire},
                  Path("/run/header.spice"), Path("/run/cells.spice"), Path("/run"))


def test_bench_decks_do_not_change_with_the_wire_load():
    """The wire load reaches the decks through the header's .param alone."""
    nominal, doubled = corner(1.5e-16), corner(3.0e-16)
    windows = tuning.sweep_windows([150e-12] * 32)
    assert tuning.sweep_deck(nominal, "NETLIST", windows, 0, "code 0") == \
        tuning.sweep_deck(doubled, "NETLIST", windows, 0, "code 0")
    assert detector.deck(nominal, "NETLIST", [1e-9, 2e-9], 3e-9, "5p") == \
        detector.deck(doubled, "NETLIST", [1e-9, 2e-9], 3e-9, "5p")
    assert duty.deck(nominal, "NETLIST", 7, 358, 5e-9, 6e-9) == duty.deck(doubled, "NETLIST", 7, 358, 5e-9, 6e-9)
