# ----------------------------------------------------------------------------
# gain_ladder.py  The sequencer's gain ladder, read from its RTL
# ----------------------------------------------------------------------------
"""Rungs of the integral gain from lock to tracking, from a run of rtl/startup_sequencer.sv.

The loop runs take the ladder from here, so a change of the sequencer's
rungs or timers reaches them without a second copy in the bench.
"""

import re
import subprocess

from measure import MeasureError
from ngspice import ROOT, BenchError

PROBE = ROOT / "benches" / "cosim" / "gain_ladder_probe.sv"
SEQUENCER = ROOT / "rtl" / "startup_sequencer.sv"
LINE = re.compile(r"gain_ladder_probe: edge (\d+) override ([01]) exponent (\d+) tracking ([01])\s*$")


# ---------------------------------------------------------------- probe output
def parse_ladder(text):
    """(exponent, cycles) of each rung before tracking, from the probe's output.

    A rung is a run of reference edges at one overridden exponent. Every edge
    from the loop closing to the first edge at tracking must be present, in
    order, with the override on and tracking off, or the output is refused.
    """
    edges = []
    for line in text.splitlines():
        if "gain_ladder_probe:" not in line:
            continue
        found = LINE.search(line.strip())
        if not found:
            raise MeasureError(f"unreadable gain ladder line '{line.strip()[:80]}'")
        edges.append(tuple(int(value) for value in found.groups()))
    if not edges:
        raise MeasureError("the sequencer probe printed no gain")
    numbers = [edge[0] for edge in edges]
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise MeasureError("the sequencer probe skips or repeats an edge")
    rungs = []
    for _, override, exponent, tracking in edges:
        if tracking:
            break
        if not override:
            raise MeasureError("the sequencer leaves the gain to the tracking exponent before tracking")
        if rungs and rungs[-1][0] == exponent:
            rungs[-1][1] += 1
        else:
            rungs.append([exponent, 1])
    else:
        raise MeasureError("the sequencer never reached tracking")
    if not rungs:
        raise MeasureError("the sequencer tracked from the loop closing, with no ladder")
    return tuple((exponent, cycles) for exponent, cycles in rungs)


def loop_ladder(rungs, tracking_exponent):
    """Rungs as the integral path takes them at tracking exponent k.

    clock_generator_logic passes an overridden gain of 2^-2 or faster as it
    is, and holds a slower rung at 2^-k, so no rung is slower than tracking.
    """
    if not 1 <= tracking_exponent <= 15:
        raise MeasureError(f"tracking exponent {tracking_exponent} outside 1 to 15")
    return tuple((exponent if exponent <= 2 or exponent < tracking_exponent else tracking_exponent, cycles)
                 for exponent, cycles in rungs)


# ---------------------------------------------------------------- probe run
def sequencer_ladder(folder):
    """Compile and run the probe on the sequencer's RTL; returns its rungs."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "gain_ladder_probe.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "gain_ladder_probe", "-o", str(image), str(PROBE),
                               str(SEQUENCER)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the gain ladder probe: {compiled.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "simulation.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on the gain ladder probe with code {ran.returncode}")
    try:
        return parse_ladder(ran.stdout)
    except MeasureError as error:
        raise BenchError(f"gain ladder probe: {error}") from error
