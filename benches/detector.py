#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# detector.py  Static phase error of the bang-bang detector
# ----------------------------------------------------------------------------
"""Command bench: the fb-against-ref time at which the detector flips, 20 seeds.

fb and fbb come from the divider output stage, clocked at 5 GHz, and ref
comes through two kit inverters. Both carry the loads of the product (PFD and
logic inputs), and the detector's outputs drive kit inverters. Each transient
holds five decision slots with a different ref delay, so one run tries five
offsets, and three runs narrow the flip to a few hundred femtoseconds.

A slot is four ring cycles (800 ps), not the 4 ns reference period. The
decision depends on the edges around the sampling instant, and the latch has
reset and settled long before the next slot, so the shorter slot only saves
simulation time.
"""

import statistics
import sys

import numpy as np

import decks
import matching
import measure
from mismatch import SEEDS, SIGMA, with_mismatch
from ngspice import BenchError, Corner, children_cpu, run

CLOCK = 200e-12
SLOT_CYCLES = 4
SLOT = SLOT_CYCLES * CLOCK
SLOTS = 5
ROUNDS = 3
FIRST_SPAN = 20e-12
WIDE_SPAN = 80e-12
# Runs at different step limits can disagree by a fraction of a picosecond at
# the flip, so decisions that mix within this span are taken as the flip itself.
FLIP_TOLERANCE = 1.0e-12
# ref source edge to ref at the detector, first guess for the first round only
CHAIN_GUESS = 15e-12
# clk rising at the output stage to fb at the detector, first guess
FB_GUESS = 40e-12

# A 5 ps step limit costs a fifth of the 1 ps one. The kit inverter that drives
# clk sometimes collapses the time step under it (most often at ff), and that
# run is repeated at 3 ps, then at 1 ps.
TMAX = ("5p", "3p", "1p")


# ---------------------------------------------------------------- sources
def fb_toggles(slots):
    """clk rising edges at which the output stage toggles fb, two per slot."""
    edges = []
    for slot in range(slots):
        start = (slot + 1) * SLOT
        edges += [start, start + SLOT / 2]
    return edges


def clock_edges(stop):
    """Source edges that put clk rising at whole clock periods, through one kit inverter."""
    edges, time = [], CLOCK
    while time < stop:
        edges.append(time)
        time += CLOCK / 2
    return edges


def end_of_cycle_edges(toggles):
    """end_of_cycle high for the clock period that ends at each toggle edge."""
    edges = []
    for toggle in toggles:
        edges += [toggle - CLOCK * 0.75, toggle + CLOCK * 0.25]
    return edges


# ---------------------------------------------------------------- deck
def deck(corner, netlist_text, ref_edges, stop, tmax):
    """One transient: the output stage toggles fb twice a slot, ref rises once a slot.

    Every source goes through a kit inverter, so its level is written inverted.
    The clock inverter drives clk high a little after each source falling edge.
    """
    toggles = fb_toggles(len(ref_edges))
    ref_source = []
    for edge in ref_edges:
        ref_source += [edge, edge + SLOT / 2]
    clock = clock_edges(stop)
    return f"""bang-bang detector static phase error
.include "{corner.header}"
{netlist_text}

vsupply vdd 0 {{vdd}}
vlogic  vdd_logic 0 {{vdd}}

* ring clock into the output stage
{decks.toggle_source("clock_source", clock, high_first=True)}
xclock     0 vdd_logic clock_source clk {decks.KIT_INVERTER}
{decks.toggle_source("clockb_source", clock)}
xclockb    0 vdd_logic clockb_source clkb {decks.KIT_INVERTER}
{decks.toggle_source("end_source", end_of_cycle_edges(toggles), high_first=True)}
xend       0 vdd_logic end_source end_of_cycle {decks.KIT_INVERTER}
xend_b     0 vdd_logic end_of_cycle end_of_cycle_b {decks.KIT_INVERTER}
xoutput    vdd 0 clk clkb end_of_cycle end_of_cycle_b fb fbb divider_output_stage

* reference through its driver
{decks.toggle_source("reference_source", ref_source)}
xref_driver1 0 vdd_logic reference_source reference_mid {decks.KIT_INVERTER}
xref_driver2 0 vdd_logic reference_mid ref {decks.KIT_INVERTER}

* detector and its loads
xbbpd      vdd 0 ref fb fbb early earlyb bang_bang_detector
xpfd       vdd 0 ref fb up upb dn dnb pfd
xlogic_ref   0 vdd_logic ref logic_ref_n {decks.KIT_INVERTER}
xlogic_fb    0 vdd_logic fb logic_fb_n {decks.KIT_INVERTER}
xlogic_early 0 vdd_logic early logic_early_n {decks.KIT_INVERTER}
xlogic_late  0 vdd_logic earlyb logic_late_n {decks.KIT_INVERTER}

* The latches of the detector, PFD and output stage left the operating point
* singular for some seeds, so the run starts from zero with uic instead. fb
* starts low, and the settling time before the first slot lets the rest settle.
* toggle_eval starts high, or its pull-up raises toggle before the first clock.
.ic v(fb)=0 v(fbb)={{vdd}} v(xoutput.toggle)=0 v(xoutput.toggle_b)={{vdd}} v(xoutput.toggle_delayed)=0
.ic v(xoutput.toggle_eval)={{vdd}}
.options method=trap klu
.tran 1p {stop:.6e} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
{decks.saved("v(ref) v(fb) v(early) v(earlyb)")}
run
wrdata waves.txt v(ref) v(fb) v(early) v(earlyb)
echo BENCH_DONE
.endc
.end
"""


# ---------------------------------------------------------------- search
def simulate(corner, netlist_text, seed, round_index, ref_edges, limits=TMAX):
    """Offset (fb minus ref at the detector pins) and decision of every slot, and the step limit used."""
    stop = (len(ref_edges) + 0.75) * SLOT
    folder = corner.folder / "detector" / ("nominal" if seed is None else f"seed{seed}")
    for tmax in limits:
        try:
            text = deck(corner, netlist_text, ref_edges, stop, tmax)
            run(text if seed is None else with_mismatch(text, seed), folder, f"round{round_index}")
            break
        except BenchError:
            log = folder / f"round{round_index}.log"
            if tmax == limits[-1] or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            print(f"* seed {seed} round {round_index}: time step collapsed with a {tmax} limit")
    names = ["v(ref)", "v(fb)", "v(early)", "v(earlyb)"]
    data = measure.read_wrdata(folder / "waves.txt", names)
    measure.require_end(data["time"], stop)
    starts = [(slot + 1) * SLOT for slot in range(len(ref_edges))]
    return matching.decision_slots(*(data[name] for name in ["time", *names]), corner.vdd, starts, SLOT), tmax


def flip_offset(corner, netlist_text, seed):
    """Flip offset of one seed (None for no mismatch), from the middle of the last bracket, and its width.

    Once a run has given each slot's fb time and ref driver delay, the next run
    places its ref edges from them. A seed keeps the shortest step limit that
    any of its runs needed, so its later runs are solved alike.
    """
    fb_times = [start + FB_GUESS for start in fb_toggles(SLOTS)[::2]]
    delays = [CHAIN_GUESS] * SLOTS
    targets = list(np.linspace(-FIRST_SPAN, FIRST_SPAN, SLOTS))
    tried, widened, limits = [], False, TMAX
    for round_index in range(ROUNDS + 1):
        ref_edges = [fb - target - delay for fb, target, delay in zip(fb_times, targets, delays)]
        slots, used = simulate(corner, netlist_text, seed, round_index, ref_edges, limits)
        limits = TMAX[TMAX.index(used):]
        fb_times = [slot.fb for slot in slots]
        delays = [slot.ref - edge for slot, edge in zip(slots, ref_edges)]
        tried += [(slot.offset, slot.decision) for slot in slots]

        # one widening of the span where every decision agrees
        decisions = {decision for _, decision in tried}
        if len(decisions) == 1 and not widened:
            widened = True
            edge = max(offset for offset, _ in tried) if decisions == {1} else min(offset for offset, _ in tried)
            targets = list(np.linspace(edge, WIDE_SPAN if decisions == {1} else -WIDE_SPAN, SLOTS + 1)[1:])
            continue
        low, high = matching.flip_bracket([offset for offset, _ in tried], [decision for _, decision in tried],
                                          FLIP_TOLERANCE)
        if round_index >= ROUNDS - 1 + widened:
            return (low + high) / 2, high - low
        targets = list(np.linspace(low, high, SLOTS + 2)[1:-1])
    raise BenchError(f"seed {seed}: no flip found within {WIDE_SPAN * 1e12:g} ps")


def main():
    try:
        corner = Corner.from_environment()
        netlist = corner.netlist.read_text()
        print(f"* detector bench at {corner.describe()}")
        print(f"* mismatch: delvtrand of sigma {SIGMA * 1e3:g} mV on every device, seeds "
              f"{SEEDS.start} to {SEEDS.stop - 1}")
        nominal, width = flip_offset(corner, netlist, None)
        print(f"* no mismatch: flip at {nominal * 1e12:+.3f} ps (fb minus ref, bracket {width * 1e15:.0f} fs)")
        errors = []
        for seed in SEEDS:
            error, width = flip_offset(corner, netlist, seed)
            errors.append(error)
            print(f"* seed {seed:2d}: flip at {error * 1e12:+.3f} ps (fb minus ref, bracket {width * 1e15:.0f} fs)")
        print(f"* mean {statistics.fmean(errors) * 1e12:+.3f} ps, sigma {statistics.stdev(errors) * 1e12:.3f} ps")
        worst = measure.worst_magnitude(errors)
        print(f"* worst seed {SEEDS[errors.index(worst)]} at {worst * 1e12:+.3f} ps")
        print(f"* ngspice CPU {children_cpu():.1f} s")
        print(f"phase_error_ps = {abs(worst) * 1e12:.3f}")
    except (BenchError, measure.MeasureError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
