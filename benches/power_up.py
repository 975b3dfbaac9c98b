#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power_up.py  Supply ramp into the bias and the integral DAC
# ----------------------------------------------------------------------------
"""Command bench: the integral DAC's current after a supply ramp from 0 V.

The DAC's gate line is decoupled to vdd, so the ramp carries it up with the
supply and the DAC starts off. The run gives the time after the ramp from
which the DAC current and the bias core's DAC reference stay within 1% of
their operating point, which sets how long reset_n must be held.
"""

import argparse
import math
import sys

import measure
from decks import BINARY, KIT_INVERTER, THERMOMETER, code_bits
from ngspice import LEDGER, ROOT, BenchError, Corner, first_point, leaf_netlist, thread_cpu
from power_up_measure import settle_time, share_at, waveform

CODE        = 512
TAIL        = 0.36
SOURCE_OHMS = 2.0
RAMP        = 1e-9
STOP        = 60e-6
BAND        = 0.01
SHARE_AT    = 1e-6
HOLD        = 5e-6

# A waveform counts as settled only if it has stayed within BAND for HOLD
# before the end of the run.

# ---------------------------------------------------------------- time steps
# With a 1 ns print step the run stopped 0.32 ns into the ramp at tt
# (timestep too small on vdd), and 0.1 ns passes. After the ramp nothing moves
# faster than the gate line's 4 us. A 2.5 ns largest step gave the same
# dac_settle_us as 5 ns at tt (25.180 us) and at ss and -40 C (37.639 against
# 37.637 us), and the same dac_share_1us_pct (0.344% and 0.004%). Without the
# start points below, 10 ns gave 25.342 us at tt against 25.180 us at 1 to
# 5 ns.
PRINT_STEP = 0.1e-9
MAX_STEP   = 5e-9

# At -40 C the run stopped 0.3 to 5 ns after the start with "timestep too
# small" on vdd, with trap, gear, KLU and tighter tolerances alike, and ran
# with the step held at 100 ps through the first 10 ns. The sources' ramps
# therefore carry a point every START_STEP up to START_SPAN, which holds the
# step there, and a run that still collapses is repeated with shorter ones.
START_STEPS = (100e-12, 50e-12, 20e-12, 10e-12)
START_SPAN  = 10e-9

# ---------------------------------------------------------------- operating point
# At -40 C the operating point gives NaN on every node without a node shunt,
# also from a .nodeset of the shunted answer. It converged with 100 GOhm at ff
# (1 TOhm failed after 146 s of CPU) and only with 10 GOhm at ss, and either
# shunt moved the DAC current by less than 0.01%. The weakest shunt that
# converges is kept, and its pull is estimated from a second solve at ten
# times its conductance. The transient itself never carries a shunt.
OP_SHUNTS = (None, 1e11, 1e10)
COLLAPSED = ("timestep too small", "dc solution failed", "transient op failed")

DAC_CURRENT  = "i(vtail_dac)"
BIAS_CURRENT = "@r.xbias.r6[i]"
GATE_LINE    = "v(xdac.vbias)"
WAVES        = f"{DAC_CURRENT} {BIAS_CURRENT} v(vdd) {GATE_LINE} v(vcm)"


# ---------------------------------------------------------------- deck
def ramped(level, start_step):
    """DC level for the operating point, and a ramp from 0 V to it for the transient.

    start_step None gives the DC level alone, for the operating point deck.
    """
    if start_step is None:
        return f"dc {level}"
    points = ["0 0"]
    for index in range(1, round(START_SPAN / start_step) + 1):
        moment = index * start_step
        share = min(moment / RAMP, 1.0)
        points.append(f"{moment:.6e} " + (level if share == 1.0 else f"{{{level.strip('{}')}*{share:.6g}}}"))
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return f"dc {level} pwl(" + "\n+ ".join(rows) + ")"


def drivers(code):
    """Each DAC input through its own kit inverter, its input tied to a logic rail (active low inputs)."""
    lines = []
    for net, bit in zip(THERMOMETER + BINARY, code_bits(code)):
        level = "vdd_logic" if bit else "0"
        lines.append(f"xdrive_{net:<4} 0 vdd_logic {level:<9} {net:<4} {KIT_INVERTER}")
    return "\n".join(lines)


def deck(corner, netlist, control, start_step=None, options=".options method=trap"):
    """The power-up circuit with its control block; start_step None holds every source at its DC level."""
    inputs = " ".join(THERMOMETER + BINARY)
    return f"""power-up of the bias and the integral DAC
.include "{corner.header}"
{netlist}
.include "{ROOT / 'spice' / 'integral_dac.spice'}"

* supplies, each through its source resistance
vsource       vdd_source       0 {ramped('{vdd}', start_step)}
rsource       vdd_source       vdd       {SOURCE_OHMS:g}
vlogic_source vdd_logic_source 0 {ramped('{vdd}', start_step)}
rlogic_source vdd_logic_source vdd_logic {SOURCE_OHMS:g}

* bias, filter and the pump at rest (code 20, disabled) as the bias loads
xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xfilter 0 vprop vcm proportional_filter
xpump   vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vdd ib_pump vprop charge_pump

* DAC code {CODE}, the sequencer's value in reset
{drivers(CODE)}

* DAC and fine transconductor into the ring tail
* The tail sources stand for the running ring's tail. They ramp with the
* supply, because a tail held above an unpowered supply would forward-bias
* the cells' drain junctions, and then hold {TAIL:g} V.
xdac vdd 0 ib_dac {inputs} tail_dac integral_dac
xgm  vdd 0 vprop vcm ib_gm tail_gm fine_transconductor
vtail_dac tail_dac 0 {ramped(f'{TAIL:g}', start_step)}
vtail_gm  tail_gm  0 {ramped(f'{TAIL:g}', start_step)}

{options}
.control
set num_threads=1
{control}
echo BENCH_DONE
.endc
.end
"""


def transient_control(name):
    return f"""save {WAVES}
tran {PRINT_STEP:.6e} {STOP:.6e} 0 {MAX_STEP:.6e} uic
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {WAVES}"""


def operating_point_control(name):
    return f"""set filetype=ascii
save all {BIAS_CURRENT}
op
write {name}.raw"""


def collapsed(folder, name):
    """Whether a failed run stopped on convergence, which a shorter step or a shunt may cure."""
    log = folder / f"{name}.log"
    return log.is_file() and any(sign in log.read_text().lower() for sign in COLLAPSED)


# ---------------------------------------------------------------- runs
def power_up(corner, netlist, folder):
    """Waves of the power-up transient, with the longest start step that runs."""
    for start_step in START_STEPS:
        name = f"power_up_{start_step * 1e12:.0f}ps"
        try:
            LEDGER.run(deck(corner, netlist, transient_control(name), start_step), folder, name)
            return folder / f"{name}.txt", start_step
        except BenchError:
            if start_step == START_STEPS[-1] or not collapsed(folder, name):
                raise
            print(f"* the transient collapsed with a {start_step * 1e12:.0f} ps start step")


def operating_point_name(shunt):
    return "operating_point" + ("" if shunt is None else f"_{shunt:.0e}".replace("+", ""))


def solve(corner, netlist, folder, shunt):
    name = operating_point_name(shunt)
    options = ".options method=trap" + ("" if shunt is None else f" rshunt={shunt:g}")
    LEDGER.run(deck(corner, netlist, operating_point_control(name), options=options), folder, name)
    values = first_point(folder / f"{name}.raw")
    found = {}
    # The raw file names a device current as a branch current.
    for vector, stored in ((DAC_CURRENT, DAC_CURRENT), (BIAS_CURRENT, f"i({BIAS_CURRENT})"), (GATE_LINE, GATE_LINE)):
        value = values.get(stored)
        if value is None or not math.isfinite(value):
            raise BenchError(f"{name}: {vector} is {value}")
        found[vector] = value
    return found, name


def operating_point(corner, netlist, folder):
    """DAC current, bias reference and gate line at the operating point, with the weakest shunt that converges."""
    for shunt in OP_SHUNTS:
        try:
            found, name = solve(corner, netlist, folder, shunt)
            break
        except BenchError:
            if shunt == OP_SHUNTS[-1] or not collapsed(folder, operating_point_name(shunt)):
                raise
            print("* the operating point failed " + ("without a shunt" if shunt is None else f"with {shunt:g} Ohm"))
    if shunt is not None:
        pulled, _ = solve(corner, netlist, folder, shunt / 10)
        shifts = ", ".join(f"{vector} {100 * (pulled[vector] - found[vector]) / 9 / found[vector]:+.2g}%"
                           for vector in found)
        print(f"* operating point solved with rshunt={shunt:g}, which shifts {shifts}")
    if found[DAC_CURRENT] <= 0 or found[BIAS_CURRENT] <= 0:
        raise BenchError(f"the operating point holds no DAC current ({found[DAC_CURRENT]:.4g} A) "
                         f"or bias ({found[BIAS_CURRENT]:.4g} A)")
    return found[DAC_CURRENT], found[BIAS_CURRENT], found[GATE_LINE]


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = Corner.from_environment()
    print(f"* power-up at {corner.describe()}, code {CODE}, tail held at {TAIL:g} V, "
          f"{RAMP * 1e9:g} ns ramp through {SOURCE_OHMS:g} Ohm")
    folder = corner.folder / "power_up"
    netlist = leaf_netlist(corner)

    waves, start_step = power_up(corner, netlist, folder)
    dac_final, bias_final, vbias_final = operating_point(corner, netlist, folder)
    print(f"* operating point: DAC {dac_final * 1e3:.4f} mA, bias DAC reference {bias_final * 1e6:.3f} uA, "
          f"gate line {vbias_final * 1e3:.2f} mV")

    time, dac = waveform(waves, DAC_CURRENT)
    _, bias = waveform(waves, BIAS_CURRENT)
    _, supply = waveform(waves, "v(vdd)")
    measure.require_end(time, STOP)
    print(f"* end of the run against the operating point: DAC {100 * (dac[-1] / dac_final - 1):+.4f}%, "
          f"bias {100 * (bias[-1] / bias_final - 1):+.4f}%, vdd pin {supply[-1] * 1e3:.2f} mV, "
          f"start step {start_step * 1e12:.0f} ps")

    # Times run from the end of the source's ramp. At ss the corner's vdd is
    # the bottom of the supply range, which the pin never reaches behind the
    # source resistance, so the pin's crossing can't serve.
    print(f"* times from the end of the {RAMP * 1e9:g} ns ramp; the bias figure is the bias core's DAC "
          f"reference, the current of its sink resistor R6")
    print(f"dac_settle_us = {settle_time(time, dac, dac_final, BAND, RAMP, HOLD) * 1e6:.3f}")
    print(f"dac_share_1us_pct = {share_at(time, dac, dac_final, RAMP + SHARE_AT):.3f}")
    print(f"bias_settle_us = {settle_time(time, bias, bias_final, BAND, RAMP, HOLD) * 1e6:.4g}")
    print(f"* power-up total: {thread_cpu():.1f} s CPU")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"power-up failed: {error}", file=sys.stderr)
        sys.exit(1)
