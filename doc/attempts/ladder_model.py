#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ladder_model.py  Gain ladders in the loop model's noiseless loop
# ----------------------------------------------------------------------------
"""The settling run's sequence in the loop model, with any gain ladder, each rung judged as the loop bench does.

usage: ladder_model.py BLOCKS.json N
BLOCKS.json is a comparison.json of a loop bench run (its block fits).
"""

import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import loop_measure  # noqa: E402
from model_fit import model_parameters  # noqa: E402

ACQUISITION = 24
START_ERROR = 100e-12
START_OFFSET = -8.0
TRACKING = 32
WINDOW = 32


def run(model, p, schedule):
    """Phase errors and accumulator (LSB from balance) for schedule, a list of (exponent, cycles); 0 is 1 LSB."""
    pole = p.ripple_pole
    whole, rest = p.latency_cycles()
    proportional = p.r_ohm * p.kv_fine_hz_per_v / p.fvco_hz * (1 - pole)
    quantum = 2.0 ** -10
    te, charge, accumulator, residue = START_ERROR, 0.0, START_OFFSET, 0.0
    register = [START_OFFSET] * (whole + 2)
    errors, values = [], [accumulator]
    for exponent, cycles in schedule:
        gain = 1.0 if exponent == 0 else 2.0 ** -exponent
        for _ in range(cycles):
            errors.append(te)
            charge = charge * pole + model.pump_charge(p, te)
            decision = 1.0 if te > p.bbpd_offset_s else -1.0
            accumulator = round((accumulator + gain * decision) / quantum) * quantum
            values.append(accumulator)
            residue += accumulator - math.floor(accumulator)
            carry = math.floor(residue)
            residue -= carry
            register = [math.floor(accumulator) + carry] + register[:-1]
            applied = (1 - rest) * register[whole] + rest * register[whole + 1]
            te -= proportional * charge + p.lsb_shift_s * applied
    return errors, values


def judge(model, p, ladder, label):
    schedule = [(0, ACQUISITION)] + list(ladder) + [(p.k, TRACKING)]
    errors, values = run(model, p, schedule)
    start = ACQUISITION
    print(f"{label}: beta {p.beta:.4f} per cycle, k {p.k}")
    for exponent, cycles in schedule[1:]:
        window = min(WINDOW, cycles)
        balance, settled = loop_measure.rung_balance(values[start:start + cycles + 1], exponent, window, 0.5)
        part = errors[start + cycles - window:start + cycles]
        print(f"  2^-{exponent:<2d} {cycles:3d} cycles: balance {balance:+.3f}, "
              f"{'unsettled' if settled is None else f'settled after {settled}'}; error "
              f"{sum(part) / len(part) * 1e12:+.2f} ps, largest {max(abs(e) for e in part) * 1e12:.2f} ps")
        start += cycles


def main():
    blocks = json.loads(Path(sys.argv[1]).read_text())["blocks"]
    ratio = int(sys.argv[2])
    model, p = model_parameters(blocks, ratio)
    sequencer = [(2, 69), (4, 32), (6, 32), (8, 32)]
    clamped = [(e if e <= 2 or e < p.k else p.k, c) for e, c in sequencer]
    judge(model, p, clamped, f"N = {ratio}, the sequencer's ladder")
    judge(model, p, [(e, c * 3) for e, c in clamped], f"N = {ratio}, every rung three times as long")
    judge(model, p, [(2, 69)] + [(min(e + 2, p.k), 96) for e, _ in clamped[1:]],
          f"N = {ratio}, rungs of 96 cycles from 2^-6")


if __name__ == "__main__":
    main()
