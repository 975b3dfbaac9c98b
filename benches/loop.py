#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  Closed loop at N from the deck's own lock code
# ----------------------------------------------------------------------------
"""Command bench: the clock generator locking at N (LOOP_RATIO, 20 by default), and at N = 10 too at tt.

The whole transistor deck costs 15 to 25 s of CPU per simulated nanosecond,
so the closed loop is split into two runs, and each figure names its run:

- settling run: behavioural ring and dividers, fitted at this corner to the
  open-loop transistor run; the DAC, fine transconductor, bias, filter, PFD,
  pump, detector and the logic are the real ones. It starts 8 LSB below the
  lock code at acquisition gain, shifts gear and runs the sequencer's gain
  ladder to the tracking gain, is judged on the detector's balance at every
  rung, and takes a step of the reference phase, which the loop model of the
  block fits, loaded with the run's state, is compared with.
- transistor run: the whole transistor deck at the lock code and tracking
  gain, closed where the pump balances, then stepped late and then early, for
  the count of ring cycles per fb period, the sign of each correction, the
  spur and the power.

A short stand-in run at the transistor run's preset gives the pump's balance,
so the transistor run need not wait for the settling run. At tt a second
ratio runs its band search, open-loop run and settling run on a thread of its
own, and lock_error_ps and wrong_direction_cycles are the worse of the two
ratios.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

import decks
import measure
import spare
from block_decks import Runner
from gain_ladder import sequencer_ladder
from loop_comparison import model_agreement
from loop_ring import band_search
from loop_runs import open_loop, start_probe, transistor_cycles
from loop_settings import (FREQUENCY_STEP, LONG_SEGMENTS, OPEN_LOOP_SPAN, PERIOD, SEGMENTS, bench_ratios,
                           loop_ratio)
from loop_stand_ins import balance_run, settling, stand_ins
from model_fit import loop_model, model_fits
from ngspice import LEDGER, BenchError, Corner, leaf_netlist

# Threads reserved for the start probe and block fits and for the settling
# run, with one more for each second ratio's chain. On a full machine no core
# shows idle, and without them the chains ran one after another.
RESERVED_THREADS = 2


# ---------------------------------------------------------------- kept comparison
def compare_again(path):
    """The model comparison once more, on the block fits and step that a loop bench run kept."""
    try:
        kept = json.loads(Path(path).read_text())
        settled = {"step": np.array(kept["step"]), "settled": kept["settled"], "state": kept["state"]}
        blocks, ratio = kept["blocks"], int(kept["ratio"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: not a kept comparison ({error})") from error
    lines = []
    try:
        model_agreement(settled, blocks, lines, ratio)
    finally:
        print("\n".join(lines), flush=True)


def as_comments(lines, tag):
    """Lines of a second ratio's run, its figure lines turned into comments so they are not judged."""
    return [line if line.startswith("*") else f"* {tag} {line}" for line in lines]


# ---------------------------------------------------------------- preset and lock code
def lock_preset(corner, netlist, setting, probe, lines):
    """Band search, open-loop transistor run and the deck's own lock code at one ratio.

    Figure lines (name = value) go into lines; the caller decides whether
    they are judged.
    """
    band, low, high, _, fine_gain, pump_current = band_search(corner, netlist, setting)
    spare.result(probe)
    target = setting.target
    model_code = 256 + 512 * (target - low) / (high - low)
    lines += [f"preset_band = {band}", f"model_code = {model_code:.1f}", f"fine_gain_per_volt = {fine_gain:.3f}",
              f"pump_current_ua = {pump_current * 1e6:.3f}"]
    if not OPEN_LOOP_SPAN <= model_code <= 1023 - OPEN_LOOP_SPAN:
        raise BenchError(f"model code {model_code:.1f} lies outside the DAC range in band {band} at N = "
                         f"{setting.ratio}")

    # deck's own lock code from the open-loop transistor run
    model = int(round(model_code))
    low_code, high_code = model - OPEN_LOOP_SPAN, model + OPEN_LOOP_SPAN
    opened = open_loop(corner, netlist, band, low_code, high_code, setting)
    slope = (opened["f_high"] - opened["f_low"]) / (high_code - low_code)
    if slope <= 0:
        raise BenchError(f"the open-loop run at N = {setting.ratio} shows no rise of frequency with code")
    lock_code = low_code + (target - opened["f_low"]) / slope
    preset = int(round(lock_code))
    timing = opened["timing"]
    lines += [f"* {setting.tag} open loop: {opened['f_low'] / 1e9:.5f} GHz at {low_code}, "
              f"{opened['f_high'] / 1e9:.5f} GHz at {high_code}; tail {opened['v_low'] * 1e3:.2f} mV "
              f"{opened['i_low'] * 1e6:.1f} uA and {opened['v_high'] * 1e3:.2f} mV {opened['i_high'] * 1e6:.1f} uA",
              f"* {setting.tag} divider: clk to fb rise {timing['rise'] * 1e12:.1f} ps, fall "
              f"{timing['fall'] * 1e12:.1f} ps, high {timing['high']} ring cycles, duty {timing['duty'] * 100:.2f}%, "
              f"fbb after fb {timing['fbb_fall'] * 1e12:+.1f} ps falling, {timing['fbb_rise'] * 1e12:+.1f} ps rising",
              f"dac_step_mhz = {slope / 1e6:.4f}", f"lock_code = {lock_code:.2f}", f"preset_code = {preset}"]
    if not (0 <= preset - FREQUENCY_STEP and preset <= 1023):
        raise BenchError(f"lock code {lock_code:.1f} lies outside the DAC range at N = {setting.ratio}")
    return {"band": band, "pump_current": pump_current, "fine_gain": fine_gain, "opened": opened, "slope": slope,
            "lock_code": lock_code, "preset": preset, "low_code": low_code}


def settled_at(corner, netlist, setting, rungs, probe):
    """Preset, stand-ins and settling run of a second ratio, for its lock figures alone.

    The run ends before the phase step, because the model comparison is
    judged at the bench's own ratio alone.
    """
    lines = []
    try:
        chain = lock_preset(corner, netlist, setting, probe, lines)
        stand = stand_ins(corner, chain["band"], chain["lock_code"], chain["opened"], chain["slope"], lines,
                          setting)
        settled = settling(corner, chain["band"], chain["lock_code"], chain["slope"], stand, lines, setting, rungs,
                           step_cycles=0)
    except (BenchError, measure.MeasureError) as error:
        lines.append(f"* {setting.tag} run failed: {error}")
        return None, lines
    return settled, lines


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__, epilog="LOOP_LONG=1 runs the longer transistor run")
    parser.add_argument("--comparison", help="compare the model again with the comparison.json of a run")
    options = parser.parse_args()
    if options.comparison:
        compare_again(options.comparison)
        return
    corner = Corner.from_environment()
    netlist = leaf_netlist(corner)
    resistance, _ = decks.filter_values(netlist)
    setting = loop_ratio()
    ratios = bench_ratios(setting, corner.process)
    print(f"* loop bench at {corner.describe()}, N = {' and '.join(str(ratio.ratio) for ratio in ratios)}",
          flush=True)
    rungs = sequencer_ladder(corner.folder / "loop" / "gain_ladder")
    print("* gain ladder of rtl/startup_sequencer.sv from lock: "
          + "".join(f"2^-{exponent} for {cycles} cycles, " for exponent, cycles in rungs.fixed)
          + "then " + ", ".join(f"2^-{exponent}" for exponent in rungs.exponents)
          + f", each rung stepped on a balanced window after {rungs.least} to {rungs.bound} cycles"
          + ", then the tracking gain", flush=True)

    # chains beside the bench's own thread
    # The second ratio's chain is the longest of them, so it is queued ahead of
    # the start probe and the block fits before the threads are reserved. The
    # probe's thread then takes the block fits' ring decks, and a thread is
    # free again when the settling run is queued.
    loop_model()
    probe = spare.submit(start_probe, corner, netlist, setting)
    others = [(other, spare.submit_first(settled_at, corner, netlist, other, rungs, probe)) for other in ratios[1:]]
    fits = spare.submit(model_fits, Runner(corner), [ratio.target for ratio in ratios])
    spare.reserve(RESERVED_THREADS + len(ratios) - 1)

    # preset from the ring bench and the open-loop run
    lines = []
    try:
        chain = lock_preset(corner, netlist, setting, probe, lines)
    finally:
        print("\n".join(lines), flush=True)
    band, lock_code, preset, opened, slope = (chain[key] for key in ("band", "lock_code", "preset", "opened", "slope"))
    low_code = chain["low_code"]

    # stand-ins, then the settling run on a reserved thread and the pump's balance here
    # The settling run needs only the stand-ins, and the balance run and the
    # transistor run after it are the longer chain, so the settling run is
    # queued ahead of every block fit still waiting. fb at the preset code
    # scales from the low-code part of the open-loop run, which ends at the
    # switch, so the fb edges after it are carried on at the preset's frequency.
    lines = []
    stand = stand_ins(corner, band, lock_code, opened, slope, lines, setting)
    settling_lines = []
    settling_task = spare.submit_first(settling, corner, band, lock_code, slope, stand, settling_lines, setting,
                                       rungs)
    frequency = opened["f_low"] + slope * (preset - low_code)
    try:
        zero, gain = balance_run(corner, band, preset, stand, (opened["f_low"] + slope * (stand[3] - low_code))
                                 / frequency, lines, setting)
    finally:
        print("\n".join(lines), flush=True)
    fb = opened["fb"] * opened["f_low"] / frequency
    fb = np.concatenate((fb, fb[-1] + setting.ratio / frequency * np.arange(1, 3)))
    hold = PERIOD * slope / (chain["pump_current"] * resistance * corner.params["res_factor"] * chain["fine_gain"]
                             * setting.target)
    balance = -zero / gain + (lock_code - preset) * hold
    print(f"* balance at code {preset}: {balance * 1e12:+.2f} ps, the pump's balance in the balance run and "
          f"{hold * 1e12:.2f} ps per LSB of the lock code's rounding", flush=True)

    # transistor run
    name, segments = ("transistor_long", LONG_SEGMENTS) if os.environ.get("LOOP_LONG") else ("transistor", SEGMENTS)
    lines = []
    failure = None
    try:
        transistor_cycles(corner, netlist, band, preset, fb, slope, zero, balance, lines, segments, name,
                          lambda: spare.result(fits), setting)
    except (BenchError, measure.MeasureError) as error:
        failure = error
    finally:
        print("\n".join(lines), flush=True)

    # settling runs and their lock figures
    try:
        settled = spare.result(settling_task)
    finally:
        print("\n".join(settling_lines), flush=True)
    settled_balance = -settled["zero"] / settled["gain"] + (lock_code - preset) * hold
    print(f"* balance at code {preset}: {balance * 1e12:+.2f} ps from the balance run, "
          f"{settled_balance * 1e12:+.2f} ps from the settling run's tracking cycles "
          f"({(balance - settled_balance) * 1e12:+.2f} ps)", flush=True)
    results = [(setting, settled)]
    for other, task in others:
        other_settled, other_lines = spare.result(task)
        print("\n".join(as_comments(other_lines, other.tag)), flush=True)
        results.append((other, other_settled))
    lock_figures(results)

    # the model beside each settling run
    blocks = spare.result(fits)
    print(f"* block fits for the model: {LEDGER.cpu('blocks'):.1f} s CPU", flush=True)
    for ratio, result in results:
        if result is None or not len(result["step"]):
            continue
        # The block fits and the run's step go into the run folder, so a model
        # change can be compared with the same transistor run.
        comparison = {"ratio": ratio.ratio, "blocks": blocks, "step": [float(value) for value in result["step"]],
                      "settled": result["settled"], "state": result.get("state")}
        (corner.folder / "loop" / ratio.tag / "comparison.json").write_text(json.dumps(comparison, indent=1) + "\n")
        lines = []
        try:
            model_agreement(result, blocks, lines, ratio.ratio)
        finally:
            print("\n".join(lines if ratio == setting else as_comments(lines, ratio.tag)), flush=True)
    if failure is not None:
        raise failure
    print("\n".join(LEDGER.table()))
    print(LEDGER.total("loop bench"))


def lock_figures(results):
    """lock_error_ps and wrong_direction_cycles, each the worse of every ratio run, or left out where one is missing."""
    missing = [ratio.tag for ratio, result in results if result is None]
    if missing:
        print(f"* lock_error_ps and wrong_direction_cycles not measured: no settling run at {', '.join(missing)}")
        return
    for ratio, result in results:
        error = "unsettled" if result["lock_error"] is None else f"{result['lock_error'] * 1e12:.3f} ps"
        print(f"* N = {ratio.ratio}: lock error {error}, {result['wrong_direction']} wrong-direction cycles")
    print("* wrong_direction_cycles is the larger count of the settling runs")
    print(f"wrong_direction_cycles = {max(result['wrong_direction'] for _, result in results)}")
    unsettled = [ratio.tag for ratio, result in results if result["lock_error"] is None]
    if unsettled:
        print(f"* lock_error_ps not measured: a rung ended unsettled at {', '.join(unsettled)}")
        return
    print("* lock_error_ps is the larger of the settling runs' largest settled errors")
    print(f"lock_error_ps = {max(result['lock_error'] for _, result in results) * 1e12:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print("\n".join(LEDGER.table()))
        print(LEDGER.total("loop bench"))
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
