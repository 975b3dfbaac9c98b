#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# blocks.py  Leaf blocks at the corner and the loop model
# ----------------------------------------------------------------------------
"""Command bench: every leaf block at the corner, then the loop model fitted to them.

Each block runs in its own deck of benches/blocks/, driven through kit
inverters and loaded with its next stage. The decks' figures give the model's
block parameter file (blocks.json in the run folder), and model/loop.py gives
bandwidth and peaking from it.
"""

import collections
import json
import os
import sys
import time

import numpy as np

import band_table
import bias_seeds
import noise_estimate
import measure
import spare
from block_decks import (GROUP, KV_BAND, PUMP_CODE, RATIOS, REFERENCE, TOP_RATIO, Runner,
                         bang_bang_detector, bias, dac, dac_mismatch, divider_top, feedback_divider,
                         fine_transconductor, output_divider, pfd, proportional_filter, pump, ring)
from model_fit import band_ends, fine_gain, loop_model, parameter_file
from ngspice import LEDGER, ROOT, BenchError, Corner, leaf_netlist, timed_process

# Threads reserved beside the bench's own, which the 64 ring decks share. On
# a full machine no core shows idle, and without them the decks ran one after
# another. The fine-transconductor fault reruns this bench at its three
# corners one after another, beside the flow fault and the band capacitor
# fault's three tuning points. With five threads that chain took 453, 564 and
# about 600 s in the clean-clone CI of fe0df01 (faults 1,624 s, spec check
# 4,940 s). Seven, with a thread reserved by the tuning bench, took 489, 496
# and about 500 s in that of 5728303, but the spec check, bound by CPU, took
# 5,221 s, since more runs side by side cost more CPU each. Seven are what
# the last clean-clone run measured, and fewer are not yet rerun.
RING_THREADS = 7

MODEL = ROOT / "model" / "loop.py"
COLD_START = ROOT / "model" / "cold_start.py"
# exit status of model/cold_start.py when an N does not lock, and when an
# assertion or a check other than lock fails
COLD_START_UNLOCKED = 3
COLD_START_FAILED_CHECKS = 1
BAND_STEP = ROOT / "model" / "band_step.py"
# exit status of model/band_step.py with its figure and a failed check, and without a figure
BAND_STEP_FAILED_CHECKS = 3
BAND_STEP_NO_FIGURE = 1

# ---------------------------------------------------------------- model runs
ModelRun = collections.namedtuple("ModelRun", "stdout returncode cpu")


def model_run(argv):
    """A model script's run, with its output, exit code and own CPU time, recorded under models."""
    start = time.monotonic()
    done = ModelRun(*timed_process(argv))
    LEDGER.add("models", done.cpu, start, GROUP)
    return done


def lsb_figures(blocks):
    """DAC step in Hz and in ps held by the proportional path, at the band the model takes for each N."""
    model = loop_model()
    lines = []
    for ratio in RATIOS:
        p = model.parameters_for(blocks, ratio, model.BUDGET_JITTER_S)
        band = model.band_for(blocks, ratio * REFERENCE)
        held = f"{p.lsb_shift_s / p.beta * 1e12:.2f} ps" if p.beta > 0 else "nothing, its sign is wrong"
        lines.append(f"* N = {ratio:2d}: band {band:2d}, DAC step {p.dac_step_hz / 1e6:.3f} MHz "
                     f"({1e6 * p.dac_step_hz / p.fvco_hz:.0f} ppm), held by the proportional path as {held}")
    return lines


def noise_decks(corner, lows, highs):
    """The runs of the noise estimate at the band and code that the measured band table gives for 5 GHz."""
    band, code = noise_estimate.lock_setting(lows, highs)
    return noise_estimate.runs(corner, leaf_netlist(corner), corner.folder / "noise", band, code)


def jitter(corner, blocks, runs=None):
    """Random jitter at N = 20 from benches/noise_estimate.py, with the loop parameters fitted here."""
    model = loop_model()
    p = model.parameters_for(blocks, 20, model.BUDGET_JITTER_S)
    done = None if runs is None else spare.result(runs)
    return noise_estimate.estimate(corner, leaf_netlist(corner), corner.folder / "noise", p, done=done)


def jitter_lines(corner, blocks, estimate=jitter):
    """The jitter estimate's report, or a note without jitter_ps where the estimate stops.

    A stopped estimate leaves only random_jitter unmeasured, never the bench's
    other figures.
    """
    try:
        found = estimate(corner, blocks)
    except BenchError as error:
        return [f"* random jitter not estimated: {error}"]
    return ["* random jitter at N = 20 with the loop parameters above, at the band and code of 5 GHz in the band table",
            *noise_estimate.report(found)]


# ---------------------------------------------------------------- main
def main():
    os.environ["OMP_NUM_THREADS"] = "1"
    corner = Corner.from_environment()
    runner = Runner(corner)
    print(f"* blocks bench at {corner.describe()}")

    # Runs that need neither the ring's tail voltage nor the loop model go to
    # spare threads while the ring runs.
    spare.reserve(RING_THREADS)
    queued = {name: spare.submit(function, runner) for name, function in (
        ("pump", pump), ("pfd", pfd), ("detector", bang_bang_detector), ("divider", feedback_divider),
        ("outputs", output_divider))}

    frequencies, tails = ring(runner)
    tail = (tails[KV_BAND, 0] + tails[KV_BAND, 1023]) / 2
    lows, highs = band_ends(frequencies)
    for band in range(32):
        print(f"* band {band:2d}: {lows[band] / 1e9:6.3f} to {highs[band] / 1e9:6.3f} GHz, DAC span "
              f"+-{50 * (highs[band] - lows[band]) / ((highs[band] + lows[band]) / 2):.1f} % of the centre")
    try:
        overlap = f"least overlap of neighbouring bands {measure.band_overlap(list(zip(lows, highs))):.2f} %"
    except measure.MeasureError as error:
        overlap = f"no overlap figure ({error})"
    print(f"* bottom of band 31 {lows[31] / 1e9:.4f} GHz, top of band 0 {highs[0] / 1e9:.4f} GHz, {overlap}")
    print("\n".join(band_table.report(corner.name, lows, highs)))

    # The noise runs are the longest, so they go first to the spare threads.
    noise_runs = spare.submit_first(noise_decks, corner, lows, highs) if corner.name == "tt" else None

    late = {name: spare.submit(function, runner, tail) for name, function in (
        ("dac", dac), ("transconductor", fine_transconductor), ("bias", bias), ("filter", proportional_filter))}
    late["top"] = spare.submit(divider_top, runner, frequencies[0, 1023])
    seeds = bias_seeds.submit(runner, tail)

    pumped = spare.result(queued["pump"])
    print(f"* pump unit current {pumped['unit'] * 1e6:.4f} uA per code, vcm {pumped['vcm'] * 1e3:.1f} mV")
    print(f"* pump mismatch at vcm, code {PUMP_CODE}: {100 * pumped['mismatch_at_vcm']:+.2f} %")
    print(f"* worst pump mismatch over vcm +-100 mV, codes 10 to 31: {100 * pumped['worst_mismatch']:+.2f} % "
          f"at code {pumped['worst_code']}")
    print(f"pump_mismatch_pct = {100 * abs(pumped['worst_mismatch']):.3f}")

    converter = spare.result(late["dac"])
    print(f"* DAC at tail {tail:.3f} V: {converter['current'][0] * 1e3:.4f} mA at code 0, "
          f"{converter['current'][1023] * 1e3:.4f} mA at 1023, LSB {converter['lsb'] * 1e6:.4f} uA")
    for (low, high), step in converter["steps"].items():
        print(f"* DAC step {low} to {high}: {step:.3f} LSB (no mismatch)")
    seeded, sigma = dac_mismatch(runner, tail)
    for seed, step in seeded.items():
        print(f"* DAC step 15 to 16, seed {seed:2d}: {step:+.3f} LSB")
    worst = max(seeded.values(), key=abs)
    print(f"* DAC step 15 to 16 over {len(seeded)} seeds of {sigma * 1e3:.0f} mV delvtrand per device: "
          f"{min(seeded.values()):+.3f} to {max(seeded.values()):+.3f} LSB, sigma {np.std(list(seeded.values())):.3f} LSB")
    print(f"dac_step_lsb = {abs(worst):.3f}")

    transconductor = spare.result(late["transconductor"])
    kv, slope = fine_gain(frequencies, converter, transconductor)
    print(f"* fine transconductor gm {transconductor['gm'] * 1e3:.3f} mS at vcm, "
          f"{transconductor['at_vcm'] * 1e6:.1f} uA into the tail; ring {slope / 1e12:.4f} GHz per mA at band {KV_BAND}")
    if kv <= 0:
        print("* the fine transconductor's current does not rise with vprop, so the proportional path "
              "has the wrong sign")
    print(f"kv_fine_per_v = {kv:.4f}")

    biased = spare.result(late["bias"])
    print(f"* vcm {biased['vcm'] * 1e3:.1f} mV; sourcing 80 uA moves it {biased['shift_sourced'] * 1e3:+.2f} mV, "
          f"sinking 80 uA {biased['shift_sunk'] * 1e3:+.2f} mV")
    print(f"vcm_shift_mv = {1e3 * max(abs(biased['shift_sourced']), abs(biased['shift_sunk'])):.3f}")

    filtered = spare.result(late["filter"])
    print(f"* filter: {filtered['r']:.1f} Ohm from vprop, 3 dB at {filtered['corner'] / 1e6:.1f} MHz, "
          f"so {filtered['c'] * 1e15:.1f} fF")

    detector = spare.result(queued["pfd"])
    print(f"* PFD reset pulse {detector['reset'] * 1e12:.1f} ps; a 20 ps late fb widens up over down by "
          f"{detector['late'] * 1e12:.1f} ps, a 20 ps early fb down over up by {detector['early'] * 1e12:.1f} ps")

    sampler = spare.result(queued["detector"])
    print("\n".join(sampler["lines"]))
    print(f"* detector decision point fb {sampler['offset'] * 1e12:+.3f} ps against ref "
          f"(bracket {sampler['bracket'] * 1e12:+.3f} ps, negative where decisions overlap); worst settle {sampler['settle'] * 1e12:.1f} ps, with inputs "
          f"down to {sampler['distance'] * 1e15:.0f} fs from the decision point")
    print(f"bbpd_offset_ps = {sampler['offset'] * 1e12:.3f}")
    print(f"bbpd_settle_ps = {sampler['settle'] * 1e12:.2f}")

    divided = spare.result(queued["divider"])
    for ratio, (measured_duty, other) in divided["duty"].items():
        print(f"* fb duty at N = {ratio:2d}: {100 * measured_duty:.2f} %, {100 * other:.2f} % with the other half high")
    print(f"* clk to fb delay {divided['delay'] * 1e12:.1f} ps")
    every = [value for pair in divided["duty"].values() for value in pair]
    print(f"fb_duty_pct = {100 * min(every):.3f}")
    print(f"fb_duty_pct = {100 * max(every):.3f}")
    top = frequencies[0, 1023]
    miscounts, counts = spare.result(late["top"])
    print(f"* divider at the ring's top frequency {top / 1e9:.3f} GHz, N = {TOP_RATIO}: clk cycles per fb period "
          f"{', '.join(map(str, counts))}")
    print(f"divide_errors = {miscounts}")

    outputs = spare.result(queued["outputs"])
    for ratio, (counts, duty) in outputs.items():
        print(f"* output divide-by-{ratio}: clk cycles per output period {', '.join(map(str, counts))}, "
              f"duty {100 * duty:.2f} %")
    print(f"output_ratio_errors = {sum(count != ratio for ratio, (counts, _) in outputs.items() for count in counts)}")

    blocks = parameter_file(corner.name, frequencies, lows, highs, kv, pumped, filtered, sampler, detector,
                            converter, transconductor)
    blocks.update({"divider_delay_s": divided["delay"], "fb_duty": [divided["duty"][ratio][0] for ratio in RATIOS],
                   "vcm_v": biased["vcm"]})
    path = corner.folder / "blocks.json"
    path.write_text(json.dumps(blocks, indent=1) + "\n")
    print(f"* block parameter file {path}")
    print("\n".join(lsb_figures(blocks)))

    # A bias seed run that can't be read leaves its rows without a figure, so
    # they fail, and the cold start below still gives lock_us.
    try:
        print("\n".join(bias_seeds.report(loop_model(), blocks, converter, *bias_seeds.collect(runner, seeds))))
    except (BenchError, measure.MeasureError) as error:
        print(f"* no bias seed figures: {error}")

    # An unstable loop is a result: its rows get no figure and fail, and the
    # cold start below still gives lock_us.
    done = model_run([sys.executable, str(MODEL), str(path)])
    print(done.stdout.rstrip())
    stable = done.returncode == 0
    if done.returncode not in (0, loop_model().UNSTABLE):
        raise BenchError(f"model/loop.py exited {done.returncode}")

    # cold start in the real-number model, which prints lock_us itself, also where an N does not lock
    # A failed assertion or check prints no lock_us, so that row fails with
    # the failures listed, but it takes none of the bench's other rows with it.
    done = model_run([sys.executable, str(COLD_START), str(path), "--folder", str(corner.folder / "cold_start")])
    print("\n".join(line if line.startswith("lock_us") else f"* {line}" for line in done.stdout.rstrip().split("\n")))
    if done.returncode == COLD_START_FAILED_CHECKS:
        print("* no lock_us, because the cold start failed an assertion or a check")
    elif done.returncode not in (0, COLD_START_UNLOCKED):
        raise BenchError(f"model/cold_start.py exited {done.returncode}")

    # drift-tracking band step in the real-number model, which prints band_step_ps itself
    if done.returncode == COLD_START_UNLOCKED:
        print("* no band step run, because the cold start did not lock")
    else:
        done = model_run([sys.executable, str(BAND_STEP), str(path), "--folder", str(corner.folder / "band_step")])
        print("\n".join(line if line.startswith("band_step_ps") else f"* {line}" for line in done.stdout.rstrip().split("\n")))
        # band_step_ps is a stretch figure: a failed check prints it with the
        # failure, and a case without a figure leaves it unmeasured, but neither
        # takes the bench's other rows with it.
        if done.returncode == BAND_STEP_NO_FIGURE:
            print("* band step case gave no band_step_ps")
        elif done.returncode not in (0, BAND_STEP_FAILED_CHECKS):
            raise BenchError(f"model/band_step.py exited {done.returncode}")

    # random jitter at the typical corner only, outside the bench's CPU count
    if corner.name == "tt" and not stable:
        spare.drop(noise_runs)
        print("* no random jitter estimate, because the loop model is unstable")
    elif corner.name == "tt":
        print("\n".join(jitter_lines(corner, blocks, lambda corner, blocks: jitter(corner, blocks, noise_runs))))

    for label, seconds in runner.cpu.items():
        print(f"* cpu {label}: {seconds:.1f} s")
    print(f"* cpu of every deck: {sum(runner.cpu.values()):.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
