#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# band_capacitor.py  Band capacitor cell seen at the ring's frequency
# ----------------------------------------------------------------------------
"""Command bench: the capacitance that each bit of the band capacitor cell shows at 5 GHz.

Six copies of the cell sit on their own small-signal source at half the
supply: one with every bit off, and one for each bit with that bit alone on.
Each bit's branch is read from its plate voltage. With the node driven by a
unit AC voltage, the branch current is j*w*C*(1 - Vplate), so the capacitance
seen is C*(1 - Re Vplate) and the switch's w*R*C is Im Vplate / (1 - Re Vplate).
The frequency up to which w*R*C stays at most 0.2 follows, because w*R*C
grows with frequency.

Prints, for every bit, the capacitance seen with the switch on and off,
w*R*C at 5 GHz and that frequency, and the whole cell's capacitance at 5 GHz
with every bit off.
"""

import math
import re
import sys

import decks
from ngspice import BenchError, Corner, leaf_netlist, run

FREQUENCY = 5e9
BITS = 5
WRC_LIMIT = 0.2
BAND_NETS = [f"b{bit}" for bit in range(BITS)]


def cell_lines(name, on_bit):
    """One cell on its own source, its bits driven through kit inverters."""
    nets = [f"{name}_b{bit}" for bit in range(BITS)]
    values = [int(bit == on_bit) for bit in range(BITS)]
    return "\n".join([
        f"v{name} {name}_node 0 dc {{vdd / 2}} ac 1",
        f"x{name} 0 {name}_node {' '.join(nets)} band_capacitor",
        decks.static_drivers(nets, values),
    ])


def deck(corner, netlist_text):
    cells = [cell_lines("off", None)] + [cell_lines(f"on{bit}", bit) for bit in range(BITS)]
    prints = []
    for bit in range(BITS):
        prints.append(f"print @c.xon{bit}.c{bit}[capacitance]")
        prints.append(f"print real(v(xon{bit}.plate{bit})) imag(v(xon{bit}.plate{bit}))")
        prints.append(f"print real(v(xoff.plate{bit})) imag(v(xoff.plate{bit}))")
    prints.append("print imag(i(voff))")
    return f"""band capacitor cell at {FREQUENCY / 1e9:g} GHz
{decks.includes(corner, netlist_text)}
vlogic vdd_logic 0 {{vdd}}
{chr(10).join(cells)}
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
{chr(10).join(prints)}
echo BENCH_DONE
.endc
.end
"""


# ---------------------------------------------------------------- reading
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def printed(log, expression):
    """The value that ngspice printed for one expression, which must appear exactly once."""
    pattern = re.compile(rf"(?im)^\s*{re.escape(expression)}\s*=\s*{NUMBER}\s*$")
    found = pattern.findall(log)
    if len(found) != 1:
        raise BenchError(f"{len(found)} values of {expression} in the log, not one")
    return float(found[0])


def branch(capacitance, plate_real, plate_imaginary):
    """(capacitance seen, w*R*C) of one switched branch from its plate voltage under a unit drive."""
    if capacitance <= 0:
        raise BenchError(f"branch capacitance {capacitance!r} is not positive")
    through = 1.0 - plate_real
    if through <= 0:
        raise BenchError(f"plate voltage {plate_real:g} leaves no current through the capacitor")
    return capacitance * through, plate_imaginary / through


def bit_figures(log, bit):
    """Capacitance of bit, seen on and off, w*R*C on, and the frequency of w*R*C = 0.2."""
    capacitance = printed(log, f"@c.xon{bit}.c{bit}[capacitance]")
    seen_on, wrc = branch(capacitance, printed(log, f"real(v(xon{bit}.plate{bit}))"),
                          printed(log, f"imag(v(xon{bit}.plate{bit}))"))
    seen_off, _ = branch(capacitance, printed(log, f"real(v(xoff.plate{bit}))"),
                         printed(log, f"imag(v(xoff.plate{bit}))"))
    if wrc <= 0:
        raise BenchError(f"bit {bit}: w*R*C {wrc:g} is not positive")
    return {"capacitance": capacitance, "on": seen_on, "off": seen_off, "wrc": wrc,
            "limit_hz": FREQUENCY * WRC_LIMIT / wrc}


def report(log):
    lines = []
    for bit in range(BITS):
        found = bit_figures(log, bit)
        lines.append(f"* bit {bit}: {found['capacitance'] * 1e15:6.2f} fF drawn, seen at {FREQUENCY / 1e9:g} GHz "
                     f"{found['on'] * 1e15:6.2f} fF on ({100 * found['on'] / found['capacitance']:5.1f} %), "
                     f"{found['off'] * 1e15:5.3f} fF off; wRC {found['wrc']:.3f}, at most {WRC_LIMIT} up to "
                     f"{found['limit_hz'] / 1e9:.2f} GHz")
        lines.append(f"band_capacitor_bit{bit}_on_ff = {found['on'] * 1e15:.3f}")
        lines.append(f"band_capacitor_bit{bit}_off_ff = {found['off'] * 1e15:.4f}")
        lines.append(f"band_capacitor_bit{bit}_wrc_limit_ghz = {found['limit_hz'] / 1e9:.3f}")
    total = -printed(log, "imag(i(voff))") / (2 * math.pi * FREQUENCY)
    lines.append(f"* whole cell with every bit off, wire loads included: {total * 1e15:.3f} fF")
    return lines


def main():
    corner = Corner.from_environment()
    print(f"* band capacitor cell at {corner.describe()}")
    log = run(deck(corner, leaf_netlist(corner)), corner.folder / "band_capacitor", "band_capacitor")
    print("\n".join(report(log)))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"band capacitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
