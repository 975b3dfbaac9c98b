# ----------------------------------------------------------------------------
# loop_settings.py  Settings of the loop bench's runs
# ----------------------------------------------------------------------------
"""Loop, run and window settings of the loop bench, shared by its run modules."""

# ---------------------------------------------------------------- loop settings
REFERENCE         = 250e6
PERIOD            = 1 / REFERENCE
RATIO             = 20
TARGET            = RATIO * REFERENCE
ICP_CODE          = 20
TRACKING_EXPONENT = 8
OPEN_LOOP_SPAN    = 32

# ---------------------------------------------------------------- settling run
SETTLING_ERROR     = 100e-12
FREQUENCY_STEP     = 8
ACQUISITION_CYCLES = 24
SHIFT_SETTLE       = 8
STEP               = 40e-12
STEP_CYCLES        = 20
DIRECTION_THRESHOLD = 15e-12
# After the gear shift the gain steps through 2^-2 and 2^-4 to the tracking
# gain, each rung held until the accumulator stops or for RUNG_CYCLES at most.
# The tracking gain alone would take over 2,000 cycles to remove the 9 LSB
# that the acquisition hunt can leave. The run fails its lock figure unless the
# accumulator has stopped at the tracking gain within SETTLING_CAP cycles of
# the gear shift, where the reference steps.
LADDER          = (2, 4)
RUNG_CYCLES     = 40
SETTLED_WINDOW  = 16
SETTLED_LIMIT   = 0.1
SETTLING_CAP    = 96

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

# Bands that the band search surveys first, four apart, around those that hold 5 GHz.
SURVEY = (2, 6, 10, 14)
# Band of the sign-off run of commit 8cfaa64 at each process, where the search
# starts without a survey. A wrong start costs runs, never the answer: the
# confirming run decides, and the bands it measures predict the next.
FIRST_BAND = {"tt": 7, "ss": 10, "ff": 8}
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
