# ----------------------------------------------------------------------------
# bias_seeds.py  Bias mismatch seeds and the loop they give
# ----------------------------------------------------------------------------
"""Unit currents, pump current and transconductor slope over the mismatch seeds.

One deck (benches/blocks/bias_seeds.sp) holds the bias with the input stages
that it feeds: the charge pump at code 20, the DAC bias with its base, and the
fine transconductor. Each seed draws every device of that deck, so the pump
current and the transconductor slope of a seed carry the same bias draws as
its unit currents, and their own devices' draws too.
"""

import copy
import math

import bias_measure
import spare
from block_decks import PUMP_CODE, echoed, fill, queue_seeds, transconductance
from measure import MeasureError
from mismatch import SIGMA
from ngspice import BenchError

OUTPUTS = ("pump", "dac", "gm")
GM_STEP = 0.02
JUDGED_RATIOS = (10, 20)
COVERED = (2.5e9, 5.0e9)


# ---------------------------------------------------------------- runs
def seed_figures(log):
    """Unit currents, base current, pump current per code and transconductor slope of one run."""
    units = echoed(log, "seed units")[0]
    if len(units) != len(OUTPUTS):
        raise BenchError(f"'seed units' holds {len(units)} currents, not {len(OUTPUTS)}")
    up, down = echoed(log, "seed pump up")[0][0], echoed(log, "seed pump down")[0][0]
    return dict(units=dict(zip(OUTPUTS, units)), base=echoed(log, "seed base")[0][0],
                pump=(up + down) / 2 / PUMP_CODE, mismatch=(up - down) / ((up + down) / 2),
                gm=transconductance(echoed(log, "seed gm")[0], GM_STEP, GM_STEP))


def run_seed(runner, text, label, account="bias_seeds"):
    return seed_figures(runner.run("bias_seeds", text, label, account))


def submit(runner, tail):
    """Queue the nominal run and one run per seed of SEEDS for spare threads; collect() waits for them."""
    text = fill("bias_seeds", runner.corner, TAIL=f"{tail:.4f}")
    nominal = spare.submit(run_seed, runner, text, "bias_nominal")
    return {None: nominal, **queue_seeds(runner, text, run_seed, "bias_seed", "bias_seeds")}


def collect(runner, queued):
    """(nominal, {seed: figures}) of the queued runs, whose CPU time the ledger keeps under bias_seeds."""
    found = {seed: spare.result(task) for seed, task in queued.items() if seed is not None}
    nominal = checked(spare.result(queued[None]))
    return nominal, found


# ---------------------------------------------------------------- loop of a seed
def seed_blocks(blocks, nominal, seeded, converter):
    """The block parameters with a seed's pump, transconductor and DAC currents.

    The fitted figures are scaled by the seed's ratio to the nominal run of the
    same deck. The DAC's currents follow its base, and its own cells keep no draw.
    """
    scale = seeded["base"] / nominal["base"]
    gm = seeded["gm"] / nominal["gm"]
    result = copy.deepcopy(blocks)
    result["icp_unit_a"] = blocks["icp_unit_a"] * seeded["pump"] / nominal["pump"]
    result["pump_mismatch"] = seeded["mismatch"]
    result["kv_fine_per_v"] = blocks["kv_fine_per_v"] * gm
    if "fine_gm_s" in blocks:
        result["fine_gm_s"] = blocks["fine_gm_s"] * gm
    if "dac_lsb_a" in blocks:
        result["dac_lsb_a"] = blocks["dac_lsb_a"] * scale
    result["band_low_hz"], result["band_high_hz"] = bias_measure.shifted_bands(
        blocks["band_low_hz"], blocks["band_high_hz"], converter["current"][0], converter["current"][1023], scale)
    return result


def loop_figures(model, blocks):
    """Bandwidths and peakings at the judged ratios, each at the budget jitter and at half of it."""
    bandwidths, peakings = [], []
    for ratio in JUDGED_RATIOS:
        p = model.parameters_for(blocks, ratio, model.BUDGET_JITTER_S)
        for case in (p, p.with_jitter(model.BUDGET_JITTER_S / 2)):
            bandwidths.append(model.bandwidth_hz(case))
            peakings.append(model.peaking_db(case))
    return min(bandwidths), max(bandwidths), max(peakings)


# ---------------------------------------------------------------- report
def report(model, blocks, converter, nominal, seeded):
    """The bench's lines: each seed, the worst unit current, the loop and the band table of the seeds."""
    lines = []
    loops, shifts, gaps = {}, {}, {}
    for seed, found in seeded.items():
        deviation = {output: 100 * (found["units"][output] / nominal["units"][output] - 1) for output in OUTPUTS}
        parameters = seed_blocks(blocks, nominal, found, converter)
        shifts[seed] = bias_measure.largest_shift(blocks["band_low_hz"], blocks["band_high_hz"],
                                                  parameters["band_low_hz"], parameters["band_high_hz"])
        gaps[seed] = bias_measure.coverage_gaps(parameters["band_low_hz"], parameters["band_high_hz"], *COVERED)
        try:
            loops[seed] = loop_figures(model, parameters)
            loop = "bandwidth {:.3f} to {:.3f} MHz, peaking {:.3f} dB".format(
                loops[seed][0] / 1e6, loops[seed][1] / 1e6, loops[seed][2])
        except model.ModelError as error:
            loops[seed] = None
            loop = f"no loop figures: {error}"
        lines.append(f"* bias seed {seed:2d}: pump {deviation['pump']:+6.2f} %, DAC {deviation['dac']:+6.2f} %, "
                     f"transconductor {deviation['gm']:+6.2f} %; Icp x{found['pump'] / nominal['pump']:.3f}, "
                     f"pump mismatch {100 * found['mismatch']:+.2f} %, gm x{found['gm'] / nominal['gm']:.3f}, "
                     f"DAC base x{found['base'] / nominal['base']:.3f}; {loop}")

    currents = ", ".join(f"{name} {nominal['units'][name] * 1e6:.3f} uA" for name in OUTPUTS)
    percent, seed, output = bias_measure.largest_deviation(
        nominal["units"], {seed: found["units"] for seed, found in seeded.items()})
    lines.append(f"* bias unit currents over {len(seeded)} seeds of {SIGMA * 1e3:.0f} mV delvtrand per device: "
                 f"nominal {currents}; "
                 f"largest deviation {percent:+.2f} % ({output}, seed {seed})")
    lines.append(f"bias_unit_current_pct = {abs(percent):.3f}")

    mismatches = [100 * found["mismatch"] for found in seeded.values()]
    lines.append(f"* pump mismatch at vcm, code {PUMP_CODE}, over the seeds: {min(mismatches):+.2f} to "
                 f"{max(mismatches):+.2f} %")

    failed = [seed for seed, loop in loops.items() if loop is None]
    if failed:
        lines.append(f"* no bias seed loop figures, because the model failed at seed {failed[0]}")
    else:
        lowest = min(loops, key=lambda seed: loops[seed][0])
        highest = max(loops, key=lambda seed: loops[seed][1])
        peaked = max(loops, key=lambda seed: loops[seed][2])
        lines.append(f"* loop model at N = {' and '.join(map(str, JUDGED_RATIOS))} with each seed's Icp, gm and DAC "
                     f"currents: lowest bandwidth at seed {lowest}, highest at seed {highest}, most peaking at "
                     f"seed {peaked}")
        lines.append(f"bias_seed_bandwidth_mhz = {loops[lowest][0] / 1e6:.4f}")
        lines.append(f"bias_seed_bandwidth_mhz = {loops[highest][1] / 1e6:.4f}")
        lines.append(f"bias_seed_peaking_db = {loops[peaked][2]:.4f}")

    moved = max(shifts, key=lambda seed: abs(shifts[seed]))
    uncovered = [seed for seed, found in gaps.items() if found]
    lines.append(f"* band table under the bias seeds: largest move {shifts[moved]:+.2f} % (seed {moved}); "
                 f"{COVERED[0] / 1e9:.1f} to {COVERED[1] / 1e9:.1f} GHz "
                 + ("covered by every seed" if not uncovered else
                    f"not covered at seed {', '.join(map(str, uncovered))}, first gap "
                    f"{gaps[uncovered[0]][0][0] / 1e9:.3f} to {gaps[uncovered[0]][0][1] / 1e9:.3f} GHz"))
    lines.append(f"bias_seed_band_shift_pct = {abs(shifts[moved]):.3f}")
    lines.append(f"bias_seed_coverage_gaps = {sum(len(found) for found in gaps.values())}")
    return lines


def checked(nominal):
    """The nominal run, refused where a figure that the seeds divide by is not positive."""
    for name in OUTPUTS:
        if not nominal["units"][name] > 0:
            raise MeasureError(f"nominal {name} current {nominal['units'][name]!r} is not positive")
    for key in ("base", "pump", "gm"):
        if not (math.isfinite(nominal[key]) and nominal[key] > 0):
            raise MeasureError(f"nominal {key} {nominal[key]!r} is not positive")
    return nominal
