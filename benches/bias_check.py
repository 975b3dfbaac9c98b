#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_check.py  Bias seeds and their loop figures alone
# ----------------------------------------------------------------------------
"""Command bench: the bias seeds of the blocks bench without its 64 ring decks.

The ring runs band 8 at both end codes for the tail voltage and the ring's
slope, and the DAC and transconductor decks run at that tail. The pump and PFD
decks run as in the blocks bench, because the bias sets the pump's current and
the committed parameter file holds no PFD gains. The band table and the other
loop parameters come from the committed parameter file of the corner, so the
loop figures here are a design check. The signed-off figures come from the
blocks bench.
"""

import json
import os
import sys

import bias_seeds
import measure
import spare
from block_decks import KV_BAND, RING_CODES, Runner, dac, fine_transconductor, pfd, pump, ring_measured, ring_start
from model_fit import fine_gain, loop_model
from ngspice import ROOT, BenchError, Corner

PARAMETERS = ROOT / "model" / "parameters"
# The deck's window must hold at least the band's period at code 0.
PERIOD_MARGIN = 1.2


def committed_blocks(corner_name, folder=PARAMETERS):
    """The committed parameter file of the corner."""
    path = folder / f"{corner_name}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error


def main():
    os.environ["OMP_NUM_THREADS"] = "1"
    corner = Corner.from_environment()
    runner = Runner(corner)
    print(f"* bias check at {corner.describe()}")

    blocks = committed_blocks(corner.name)
    queued = {name: spare.submit(function, runner) for name, function in (("pump", pump), ("pfd", pfd))}
    period = PERIOD_MARGIN / blocks["band_low_hz"][KV_BAND]
    starts = {code: spare.submit(ring_start, runner, code) for code in RING_CODES}
    found = {code: ring_measured(runner, spare.result(starts[code]), KV_BAND, code, period)
             for code in RING_CODES}
    frequencies = {(KV_BAND, code): found[code][0] for code in RING_CODES}
    tail = (found[0][1] + found[1023][1]) / 2
    print(f"* band {KV_BAND}: {frequencies[KV_BAND, 0] / 1e9:.4f} to {frequencies[KV_BAND, 1023] / 1e9:.4f} GHz, "
          f"tail {tail:.3f} V")

    late = {name: spare.submit(function, runner, tail) for name, function in (
        ("dac", dac), ("transconductor", fine_transconductor))}
    seeds = bias_seeds.submit(runner, tail)
    converter = spare.result(late["dac"])
    transconductor = spare.result(late["transconductor"])
    kv, _ = fine_gain(frequencies, converter, transconductor)
    pumped = spare.result(queued["pump"])
    detector = spare.result(queued["pfd"])
    nominal, seeded = bias_seeds.collect(runner, seeds)
    print(f"* DAC {converter['current'][0] * 1e3:.4f} to {converter['current'][1023] * 1e3:.4f} mA, "
          f"transconductor gm {transconductor['gm'] * 1e3:.3f} mS, kv_fine {kv:.4f} per volt, "
          f"pump {pumped['unit'] * 1e6:.4f} uA per code ({nominal['pump'] * 1e6:.4f} in the seed deck), "
          f"PFD reset {detector['reset'] * 1e12:.1f} ps")

    blocks.update(kv_fine_per_v=kv, fine_gm_s=transconductor["gm"], dac_lsb_a=converter["lsb"],
                  icp_unit_a=pumped["unit"], pump_mismatch=pumped["mismatch_at_vcm"],
                  pfd_reset_s=detector["reset"], pfd_late_s=detector["late"], pfd_early_s=detector["early"])
    print("\n".join(bias_seeds.report(loop_model(), blocks, converter, nominal, seeded)))

    for label, seconds in runner.cpu.items():
        print(f"* cpu {label}: {seconds:.1f} s")
    print(f"* cpu of every deck: {sum(runner.cpu.values()):.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"bias check failed: {error}", file=sys.stderr)
        sys.exit(1)
