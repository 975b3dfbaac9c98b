#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py  Random jitter estimate with fixed loop parameters
# ----------------------------------------------------------------------------
"""Command bench: the random jitter estimate of the blocks bench, with the loop parameters of a sign-off run."""

import argparse
import json
import sys

import band_table
import decks
import measure
from noise_estimate import RATIO, REFERENCE, TARGET, budget, estimate, lock_setting, loop_model, report
from ngspice import BenchError, Corner, leaf_netlist

# Loop parameters at tt: Kv_fine 1.69 per volt and the DAC step from 4.927 GHz
# at code 312 to 5.029 GHz at 376 (loop bench, sign-off run of 8cfaa64),
# icp_code 20, and the budget's 3.5 ps at the BBPD. The filter's R and C come
# from the netlist.
STANDALONE = dict(fref_hz=REFERENCE, n=RATIO, fvco_hz=TARGET, icp_a=20 * 2.5e-6, kv_fine_hz_per_v=1.69 * TARGET,
                  dac_step_hz=(5.029e9 - 4.927e9) / 64, k=8, bbpd_jitter_s=3.5e-12, latency_s=2 / REFERENCE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="ring band at 5 GHz (default: from the corner's model parameter file)")
    parser.add_argument("--code", type=int, help="DAC lock code (default: from the corner's model parameter file)")
    options = parser.parse_args()
    corner = Corner.from_environment()
    print(f"* noise estimate at {corner.describe()}, loop parameters of the sign-off run of 8cfaa64")
    netlist = leaf_netlist(corner)
    resistance, capacitance = decks.filter_values(netlist)
    parameters = loop_model.LoopParameters(**STANDALONE, r_ohm=resistance, c_ripple_f=capacitance)
    band, code = options.band, options.code
    if (band is None) != (code is None):
        raise BenchError("give both --band and --code, or neither")
    if band is None:
        try:
            band, code = lock_setting(*band_table.committed_table(corner.name))
        except band_table.TableError as error:
            raise BenchError(f"no lock band and code: {error}") from error
        print(f"* band {band}, code {code} hold 5 GHz in model/parameters/{corner.name}.json")
    result = estimate(corner, netlist, corner.folder / "noise", parameters, band, code)
    (corner.folder / "noise").mkdir(parents=True, exist_ok=True)
    (corner.folder / "noise" / "phase_noise.json").write_text(json.dumps(result, indent=1))
    print("\n".join(report(result)))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, budget.BudgetError, loop_model.ModelError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
