# ----------------------------------------------------------------------------
# noise_budget.py  Phase noise and random jitter budget
# ----------------------------------------------------------------------------
"""Phase noise of each source at the output, and its random jitter.

Every spectrum here is a one-sided phase spectrum S_phi(f) in rad^2/Hz at the
ring frequency, against the offset frequency f in Hz. Single-sideband phase
noise is L(f) = S_phi(f) / 2, given in dBc/Hz. The rms jitter of a band is

    sigma_t = sqrt( integral S_phi(f) df ) / (2 pi f0)

as in "Fibercom Clock Timing: A Review of PLL Solutions" (Background), and
division by N lowers phase noise by N^2 while period jitter of uncorrelated
cycles grows as sqrt(N) ("Top-Down and Bottom-Up Approaches to Stable Clock
Synthesis", Section 2.2).

Sources that move the ring frequency (ring devices, tail current, the
proportional path and the integral path) are shaped by the loop's oscillator
transfer. Sources that move the detector's time base (reference, divider and
detector edges) are shaped by its reference transfer.
"""

import math

import numpy as np

BAND_LOW = 12e3
BAND_HIGH = 80e6
POINTS_PER_DECADE = 100

# reference phase noise at 250 MHz: offset (Hz), L (dBc/Hz)
REFERENCE_PROFILE = ((1e4, -125.0), (1e5, -145.0), (1e6, -155.0))

SOURCES = ("ring", "dac_bias", "transconductor", "filter_pump", "integral_quantisation", "bbpd_divider",
           "reference")


class BudgetError(Exception):
    pass


# ---------------------------------------------------------------- checks
def spectrum(values, name="spectrum"):
    """A phase or noise spectrum as a float array, refusing anything not finite or negative."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise BudgetError(f"{name}: not numbers ({error})") from None
    if values.size == 0:
        raise BudgetError(f"{name}: empty")
    if not np.all(np.isfinite(values)):
        raise BudgetError(f"{name}: a value is not finite")
    if np.any(values < 0):
        raise BudgetError(f"{name}: a negative density")
    return values


def offsets(low=BAND_LOW, high=BAND_HIGH, per_decade=POINTS_PER_DECADE):
    if not 0 < low < high:
        raise BudgetError(f"offset band {low} to {high} Hz is not a band")
    count = max(2, int(round(per_decade * math.log10(high / low))) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


# ---------------------------------------------------------------- units
def dbc(phase_spectrum):
    """L(f) in dBc/Hz of a one-sided phase spectrum."""
    return 10 * np.log10(spectrum(phase_spectrum) / 2)


def from_dbc(level):
    return 2 * 10 ** (np.asarray(level, dtype=float) / 10)


def divided(level, ratio):
    """Phase noise in dBc/Hz after an ideal divide-by-ratio."""
    if ratio <= 0:
        raise BudgetError(f"division ratio {ratio} is not positive")
    return np.asarray(level, dtype=float) - 20 * math.log10(ratio)


def accumulated_jitter(period_jitter, cycles):
    """Jitter over `cycles` periods whose own jitters are uncorrelated."""
    if cycles < 1 or period_jitter < 0:
        raise BudgetError("accumulated_jitter needs one cycle or more and a jitter of zero or more")
    return period_jitter * math.sqrt(cycles)


# ---------------------------------------------------------------- integration
def rms_phase(frequency, phase_spectrum, low=BAND_LOW, high=BAND_HIGH):
    """rms phase in radians over low to high, trapezoids on a log axis."""
    frequency = spectrum(frequency, "offset frequency")
    phase_spectrum = spectrum(phase_spectrum, "phase spectrum")
    if frequency.shape != phase_spectrum.shape:
        raise BudgetError("offset frequency and phase spectrum differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise BudgetError("offset frequencies must rise")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise BudgetError(f"the spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                          f"short of {low:.3g} to {high:.3g} Hz")
    grid = offsets(low, high, 400)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_spectrum, 1e-300))))
    power = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    return math.sqrt(power)


def rms_jitter(frequency, phase_spectrum, carrier, low=BAND_LOW, high=BAND_HIGH):
    return rms_phase(frequency, phase_spectrum, low, high) / (2 * math.pi * carrier)


def power_sum(values):
    return math.sqrt(sum(value ** 2 for value in values))


# ---------------------------------------------------------------- sources at the ring
def frequency_noise_to_phase(frequency, frequency_spectrum):
    """S_phi = S_f / f^2 for a frequency noise S_f in Hz^2/Hz."""
    frequency = spectrum(frequency, "offset frequency")
    return spectrum(frequency_spectrum, "frequency spectrum") / frequency ** 2


def tail_current_phase(frequency, current_spectrum, tail_gain):
    """Tail current noise S_I (A^2/Hz) through the ring's df/dI_tail (Hz/A)."""
    return frequency_noise_to_phase(frequency, tail_gain ** 2 * spectrum(current_spectrum, "tail current"))


def ring_node_phase(frequency, carrier, isf, density, white):
    """Phase noise of the devices that drive one ring node, cyclostationary approximation.

    isf[d][k] is the edge shift per unit charge (s/C) that device d's noise
    current sees at phase k of the cycle, density[d][k][j] its current noise
    (A^2/Hz) at offset frequency[j] with the terminals held at phase k, and
    white[d][k] its white density near the carrier and its harmonics. Each
    device's noise is taken as one stationary process scaled by the square
    root of its density at each phase. The zeroth Fourier term of the
    weighting turns its low-frequency noise (flicker) into phase, and the rest
    fold the white noise down from the harmonics:

        S_theta'(f) = mean(h sqrt(S(f)))^2 + mean(h^2 W) - mean(h sqrt(W))^2
        S_phi(f)    = (f0 / f)^2 S_theta'(f)
    """
    frequency = spectrum(frequency, "offset frequency")
    isf = np.asarray(isf, dtype=float)
    density = spectrum(density, "device noise")
    white = spectrum(white, "white device noise")
    if not np.all(np.isfinite(isf)):
        raise BudgetError("impulse sensitivity: a value is not finite")
    if density.shape != isf.shape + frequency.shape or white.shape != isf.shape:
        raise BudgetError("impulse sensitivity, device noise and white noise do not match in shape")
    rate = np.zeros_like(frequency)
    for device_isf, device_density, device_white in zip(isf, density, white):
        low = np.mean(device_isf[:, None] * np.sqrt(device_density), axis=0) ** 2
        folded = np.mean(device_isf ** 2 * device_white) - np.mean(device_isf * np.sqrt(device_white)) ** 2
        rate += low + max(folded, 0.0)
    return (carrier / frequency) ** 2 * rate


def delta_sigma_phase(frequency, dac_step_hz, reference):
    """First-order delta-sigma on the DAC LSB, its error taken as white and uniform.

    The code error e[n] - e[n-1] (e of variance 1/12 LSB^2) is held for one
    reference period, and the ring integrates the frequency error into phase.
    """
    frequency = spectrum(frequency, "offset frequency")
    period = 1 / reference
    held = period * np.sinc(frequency * period) ** 2
    shaped = 4 * np.sin(math.pi * frequency * period) ** 2
    frequency_spectrum = 2 * dac_step_hz ** 2 / 12 * held * shaped
    return frequency_noise_to_phase(frequency, frequency_spectrum)


# ---------------------------------------------------------------- sources at the detector
def reference_phase(frequency, profile=REFERENCE_PROFILE):
    """Reference phase noise, straight lines in dB against log offset, flat beyond the last point."""
    frequency = spectrum(frequency, "offset frequency")
    points, levels = zip(*profile)
    level = np.interp(np.log10(frequency), np.log10(points), levels)
    below = frequency < points[0]
    if np.any(below):
        slope = (levels[1] - levels[0]) / math.log10(points[1] / points[0])
        level[below] = levels[0] + slope * np.log10(frequency[below] / points[0])
    return from_dbc(level)


def timing_phase(frequency, sigma_s, reference):
    """White edge timing noise sigma_s per reference edge, as reference phase noise."""
    frequency = spectrum(frequency, "offset frequency")
    if sigma_s < 0 or not math.isfinite(sigma_s):
        raise BudgetError(f"edge timing noise {sigma_s} s is not a jitter")
    return np.full_like(frequency, (2 * math.pi * reference) ** 2 * 2 * sigma_s ** 2 / reference)


# ---------------------------------------------------------------- loop shaping
def shaped(source_spectrum, transfer):
    return spectrum(source_spectrum) * np.abs(np.asarray(transfer)) ** 2


def budget(frequency, at_ring, at_detector, oscillator_transfer, reference_transfer, carrier,
           low=BAND_LOW, high=BAND_HIGH):
    """Output phase spectrum and rms jitter of every source, and the total.

    at_ring and at_detector map source names to spectra before the loop; the
    transfers are complex arrays on the same offsets.
    """
    if set(at_ring) & set(at_detector):
        raise BudgetError("a source is given both at the ring and at the detector")
    output = {name: shaped(values, oscillator_transfer) for name, values in at_ring.items()}
    output.update({name: shaped(values, reference_transfer) for name, values in at_detector.items()})
    jitter = {name: rms_jitter(frequency, values, carrier, low, high) for name, values in output.items()}
    total = sum(output.values())
    return output, jitter, rms_jitter(frequency, total, carrier, low, high)


def allowed_tail_current(frequency, oscillator_transfer, tail_gain, carrier, jitter_s,
                         low=BAND_LOW, high=BAND_HIGH):
    """Flat tail current noise (A/sqrt(Hz)) that gives jitter_s after the loop."""
    unit = shaped(tail_current_phase(frequency, np.ones_like(frequency), tail_gain), oscillator_transfer)
    return jitter_s / rms_jitter(frequency, unit, carrier, low, high)
