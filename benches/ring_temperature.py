#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_temperature.py  Ring frequency at the model's lock settings
# ----------------------------------------------------------------------------
"""Command bench: the ring's frequency at the band and code where the tt model file locks N = 10 and 20.

The ring runs with its integral DAC, fine transconductor, bias and filter, and
drives the feedback divider as its load, as in the tuning bench. Band and code
are those that the tt parameter file gives for N x fref: the slowest band that
reaches 122/128 of the target at mid-code, as the band search keeps it, and
the code at which that band's line in the table holds the target. Band bits
and the DAC code come through kit inverters and stay fixed, and each setting
is a run of its own, started from its slow blocks' operating point
(decks.run_started). The temperature is the corner's, so the bench is run at
tt with `--at temp=` for each point.

Prints frequency_n10_ghz and frequency_n20_ghz and writes
ring_temperature.json in its folder, from which
model/parameters/make_temperature.py writes the model's temperature file.
"""

import json
import sys
from pathlib import Path

import numpy as np

import decks
import measure
from ngspice import ROOT, BenchError, Corner, children_cpu, leaf_netlist

sys.path.insert(0, str(ROOT / "model"))
import simulation  # noqa: E402

PARAMETERS = ROOT / "model" / "parameters" / "tt.json"
RATIOS = (10, 20)

# band search rule (rtl/band_search.sv): 122 counts of a 128-cycle window at code 512
BAND_SHARE = 122 / 128
MID_CODE = 512

# Windows: WARMUP_CYCLES periods for the start, then PERIODS + 1/4 periods, each
# sized for a ring at SLOW_SHARE of the tt table. The band capacitor's switches
# grew after the table was made, and at 25 C the ring ran 22% under it at the
# N = 20 setting. The start counts as decayed as in the tuning bench.
WARMUP_CYCLES = 12
PERIODS = 4
SLOW_SHARE = 0.6
DECAY = 2e-4
# 1 ps keeps 200 steps a cycle at 5 GHz, and the run is short.
LARGEST_STEP = "1p"

STAGES = [f"stage{index}" for index in range(1, 5)]
STAGE_WAVES = [f"let {name} = v(xring.node{index}p) - v(xring.node{index}n)"
               for index, name in enumerate(STAGES, start=1)]
STAGE_NODES = [f"v(xring.node{index}{side})" for index in range(1, 5) for side in "pn"]


# ---------------------------------------------------------------- lock settings
def lock_setting(parameters, ratio):
    """(band, code, table frequency) at which the tt table holds ratio x fref."""
    target = ratio * parameters["fref_hz"]
    lows, highs = parameters["band_low_hz"], parameters["band_high_hz"]
    reaching = [band for band, (low, high) in enumerate(zip(lows, highs))
                if low + (high - low) * MID_CODE / 1023 >= BAND_SHARE * target]
    if not reaching:
        raise BenchError(f"no band of the tt table reaches {target / 1e9:.4g} GHz at mid-code")
    band = max(reaching)
    code = round((target - lows[band]) / (highs[band] - lows[band]) * 1023)
    if not 0 <= code <= 1023:
        raise BenchError(f"band {band} of the tt table holds {target / 1e9:.4g} GHz at code {code}, off the DAC")
    return band, code, lows[band] + (highs[band] - lows[band]) * code / 1023


# ---------------------------------------------------------------- deck
def windows(table_hz):
    """End of the warmup and end of the run, from the table's frequency."""
    period = 1 / (SLOW_SHARE * table_hz)
    warmup = WARMUP_CYCLES * period
    return warmup, float(f"{warmup + (PERIODS + 0.25) * period:.6e}")


def deck(corner, netlist_text, band, code, stop):
    dac_inputs = ["dac_low" if bit else "dac_high" for bit in decks.code_bits(code)]
    return f"""ring temperature, band {band} code {code}
{decks.ring_bench(corner, netlist_text, dac_inputs, pump=False)}

* register settings
{decks.static_drivers(decks.BAND, decks.band_bits(band))}
{decks.static_drivers(["dac_low", "dac_high"], [0, 1])}

{decks.ring_start("xring")}
{decks.transient(stop, "v(clk)", "clk.txt", tmax=LARGEST_STEP,
                 extra=STAGE_WAVES + ["wrdata stages.txt " + " ".join(STAGES)], keep=STAGE_NODES, start=True)}"""


# ---------------------------------------------------------------- measurement
def settled_frequency(path, warmup, stop):
    """Ring frequency over the last PERIODS periods of every stage crossing, once the start has decayed.

    Returns the frequency and the cycle at which the start decayed. A start
    that has not decayed by the end of the warmup fails.
    """
    data = measure.read_wrdata(path, STAGES)
    measure.require_end(data["time"], stop, f"the run of {Path(path).parent.name}")
    first = measure.edge_times(data["time"], data[STAGES[0]], 0.0)
    decayed = measure.decayed_cycle(first, DECAY)
    before = int(np.count_nonzero(first <= warmup))
    if decayed > before - 1:
        raise measure.MeasureError(f"the start decayed at cycle {decayed}, after the {before - 1} cycles of the warmup")
    crossings = [measure.edge_times(data["time"], data[wave], 0.0, rising) for wave in STAGES
                 for rising in (True, False)]
    return measure.crossing_frequency(crossings, warmup, stop, PERIODS), decayed


# ---------------------------------------------------------------- bench
def main():
    corner = Corner.from_environment()
    netlist = leaf_netlist(corner)
    parameters = simulation.load_parameters(PARAMETERS)
    print(f"* ring temperature bench at {corner.describe()}, settings from the tt file of commit "
          f"{parameters.get('commit', 'unknown')}")

    settings = []
    for ratio in RATIOS:
        band, code, table_hz = lock_setting(parameters, ratio)
        warmup, stop = windows(table_hz)
        name = f"n{ratio}"
        folder = corner.folder / "ring_temperature" / name
        decks.run_started(deck(corner, netlist, band, code, stop), corner.vdd, folder, name)
        frequency, decayed = settled_frequency(folder / "stages.txt", warmup, stop)
        print(f"* N = {ratio}: band {band} code {code}, {frequency / 1e9:.5f} GHz against {table_hz / 1e9:.5f} GHz "
              f"in the tt table, start decayed at cycle {decayed}")
        settings.append({"ratio": ratio, "band": band, "code": code, "frequency_hz": frequency})

    record = {"bench": "ring_temperature", "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
              "temp": corner.temp, "parameters_commit": parameters.get("commit"), "settings": settings}
    (corner.folder / "ring_temperature.json").write_text(json.dumps(record, indent=2) + "\n")
    for setting in settings:
        print(f"frequency_n{setting['ratio']}_ghz = {setting['frequency_hz'] / 1e9:.6f}")
    print(f"* ngspice CPU {children_cpu():.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, simulation.ModelError) as error:
        print(f"ring temperature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
