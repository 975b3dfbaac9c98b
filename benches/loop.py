#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  Closed loop at N = 20 from the deck's own lock code
# ----------------------------------------------------------------------------
"""Command bench: the clock generator locking at N = 20.

The whole transistor deck costs 15 to 25 s of CPU per simulated nanosecond,
so the closed loop is split into two runs, and each figure names its run:

- settling run: behavioural ring and dividers, fitted at this corner to the
  open-loop transistor run; the DAC, fine transconductor, bias, filter, PFD,
  pump, detector and the logic are the real ones. It starts 8 LSB below the
  lock code at acquisition gain, shifts gear and steps the gain down to the
  tracking gain, is judged once the accumulator has stopped, and takes a step
  of the reference phase, which the loop model of the block fits, loaded with
  the run's state, is compared with.
- transistor run: the whole transistor deck at the lock code and tracking
  gain, closed where the pump balances, then stepped late and then early, for
  the count of ring cycles per fb period, the sign of each correction, the
  spur and the power.

A short stand-in run at the transistor run's preset gives the pump's balance,
so the transistor run need not wait for the settling run.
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
from loop_comparison import model_agreement
from loop_ring import band_search
from loop_runs import open_loop, start_probe, transistor_cycles
from loop_settings import (FREQUENCY_STEP, LONG_SEGMENTS, OPEN_LOOP_SPAN, PERIOD, RATIO, SEGMENTS, TARGET)
from loop_stand_ins import balance_run, settling, stand_ins
from model_fit import loop_model, model_fits
from ngspice import LEDGER, BenchError, Corner, leaf_netlist


# ---------------------------------------------------------------- main
def compare_again(path):
    """The model comparison once more, on the block fits and step that a loop bench run kept."""
    try:
        kept = json.loads(Path(path).read_text())
        settled = {"step": np.array(kept["step"]), "settled": kept["settled"], "state": kept["state"]}
        blocks = kept["blocks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: not a kept comparison ({error})") from error
    lines = []
    try:
        model_agreement(settled, blocks, lines)
    finally:
        print("\n".join(lines), flush=True)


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
    print(f"* loop bench at {corner.describe()}", flush=True)

    # Runs off the longest chain wait for idle cores: the start sub-deck's
    # node shunt, and the block fits, which only the comparisons need.
    loop_model()
    probe = spare.submit(start_probe, corner, netlist)
    fits = spare.submit(model_fits, Runner(corner))

    # preset from the ring bench
    band, low, high, _, fine_gain, pump_current = band_search(corner, netlist)
    spare.result(probe)
    model_code = 256 + 512 * (TARGET - low) / (high - low)
    print(f"preset_band = {band}")
    print(f"model_code = {model_code:.1f}")
    print(f"fine_gain_per_volt = {fine_gain:.3f}")
    print(f"pump_current_ua = {pump_current * 1e6:.3f}", flush=True)
    if not OPEN_LOOP_SPAN <= model_code <= 1023 - OPEN_LOOP_SPAN:
        raise BenchError(f"model code {model_code:.1f} lies outside the DAC range in band {band}")

    # deck's own lock code from the open-loop transistor run
    model = int(round(model_code))
    low_code, high_code = model - OPEN_LOOP_SPAN, model + OPEN_LOOP_SPAN
    opened = open_loop(corner, netlist, band, low_code, high_code)
    slope = (opened["f_high"] - opened["f_low"]) / (high_code - low_code)
    if slope <= 0:
        raise BenchError("the open-loop run shows no rise of frequency with code")
    lock_code = low_code + (TARGET - opened["f_low"]) / slope
    preset = int(round(lock_code))
    timing = opened["timing"]
    print(f"* open loop: {opened['f_low'] / 1e9:.5f} GHz at {low_code}, {opened['f_high'] / 1e9:.5f} GHz at "
          f"{high_code}; tail {opened['v_low'] * 1e3:.2f} mV {opened['i_low'] * 1e6:.1f} uA and "
          f"{opened['v_high'] * 1e3:.2f} mV {opened['i_high'] * 1e6:.1f} uA")
    print(f"* divider: clk to fb rise {timing['rise'] * 1e12:.1f} ps, fall {timing['fall'] * 1e12:.1f} ps, "
          f"high {timing['high']} ring cycles, duty {timing['duty'] * 100:.2f}%, fbb after fb "
          f"{timing['fbb_fall'] * 1e12:+.1f} ps falling, {timing['fbb_rise'] * 1e12:+.1f} ps rising")
    print(f"dac_step_mhz = {slope / 1e6:.4f}")
    print(f"lock_code = {lock_code:.2f}")
    print(f"preset_code = {preset}", flush=True)
    if not (0 <= preset - FREQUENCY_STEP and preset <= 1023):
        raise BenchError(f"lock code {lock_code:.1f} lies outside the DAC range")

    # stand-ins, then the settling run on an idle core and the pump's balance here
    # The settling run needs only the stand-ins, and the balance run and the
    # transistor run after it are the longer chain, so the settling run is
    # queued ahead of every block fit still waiting. fb at the preset code
    # scales from the low-code part of the open-loop run, which ends at the
    # switch, so the fb edges after it are carried on at the preset's frequency.
    lines = []
    stand = stand_ins(corner, band, lock_code, opened, slope, lines)
    settling_lines = []
    settling_task = spare.submit_first(settling, corner, band, lock_code, slope, stand, settling_lines)
    frequency = opened["f_low"] + slope * (preset - low_code)
    try:
        zero, gain = balance_run(corner, band, preset, stand, (opened["f_low"] + slope * (stand[3] - low_code))
                                 / frequency, lines)
    finally:
        print("\n".join(lines), flush=True)
    fb = opened["fb"] * opened["f_low"] / frequency
    fb = np.concatenate((fb, fb[-1] + RATIO / frequency * np.arange(1, 3)))
    hold = PERIOD * slope / (pump_current * resistance * corner.params["res_factor"] * fine_gain * TARGET)
    balance = -zero / gain + (lock_code - preset) * hold
    print(f"* balance at code {preset}: {balance * 1e12:+.2f} ps, the pump's balance in the balance run and "
          f"{hold * 1e12:.2f} ps per LSB of the lock code's rounding", flush=True)

    # transistor run
    name, segments = ("transistor_long", LONG_SEGMENTS) if os.environ.get("LOOP_LONG") else ("transistor", SEGMENTS)
    lines = []
    failure = None
    try:
        transistor_cycles(corner, netlist, band, preset, fb, slope, zero, balance, lines, segments, name,
                          lambda: spare.result(fits))
    except (BenchError, measure.MeasureError) as error:
        failure = error
    finally:
        print("\n".join(lines), flush=True)

    # settling run and the model
    try:
        settled = spare.result(settling_task)
    finally:
        print("\n".join(settling_lines), flush=True)
    settled_balance = -settled["zero"] / settled["gain"] + (lock_code - preset) * hold
    print(f"* balance at code {preset}: {balance * 1e12:+.2f} ps from the balance run, "
          f"{settled_balance * 1e12:+.2f} ps from the settling run's tracking cycles "
          f"({(balance - settled_balance) * 1e12:+.2f} ps)", flush=True)
    lines = []
    blocks = spare.result(fits)
    print(f"* block fits for the model: {LEDGER.cpu('blocks'):.1f} s CPU", flush=True)
    # The block fits and the run's step go into the run folder, so a model
    # change can be compared with the same transistor run.
    comparison = {"blocks": blocks, "step": [float(value) for value in settled["step"]],
                  "settled": settled["settled"], "state": settled.get("state")}
    (corner.folder / "loop" / "comparison.json").write_text(json.dumps(comparison, indent=1) + "\n")
    try:
        model_agreement(settled, blocks, lines)
    finally:
        print("\n".join(lines), flush=True)
    if failure is not None:
        raise failure
    print("\n".join(LEDGER.table()))
    print(LEDGER.total("loop bench"))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print("\n".join(LEDGER.table()))
        print(LEDGER.total("loop bench"))
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
