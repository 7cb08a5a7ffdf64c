#!/usr/bin/env python3
"""Parameters of the modulator model from its block benches"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

if __package__:
    from . import trim
else:
    import trim

ELEMENTS = 15
PERIOD = 25e-9
BAND = 625e3
INPUT_SOURCE = 100.0
# The DAC's half of the full scale: 15 I_u (R1 + R_source) = 0.25 V.
HALF_FULL_SCALE = 0.25
QUANTIZER_FULL_SCALE = 0.3
INPUT_FULL_SCALE = 0.5
# The noise bench holds 11 of 15 units on, so the reference's share is weighted by 7/15.
NOISE_BENCH_WEIGHT = (2 * 11 - ELEMENTS) / ELEMENTS
# Blocks whose noise moves every unit at once: the reference amplifier and R_REF in the bias
# block, the DAC's reference legs and the VREF source resistor.
REFERENCE_BLOCKS = re.compile(r"^(xbias\b|rref$|xdac\.(?!xu))")
TAU_GRID = np.linspace(0.005, 1.0, 400)
# The OTA's lag (a fifth of a period) turns the phase by 0.03 rad at 1 MHz, so the
# biquad is fitted below it and the lag is fitted to the pulse samples after.
FIT_TOP = 1e6
FIT_TOLERANCE = 0.05


class ModelError(Exception):
    pass


@dataclass
class Filter:
    a1: float
    a0: float
    b1: float
    b0: float
    tau: float
    rms: float
    samples: dict = field(repr=False, default_factory=dict)


def filter_poles(frequency, response, top_hz=FIT_TOP, iterations=5):
    """b1 and b0 of the loaded filter's denominator s^2 + b1 s + b0, s in units of the clock rate.

    H (s^2 + b1 s + b0) = a1 s + a0 is solved by least squares over the band and its first
    octaves, each point weighted by the last denominator (Sanathanan-Koerner), so the fit
    resolves a resonance near the band that a many-pole fit spreads over clusters.
    """
    frequency = np.asarray(frequency, dtype=float)
    keep = frequency <= top_hz
    if np.count_nonzero(keep) < 8:
        raise ModelError(f"only {np.count_nonzero(keep)} points of the response below {top_hz:g} Hz")
    s = 2j * np.pi * frequency[keep] * PERIOD
    h = np.asarray(response)[keep]
    weight = 1 / np.abs(h * s * s)
    b1 = b0 = 0.0
    for _ in range(iterations):
        columns = np.column_stack([-h * s, -h, s, np.ones_like(s)]) * weight[:, None]
        target = h * s * s * weight
        matrix = np.vstack([columns.real, columns.imag])
        rhs = np.concatenate([target.real, target.imag])
        scale = np.linalg.norm(matrix, axis=0)
        solution, *_ = np.linalg.lstsq(matrix / scale, rhs, rcond=None)
        b1, b0, a1, a0 = solution / scale
        weight = 1 / np.abs(h * (s * s + b1 * s + b0))
    model = (a1 * s + a0) / (s * s + b1 * s + b0)
    relative = float(np.sqrt(np.mean(np.abs(model / h - 1) ** 2)))
    if relative > FIT_TOLERANCE:
        raise ModelError(f"a biquad misses the filter's response below {top_hz:g} Hz by {100 * relative:.2f} % rms")
    return float(b1), float(b0)


def filter_steps(a1, a0, b1, b0, tau, times):
    """Step responses at times of (a1 s + a0) / (s^2 + b1 s + b0) / (1 + s tau), s normalised to the clock."""
    denominator = np.polymul([1.0, b1, b0], [tau, 1.0])
    poles = np.roots(denominator)
    if np.any(np.abs(np.diff(np.sort_complex(poles))) < 1e-9):
        raise ModelError("the filter model has a repeated pole")
    derivative = np.polyder(denominator)
    times = np.asarray(times, dtype=float)
    value = np.zeros_like(times, dtype=complex)
    after = times > 0
    for pole in poles:
        residue = np.polyval([a1, a0], pole) / np.polyval(derivative, pole)
        if abs(pole) < 1e-12:
            raise ModelError("the filter model has a pole at DC")
        value[after] += residue / pole * np.expm1(pole * times[after])
    return value.real


def pulse_samples(a1, a0, b1, b0, tau, start, numbers):
    """Samples n of the response to a unit NRZ pulse from start to start + 1 (clock periods)."""
    times = np.asarray(numbers, dtype=float)
    return filter_steps(a1, a0, b1, b0, tau, times - start) - filter_steps(a1, a0, b1, b0, tau, times - start - 1)


def fit_filter(samples, b1, b0, start):
    """a1, a0 and tau of the filter model that best meet the measured pulse samples n = 1..9."""
    numbers = sorted(samples)
    measured = np.array([samples[n] for n in numbers])
    best = None
    for tau in TAU_GRID:
        basis = np.column_stack([pulse_samples(1.0, 0.0, b1, b0, tau, start, numbers),
                                 pulse_samples(0.0, 1.0, b1, b0, tau, start, numbers)])
        (a1, a0), *_ = np.linalg.lstsq(basis, measured, rcond=None)
        rms = float(np.sqrt(np.mean((basis @ [a1, a0] - measured) ** 2)))
        if best is None or rms < best.rms:
            best = Filter(float(a1), float(a0), b1, b0, float(tau), rms)
    if best.tau in (TAU_GRID[0], TAU_GRID[-1]):
        raise ModelError(f"the filter's lag fits at the end of its range ({best.tau:.3f} of a period)")
    best.samples = dict(zip(numbers, pulse_samples(best.a1, best.a0, b1, b0, best.tau, start, numbers)))
    return best


def figures(text, pattern):
    """Numbered figures name_k = value printed by a bench, as a list in k order."""
    found = {int(k): float(v) for k, v in re.findall(rf"^{pattern}_(\d+) = (\S+)", text, re.MULTILINE)}
    if sorted(found) != list(range(ELEMENTS)):
        raise ModelError(f"{pattern}_k printed for {sorted(found)}, not for 0 to {ELEMENTS - 1}")
    return [found[k] for k in range(ELEMENTS)]


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
    if not match:
        raise ModelError(f"{name} is not printed")
    try:
        return float(match.group(1))
    except ValueError:
        raise ModelError(f"{name} = {match.group(1)} is not a number") from None


def dac_units(text):
    """Feedback and ELD element values from dac_levels, normalised so that 15 nominal units make full scale."""
    feedback = figures(text, "i_fb")
    eld = figures(text, "i_eld")
    r1 = figure(text, "r1_ohm")
    units_fb = [ELEMENTS * current * 1e-6 * (r1 + INPUT_SOURCE) / HALF_FULL_SCALE for current in feedback]
    mean_eld = sum(eld) / ELEMENTS
    units_eld = [current / mean_eld for current in eld]
    if min(units_fb) <= 0 or min(units_eld) <= 0:
        raise ModelError("a DAC element has no current")
    return units_fb, units_eld


def comparator_offsets(text, span_mv):
    """Offsets of the 15 comparators in mV; a comparator clipped at the ramp's end is refused."""
    offsets = figures(text, "offset_mv")
    clipped = [k for k, value in enumerate(offsets) if abs(value) >= span_mv]
    if clipped:
        raise ModelError(f"comparators {clipped} did not switch inside the +-{span_mv} mV ramp")
    return offsets


def noise_split(blocks, total):
    """In-band input noise (V rms) split into the reference's share and the rest."""
    reference = sum(power for key, power in blocks if REFERENCE_BLOCKS.match(key))
    if total <= 0 or reference > total:
        raise ModelError("the noise ranking does not add up")
    return math.sqrt(total - reference), math.sqrt(reference)


def held_sample_rms(in_band_rms, fs=1 / PERIOD, band=BAND):
    """rms of a sample held for one clock period that puts in_band_rms of white noise in the band."""
    return in_band_rms * math.sqrt(fs / (2 * band))


def low_pass_pole(band=BAND, fs=1 / PERIOD):
    """Coefficient of the one-pole low-pass that limits the reference's noise to the band."""
    return 1 - math.exp(-2 * math.pi * band / fs)


def low_pass_rms(in_band_rms, pole, fs=1 / PERIOD, band=BAND, points=2000):
    """rms of the white samples that, through the one-pole low-pass, put in_band_rms in the band.

    The reference's noise multiplies the DAC output, whose quantization noise lies far out of
    band, so white samples would fold noise into the band that the circuit does not make.
    """
    frequency = (np.arange(points) + 0.5) * band / points
    z = np.exp(2j * np.pi * frequency / fs)
    gain2 = np.abs(pole / (1 - (1 - pole) / z)) ** 2
    in_band_share = 2 / fs * float(np.mean(gain2)) * band
    return in_band_rms / math.sqrt(in_band_share)


def parameter_lines(fit, filter_model, units_fb, units_eld, offsets_mv, noise_v, reference_v, seed,
                    comparator_delay_ns, dac_delay_ns):
    """Assignments read by model/modulator.sv."""
    reference_relative = reference_v / (INPUT_FULL_SCALE * NOISE_BENCH_WEIGHT)
    values = [("a1", filter_model.a1), ("a0", filter_model.a0), ("b1", filter_model.b1), ("b0", filter_model.b0),
              ("tau", filter_model.tau), ("k0", fit.k0), ("comparator_delay", comparator_delay_ns),
              ("dac_delay", dac_delay_ns), ("noise_rms", held_sample_rms(noise_v)),
              ("reference_pole", low_pass_pole()),
              ("reference_rms", low_pass_rms(reference_relative, low_pass_pole()))]
    lines = [f"    {name} = {value:.9g};" for name, value in values]
    lines.append(f"    seed = {int(seed)};")
    for k in range(ELEMENTS):
        lines.append(f"    offset[{k}] = {offsets_mv[k] * 1e-3 / QUANTIZER_FULL_SCALE:.9g};")
        lines.append(f"    unit_fb[{k}] = {units_fb[k]:.9g};")
        lines.append(f"    unit_eld[{k}] = {units_eld[k]:.9g};")
    return "\n".join(lines) + "\n"
