#!/usr/bin/env python3
"""Normalised modulator loop"""

import argparse
import sys

import numpy as np

K1 = 1.66
K2 = 0.75
K0 = 0.74


def pulse_response(k1, k2, k0, count=10):
    n = np.arange(count, dtype=float)
    pulse = k1 + k2 * (n - 1)
    pulse[0] = 0.0
    if count > 1:
        pulse[1] = 0.5 * k1 + 0.125 * k2 + k0
    return pulse


def ntf_coefficients(k1, k2, k0):
    """Return (numerator, denominator) of NTF(z) in powers of z^-1."""
    a = 0.5 * k1 + 0.125 * k2 + k0
    numerator = np.array([1.0, -2.0, 1.0, 0.0])
    denominator = np.array([1.0, a - 2.0, 1.0 - 2.0 * a + k1 + k2, a - k1])
    return numerator, denominator


def ntf(f, fs, k1, k2, k0):
    numerator, denominator = ntf_coefficients(k1, k2, k0)
    z_inv = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / fs)
    return np.polyval(numerator[::-1], z_inv) / np.polyval(denominator[::-1], z_inv)


def loop_filter(f, fs, k1, k2):
    s = 2j * np.pi * np.asarray(f, dtype=float) / fs
    return k1 / s + k2 / s**2


def stf(f, fs, k1, k2, k0):
    return loop_filter(f, fs, k1, k2) * ntf(f, fs, k1, k2, k0)


def signal_delay_cycles(f, fs, k1, k2, k0):
    omega = 2 * np.pi * np.asarray(f, dtype=float) / fs
    return -np.angle(stf(f, fs, k1, k2, k0)) / omega


def measured_ntf(samples):
    """NTF of the loop from its pulse samples p[1..N], as (numerator, denominator, fit_rms).

    The loop filter is taken as second order: beyond n = 3 its samples obey
    p[n] + a1 p[n-1] + a2 p[n-2] = 0, with a1 and a2 fitted by least squares over n = 4..N.
    Samples 1 to 3 carry the direct path, the OTA's delay and the DAC's half-cycle pulse and are
    taken as they are. With A(z) = 1 + a1 z^-1 + a2 z^-2 and the loop L(z) = B(z)/A(z), the NTF
    is A / (A + B). fit_rms is the rms of the recursion's residual over the rms of the samples.
    """
    if not samples or sorted(samples) != list(range(1, max(samples) + 1)):
        raise ValueError("pulse samples must be given for n = 1..N without gaps")
    values = np.array([float(samples[n]) for n in range(1, max(samples) + 1)])
    if len(values) < 6:
        raise ValueError(f"need at least 6 pulse samples, got {len(values)}")
    if not np.all(np.isfinite(values)):
        raise ValueError("pulse samples must be finite")

    # filter poles from the tail
    previous = np.column_stack([values[2:-1], values[1:-2]])
    (a1, a2), *_ = np.linalg.lstsq(previous, -values[3:], rcond=None)
    residual = values[3:] + a1 * values[2:-1] + a2 * values[1:-2]
    fit_rms = float(np.sqrt(np.mean(residual**2) / np.mean(values**2)))

    # loop numerator from the first three samples
    filter_denominator = np.array([1.0, a1, a2])
    numerator = np.convolve(filter_denominator, np.concatenate(([0.0], values[:3])))[:4]
    denominator = np.concatenate((filter_denominator, [0.0])) + numerator
    return filter_denominator, denominator, fit_rms


def pole_radius(denominator):
    """Largest pole magnitude of an NTF whose denominator is given in powers of z^-1."""
    coefficients = np.trim_zeros(np.asarray(denominator, dtype=float), "b")
    if len(coefficients) < 2:
        return 0.0
    return float(np.max(np.abs(np.roots(coefficients))))


def peak_gain(numerator, denominator, points=8192):
    """Largest |NTF| over the unit circle."""
    omega = np.linspace(0.0, np.pi, points)
    z_inv = np.exp(-1j * omega)
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    return float(np.max(np.abs(np.polyval(numerator[::-1], z_inv) / np.polyval(denominator[::-1], z_inv))))


def zero_frequency(numerator, fs):
    """Frequency of the NTF's zeros, 0 for real ones."""
    return float(np.max(np.abs(np.angle(np.roots(numerator))))) * fs / (2 * np.pi)


def main(argv=None):
    parser = argparse.ArgumentParser(description="NTF, STF and signal delay of the normalised loop")
    parser.add_argument("--k1", type=float, default=K1)
    parser.add_argument("--k2", type=float, default=K2)
    parser.add_argument("--k0", type=float, default=K0)
    parser.add_argument("--fs", type=float, default=40e6)
    parser.add_argument("--freq", type=float, default=100e3, help="signal frequency in Hz")
    args = parser.parse_args(argv)

    if not (args.fs > 0 and 0 < args.freq < args.fs / 2):
        parser.error("need fs > 0 and 0 < freq < fs/2")

    _, denominator = ntf_coefficients(args.k1, args.k2, args.k0)
    terms = " ".join(f"{c:+.4f}" for c in denominator)
    print(f"ntf_den = {terms}")
    print(f"ntf_oob_gain = {abs(ntf(args.fs / 2, args.fs, args.k1, args.k2, args.k0)):.4f}")
    response = stf(args.freq, args.fs, args.k1, args.k2, args.k0)
    print(f"stf_db = {20 * np.log10(abs(response)):.4f}")
    print(f"delay_cycles = {signal_delay_cycles(args.freq, args.fs, args.k1, args.k2, args.k0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
