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
