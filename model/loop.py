# ----------------------------------------------------------------------------
# loop.py  Phase-domain model of the hybrid loop
# ----------------------------------------------------------------------------
"""Phase-domain model of the hybrid PLL, one step per reference cycle.

The timing error at the detector is te = t_fb - t_ref (positive when fb is
late). Over one reference period T a ring frequency offset df moves the next
fb edge by -T df / fvco, and both paths act through that:

    proportional   charge Icp te into R || Cripple; the ring gains Kv_fine q R
                   cycles, spread over the periods as (1 - p) p^j, p = exp(-T / RC)
                   beta = Icp R Kv_fine / fvco         per cycle, of te
    integral       BBPD (sqrt(2/pi) / sigma, linearised), accumulator 2^-k LSB
                   per decision, DAC step dac_step_hz per LSB, first-order
                   delta-sigma (unity in the mean), applied latency_s after
                   the deciding edge
                   A = (T dac_step_hz / fvco) 2^-k sqrt(2/pi) / sigma

With w = 1/z the open loop, from te back to te, is

    L = w / (1 - w) [ beta (1 - p) / (1 - p w)  +  A w^q ((1 - r) + r w) / (1 - w) ]

where latency_s = (q + r) T. The crossover of the proportional path alone is
Icp R Kv_fine / (2 pi N), which proportional_bandwidth_hz gives as a check.
Kv_fine keeps the sign that the blocks bench measured, so a fine transconductor
that slows the ring as vprop rises makes beta negative and the loop unstable.
"""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

BBPD_GAIN = math.sqrt(2 / math.pi)
FRACTION_BITS = 10
K_LIMIT = 10
RATIOS = range(10, 21)
ICP_CODE_LIMIT = 31
BANDS = 32
# exit status of main() for a loop that is unstable at some N
UNSTABLE = 3


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- parameters
@dataclass
class LoopParameters:
    fref_hz: float
    n: int
    fvco_hz: float
    icp_a: float
    r_ohm: float
    c_ripple_f: float
    kv_fine_hz_per_v: float
    dac_step_hz: float
    k: int
    bbpd_jitter_s: float
    latency_s: float
    bbpd_offset_s: float = 0.0
    pump_mismatch: float = 0.0
    pfd_reset_s: float = 0.0
    pfd_gain_up: float = 1.0
    pfd_gain_down: float = 1.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} = {value!r} is not a finite number")
        positive = ("fref_hz", "fvco_hz", "icp_a", "r_ohm", "c_ripple_f", "bbpd_jitter_s", "pfd_gain_up",
                    "pfd_gain_down")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} must be positive")
        if self.dac_step_hz < 0 or self.latency_s < 0 or self.pfd_reset_s < 0:
            raise ModelError("dac_step_hz, latency_s and pfd_reset_s must not be negative")
        if int(self.n) != self.n or self.n < 1:
            raise ModelError(f"n = {self.n!r} is not a division ratio")
        if int(self.k) != self.k or not 0 <= self.k <= K_LIMIT:
            raise ModelError(f"k = {self.k!r} outside 0 to {K_LIMIT}")
        if abs(self.fvco_hz / (self.n * self.fref_hz) - 1) > 0.05:
            raise ModelError(f"fvco {self.fvco_hz:.4g} Hz is not N = {self.n} times fref")
        if abs(self.pump_mismatch) >= 2:
            raise ModelError(f"pump_mismatch = {self.pump_mismatch!r} is not a ratio to the mean")

    @property
    def period_s(self):
        return 1.0 / self.fref_hz

    @property
    def beta(self):
        """te removed per reference cycle by the proportional path, per unit te."""
        return self.icp_a * self.r_ohm * self.kv_fine_hz_per_v / self.fvco_hz

    @property
    def ripple_pole(self):
        return math.exp(-self.period_s / (self.r_ohm * self.c_ripple_f))

    @property
    def lsb_shift_s(self):
        """fb edge shift per reference cycle for one LSB of DAC code."""
        return self.period_s * self.dac_step_hz / self.fvco_hz

    @property
    def accumulator_gain(self):
        return 2.0 ** -self.k

    @property
    def integral_gain(self):
        return self.lsb_shift_s * self.accumulator_gain * BBPD_GAIN / self.bbpd_jitter_s

    def latency_cycles(self):
        cycles = self.latency_s / self.period_s
        whole = math.floor(cycles + 1e-9)
        return whole, max(0.0, cycles - whole)

    def with_jitter(self, jitter_s):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        values["bbpd_jitter_s"] = jitter_s
        return LoopParameters(**values)


def tracking_exponent(n, k_base):
    """Tracking exponent k = k_base + round(2 log2(20 / N)), capped at 10."""
    if not 0 <= k_base <= K_LIMIT or int(k_base) != k_base:
        raise ModelError(f"k_base = {k_base!r} outside 0 to {K_LIMIT}")
    if n not in RATIOS:
        raise ModelError(f"N = {n!r} outside 10 to 20")
    return min(K_LIMIT, int(k_base + math.floor(2 * math.log2(20 / n) + 0.5)))


def icp_code(n, icp_base):
    """icp_base N / 16, rounded, 1 to 31."""
    if not 1 <= icp_base <= 25 or int(icp_base) != icp_base:
        raise ModelError(f"icp_base = {icp_base!r} outside 1 to 25")
    return min(ICP_CODE_LIMIT, max(1, int(math.floor(icp_base * n / 16 + 0.5))))


# ---------------------------------------------------------------- block parameter file
REQUIRED = {
    "corner": str, "fref_hz": float, "band_low_hz": list, "band_high_hz": list, "kv_fine_per_v": float,
    "icp_unit_a": float, "pump_mismatch": float, "r_ohm": float, "c_ripple_f": float, "bbpd_offset_s": float,
    "pfd_reset_s": float, "divider_delay_s": float, "fb_duty": list,
}
# Figures that the model uses where the parameter file holds them
OPTIONAL = ("pfd_late_s", "pfd_early_s", "fine_gm_s", "dac_lsb_a")
# fb offset of the blocks bench's PFD run, whose pulse widening gives the PFD's gain
PFD_STEP_S = 20e-12
# The loop parameters need neither the divider's delay nor its duty.
LOOP_KEYS = {key: kind for key, kind in REQUIRED.items() if key not in ("divider_delay_s", "fb_duty")}


def read_blocks(path):
    """The block parameter file, checked key by key."""
    try:
        blocks = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: not a readable parameter file ({error})") from error
    return check_blocks(blocks, str(path))


def check_blocks(blocks, source="parameters", required=None):
    required = REQUIRED if required is None else required
    if not isinstance(blocks, dict):
        raise ModelError(f"{source}: not a JSON object")
    for key, kind in required.items():
        if key not in blocks:
            raise ModelError(f"{source}: no {key}")
        value = blocks[key]
        if kind is str and not isinstance(value, str):
            raise ModelError(f"{source}: {key} is not a name")
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))
                              or not math.isfinite(value)):
            raise ModelError(f"{source}: {key} = {value!r} is not a number")
        if kind is list:
            if not isinstance(value, list) or any(isinstance(item, bool) or not isinstance(item, (int, float))
                                                  or not math.isfinite(item) for item in value):
                raise ModelError(f"{source}: {key} is not a list of numbers")
    for key in ("band_low_hz", "band_high_hz"):
        if len(blocks[key]) != BANDS:
            raise ModelError(f"{source}: {key} holds {len(blocks[key])} bands, not {BANDS}")
    if "fb_duty" in required and len(blocks["fb_duty"]) != len(RATIOS):
        raise ModelError(f"{source}: fb_duty holds {len(blocks['fb_duty'])} values, not {len(RATIOS)}")
    for band, (low, high) in enumerate(zip(blocks["band_low_hz"], blocks["band_high_hz"])):
        if not 0 < low < high:
            raise ModelError(f"{source}: band {band} runs from {low:.4g} to {high:.4g} Hz")
    for key in ("fref_hz", "icp_unit_a", "r_ohm", "c_ripple_f"):
        if blocks[key] <= 0:
            raise ModelError(f"{source}: {key} = {blocks[key]!r} must be positive")
    return blocks


def band_for(blocks, frequency):
    """The band whose DAC range holds frequency nearest its middle."""
    held = [band for band in range(BANDS) if blocks["band_low_hz"][band] <= frequency <= blocks["band_high_hz"][band]]
    if not held:
        raise ModelError(f"no band holds {frequency / 1e9:.4f} GHz")
    return min(held, key=lambda band: abs(frequency - (blocks["band_low_hz"][band] + blocks["band_high_hz"][band]) / 2))


def fine_gain_at_band(gm_s, dac_step_hz, dac_lsb_a):
    """Kv_fine at the band that holds fvco: the transconductor's current moves the ring as the DAC's does.

        Kv_fine = gm dac_step_hz / I_lsb
    """
    if dac_lsb_a <= 0:
        raise ModelError(f"dac_lsb_a = {dac_lsb_a!r} must be positive")
    return gm_s * dac_step_hz / dac_lsb_a


def parameters_for(blocks, n, bbpd_jitter_s, k_base=8, icp_base=16):
    """Loop parameters at ratio N from the block parameter file.

    The DAC step is the band's mean over its 1023 steps. The integral path acts
    two reference periods after the deciding edge: retiming on the falling
    edge, the accumulator on the next rising edge, the DAC register one edge later.
    """
    blocks = check_blocks(blocks, required=LOOP_KEYS)
    for key in OPTIONAL:
        value = blocks.get(key, 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{key} = {value!r} is not a number")
    fref = float(blocks["fref_hz"])
    fvco = n * fref
    band = band_for(blocks, fvco)
    dac_step = (blocks["band_high_hz"][band] - blocks["band_low_hz"][band]) / 1023
    kv_fine = blocks["kv_fine_per_v"] * fvco
    if "fine_gm_s" in blocks and "dac_lsb_a" in blocks:
        kv_fine = fine_gain_at_band(blocks["fine_gm_s"], dac_step, blocks["dac_lsb_a"])
    return LoopParameters(
        fref_hz=fref, n=n, fvco_hz=fvco,
        icp_a=icp_code(n, icp_base) * blocks["icp_unit_a"],
        r_ohm=blocks["r_ohm"], c_ripple_f=blocks["c_ripple_f"],
        kv_fine_hz_per_v=kv_fine, dac_step_hz=dac_step,
        k=tracking_exponent(n, k_base), bbpd_jitter_s=bbpd_jitter_s, latency_s=2 / fref,
        bbpd_offset_s=blocks["bbpd_offset_s"], pump_mismatch=blocks["pump_mismatch"],
        pfd_reset_s=blocks["pfd_reset_s"], pfd_gain_up=blocks.get("pfd_late_s", PFD_STEP_S) / PFD_STEP_S,
        pfd_gain_down=blocks.get("pfd_early_s", PFD_STEP_S) / PFD_STEP_S)


# ---------------------------------------------------------------- transfers
def _unit_delay(p, f):
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("offset frequencies must be positive")
    return np.exp(-2j * math.pi * f / p.fref_hz)


def open_loop(p, f):
    """Open-loop gain at offset frequency f (Hz)."""
    w = _unit_delay(p, f)
    pole = p.ripple_pole
    whole, rest = p.latency_cycles()
    proportional = p.beta * (1 - pole) / (1 - pole * w)
    integral = p.integral_gain * w ** whole * ((1 - rest) + rest * w) / (1 - w)
    return w / (1 - w) * (proportional + integral)


def reference_transfer(p, f):
    """Ring phase over reference phase, both in radians (N at low offsets)."""
    gain = open_loop(p, f)
    return p.n * gain / (1 + gain)


def oscillator_transfer(p, f):
    """Ring phase over the free-running ring's own phase."""
    return 1 / (1 + open_loop(p, f))


def characteristic(p):
    """Coefficients, in rising powers of w, of the closed loop's denominator."""
    pole = p.ripple_pole
    whole, rest = p.latency_cycles()
    P = np.polynomial.polynomial
    proportional = [0, p.beta * (1 - pole)]
    if p.integral_gain == 0:
        return P.polyadd(P.polymul([1, -1], [1, -pole]), proportional)
    loop_poles = P.polymul(P.polymul([1, -1], [1, -1]), [1, -pole])
    delay = np.zeros(whole + 2)
    delay[whole] += 1 - rest
    delay[whole + 1] += rest
    integral = P.polymul(P.polymul([0, p.integral_gain], delay), [1, -pole])
    return P.polyadd(loop_poles, P.polyadd(P.polymul(proportional, [1, -1]), integral))


def is_stable(p):
    roots = np.polynomial.polynomial.polyroots(characteristic(p))
    return bool(np.all(np.abs(roots) > 1 + 1e-12))


def proportional_bandwidth_hz(p):
    """Crossover of the proportional path alone, Icp R Kv_fine / (2 pi N)."""
    return p.icp_a * p.r_ohm * p.kv_fine_hz_per_v / (2 * math.pi * p.n)


def _closed(p, f):
    return np.abs(reference_transfer(p, f)) / p.n


def _grid(p):
    return np.geomspace(p.fref_hz * 1e-6, p.fref_hz / 2, 4000)


def bandwidth_hz(p):
    """Lowest offset at which the reference transfer falls 3 dB below N."""
    if not is_stable(p):
        raise ModelError(f"the loop at N = {p.n} is unstable")
    grid = _grid(p)
    below = np.nonzero(_closed(p, grid) < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"no 3 dB point between {grid[0]:.3g} and {grid[-1]:.3g} Hz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if _closed(p, middle) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def peaking_db(p):
    """Largest rise of the reference transfer above N, in dB."""
    if not is_stable(p):
        raise ModelError(f"the loop at N = {p.n} is unstable")
    grid = _grid(p)
    closed = _closed(p, grid)
    top = int(np.argmax(closed))
    fine = np.geomspace(grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)], 400)
    return max(0.0, 20 * math.log10(max(closed[top], float(np.max(_closed(p, fine))))))


def worst_over(values, largest=True):
    """(key, value) of the largest value, or of the smallest, whatever the order of keys."""
    if not values:
        raise ModelError("no values to pick from")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"value {value!r} at {key!r} is not a finite number")
    pick = max if largest else min
    return pick(values.items(), key=lambda item: item[1])


# ---------------------------------------------------------------- step response
@dataclass
class LoopState:
    """State of a settled loop, as a transistor run holds it at the edge before a step.

    error_s is the held timing error, accumulator and residue the integral
    path's accumulator and delta-sigma residue in LSB, codes the DAC codes of
    the last cycles, newest first, and code_mean the mean DAC code over the
    settled cycles.
    """
    error_s: float
    accumulator: float
    residue: float
    codes: tuple
    code_mean: float


def pump_charge(p, te):
    """Net pump charge of one edge at timing error te, with the pump's mismatch and reset pulse.

    The PFD widens its up pulse by pfd_gain_up te for a late fb and its down
    pulse by pfd_gain_down |te| for an early one:

        q = Icp [(1 + m/2) (g_up max(te, 0) + t_reset) - (1 - m/2) (g_down max(-te, 0) + t_reset)]
    """
    up = p.pfd_gain_up * max(te, 0.0) + p.pfd_reset_s
    down = p.pfd_gain_down * max(-te, 0.0) + p.pfd_reset_s
    return p.icp_a * ((1 + p.pump_mismatch / 2) * up - (1 - p.pump_mismatch / 2) * down)


def balance_code(p, state):
    """DAC code at which the ring runs at N fref with no charge on the filter.

    A loop that holds te_h at a mean code c carries the pump charge q(te_h)
    on its filter in every cycle, q / (1 - p) in the steady state, and the
    proportional path's frequency then cancels the code's:

        b = c + (R Kv_fine / fvco) q(te_h) / (T dac_step_hz / fvco)
    """
    return state.code_mean + p.r_ohm * p.kv_fine_hz_per_v / p.fvco_hz * pump_charge(p, state.error_s) / p.lsb_shift_s


def step_response(p, step_s, cycles, linear=False, start=None, steps=None):
    """Timing error te at the detector per reference cycle after a reference phase step.

    step_s > 0 moves every reference edge from the first one on later by step_s,
    so te[0] is about -step_s from a settled loop. The default is the noiseless
    loop of a transistor run: the BBPD decides by the sign of te less its
    offset, the accumulator keeps 10 fraction bits and the delta-sigma drives a
    whole code, and the pump carries its mismatch and reset pulse. With
    linear=True every path is linear (the BBPD at sqrt(2/pi) / sigma), as in
    open_loop. Without start the loop first runs 400 cycles, which are not
    returned, to find its own settled state. With start (a LoopState) it
    begins from that state, with its codes measured from balance_code.
    steps maps later cycles to further steps of the reference.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles = {cycles!r} is not a count")
    steps = dict(steps or {})
    if not all(math.isfinite(value) for value in [step_s, *steps.values()]):
        raise ModelError("a step is not a number")
    pole = p.ripple_pole
    whole, rest = p.latency_cycles()
    proportional = p.r_ohm * p.kv_fine_hz_per_v / p.fvco_hz * (1 - pole)
    quantum = 2.0 ** -FRACTION_BITS

    te, charge, accumulator, residue, balance = 0.0, 0.0, 0.0, 0.0, 0.0
    register = [0.0] * (whole + 2)
    warmup = 0 if linear else 400
    if start is not None:
        if linear:
            raise ModelError("a loaded state needs the noiseless loop")
        if len(start.codes) < whole + 2 or not 0 <= start.residue < 1:
            raise ModelError(f"the loaded state needs {whole + 2} codes and a residue from 0 to 1")
        warmup = 0
        te, accumulator, residue = start.error_s, start.accumulator, start.residue
        register = [float(code) for code in start.codes[:whole + 2]]
        balance = balance_code(p, start)
        charge = pump_charge(p, te) / (1 - pole)
    steps[0] = steps.get(0, 0.0) + step_s

    errors = []
    for cycle in range(warmup + cycles):
        if cycle == warmup:
            errors = []
        te -= steps.get(cycle - warmup, 0.0) if cycle >= warmup else 0.0
        errors.append(te)

        # pump charge at this edge
        if linear:
            charge = charge * pole + p.icp_a * te
        else:
            charge = charge * pole + pump_charge(p, te)

        # decision, accumulator and delta-sigma
        if linear:
            accumulator += p.accumulator_gain * BBPD_GAIN * te / p.bbpd_jitter_s
            code = accumulator
        else:
            decision = 1.0 if te > p.bbpd_offset_s else -1.0
            accumulator += p.accumulator_gain * decision
            accumulator = round(accumulator / quantum) * quantum
            fraction = accumulator - math.floor(accumulator)
            residue += fraction
            carry = math.floor(residue)
            residue -= carry
            code = math.floor(accumulator) + carry
        register = [code] + register[:-1]

        # ring over the coming period
        applied = (1 - rest) * register[whole] + rest * register[whole + 1] - balance
        te -= proportional * charge + p.lsb_shift_s * applied

    return np.array(errors)


# ---------------------------------------------------------------- figures over N
# Random jitter budget at the detector, in power sum; peaking is also taken at
# half of it, because the integral zero rises as the jitter falls.
BUDGET_JITTER_S = 3.5e-12


def figures(blocks, jitter_s=BUDGET_JITTER_S, k_base=8, icp_base=16):
    """Bandwidth and peaking at every N, each at the jitter and at half of it."""
    table = {}
    for n in RATIOS:
        p = parameters_for(blocks, n, jitter_s, k_base, icp_base)
        quiet = p.with_jitter(jitter_s / 2)
        table[n] = dict(check_hz=proportional_bandwidth_hz(p), bandwidth_hz=(bandwidth_hz(p), bandwidth_hz(quiet)),
                        peaking_db=(peaking_db(p), peaking_db(quiet)), k=p.k, icp_a=p.icp_a,
                        dac_step_hz=p.dac_step_hz)
    return table


def unstable_ratios(blocks, jitter_s=BUDGET_JITTER_S, k_base=8, icp_base=16):
    """N at which the loop is unstable, at the jitter or at half of it."""
    found = []
    for n in RATIOS:
        p = parameters_for(blocks, n, jitter_s, k_base, icp_base)
        if not (is_stable(p) and is_stable(p.with_jitter(jitter_s / 2))):
            found.append(n)
    return found


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Bandwidth and peaking of the loop at N = 10 to 20.")
    parser.add_argument("parameters", help="block parameter file (JSON)")
    parser.add_argument("--jitter", type=float, default=BUDGET_JITTER_S, help="BBPD input jitter, s rms")
    parser.add_argument("--k-base", type=int, default=8)
    parser.add_argument("--icp-base", type=int, default=16)
    options = parser.parse_args(argv)
    try:
        blocks = read_blocks(options.parameters)
        unstable = unstable_ratios(blocks, options.jitter, options.k_base, options.icp_base)
        if unstable:
            print(f"* loop model, corner {blocks['corner']}: unstable at N = {', '.join(map(str, unstable))} "
                  f"with Kv_fine {blocks['kv_fine_per_v']:+.4f} per volt, so no bandwidth or peaking is given")
            return UNSTABLE
        table = figures(blocks, options.jitter, options.k_base, options.icp_base)
    except ModelError as error:
        print(f"loop model failed: {error}", file=sys.stderr)
        return 1
    jitter_ps = options.jitter * 1e12
    print(f"* loop model, corner {blocks['corner']}, BBPD jitter {jitter_ps:.2f} and {jitter_ps / 2:.2f} ps")
    for n, row in table.items():
        print(f"* N = {n:2d}: k {row['k']:2d}, Icp {row['icp_a'] * 1e6:5.1f} uA, "
              f"DAC step {row['dac_step_hz'] / 1e6:5.3f} MHz, Icp R Kv / 2 pi N {row['check_hz'] / 1e6:6.3f} MHz, "
              f"bandwidth {row['bandwidth_hz'][0] / 1e6:6.3f} / {row['bandwidth_hz'][1] / 1e6:6.3f} MHz, "
              f"peaking {row['peaking_db'][0]:5.3f} / {row['peaking_db'][1]:5.3f} dB")
    lowest = worst_over({n: min(row["bandwidth_hz"]) for n, row in table.items()}, largest=False)
    highest = worst_over({n: max(row["bandwidth_hz"]) for n, row in table.items()})
    peaking = worst_over({n: max(row["peaking_db"]) for n, row in table.items()})
    print(f"* lowest bandwidth at N = {lowest[0]}, highest at N = {highest[0]}, most peaking at N = {peaking[0]}")
    print(f"bandwidth_mhz = {lowest[1] / 1e6:.4f}")
    print(f"bandwidth_mhz = {highest[1] / 1e6:.4f}")
    print(f"peaking_db = {peaking[1]:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
