# ----------------------------------------------------------------------------
# gain_ladder.py  The sequencer's gain ladder, read from its RTL
# ----------------------------------------------------------------------------
"""Fixed rungs and gain ladder from lock to tracking, from runs of rtl/startup_sequencer.sv.

The settling run holds the fixed rungs for their lengths and then runs
rtl/gain_ladder.sv itself in the integral path wrapper. The rung lengths
read here size the run: the least length when every window is balanced, and
the bound when none is.
"""

import re
import subprocess
from dataclasses import dataclass

from measure import MeasureError
from ngspice import ROOT, BenchError

PROBE = ROOT / "benches" / "cosim" / "gain_ladder_probe.sv"
SOURCES = [ROOT / "rtl" / "startup_sequencer.sv", ROOT / "rtl" / "gain_ladder.sv"]
LINE = re.compile(r"gain_ladder_probe: edge (\d+) override ([01]) exponent (\d+) tracking ([01]) ladder ([01]) "
                  r"failed ([01])\s*$")


@dataclass(frozen=True)
class SequencerLadder:
    """Fixed rungs (exponent, cycles), the ladder's exponents, and its least and largest rung length."""
    fixed: tuple
    exponents: tuple
    least: int
    bound: int

    def longest(self):
        """Cycles from the gear shift to the end of a ladder whose every rung reaches its bound."""
        return sum(cycles for _, cycles in self.fixed) + len(self.exponents) * self.bound

    def covered(self, windows):
        """Cycles from the gear shift to the end of a ladder of windows windows in all, at most the longest.

        Each rung lasts one window or more, so fewer windows than rungs cover
        no ladder and are refused.
        """
        if windows < len(self.exponents):
            raise MeasureError(f"{windows} windows cannot cover a ladder of {len(self.exponents)} rungs")
        return min(sum(cycles for _, cycles in self.fixed) + windows * self.least, self.longest())


# ---------------------------------------------------------------- probe output
def parse_probe(text):
    """Rungs of one probe run: (fixed rungs, ladder rungs, failed).

    A rung is a run of reference edges at one overridden exponent, and the
    fixed rungs are those before the gain ladder runs. Every edge from the
    loop closing must be present, in order, with the override on until
    tracking, and the run must end in tracking or in calibration failed, or
    the output is refused.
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
    fixed, ladder = [], []
    for _, override, exponent, tracking, climbing, failed in edges:
        if tracking or failed:
            break
        if not override:
            raise MeasureError("the sequencer leaves the gain to the tracking exponent before tracking")
        if climbing:
            rungs = ladder
        elif ladder:
            raise MeasureError("the sequencer runs a fixed rung after its gain ladder")
        else:
            rungs = fixed
        if rungs and rungs[-1][0] == exponent:
            rungs[-1][1] += 1
        else:
            rungs.append([exponent, 1])
    else:
        raise MeasureError("the sequencer neither reached tracking nor failed")
    if not fixed and not ladder:
        raise MeasureError("the sequencer tracked from the loop closing, with no ladder")
    return tuple(map(tuple, fixed)), tuple(map(tuple, ladder)), bool(failed)


def sequencer_ladder_from(balanced, held):
    """The ladder from a probe run on balanced decisions and one on decisions held early.

    Balanced, every rung must last one window, the least length, and the run
    must reach tracking. Held, every rung must last longer, to its bound, and
    the run must still reach tracking, not calibration failed. Both must show
    the same fixed rungs and ladder exponents.
    """
    fixed, ladder, failed = parse_probe(balanced)
    if failed or not ladder:
        raise MeasureError("with balanced decisions the sequencer did not climb its ladder to tracking")
    lengths = {cycles for _, cycles in ladder}
    if len(lengths) != 1:
        raise MeasureError(f"with balanced decisions the ladder's rungs differ in length: {ladder}")
    exponents = tuple(exponent for exponent, _ in ladder)
    if list(exponents) != sorted(set(exponents)):
        raise MeasureError(f"the ladder's exponents {exponents} do not slow down rung by rung")
    held_fixed, held_ladder, held_failed = parse_probe(held)
    if held_fixed != fixed:
        raise MeasureError(f"the fixed rungs differ between the probe runs: {fixed} and {held_fixed}")
    if held_failed or tuple(exponent for exponent, _ in held_ladder) != exponents:
        raise MeasureError("with decisions held early the sequencer did not step every rung at its bound to "
                           "tracking")
    bounds = {cycles for _, cycles in held_ladder}
    if len(bounds) != 1:
        raise MeasureError(f"with decisions held early the ladder's rungs differ in length: {held_ladder}")
    least, bound = lengths.pop(), bounds.pop()
    if bound <= least:
        raise MeasureError(f"the ladder's bound of {bound} cycles is no longer than its least length of {least}")
    return SequencerLadder(fixed, exponents, least, bound)


def loop_ladder(rungs, tracking_exponent):
    """Fixed rungs as the integral path takes them at tracking exponent k.

    clock_generator_logic passes an overridden gain of 2^-2 or faster as it
    is, and holds a slower rung at 2^-k, so no rung is slower than tracking.
    """
    if not 1 <= tracking_exponent <= 15:
        raise MeasureError(f"tracking exponent {tracking_exponent} outside 1 to 15")
    return tuple((exponent if exponent <= 2 or exponent < tracking_exponent else tracking_exponent, cycles)
                 for exponent, cycles in rungs)


# ---------------------------------------------------------------- probe run
def sequencer_ladder(folder):
    """Compile the probe on the sequencer's RTL and run it balanced and held; returns the ladder."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "gain_ladder_probe.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "gain_ladder_probe", "-o", str(image), str(PROBE)]
                              + [str(source) for source in SOURCES], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the gain ladder probe: {compiled.stderr.strip()[:300]}")
    outputs = []
    for name, arguments in (("balanced", []), ("held", ["+held=1"])):
        ran = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
        if ran.returncode != 0:
            raise BenchError(f"vvp failed on the gain ladder probe ({name}) with code {ran.returncode}")
        outputs.append(ran.stdout)
    try:
        return sequencer_ladder_from(*outputs)
    except MeasureError as error:
        raise BenchError(f"gain ladder probe: {error}") from error
