# ----------------------------------------------------------------------------
# decks.py  Pieces of the bench decks
# ----------------------------------------------------------------------------
"""Deck text shared by the benches."""

import math
import re
from pathlib import Path

from ngspice import ROOT, BenchError, first_point, raw_point, run, solved, thread_cpu

KIT_INVERTER = "INVx1_ASAP7_75t_R"
THERMOMETER = [f"t{index}" for index in range(63)]
BINARY = ["b0", "b1", "b2", "b3"]
BAND = [f"band{index}" for index in range(5)]

# ring-bench windows: start-up interval, settling after each step
WARMUP = 1.0e-9
SETTLE = 0.2e-9

LEVELS = ["ring_oscillator", "feedback_divider", "integral_dac", "clock_generator"]

# The TSPC divider's dynamic nodes have no DC path, and the operating point
# fails on them at ss and ff. A 100 MOhm shunt on every node gives one, but it
# is not free: held through the transient it runs the whole deck's ring 0.41%
# fast at tt against a weaker shunt (doc/design_notes.rst 7.10, pending).
# Where the operating point still fails, ngspice.run seeds it (see there).
# KLU gave the same points and edges as Sparse and cut the tuning deck by 10 to
# 24%. It breaks .noise, so it stays in these transient options.
OPTIONS = ".options method=trap rshunt=1e8 klu"
# Decks started from initial conditions have no operating point to hold up,
# so they carry no node shunt.
START_OPTIONS = ".options method=trap klu"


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


def transient(stop, waves, file_name, tmax="1p", extra=(), keep=(), start=False):
    """Options, the transient and the control block that writes the waves and marks the end.

    tmax None leaves ngspice its own largest step. ngspice.run needs BENCH_DONE
    in the log, so a run that aborts is never read as finished. Only the waves
    and the vectors in keep are saved, which the extra lines may use. start
    runs the transient with uic from the deck's .ic lines, without a shunt.
    """
    tran = f".tran 1p {stop:.6e}" + ("" if tmax is None else f" 0 {tmax}") + (" uic" if start else "")
    lines = [START_OPTIONS if start else OPTIONS, tran, ".control",
             "set wr_singlescale", "set wr_vecnames", saved(waves, keep), "run", f"wrdata {file_name} {waves}",
             *extra, "echo BENCH_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def saved(waves, keep=()):
    """The control block's save line for the waves and the kept vectors.

    Saving every node cost about 11% of the CPU of a tuning sweep and four
    times its memory, and gives the same waves.
    """
    return "save " + " ".join([*waves.split(), *keep])


# ---------------------------------------------------------------- PWL sources
def step_pwl(levels, starts, edge=20e-12):
    """PWL holding levels[i] (True for vdd) from starts[i], with 20 ps steps."""
    points = [f"0 {'{vdd}' if levels[0] else '0'}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [f"{starts[index] - edge:.6e} {'{vdd}' if levels[index - 1] else '0'}",
                       f"{starts[index]:.6e} {'{vdd}' if levels[index] else '0'}"]
    return f"pwl({' '.join(points)})"


def pwl(levels, windows, edge=20e-12):
    """A PWL source that holds levels[i] through window i, whose start is windows[i][2]."""
    return step_pwl(levels, [window[2] for window in windows], edge)


def clock_pwl(segments, edge=20e-12, inverted=False):
    """PWL of a clock given as (start, stop, frequency) segments, 50% duty, 20 ps edges."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [f"0 {low}"]
    for start, stop, frequency in segments:
        period = 1 / frequency
        time = start
        while time + period <= stop + 1e-15:
            points += [f"{time:.6e} {low}", f"{time + edge:.6e} {high}",
                       f"{time + period / 2:.6e} {high}", f"{time + period / 2 + edge:.6e} {low}"]
            time += period
    return f"pwl({' '.join(points)})"


def pulse_pwl(edges, width, inverted=False, edge=20e-12):
    """PWL with one pulse of width from each edge time."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [f"0 {low}"]
    for time in edges:
        points += [f"{time - edge / 2:.6e} {low}", f"{time + edge / 2:.6e} {high}",
                   f"{time + width - edge / 2:.6e} {high}", f"{time + width + edge / 2:.6e} {low}"]
    return f"pwl({' '.join(points)})"


def toggle_source(name, edges, high_first=False, edge=20e-12):
    """Voltage source that toggles at each of edges, with 20 ps transitions."""
    level = int(high_first)
    points = [(0.0, level)]
    for time in edges:
        points += [(time - edge / 2, level), (time + edge / 2, 1 - level)]
        level = 1 - level
    text = " ".join(f"{time:.6e} {'{vdd}' if value else '0'}" for time, value in points)
    return f"v{name} {name} 0 pwl({text})"


def reference_source(edges, stop, period):
    """PWL of the reference before its driver: 20 ps edges, high for half a period or half the gap."""
    points = ["0 0"]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else edge + period
        width = min(period, following - edge) / 2
        for moment, level in ((edge - 10e-12, "0"), (edge + 10e-12, "{vdd}"), (edge + width - 10e-12, "{vdd}"),
                              (edge + width + 10e-12, "0")):
            if moment < stop:
                points.append(f"{moment:.6e} {level}")
    return f"vreference_source reference_source 0 pwl({' '.join(points)})"


def kick_source(times, charges, node, width):
    """Current source of triangular charge kicks into node, each width long."""
    points = ["0 0"]
    for start, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
    return f"ikick 0 {node} pwl({' '.join(points)})"


def dac_drivers(codes, windows):
    """Each DAC input through its own kit inverter, stepping with the windows. Inputs are active low."""
    bits = [code_bits(code) for code in codes]
    lines = []
    for index, net in enumerate(THERMOMETER + BINARY):
        levels = [column[index] for column in bits]
        lines.append(f"vset_{net} set_{net} 0 {pwl(levels, windows)}")
        lines.append(f"xdrive_{net} 0 vdd_logic set_{net} {net} {KIT_INVERTER}")
    return "\n".join(lines)


# ---------------------------------------------------------------- filter
def filter_values(netlist_text):
    """Nominal R and ripple C of the proportional filter, from its subcircuit in the bench netlist.

    The corner's res_factor and cap_factor multiply them in every deck.
    """
    found = re.search(r"(?ims)^\.subckt\s+proportional_filter\s.*?^\.ends\b", netlist_text)
    if found is None:
        raise BenchError("the bench netlist holds no proportional_filter subcircuit")
    values = {}
    for device, nodes in (("R1", "vprop vcm"), ("C1", "vprop vss")):
        line = re.search(rf"(?im)^{device}\s+{nodes}\s+'?([0-9.]+)([a-z]*)", found.group(0))
        if line is None or line.group(2) not in SCALES:
            raise BenchError(f"the proportional filter has no readable {device} from {nodes}")
        values[device] = float(line.group(1)) * SCALES[line.group(2)]
    return values["R1"], values["C1"]


# Divider ratio and pump code of the ring benches that run at 5 GHz
LOAD_RATIO     = 20
LOAD_PUMP_CODE = 20

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def ring_bench(corner, netlist, dac_inputs, stand_ins=(), pump=True, ratio=LOAD_RATIO, pump_code=LOAD_PUMP_CODE):
    """Ring, DAC, transconductor, bias and filter, with the feedback divider as load.

    The pump is left out of the tuning sweep to save time, and its bias output
    then has no load. The loop bench's fits keep it, to force vprop, and set
    the divider ratio and pump code of the loop they fit.
    """
    therm = " ".join(dac_inputs)
    pump_lines = f"""xpump   vdd 0 up upb dn dnb pump_enable icp0 icp1 icp2 icp3 icp4 ib_pump vprop charge_pump
{static_drivers([f"icp{bit}" for bit in range(5)], [(pump_code >> bit) & 1 for bit in range(5)])}""" if pump else ""
    return f"""{includes(corner, netlist, stand_ins)}

vsupply vdd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}

* bias and filter
xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xfilter 0 vprop vcm proportional_filter
{pump_lines}

* ring with its tail sources
xdac    vdd 0 ib_dac {therm} tail integral_dac
xgm     vdd 0 vprop vcm ib_gm tail fine_transconductor
xring   vdd 0 tail {' '.join(BAND)} clk clkb ring_oscillator

* feedback divider as load
xdivider vdd 0 clk clkb n0 n1 n2 n3 n4 fb fbb feedback_divider
xfb      0 vdd_logic fb fb_load {KIT_INVERTER}
xfbb     0 vdd_logic fbb fbb_load {KIT_INVERTER}
{static_drivers([f"n{bit}" for bit in range(5)], [(ratio >> bit) & 1 for bit in range(5)])}
"""


def driver_levels(nets, values, vdd, supply="vdd_logic"):
    """Node voltages of static_drivers at rest, for a deck started with uic."""
    levels = {supply: vdd}
    for net, value in zip(nets, values):
        levels[f"set_{net}"] = 0.0 if value else vdd
        levels[net] = vdd if value else 0.0
    return levels


def ring_start(ring):
    """A differential kick on the first ring node pair, so the ring starts at once."""
    return f".ic v({ring}.node1p)=0 v({ring}.node1n)=0.4"


# ---------------------------------------------------------------- retuning
TOP_CODE = 1023


def checked_table(table):
    """(lows, highs) of a band table: the ring at code 0 and 1023 of every band, both positive, highs above lows."""
    try:
        lows, highs = (list(map(float, ends)) for ends in table)
    except (TypeError, ValueError):
        raise BenchError("a band table is a pair of frequency lists, code 0 and code 1023") from None
    if not lows or len(lows) != len(highs):
        raise BenchError(f"a band table of {len(lows)} code-0 and {len(highs)} code-1023 frequencies")
    for band, (low, high) in enumerate(zip(lows, highs)):
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise BenchError(f"band {band} of the table runs {low:g} Hz at code 0 and {high:g} Hz at code 1023")
    return lows, highs


def table_frequency(table, band, code):
    """Frequency of a setting, geometric in code between the band's two ends."""
    lows, highs = checked_table(table)
    if not (0 <= band < len(lows) and 0 <= code <= TOP_CODE):
        raise BenchError(f"band {band} code {code} is not a setting of the table")
    return lows[band] * (highs[band] / lows[band]) ** (code / TOP_CODE)


def table_setting(table, target, scale=1.0):
    """Band and code for target from the table with every frequency times scale.

    Of the bands that reach target, the one that puts the code nearest the
    middle is taken, which leaves a retuning step or a seed's bias codes on
    both sides.
    """
    lows, highs = checked_table(table)
    if not (math.isfinite(scale) and scale > 0 and target > 0):
        raise BenchError(f"no setting for {target:g} Hz on a table scaled by {scale:g}")
    found = []
    for band, (low, high) in enumerate(zip(lows, highs)):
        low, high = low * scale, high * scale
        if low <= target <= high:
            code = int(round(TOP_CODE * math.log(target / low) / math.log(high / low)))
            found.append((abs(code - TOP_CODE / 2), band, code))
    if not found:
        raise BenchError(f"{target / 1e9:g} GHz is outside the band table, {min(lows) * scale / 1e9:.3f} to "
                         f"{max(highs) * scale / 1e9:.3f} GHz")
    _, band, code = min(found)
    return band, code


def retuned(table, frequency, band, code, target):
    """Band and code for target after the ring ran frequency at band and code, the table scaled to that run."""
    return table_setting(table, target, frequency / table_frequency(table, band, code))


def setting_near(frequency_at, table, target, tolerance, tries):
    """Band, code and frequency within tolerance of target, from at most tries runs of frequency_at(band, code).

    The first setting comes from the table. Each later one comes from the
    table scaled to the last run, which holds a deck or corner whose ring
    runs a few percent off the table's.
    """
    band, code = table_setting(table, target)
    for _ in range(tries):
        frequency = frequency_at(band, code)
        if abs(frequency / target - 1) <= tolerance:
            return band, code, frequency
        following = retuned(table, frequency, band, code, target)
        if following == (band, code):
            break
        band, code = following
    raise BenchError(f"the ring is still at {frequency / 1e9:.4f} GHz at band {band} code {code}, more than "
                     f"{100 * tolerance:g}% from {target / 1e9:g} GHz")


# ---------------------------------------------------------------- start from the slow blocks
# The whole deck has no honest DC point (the ring's metastable point, floating
# TSPC nodes), so it starts as silicon does: the blocks below are solved alone
# at the preset code, with no dynamic node and no shunt, and their every node
# is handed to the transient as .ic.
SLOW_BLOCKS = ("xbias", "xfilter", "xpump", "xgm", "xdac")
SUBDECK_CONTROL = """.options method=trap
.control
set filetype=ascii
op
write start.raw
echo BENCH_DONE
.endc
.end
"""
GATE_LINE = "xcg.xdac.vbias"
START_PINS = THERMOMETER + BINARY + [f"icp{bit}" for bit in range(5)] + ["pump_enable"]


def level_instances(text, names):
    """The named instance lines of a SPICE level, each with its continuation lines."""
    found, keep = {}, None
    for line in text.split("\n"):
        if line.startswith("+") and keep is not None:
            found[keep].append(line)
            continue
        words = line.split()
        keep = words[0] if words and words[0] in names else None
        if keep is not None:
            found[keep] = [line]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the level holds no instance {', '.join(missing)}")
    return "\n".join("\n".join(found[name]) for name in names)


def start_subdeck(corner, netlist_text, stand_ins, code, tail, icp_code, title):
    """Bias, filter, pump, transconductor and DAC at the preset code, the ring tail held at tail volts.

    The pump is off and the PFD outputs rest low, as at the start of every
    loop run. Node names match the loop deck's clock generator instance xcg.
    """
    level = (ROOT / "spice" / "clock_generator.spice").read_text()
    levels = [1 - bit for bit in code_bits(code)] + [(icp_code >> bit) & 1 for bit in range(5)] + [0]
    return f"""{title}
{includes(corner, netlist_text, stand_ins)}

vsupply vdd 0 {{vdd}}
vlogic  vdd_logic 0 {{vdd}}

.subckt start_blocks vdd vss {' '.join(START_PINS)}
{level_instances(level, SLOW_BLOCKS)}
vrest_up   up   vss 0
vrest_upb  upb  vss {{vdd}}
vrest_dn   dn   vss 0
vrest_dnb  dnb  vss {{vdd}}
vrest_tail tail vss {tail:.6g}
.ends start_blocks

xcg vdd 0 {' '.join(START_PINS)} start_blocks
{static_drivers(START_PINS, levels)}

{SUBDECK_CONTROL}"""


def start_conditions(values, extra=None, leave=()):
    """.ic lines for every node of the clock generator and the supplies in an operating point, eight a line.

    Nodes in leave are given elsewhere (the ring's kick).
    """
    chosen = {}
    for vector, value in values.items():
        if not (vector.startswith("v(") and vector.endswith(")")) or "#" in vector:
            continue
        node = vector[2:-1]
        if node in leave:
            continue
        if node.startswith("xcg.") or node in START_PINS or node in ("vdd", "vdd_logic"):
            chosen[node] = value
    if "vdd" not in chosen or GATE_LINE not in chosen:
        raise BenchError("the start operating point holds no supply or no DAC gate line")
    chosen.update(extra or {})
    items = [f"v({node})={value:.6g}" for node, value in chosen.items()]
    return "\n".join(".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8))


# uic cannot set the devices' internal nodes (drain resistance and thermal
# nodes), which start at 0 V. Charging them in the first 100 ps kicked the DAC
# gate line 1.2 mV above its operating point, where its 4 us time constant
# holds it. The sub-deck is therefore started once on its own, and each node
# that moves less than JUMP_LIMIT in that start is set the same distance on the
# other side of its operating point, so the deck's own start brings it back.
START_JUMP = 0.2e-9
JUMP_LIMIT = 5e-3


def start_transient(subdeck, values, conditions=start_conditions):
    """The sub-deck started with uic from its own operating point, writing every point to jump.raw."""
    control = "op\nwrite start.raw\n"
    if control not in subdeck or ".options method=trap\n" not in subdeck:
        raise BenchError("the start sub-deck has no operating point to replace")
    text = subdeck.replace(".options method=trap\n", conditions(values) + "\n.options method=trap klu\n")
    return text.replace(control, f"tran 1p {START_JUMP:.3e} uic\nwrite jump.raw\n")


def compensated(values, jumped):
    """Operating point values less the jump of the sub-deck's own start, for the nodes that jump little."""
    result = dict(values)
    for vector, value in values.items():
        if vector.startswith("v(") and "#" not in vector:
            if vector not in jumped:
                raise BenchError(f"the sub-deck's start holds no {vector}")
            if abs(jumped[vector] - value) <= JUMP_LIMIT:
                result[vector] = 2 * value - jumped[vector]
    return result


# ---------------------------------------------------------------- ring decks started from the slow blocks
# A ring deck starts as the loop decks do. Its sub-deck is the ring deck itself
# less the instances that hold dynamic nodes, with the ring tail held at a
# running voltage, so it keeps the deck's own drivers, netlist and mismatch
# draws, and every node it solves has the same name in the ring deck.
# The tail is held at RING_TAIL_SHARE of vdd. At tt the DAC gate line moved
# 13 uV from a 0.30 V to a 0.45 V tail, and the tail's own nodes settle within
# the first ring cycles.
# The output load leaves with the buffer that drives it. Alone on clk_out it
# made the operating point singular, which only a 1 TOhm shunt solved after
# about 50 s of failed stepping.
DYNAMIC = ("xring", "xdivider", "xfb", "xfbb", "xoutdiv", "xoutbuf", "cload")
RING_GATE_LINE = "xdac.vbias"
RING_TAIL_SHARE = 0.6


def logical_lines(text):
    """Lines of a deck with their + continuation lines joined on."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += "\n" + line
        else:
            lines.append(line)
    return lines


def ring_subdeck(deck_text, tail, dynamic=DYNAMIC):
    """The ring deck without its dynamic instances, start and analysis, for the operating point at tail volts."""
    kept, found, control, inside = [], set(), False, False
    for line in logical_lines(deck_text):
        words = line.split()
        first = words[0].lower() if words else ""
        control = control or first == ".control"
        inside = inside or first == ".subckt"
        if control:
            control = first != ".endc"
        elif inside:
            inside = first != ".ends"
            kept.append(line)
        else:
            found.add(first)
            if first not in dynamic and not first.startswith((".ic", ".nodeset", ".tran", ".option", ".end")):
                kept.append(line)
    missing = [name for name in ("xring", "xdivider", "xdac") if name not in found]
    if missing:
        raise BenchError(f"the ring deck holds no instance {', '.join(missing)} at its top level")
    return "\n".join(kept).rstrip() + f"\n\nvrest_tail tail 0 {tail:.6g}\n" + SUBDECK_CONTROL


def ring_conditions(values, leave=()):
    """.ic lines for every node of the ring sub-deck's operating point, eight a line."""
    items = [f"{vector}={value:.6g}" for vector, value in values.items()
             if vector.startswith("v(") and vector.endswith(")") and "#" not in vector and vector[2:-1] not in leave]
    if f"v({RING_GATE_LINE})" not in values or "v(vdd)" not in values:
        raise BenchError("the ring sub-deck's operating point holds no supply or no DAC gate line")
    return "\n".join(".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8))


def with_start(deck_text, conditions):
    """A ring deck with the .ic lines ahead of its transient, which must run with uic and no node shunt."""
    transients = [line for line in deck_text.split("\n") if line.startswith(".tran ")]
    if len(transients) != 1 or not transients[0].rstrip().endswith(" uic"):
        raise BenchError("the ring deck has no single transient with uic")
    if "rshunt" in deck_text:
        raise BenchError("a ring deck started from its slow blocks carries a node shunt")
    return deck_text.replace(transients[0], conditions + "\n" + transients[0], 1)


def slow_start(deck_text, tail, folder):
    """Start values of the ring deck's slow blocks, the gate line at their operating point and its jump.

    The sub-deck is solved with the weakest shunt that converges, then started
    once on its own, and its small jumps are set against it as in the loop
    decks (compensated).
    """
    folder = Path(folder)
    subdeck = ring_subdeck(deck_text, tail)
    solved(subdeck, folder, "start", "start.raw", [f"v({RING_GATE_LINE})", "i(vrest_tail)"])
    values = first_point(folder / "start.raw")
    run(start_transient(subdeck, values, ring_conditions), folder, "start_jump")
    jumped = raw_point(folder / "jump.raw", -1)
    gate = f"v({RING_GATE_LINE})"
    return compensated(values, jumped), values[gate], jumped[gate] - values[gate]


def ring_started(deck_text, tail, folder):
    """The ring deck with .ic from its slow blocks' operating point, the gate line there and its jump."""
    values, gate, jump = slow_start(deck_text, tail, folder)
    return with_start(deck_text, ring_conditions(values)), gate, jump


def run_started(deck_text, vdd, folder, name):
    """Run a ring deck with uic from its slow blocks' operating point; returns the log."""
    before = thread_cpu()
    text, gate, jump = ring_started(deck_text, RING_TAIL_SHARE * vdd, folder)
    log = run(text, folder, name)
    print(f"* {name}: started from the slow blocks' operating point, DAC gate line {gate * 1e3:.3f} mV, "
          f"{jump * 1e3:+.3f} mV in the sub-deck's own start, set against it; {thread_cpu() - before:.1f} s CPU",
          flush=True)
    return log
