#!/usr/bin/env python3
"""Spectrum of a modulator output record"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

FS = 40e6
BAND = 625e3
LEVELS = 16
MIN_SAMPLES = 256
FULL_SCALE_POWER = 0.5
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4
SIGNAL_BINS = 8
MIN_NOISE_BINS = 16
HARMONICS = (2, 3, 4, 5)
DETECTION_DB = 10.0
FREQUENCY_TOLERANCE_BINS = 3
RANGE_TOLERANCE = 1e-9


class SpectrumError(Exception):
    pass


@dataclass
class SpectrumResult:
    sndr_db: float
    sfdr_db: float
    snr_db: float
    signal_dbfs: float
    signal_hz: float
    signal_bin: int
    signal_power: float
    noise_distortion_power: float
    noise_power: float
    spur_hz: float
    spur_dbfs: float
    samples: int
    fs: float
    band: float
    bin_hz: float
    band_bins: int
    frequency: np.ndarray
    power: np.ndarray
    noise_bandwidth_bins: float


def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def read_record(path, integer_codes=False):
    """Read one sample a line, normalised codes in -1..+1 or, with integer_codes, codes 0..15."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None

    values = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number in {text[:80]!r}") from None
        if not math.isfinite(value):
            raise SpectrumError(f"{path}:{number}: value is not finite")

        # Check the range of the chosen format
        if integer_codes:
            if value != round(value) or not 0 <= value <= LEVELS - 1:
                raise SpectrumError(f"{path}:{number}: {text!r} is not an integer code 0..{LEVELS - 1}")
        elif abs(value) > 1 + RANGE_TOLERANCE:
            raise SpectrumError(f"{path}:{number}: {text!r} is outside -1..+1 "
                                "(integer codes need --integer-codes)")
        values.append(value)
    if not values:
        raise SpectrumError(f"{path}: no samples")

    samples = np.array(values)
    if integer_codes:
        samples = 2 * samples / (LEVELS - 1) - 1
    return samples


def aliased(frequency, fs):
    folded = math.fmod(frequency, fs)
    return fs - folded if folded > fs / 2 else folded


def measure(samples, fs=FS, band=BAND, expected_hz=None, report=None):
    """Measure SNDR, SFDR and SNR of normalised codes (a full-scale sine has amplitude 1)."""
    say = report or (lambda text: None)

    # Check the record
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise SpectrumError(f"record must be one-dimensional, got shape {x.shape}")
    if len(x) < MIN_SAMPLES:
        raise SpectrumError(f"{len(x)} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(x)):
        raise SpectrumError(f"sample {int(np.nonzero(~np.isfinite(x))[0][0])} is not finite")
    if not (fs > 0 and 0 < band <= fs / 2):
        raise SpectrumError(f"need fs > 0 and 0 < band <= fs/2, got fs = {fs:g}, band = {band:g}")
    count = len(x)
    bin_hz = fs / count
    band_bins = int(math.floor(band / bin_hz + 1e-9))
    if band_bins - LOBE_BINS - (2 * SIGNAL_BINS + 1) < MIN_NOISE_BINS:
        raise SpectrumError(f"the band holds only {band_bins} bins of {bin_hz:.1f} Hz, "
                            "so the record is too short")

    # Window and scale to power per bin
    # The scale makes the bins of a tone or of white noise sum to their power.
    window = blackman_harris(count)
    spectrum = np.fft.rfft((x - x.mean()) * window)
    power = 2 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    noise_bandwidth = count * np.sum(window ** 2) / np.sum(window) ** 2
    say(f"spectrum: {count} samples, {bin_hz:.1f} Hz bins, {band_bins} bins up to {band:g} Hz")
    if not np.any(power[1:band_bins + 1] > 0):
        raise SpectrumError("no power in the band, the record is constant")

    # Find the signal
    first = LOBE_BINS + 1
    peak = first + int(np.argmax(power[first:band_bins + 1]))
    if peak <= 2 * LOBE_BINS:
        raise SpectrumError(f"peak at bin {peak} overlaps the DC bins, so the record is too short")
    lobe = slice(peak - LOBE_BINS, peak + LOBE_BINS + 1)
    signal_hz = float(np.sum(np.arange(count // 2 + 1)[lobe] * power[lobe]) / np.sum(power[lobe]) * bin_hz)

    # Sum the signal over its main lobe and first sidelobes
    # A tone between bins leaks -86 dBc past the main lobe and -91 dBc past eight bins.
    low = max(first, peak - SIGNAL_BINS)
    high = min(len(power) - 1, peak + SIGNAL_BINS)
    signal = float(np.sum(power[low:high + 1]))

    # Mark the bins
    bins = np.arange(band_bins + 1)
    in_band = bins >= 1
    excluded = (bins < first) | ((bins >= low) & (bins <= high))
    harmonic = np.zeros(band_bins + 1, dtype=bool)
    for order in HARMONICS:
        centre = int(round(aliased(order * signal_hz, fs) / bin_hz))
        if first <= centre <= band_bins:
            harmonic |= np.abs(bins - centre) <= LOBE_BINS
    harmonic &= ~excluded
    noise_bins = in_band & ~excluded & ~harmonic
    if np.count_nonzero(noise_bins) < MIN_NOISE_BINS:
        raise SpectrumError(f"{np.count_nonzero(noise_bins)} noise bins left in the band, "
                            f"at least {MIN_NOISE_BINS} are needed")

    # Fill the excluded bins with the mean noise density
    # Dropping them would bias the noise low by their share of the band.
    density = float(np.mean(power[:band_bins + 1][noise_bins]))
    noise_distortion = (float(np.sum(power[:band_bins + 1][in_band & ~excluded]))
                        + density * np.count_nonzero(in_band & excluded))
    noise = density * band_bins
    if not (noise_distortion > 0 and noise > 0):
        raise SpectrumError("no noise in the band, so no ratio can be formed")

    # Check the signal stands above the noise
    floor = density * (high - low + 1)
    if signal < floor * 10 ** (DETECTION_DB / 10):
        raise SpectrumError(f"no signal above noise: the peak at {signal_hz:.1f} Hz is "
                            f"{10 * math.log10(signal / floor):.1f} dB above the noise in its bins")
    if expected_hz is not None and abs(signal_hz - expected_hz) > FREQUENCY_TOLERANCE_BINS * bin_hz:
        raise SpectrumError(f"signal found at {signal_hz:.1f} Hz, more than {FREQUENCY_TOLERANCE_BINS} "
                            f"bins from the expected {expected_hz:.1f} Hz")

    # Find the largest spur over its main lobe
    allowed = in_band & ~excluded
    lobe_sums = np.convolve(np.where(allowed, power[:band_bins + 1], 0.0), np.ones(2 * LOBE_BINS + 1), "same")
    lobe_sums[~allowed] = 0.0
    spur_bin = int(np.argmax(lobe_sums))
    spur = float(lobe_sums[spur_bin])
    if spur <= 0:
        raise SpectrumError("no power in the band outside the signal, so no spur can be found")

    result = SpectrumResult(
        sndr_db=10 * math.log10(signal / noise_distortion),
        sfdr_db=10 * math.log10(signal / spur),
        snr_db=10 * math.log10(signal / noise),
        signal_dbfs=10 * math.log10(signal / FULL_SCALE_POWER),
        signal_hz=signal_hz,
        signal_bin=peak,
        signal_power=signal,
        noise_distortion_power=noise_distortion,
        noise_power=noise,
        spur_hz=spur_bin * bin_hz,
        spur_dbfs=10 * math.log10(spur / FULL_SCALE_POWER),
        samples=count,
        fs=fs,
        band=band,
        bin_hz=bin_hz,
        band_bins=band_bins,
        frequency=np.arange(len(power)) * bin_hz,
        power=power,
        noise_bandwidth_bins=float(noise_bandwidth),
    )
    say(f"spectrum: signal at {signal_hz:.1f} Hz (bin {peak}), {result.signal_dbfs:.2f} dBFS")
    say(f"spectrum: largest spur at {result.spur_hz:.1f} Hz, {result.spur_dbfs:.2f} dBFS")
    return result


def measure_record(path, fs=FS, band=BAND, expected_hz=None, integer_codes=False, report=None):
    """Read a record file and measure it, see read_record and measure."""
    samples = read_record(path, integer_codes)
    if report:
        report(f"spectrum: read {len(samples)} samples from {path}")
    return measure(samples, fs, band, expected_hz, report)


def dynamic_range(points, fit_below_dbfs=-20.0):
    """DR in dB is minus the input (dBFS) where a slope-1 line through the (input dBFS, SNDR dB) points at or below fit_below_dbfs reaches 0 dB SNDR."""
    pairs = np.asarray(points, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2 or len(pairs) == 0:
        raise SpectrumError("dynamic range needs a list of (input dBFS, SNDR dB) pairs")
    if not np.all(np.isfinite(pairs)):
        raise SpectrumError("dynamic range points must be finite")
    amplitude, sndr = pairs[:, 0], pairs[:, 1]
    low = amplitude <= fit_below_dbfs
    if not np.any(low):
        raise SpectrumError(f"no point at or below {fit_below_dbfs:g} dBFS to extrapolate from")
    return float(np.mean(sndr[low] - amplitude[low]))


def plot_spectrum(result, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Scale the bins so a tone's peak reads its power
    shown = slice(1, len(result.power))
    level = result.power[shown] * result.noise_bandwidth_bins / FULL_SCALE_POWER
    dbfs = 10 * np.log10(np.maximum(level, 1e-30))

    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    axes.semilogx(result.frequency[shown], dbfs, linewidth=0.6)
    axes.axvline(result.band, color="tab:red", linestyle="--", linewidth=0.8, label="band edge")
    axes.set_xlim(result.frequency[1], result.fs / 2)
    axes.set_ylim(max(np.min(dbfs), -200) - 5, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"dBFS ({result.noise_bandwidth_bins * result.bin_hz:.0f} Hz noise bandwidth)")
    axes.set_title(f"SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB, "
                   f"{result.signal_dbfs:.1f} dBFS at {result.signal_hz / 1e3:.1f} kHz", fontsize="medium")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and SNR of a modulator output record")
    parser.add_argument("record", help="text file, one normalised code (-1..+1) a line")
    parser.add_argument("--fs", type=float, default=FS, help="sampling rate in Hz")
    parser.add_argument("--band", type=float, default=BAND, help="band edge in Hz")
    parser.add_argument("--expected", type=float, default=None,
                        help=f"signal frequency in Hz, fail if the peak is more than "
                             f"{FREQUENCY_TOLERANCE_BINS} bins away")
    parser.add_argument("--integer-codes", action="store_true",
                        help=f"read integer codes 0..{LEVELS - 1} instead of normalised codes")
    parser.add_argument("--png", help="write a plot of the spectrum")
    args = parser.parse_args(argv)

    # Fail before the run if the plot cannot be made
    if args.png:
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            print("spectrum: error: --png needs matplotlib, which is not installed", file=sys.stderr)
            return 1

    try:
        result = measure_record(args.record, args.fs, args.band, args.expected, args.integer_codes,
                                report=print)
    except SpectrumError as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 1

    if args.png:
        plot_spectrum(result, args.png)
        print(f"spectrum: plot written to {args.png}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"snr_db = {result.snr_db:.3f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"signal_hz = {result.signal_hz:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
