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
import sys

import measure
from decks import BINARY, KIT_INVERTER, THERMOMETER, code_bits
from ngspice import LEDGER, ROOT, BenchError, Corner, leaf_netlist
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

# Print step and largest step. With a 1 ns print step the run stopped 0.32 ns
# into the ramp at tt (timestep too small on vdd), and 0.1 ns passes. After
# the ramp nothing moves faster than the gate line's 4 us. At tt a 5 ns
# largest step gave dac_settle_us 25.180, the same as 2.5 ns and 1 ns, where
# 10 ns gave 25.342, and dac_share_1us_pct 0.334 against 0.350 and 0.344
# (scratch runs of this deck).
PRINT_STEP = 0.1e-9
MAX_STEP   = 5e-9

DAC_CURRENT  = "i(vtail_dac)"
BIAS_CURRENT = "@r.xbias.r6[i]"
WAVES        = f"{DAC_CURRENT} {BIAS_CURRENT} v(vdd) v(xdac.vbias) v(vcm)"


def ramped(level):
    """DC level for the operating point, and a ramp from 0 V to it for the transient."""
    return f"dc {level} pwl(0 0 {RAMP:.6e} {level})"


def drivers(code):
    """Each DAC input through its own kit inverter, its input tied to a logic rail (active low inputs)."""
    lines = []
    for net, bit in zip(THERMOMETER + BINARY, code_bits(code)):
        level = "vdd_logic" if bit else "0"
        lines.append(f"xdrive_{net:<4} 0 vdd_logic {level:<9} {net:<4} {KIT_INVERTER}")
    return "\n".join(lines)


def deck(corner, netlist):
    inputs = " ".join(THERMOMETER + BINARY)
    return f"""power-up of the bias and the integral DAC
.include "{corner.header}"
{netlist}
.include "{ROOT / 'spice' / 'integral_dac.spice'}"

* supplies, each through its source resistance
vsource       vdd_source       0 {ramped('{vdd}')}
rsource       vdd_source       vdd       {SOURCE_OHMS:g}
vlogic_source vdd_logic_source 0 {ramped('{vdd}')}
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
vtail_dac tail_dac 0 {ramped(f'{TAIL:g}')}
vtail_gm  tail_gm  0 {ramped(f'{TAIL:g}')}

.options method=trap
.control
set num_threads=1
op
let dac_final = {DAC_CURRENT}
let bias_final = {BIAS_CURRENT}
let vbias_final = v(xdac.vbias)
echo "final $&dac_final $&bias_final $&vbias_final"
save {WAVES}
tran {PRINT_STEP:.6e} {STOP:.6e} 0 {MAX_STEP:.6e} uic
set wr_singlescale
set wr_vecnames
wrdata power_up.txt {WAVES}
echo BENCH_DONE
.endc
.end
"""


def operating_point(log):
    """DAC current, bias reference current and DAC gate line at the operating point."""
    rows = [line.strip().strip('"') for line in log.split("\n") if line.strip().strip('"').startswith("final ")]
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} operating point lines in the log, one expected")
    try:
        dac, bias, vbias = (float(word) for word in rows[0].split()[1:])
    except ValueError:
        raise BenchError(f"unreadable operating point line '{rows[0][:80]}'") from None
    if dac <= 0 or bias <= 0:
        raise BenchError(f"the operating point holds no DAC current ({dac:.4g} A) or bias ({bias:.4g} A)")
    return dac, bias, vbias


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = Corner.from_environment()
    print(f"* power-up at {corner.describe()}, code {CODE}, tail held at {TAIL:g} V, "
          f"{RAMP * 1e9:g} ns ramp through {SOURCE_OHMS:g} Ohm")

    folder = corner.folder / "power_up"
    log = LEDGER.run(deck(corner, leaf_netlist(corner)), folder, "power_up")
    dac_final, bias_final, vbias_final = operating_point(log)
    print(f"* operating point: DAC {dac_final * 1e3:.4f} mA, bias DAC reference {bias_final * 1e6:.3f} uA, "
          f"gate line {vbias_final * 1e3:.2f} mV")

    time, dac = waveform(folder / "power_up.txt", DAC_CURRENT)
    _, bias = waveform(folder / "power_up.txt", BIAS_CURRENT)
    _, supply = waveform(folder / "power_up.txt", "v(vdd)")
    measure.require_end(time, STOP)
    print(f"* end of the run against the operating point: DAC {100 * (dac[-1] / dac_final - 1):+.4f}%, "
          f"bias {100 * (bias[-1] / bias_final - 1):+.4f}%, vdd pin {supply[-1] * 1e3:.2f} mV")

    # Times run from the end of the source's ramp. At ss the corner's vdd is
    # the bottom of the supply range, which the pin never reaches behind the
    # source resistance, so the pin's crossing can't serve.
    print(f"* times from the end of the {RAMP * 1e9:g} ns ramp; the bias figure is the bias core's DAC "
          f"reference, the current of its sink resistor R6")
    print(f"dac_settle_us = {settle_time(time, dac, dac_final, BAND, RAMP, HOLD) * 1e6:.3f}")
    print(f"dac_share_1us_pct = {share_at(time, dac, dac_final, RAMP + SHARE_AT):.3f}")
    print(f"bias_settle_us = {settle_time(time, bias, bias_final, BAND, RAMP, HOLD) * 1e6:.4g}")
    print(f"* power-up total: {LEDGER.cpu():.1f} s CPU")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"power-up failed: {error}", file=sys.stderr)
        sys.exit(1)
