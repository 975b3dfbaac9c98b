# ----------------------------------------------------------------------------
# loop_settings.py  Settings of the loop bench's runs
# ----------------------------------------------------------------------------
"""Loop, run and window settings of the loop bench, shared by its run modules."""

import json
import os
from dataclasses import dataclass
from pathlib import Path

from ngspice import BenchError

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- loop settings
REFERENCE         = 250e6
PERIOD            = 1 / REFERENCE
OPEN_LOOP_SPAN    = 32
RATIO_LIMITS      = (10, 20)
DEFAULT_RATIO     = 20
# N = 10 also runs at tt, beside the ratio the bench is set to.
TYPICAL_RATIOS    = (10,)

# Register reset values (rtl/register_block.sv)
ICP_BASE          = 16
K_BASE            = 8


@dataclass(frozen=True)
class LoopRatio:
    """Settings of the loop runs that follow the divider ratio N."""

    ratio: int

    def __post_init__(self):
        if not isinstance(self.ratio, int) or not RATIO_LIMITS[0] <= self.ratio <= RATIO_LIMITS[1]:
            raise BenchError(f"N = {self.ratio!r} lies outside {RATIO_LIMITS[0]} to {RATIO_LIMITS[1]}")

    @property
    def target(self):
        return self.ratio * REFERENCE

    @property
    def icp_code(self):
        from model_fit import loop_model
        return loop_model().icp_code(self.ratio, ICP_BASE)

    @property
    def tracking_exponent(self):
        from model_fit import loop_model
        return loop_model().tracking_exponent(self.ratio, K_BASE)

    @property
    def tag(self):
        return f"n{self.ratio}"

    @property
    def survey(self):
        """Four bands four apart around those that hold the target, for a process with no band table."""
        first = min(SURVEY_BASE + round(SURVEY_SHIFT * (DEFAULT_RATIO - self.ratio)), 31 - 12)
        return tuple(first + 4 * index for index in range(4))

    def first_band(self, process):
        """Band that the logic's search would pick from the committed band table of this process.

        That is the slowest band whose mid-range frequency is still at or above
        the target. A stale table costs runs, never the answer. None where the
        process has no table.
        """
        try:
            table = json.loads((BAND_TABLES / f"{process}.json").read_text())
            lows, highs = table["band_low_hz"], table["band_high_hz"]
        except (OSError, ValueError, KeyError, TypeError):
            return None
        held = [band for band, (low, high) in enumerate(zip(lows, highs)) if (low + high) / 2 >= self.target]
        return max(held) if held else 0


def loop_ratio(environment=os.environ):
    """N of the loop bench, from LOOP_RATIO (default 20)."""
    text = environment.get("LOOP_RATIO", str(DEFAULT_RATIO))
    try:
        value = int(text)
    except ValueError as error:
        raise BenchError(f"LOOP_RATIO = {text!r} is not a whole number") from error
    return LoopRatio(value)


def bench_ratios(ratio, process):
    """Ratios that the loop bench runs at a process, the set ratio first."""
    extra = TYPICAL_RATIOS if process == "tt" else ()
    return (ratio,) + tuple(LoopRatio(value) for value in extra if value != ratio.ratio)


# ---------------------------------------------------------------- settling run
SETTLING_ERROR     = 100e-12
FREQUENCY_STEP     = 8
ACQUISITION_CYCLES = 24
SHIFT_SETTLE       = 8
STEP               = 40e-12
STEP_CYCLES        = 20
DIRECTION_THRESHOLD = 15e-12
# The acquisition is cut to ACQUISITION_CYCLES, where the sequencer waits for
# the lock detector (256 cycles or more), to keep the run short. The wrapper
# then runs the sequencer's fixed rungs and its own rtl/gain_ladder.sv on the
# decisions (gain_ladder.py). The run covers a ladder of LADDER_WINDOWS
# 32-cycle windows of the 12 that the sequencer allows, and the reference
# steps TRACKING_CYCLES after it. The longest ladder of the loop bench at tt,
# ss and ff took 6 windows (ss, N = 20, doc/design_notes.rst 7.54), and each
# window costs 170 to 185 s of CPU, so the run covers 7 and not all 12. A
# ladder that leaves less than TRACKING_CYCLES at the tracking gain before the
# step gives no lock_error_ps, so the lock rows fail.
LADDER_WINDOWS  = 7
TRACKING_CYCLES = 32

# Each rung, the tracking gain's hold included, is judged on the detector's
# balance over its last BALANCE_WINDOW cycles, against the lock detector's own
# bound of 16 net decisions in 32 cycles. A shorter window sits inside one run
# of the bang-bang limit cycle, whose period is some 40 cycles at N = 20, and
# fails a settled loop.
BALANCE_WINDOW  = 32
BALANCE_LIMIT   = 0.5
BASELINE_WINDOW = 16

# ---------------------------------------------------------------- balance run
# The settling run's tracking cycles, from which the pump's balance used to be
# taken, hold mostly late fb errors of 2 to 22 ps. The balance run steps the
# reference early by BALANCE_SHIFT after BALANCE_HOLD cycles, so its errors
# fall on the same side, where the held response's slope is the same.
BALANCE_HOLD    = 6
BALANCE_STEP    = 10
BALANCE_SHIFT   = 20e-12

# ---------------------------------------------------------------- transistor run
SEGMENTS        = (3, 3, 3)
LONG_SEGMENTS   = (4, 3, 10)
LATE_START      = 25e-12
EARLY_STEP      = 40e-12
SIGN_THRESHOLD  = 5e-12
LEAST_JUDGED    = 5
# The spur fit takes out a quadratic trend, and a loop settling with a first
# move of 2 ps a cycle puts at most -54.6 dBc into its tone over three
# cycles, for time constants of 0.1 to 20 cycles (tests/test_measure.py).
SETTLED_DRIFT   = 2e-12

# The pump is enabled after two reference edges. fb edges that come before any
# reference edge leave the PFD one fb edge ahead, and a reference edge half a
# period early, with no fb edge before the next one, brings it back.
CLOSE_EDGE = 2

# Survey of a process without a band table: four bands four apart from
# SURVEY_BASE at N = 20, moved SURVEY_SHIFT bands slower for each step of N
# below 20, as the bands that hold the target move.
SURVEY_BASE  = 2
SURVEY_SHIFT = 1.5
BAND_TABLES  = ROOT / "model" / "parameters"

PUMP_SETTLE = 1.0e-9

# ---------------------------------------------------------------- open-loop run
# vprop leaves the operating point about 2 mV below vcm and takes some 4 ns to
# settle, so the first window starts after it. The loop closes on the second
# regular fb edge, because the grid needs a regular fb edge one period before
# the first active reference edge and the first fb edge (near 0 ns) is not one.
OPEN_LOOP_WINDOW = 4.4e-9
SWITCH_SETTLE    = 0.5e-9
EARLIEST_FB      = 6.3e-9
BRIDGE_EDGE      = 15e-12

# ---------------------------------------------------------------- start
# Every whole-deck run starts from the slow blocks' operating point at its
# preset code (decks.start_subdeck), with the tail held at the ring's running
# voltage. That voltage comes from the open-loop run once it has been made,
# and from the ring bench fits of the band search before. The gate line is
# read over the nanosecond before the first open-loop window.
GATE_WINDOW = (OPEN_LOOP_WINDOW - 1.0e-9, OPEN_LOOP_WINDOW)
# At ff the start sub-deck converges only with a 10 GOhm node shunt, after
# three failed solves of about 2 minutes each. A probe at a typical running
# tail voltage pays them on an idle core beside the ring bench.
PROBE_TAIL = 0.35

BEHAVIOURAL_STEP = "20p"
BEHAVIOURAL = ("ring_oscillator", "feedback_divider", "output_divider", "output_buffer")
WAVES = ["v(ref)", "v(xcg.fb)", "v(xcg.fbb)", "v(xcg.vprop)", "v(xcg.vcm)", "v(xcg.tail)",
         "i(v.xcg.vtail_sense)", "i(vsupply)"]
