# ----------------------------------------------------------------------------
# loop_decks.py  Deck text of the loop runs
# ----------------------------------------------------------------------------
"""The clock generator deck of the loop runs, with the integral path in d_cosim."""

import decks
from loop_settings import BEHAVIOURAL_STEP, CLOSE_EDGE, PERIOD, WAVES
from ngspice import ROOT, BenchError


# ---------------------------------------------------------------- decks
def with_klu(deck):
    """KLU on the transient decks, unless the deck pieces already set it."""
    if "klu" in deck.split(".control")[0].lower():
        return deck
    return deck.replace(decks.OPTIONS, decks.OPTIONS + " klu", 1)


def ladder_arguments(ladder):
    """+ladder and +lengths plusargs for rungs of (exponent, cycles), first rung in the lowest digits."""
    if not ladder:
        return []
    if len(ladder) > 8:
        raise BenchError(f"the gain ladder {ladder} holds more than the wrapper's 8 rungs")
    if any(not 1 <= exponent <= 15 or not 1 <= cycles <= 0xfff for exponent, cycles in ladder):
        raise BenchError(f"the gain ladder {ladder} holds an exponent outside 1 to 15 or a rung outside 1 to 4095")
    exponents = "".join(f"{exponent:x}" for exponent, _ in reversed(ladder))
    lengths = "".join(f"{cycles:03x}" for _, cycles in reversed(ladder))
    return [f"+ladder={exponents}", f"+lengths={lengths}"]


def logic(code, close_edge, setting, tracking=1, shift=0, switch=None, ladder=(), climb=False):
    """The integral path in d_cosim, behind kit inverters on both sides.

    ivlng hands d_cosim the output vector most significant bit first: the
    accumulator monitor (bits 87 to 68), the inverted pump enable, then the
    binary and thermometer bits, which the kit inverters turn active low.
    switch is (time, code) of a second code load in an open-loop run.
    ladder holds the fixed rungs after the gear shift, and climb runs the
    sequencer's gain ladder after them.
    """
    cosim = ROOT / "build" / "cosim" / "integral_path_cosim.vvp"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing: run make cosim")
    driven = ["pump_enable"] + decks.BINARY[::-1] + decks.THERMOMETER[::-1]
    monitors = [f"accumulator{bit}" for bit in reversed(range(20))]
    digital = " ".join(f"digital_{net}" for net in driven)
    arguments = [f"+code={code}", f"+k={setting.tracking_exponent}", f"+tracking={tracking}",
                 f"+close={close_edge}", f"+shift={shift}"]
    if switch is not None:
        arguments += [f"+switch={round(switch[0] * 1e12)}", f"+code2={switch[1]}"]
    arguments += ladder_arguments(ladder)
    if climb:
        arguments.append("+climb=1")
    lines = [
        "* reference and early into the logic",
        f"xlogic_reference 0 vdd_logic ref logic_ref_n {decks.KIT_INVERTER}",
        f"xlogic_early 0 vdd_logic bbpd_early logic_early_n {decks.KIT_INVERTER}",
        f"xlogic_late 0 vdd_logic bbpd_late logic_late_n {decks.KIT_INVERTER}",
        f"xlogic_fb 0 vdd_logic fb_out logic_fb_n {decks.KIT_INVERTER}",
        "alogic_inputs [logic_ref_n logic_early_n] [digital_ref_n digital_early_n] logic_adc",
        f"alogic [digital_ref_n digital_early_n] [{' '.join(monitors)} {digital}] integral_path",
        f'.model integral_path d_cosim simulation="ivlng" delay=20p sim_args=["{cosim}" '
        + " ".join(f'"{argument}"' for argument in arguments) + "]",
        f"alogic_outputs [{digital}] [{' '.join('logic_' + net for net in driven)}] logic_dac",
        "* DAC bits and pump enable out of the logic",
    ]
    for net in driven:
        lines.append(f"xlogic_out_{net} 0 vdd_logic logic_{net} {net} {decks.KIT_INVERTER}")
    lines += [
        ".model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model logic_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)",
        "* The bridged DAC bits made the time step collapse at reference edges, which a",
        "* tighter charge tolerance avoids.",
        ".option chgtol=1e-16",
    ]
    return "\n".join(lines)


def sensed_levels(corner, netlist_text, stand_ins, level_edits=()):
    """Deck includes with a 0 V source between the tail and the ring, so the tail current can be read.

    level_edits are (old, new) replacements in the clock generator level, each found once.
    """
    text = decks.includes(corner, netlist_text, stand_ins)
    top = ROOT / "spice" / "clock_generator.spice"
    line = f'.include "{top}"'
    ring = "xring    vdd vss tail"
    level = top.read_text()
    if line not in text or level.count(ring) != 1:
        raise BenchError("the clock generator level has no single ring instance on its tail")
    for old, new in level_edits:
        if level.count(old) != 1:
            raise BenchError(f"the clock generator level holds {level.count(old)} copies of {old!r}")
        level = level.replace(old, new)
    return text.replace(line, level.replace(ring, "vtail_sense tail ring_tail 0\nxring    vdd vss ring_tail"))


def loop_deck(corner, netlist_text, stand_ins, band, code, edges, stop, close_edge, name, setting, parameters="",
              tracking=1, shift=0, switch=None, level_edits=(), start="", ladder=(), climb=False):
    therm = " ".join(decks.THERMOMETER)
    icp = [(setting.icp_code >> bit) & 1 for bit in range(5)]
    ratio = [(setting.ratio >> bit) & 1 for bit in range(5)]
    behavioural = "ring_oscillator" in stand_ins
    waves = " ".join(WAVES) + f" v({decks.GATE_LINE})" + ("" if behavioural else " v(xcg.clk)")
    vcd = (["eprvcd xcg.clk > clk.vcd"] if behavioural and close_edge > CLOSE_EDGE else []) + [
        f"eprvcd {' '.join(f'accumulator{bit}' for bit in reversed(range(20)))} > accumulator.vcd"]
    deck = f"""clock generator loop, {name}
{sensed_levels(corner, netlist_text, stand_ins, level_edits)}
{parameters}

vsupply vdd 0 {{vdd}}
vlogic  vdd_logic 0 {{vdd}}

* reference through its driver
{decks.reference_source(edges, stop, PERIOD)}
xref_driver1 0 vdd_logic reference_source reference_mid {decks.KIT_INVERTER}
xref_driver2 0 vdd_logic reference_mid ref {decks.KIT_INVERTER}

xcg vdd 0 ref clk_out {' '.join(decks.BAND)} {therm} {' '.join(decks.BINARY)}
+ icp0 icp1 icp2 icp3 icp4 pump_enable n0 n1 n2 n3 n4 sel0 sel1 bbpd_early bbpd_late fb_out clock_generator
cload clk_out 0 20f

* registers
{decks.static_drivers(decks.BAND, decks.band_bits(band))}
{decks.static_drivers([f"icp{bit}" for bit in range(5)], icp)}
{decks.static_drivers([f"n{bit}" for bit in range(5)], ratio)}
{decks.static_drivers(["sel0", "sel1"], [0, 0])}

{logic(code, close_edge, setting, tracking, shift, switch, ladder, climb)}

* start from the slow blocks' operating point
{start}
{"" if behavioural else decks.ring_start("xcg.xring")}
{decks.transient(stop, waves, "waves.txt", tmax=BEHAVIOURAL_STEP if behavioural else "1p", extra=vcd, start=True)}"""
    return with_klu(deck)


def start_levels(corner, band, values, tail, setting, behavioural=False):
    """Initial voltages of the loop deck's drivers, which the slow blocks' sub-deck does not hold.

    The stand-in ring's tail sits between two voltage sources and has no
    matrix entry of its own, where KLU refuses an .ic, so it is left out.
    """
    levels = {}
    for nets, bits in ((decks.BAND, decks.band_bits(band)),
                       ([f"icp{bit}" for bit in range(5)], [(setting.icp_code >> bit) & 1 for bit in range(5)]),
                       ([f"n{bit}" for bit in range(5)], [(setting.ratio >> bit) & 1 for bit in range(5)]),
                       (["sel0", "sel1"], [0, 0])):
        levels.update(decks.driver_levels(nets, bits, corner.vdd))
    for net in ["pump_enable"] + decks.BINARY + decks.THERMOMETER:
        if f"v({net})" not in values:
            raise BenchError(f"the start operating point holds no level of {net}")
        levels[f"logic_{net}"] = corner.vdd - values[f"v({net})"]
    if not behavioural:
        levels["xcg.ring_tail"] = tail
    return levels
