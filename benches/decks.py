# ----------------------------------------------------------------------------
# decks.py  Pieces of the bench decks
# ----------------------------------------------------------------------------
"""Deck text shared by the tuning and loop benches."""

from ngspice import ROOT

KIT_INVERTER = "INVx1_ASAP7_75t_R"
THERMOMETER = [f"t{index}" for index in range(63)]
BINARY = ["b0", "b1", "b2", "b3"]
BAND = [f"band{index}" for index in range(5)]

LEVELS = ["ring_oscillator", "feedback_divider", "integral_dac", "clock_generator"]

# The TSPC divider's dynamic nodes have no DC path, and the operating point
# fails on them at ss and ff. A 100 MOhm shunt on every node gives one, but it
# is not free: held through the transient it runs the whole deck's ring 0.41%
# fast at tt against a weaker shunt (doc/design_notes.rst 7.10, pending).
# Where the operating point still fails, ngspice.run seeds it (see there).
OPTIONS = ".options method=trap rshunt=1e8"


def includes(corner, netlist_text, stand_ins=()):
    """Header, leaf netlist and the hand-written levels, stand-ins in place of the named ones."""
    lines = [f'.include "{corner.header}"', netlist_text]
    for level in LEVELS:
        folder = "benches/behavioural" if level in stand_ins else "spice"
        lines.append(f'.include "{ROOT / folder / (level + ".spice")}"')
    for leaf in stand_ins:
        if leaf not in LEVELS:
            lines.append(f'.include "{ROOT / "benches/behavioural" / (leaf + ".spice")}"')
    return "\n".join(lines)


def code_bits(code):
    """Thermometer and binary bits of a DAC code, 0 to 1023."""
    if not 0 <= code <= 1023:
        raise ValueError(f"DAC code {code} outside 0 to 1023")
    units, rest = divmod(int(code), 16)
    return [int(index < units) for index in range(63)] + [(rest >> bit) & 1 for bit in range(4)]


def band_bits(band):
    if not 0 <= band <= 31:
        raise ValueError(f"band {band} outside 0 to 31")
    return [(band >> bit) & 1 for bit in range(5)]


def static_drivers(nets, values, supply="vdd_logic"):
    """Each static logic input through a kit inverter, as a register output would be.

    The inverter's input is a DC level of the opposite value, so the net settles
    at the wanted level with the kit cell's real drive.
    """
    lines = []
    for net, value in zip(nets, values):
        level = "0" if value else "{vdd}"
        lines.append(f"vset_{net} set_{net} 0 {level}")
        lines.append(f"xdrive_{net} 0 {supply} set_{net} {net} {KIT_INVERTER}")
    return "\n".join(lines)


def transient(stop, waves, file_name, tmax="1p", extra=()):
    """Options, the transient and the control block that writes the waves and marks the end.

    tmax None leaves ngspice its own largest step. ngspice.run needs BENCH_DONE
    in the log, so a run that aborts is never read as finished.
    """
    lines = [OPTIONS, f".tran 1p {stop:.6e}" + ("" if tmax is None else f" 0 {tmax}"), ".control",
             "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {file_name} {waves}", *extra,
             "echo BENCH_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"
