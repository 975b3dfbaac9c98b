# ----------------------------------------------------------------------------
# model_fit.py  Loop model parameters fitted to the block runs
# ----------------------------------------------------------------------------
"""The loop model's block parameters from the leaf block runs, for the blocks and loop benches."""

import importlib.util
import json

import numpy as np

import measure
import spare
from block_decks import (KV_BAND, REFERENCE, bang_bang_detector, dac, fine_transconductor, pfd, proportional_filter,
                         pump, ring)
from ngspice import ROOT, BenchError

_loaded = {}


# ---------------------------------------------------------------- model
def model_module(name):
    """model/NAME.py, loaded once under a name of its own, because benches/loop.py owns "loop"."""
    if name not in _loaded:
        spec = importlib.util.spec_from_file_location(f"{name}_model", ROOT / "model" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        _loaded[name] = module
    return _loaded[name]


def loop_model():
    return model_module("loop")


def model_parameters(blocks, ratio):
    """The loop model and its parameters at one N from the block fits, as the blocks bench builds them."""
    model = loop_model()
    try:
        return model, model.parameters_for(blocks, ratio, model.BUDGET_JITTER_S, k_base=8, icp_base=16)
    except model.ModelError as error:
        raise BenchError(f"loop model: {error}") from error


# ---------------------------------------------------------------- fits
def band_ends(frequencies, bands=32):
    """band_low_hz and band_high_hz, every band measured at codes 0 and 1023; frequencies is keyed (band, code)."""
    ends = []
    for code in (0, 1023):
        missing = [band for band in range(bands) if (band, code) not in frequencies]
        if missing:
            raise measure.MeasureError(f"no ring run of band {missing[0]} at code {code}")
        values = [frequencies[band, code] for band in range(bands)]
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise measure.MeasureError(f"a band frequency at code {code} is not positive")
        ends.append([float(value) for value in values])
    return ends[0], ends[1]


def fine_gain(frequencies, dac_figures, transconductor):
    """Kv_fine from the transconductor's gm and the ring's frequency against tail current at band 8.

    The ring's slope is the chord from DAC code 0 to 1023, taken at the middle
    of that span.
    """
    current = dac_figures["current"]
    low, high = frequencies[KV_BAND, 0], frequencies[KV_BAND, 1023]
    slope = (high - low) / (current[1023] - current[0])
    if slope <= 0:
        raise BenchError("the ring frequency does not rise with tail current")
    return transconductor["gm"] * slope / ((low + high) / 2), slope


def parameter_file(corner_name, frequencies, lows, highs, kv, pumped, filtered, sampler, detector, converter,
                   transconductor):
    """The loop model's block parameters from the block runs, without the divider's duty and delay."""
    return {
        "fine_gm_s": transconductor["gm"],
        "corner": corner_name, "fref_hz": REFERENCE, "band_low_hz": lows, "band_high_hz": highs,
        "kv_fine_per_v": kv, "icp_unit_a": pumped["unit"], "pump_mismatch": pumped["mismatch_at_vcm"],
        "r_ohm": filtered["r"], "c_ripple_f": filtered["c"], "bbpd_offset_s": sampler["offset"],
        "pfd_reset_s": detector["reset"], "pfd_late_s": detector["late"], "pfd_early_s": detector["early"],
        "measured_bands": {f"{band},{code}": value for (band, code), value in frequencies.items()},
        "dac_lsb_a": converter["lsb"], "bbpd_settle_s": sampler["settle"],
    }


# ---------------------------------------------------------------- loop bands
def table_ends(process):
    """band_low_hz and band_high_hz of the committed model parameter file of a process."""
    path = ROOT / "model" / "parameters" / f"{process}.json"
    try:
        table = json.loads(path.read_text())
        lows, highs = [float(value) for value in table["band_low_hz"]], [float(value) for value in table["band_high_hz"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no band table ({error})") from error
    if len(lows) != 32 or len(highs) != 32:
        raise BenchError(f"{path}: the band table does not hold 32 bands")
    return lows, highs


def loop_bands(lows, highs, targets):
    """Bands whose ends the loop model needs: the one the model takes at each target, its neighbours, KV_BAND.

    The neighbours are measured too, because a band table a little off the
    circuit can move the model's choice by one band.
    """
    model = loop_model()
    table = {"band_low_hz": lows, "band_high_hz": highs}
    bands = {KV_BAND}
    for target in targets:
        try:
            band = model.band_for(table, target)
        except model.ModelError as error:
            raise BenchError(f"loop model: {error}") from error
        bands.update(band + step for step in (-1, 0, 1) if 0 <= band + step < 32)
    return sorted(bands)


def merged_ends(frequencies, lows, highs, targets):
    """Band ends with the measured bands in place of the table's, checked to give the model a measured band."""
    lows, highs = list(lows), list(highs)
    for band in range(32):
        if (band, 0) in frequencies and (band, 1023) in frequencies:
            lows[band], highs[band] = float(frequencies[band, 0]), float(frequencies[band, 1023])
    model = loop_model()
    for target in targets:
        try:
            band = model.band_for({"band_low_hz": lows, "band_high_hz": highs}, target)
        except model.ModelError as error:
            raise BenchError(f"loop model: {error}") from error
        if (band, 0) not in frequencies or (band, 1023) not in frequencies:
            raise BenchError(f"the model takes band {band} at {target / 1e9:.3f} GHz, which was not measured")
    return lows, highs


# ---------------------------------------------------------------- block runs of the fits
def model_fits(runner, targets=None):
    """Block parameters of the loop model.

    The ring deck, which the DAC, transconductor and filter decks wait for,
    runs in the calling thread, and every other deck is queued for a spare thread
    as soon as its inputs exist. With targets (ring frequencies) only the bands
    that the model takes there are measured, and every other band's ends come
    from the committed parameter file of the process.
    """
    queued = {name: spare.submit(function, runner) for name, function in (
        ("pump", pump), ("pfd", pfd), ("detector", bang_bang_detector))}
    if targets:
        table = table_ends(runner.corner.process)
        frequencies, tails = ring(runner, loop_bands(*table, targets))
        lows, highs = merged_ends(frequencies, *table, targets)
    else:
        frequencies, tails = ring(runner)
        lows, highs = band_ends(frequencies)
    tail = (tails[KV_BAND, 0] + tails[KV_BAND, 1023]) / 2
    late = {name: spare.submit(function, runner, tail) for name, function in (
        ("dac", dac), ("transconductor", fine_transconductor), ("filter", proportional_filter))}
    converter = spare.result(late["dac"])
    transconductor = spare.result(late["transconductor"])
    kv, _ = fine_gain(frequencies, converter, transconductor)
    sampler = spare.result(queued["detector"])
    return parameter_file(runner.corner.name, frequencies, lows, highs, kv, spare.result(queued["pump"]),
                          spare.result(late["filter"]), sampler, spare.result(queued["pfd"]), converter,
                          transconductor)
