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


def measured_denominator(samples, k1, k2):
    """Denominator of NTF(z) in powers of z^-1 from the loop's pulse samples p[1..N].

    Beyond the last sample the pulse response is taken as the fitted ramp k1 + k2 (n - 1), so
    the loop filter's sum closes as (1 - z^-1)^2 (1 + P(z)) with the ramp's tail in closed form.
    """
    if not samples or sorted(samples) != list(range(1, max(samples) + 1)):
        raise ValueError("pulse samples must be given for n = 1..N without gaps")
    values = np.array([float(samples[n]) for n in range(1, max(samples) + 1)])
    if not np.all(np.isfinite(values)) or not (np.isfinite(k1) and np.isfinite(k2)):
        raise ValueError("pulse samples and coefficients must be finite")
    count = len(values)

    # (1 - z^-1)^2 (1 + sum p_n z^-n)
    loop_sum = np.concatenate(([1.0], values, [0.0, 0.0]))
    denominator = np.convolve(loop_sum, [1.0, -2.0, 1.0])[: count + 3]

    # tail of the ramp from n = N + 1 on
    denominator[count + 1] += k1 + count * k2
    denominator[count + 2] -= k1 + (count - 1) * k2
    return denominator


def pole_radius(denominator):
    """Largest pole magnitude of an NTF whose denominator is given in powers of z^-1."""
    coefficients = np.trim_zeros(np.asarray(denominator, dtype=float), "b")
    if len(coefficients) < 2:
        return 0.0
    return float(np.max(np.abs(np.roots(coefficients))))


def peak_gain(denominator, points=8192):
    """Largest |NTF| over the unit circle, with the double zero at DC."""
    omega = np.linspace(0.0, np.pi, points)
    z_inv = np.exp(-1j * omega)
    denominator = np.asarray(denominator, dtype=float)
    return float(np.max(np.abs((1 - z_inv) ** 2 / np.polyval(denominator[::-1], z_inv))))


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
