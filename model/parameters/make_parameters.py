#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_parameters.py  Model parameter files from recorded sign-off figures
# ----------------------------------------------------------------------------
"""Write model/parameters/{tt,ss,ff}.json from figures typed in from the records.

The transistor runs record the ends of the tuning range, the band and DAC code
that hold 5 GHz, the largest band step and the least band overlap, but not a
32-band table. The table is therefore built to match exactly those figures:

* Every band has the same span ratio r = f(code 1023) / f(code 0). The least
  overlap of adjacent bands then sits at the largest step, so
  r = (1 + least overlap) * (1 + largest step).
* 1/f at code 0 is a cubic in the band index through three anchors: band 0
  (top / r), the lock band (5 GHz at the lock code, linear in code) and
  band 31 (bottom).
* The largest step is placed between bands 15 and 16, where the bank switches
  its largest capacitor. Its position is not recorded. The cubic term is the
  one that keeps every other step as even as possible.

The blocks bench writes files of the same form from its own block runs at its
corner, which replace these for the cold-start row.
"""

import json
import sys
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
BANDS = np.arange(32)
TARGET_HZ = 5.0e9
LARGEST_STEP_BAND = 15

SIGNOFF_RUN = "sign-off run of commit 8cfaa64 (.ci/run on a clean clone)"

# ---------------------------------------------------------------- recorded figures
# bottom and top: tuning bench; overlap and step: tuning bench; band, code and
# Kv_fine: loop bench (open-loop transistor runs and ring fit); divider delay:
# loop bench open-loop runs (clk to fb); PFD reset, detector offset and pump:
# first-cut block runs (datasheet 4.3).
RECORDED = {
    "tt": dict(bottom_hz=1.316e9, top_hz=9.099e9, overlap_pct=13.8, step_pct=9.04,
               lock_band=7, lock_code=357.9, kv_fine_per_v=1.69, divider_delay_s=36.6e-12,
               pfd_reset_s=33.1e-12, bbpd_offset_s=0.92e-12, pump_mismatch=0.073,
               res_factor=1.0, cap_factor=1.0),
    "ss": dict(bottom_hz=1.134e9, top_hz=8.831e9, overlap_pct=15.4, step_pct=10.10,
               lock_band=10, lock_code=423.5, kv_fine_per_v=1.13, divider_delay_s=49.2e-12,
               pfd_reset_s=44.2e-12, bbpd_offset_s=0.79e-12, pump_mismatch=0.137,
               res_factor=1.2, cap_factor=1.2),
    "ff": dict(bottom_hz=1.738e9, top_hz=9.781e9, overlap_pct=12.1, step_pct=8.06,
               lock_band=8, lock_code=395.3, kv_fine_per_v=2.06, divider_delay_s=27.8e-12,
               pfd_reset_s=25.5e-12, bbpd_offset_s=1.04e-12, pump_mismatch=0.073,
               res_factor=0.8, cap_factor=0.8),
}

SOURCES = {
    "band_low_hz, band_high_hz": "interpolated by model/parameters/make_parameters.py to match bottom_ghz, "
                                 "top_ghz, overlap_pct and largest_band_step_pct of the tuning bench and the "
                                 "lock band and code at 5 GHz of the loop bench, " + SIGNOFF_RUN,
    "kv_fine_per_v": "loop bench ring fit, " + SIGNOFF_RUN,
    "divider_delay_s": "clk to fb delay, loop bench open-loop transistor runs, " + SIGNOFF_RUN,
    "pfd_reset_s": "PFD reset pulse, PFD block run with 3 fF loads (first-cut block run, datasheet 4.3)",
    "bbpd_offset_s": "detector offset by bisection, detector block run (datasheet 4.3)",
    "pump_mismatch": "largest magnitude over vcm +- 100 mV, pump block run (datasheet 4.3): 7.3% at tt, "
                     "13.7% at ss; no ff figure is recorded, so ff takes the tt figure; the sign "
                     "(up stronger) is not recorded",
    "icp_unit_a": "architecture value, 2.5 uA per code",
    "r_ohm, c_ripple_f": "2 kOhm and 250 fF times res_factor and cap_factor of the corner",
    "fb_duty": "not given: the divider block run records only a range (49.6 to 54.2% over N = 10 to 20), "
               "so the model keeps fb high for half the period",
}


def cubic_table(figures, r, jump, cubic):
    band, code = figures["lock_band"], figures["lock_code"]
    anchors = {0: r / figures["top_hz"],
               band: (1.0 + (r - 1.0) * code / 1023.0) / TARGET_HZ,
               31: 1.0 / figures["bottom_hz"] - jump}
    points = list(anchors)
    inverse = np.zeros(32)
    for point, value in anchors.items():
        others = [other for other in points if other != point]
        basis = np.ones(32)
        for other in others:
            basis *= (BANDS - other) / (point - other)
        inverse += value * basis
    inverse += jump * (BANDS > LARGEST_STEP_BAND) + cubic * BANDS * (BANDS - band) * (BANDS - 31)
    low = 1.0 / inverse
    return low, low * r


def steps_pct(low, high):
    centres = np.sqrt(low * high)
    return 100.0 * (centres[:-1] / centres[1:] - 1.0)


def fit(figures):
    r = (1.0 + figures["overlap_pct"] / 100.0) * (1.0 + figures["step_pct"] / 100.0)
    best = None
    for cubic in np.linspace(-2e-14, 2e-14, 401):

        # jump that gives the recorded step at the bank's largest capacitor
        lower, upper = -1e-10, 2e-10
        for _ in range(80):
            jump = 0.5 * (lower + upper)
            low, high = cubic_table(figures, r, jump, cubic)
            if steps_pct(low, high)[LARGEST_STEP_BAND] > figures["step_pct"]:
                upper = jump
            else:
                lower = jump
        steps = steps_pct(low, high)
        if not np.all(np.isfinite(steps)) or steps.min() <= 0:
            continue
        others = np.delete(steps, LARGEST_STEP_BAND).max()
        if best is None or others < best[0]:
            best = (others, low, high)
    if best is None:
        raise SystemExit("no monotonic band table matches the recorded figures")
    return best[1], best[2]


def check(name, figures, low, high):
    steps = steps_pct(low, high)
    overlap = 100.0 * (high[1:] - low[:-1]) / low[:-1]
    band, code = figures["lock_band"], figures["lock_code"]
    lock_hz = low[band] + (high[band] - low[band]) * code / 1023.0
    found = dict(bottom_hz=low[31], top_hz=high[0], step_pct=steps.max(), overlap_pct=overlap.min(),
                 lock_hz=lock_hz)
    wanted = dict(bottom_hz=figures["bottom_hz"], top_hz=figures["top_hz"], step_pct=figures["step_pct"],
                  overlap_pct=figures["overlap_pct"], lock_hz=TARGET_HZ)
    for key, value in wanted.items():
        if abs(found[key] / value - 1.0) > 1e-4:
            raise SystemExit(f"{name}: {key} {found[key]:.6g} against {value:.6g}")


def parameters(name, figures):
    low, high = fit(figures)
    check(name, figures, low, high)
    return {
        "corner": name,
        "generator": "model/parameters/make_parameters.py (generated file, do not edit)",
        "fref_hz": 250e6,
        "band_low_hz": [round(float(value), -3) for value in low],
        "band_high_hz": [round(float(value), -3) for value in high],
        "kv_fine_per_v": figures["kv_fine_per_v"],
        "icp_unit_a": 2.5e-6,
        "pump_mismatch": figures["pump_mismatch"],
        "r_ohm": round(2000.0 * figures["res_factor"], 6),
        "c_ripple_f": round(250e-15 * figures["cap_factor"], 21),
        "bbpd_offset_s": figures["bbpd_offset_s"],
        "pfd_reset_s": figures["pfd_reset_s"],
        "divider_delay_s": figures["divider_delay_s"],
        "sources": SOURCES,
    }


def main():
    names = sys.argv[1:] or list(RECORDED)
    for name in names:
        path = FOLDER / f"{name}.json"
        path.write_text(json.dumps(parameters(name, RECORDED[name]), indent=2) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
