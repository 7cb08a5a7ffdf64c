#!/usr/bin/env python3
"""Loop coefficient fit"""

import argparse
import math
import sys

import numpy as np

FIT_SAMPLES = range(2, 10)


def fit_pulse(samples_by_n):
    """Fit l[n] = k1 + k2 (n - 1) over n = 2..9 and return (k1, k2, rms residual)."""
    missing = [n for n in FIT_SAMPLES if n not in samples_by_n]
    if missing:
        raise ValueError(f"pulse samples missing for n = {', '.join(str(n) for n in missing)}")

    n = np.array(FIT_SAMPLES, dtype=float)
    values = np.array([float(samples_by_n[int(k)]) for k in FIT_SAMPLES])
    if not np.all(np.isfinite(values)):
        raise ValueError("pulse samples must be finite")

    design = np.column_stack([np.ones_like(n), n - 1])
    (k1, k2), *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = values - design @ np.array([k1, k2])
    return float(k1), float(k2), float(np.sqrt(np.mean(residual**2)))


def read_samples(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None

    samples = {}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected two columns (n, value), got {len(fields)}")
        try:
            n_value = float(fields[0])
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
        if not (math.isfinite(n_value) and n_value == int(n_value)):
            raise ValueError(f"{path}:{number}: n must be an integer, got {fields[0]}")
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value is not finite")
        n = int(n_value)
        if n in samples:
            raise ValueError(f"{path}:{number}: n = {n} given twice")
        samples[n] = value
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit k1 and k2 to the sampled loop pulse response")
    parser.add_argument("samples", help="text file with two columns: n and the pulse sample")
    args = parser.parse_args(argv)

    try:
        samples = read_samples(args.samples)
        print(f"coeff: read {len(samples)} samples from {args.samples}")
        k1, k2, rms = fit_pulse(samples)
    except ValueError as error:
        print(f"coeff: error: {error}", file=sys.stderr)
        return 1

    print(f"coeff: fitted n = {FIT_SAMPLES.start}..{FIT_SAMPLES.stop - 1}, rms residual {rms:.3e}")
    print(f"k1 = {k1:.6f}")
    print(f"k2 = {k2:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
