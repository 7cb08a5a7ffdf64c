#!/usr/bin/env python3
"""Synthetic modulator records"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loop  # noqa: E402

FS = 40e6
VDD = 1.2
VCM = 0.35
FULL_SCALE = 0.5
POINTS_PER_CYCLE = 8
EDGE_PHASE = 1 / 16
DECISION_PHASE = 0.12
THRESHOLDS = (2 * np.arange(15) - 14) / 15


def run_tool(name, *arguments):
    """Run tools/NAME.py as a command and return its completed process."""
    command = [sys.executable, str(Path(__file__).resolve().parent.parent / "tools" / f"{name}.py"),
               *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def printed_figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if not match:
        raise AssertionError(f"{name} not printed")
    return float(match.group(1))


def quantize(value):
    return 2 * np.count_nonzero(value > THRESHOLDS) / 15 - 1


def simulate(signal, cycles, k1=loop.K1, k2=loop.K2, k0=loop.K0, steps=16):
    """Run the continuous-time loop on signal(tau), tau in clock periods, sample n at tau = n."""
    step = 1.0 / steps
    first_half = np.arange(steps) < steps // 2
    integral1 = integral2 = 0.0
    previous = 0.0
    codes = np.empty(cycles)
    for n in range(cycles):
        # Quantize, with the ELD path holding the last code
        level = quantize(k1 * integral1 + k2 * integral2 - k0 * previous)
        codes[n] = level

        # Integrate one period, DAC switching at mid-period
        # The step areas and moments are exact for an error linear within a step.
        u = signal(n + step * np.arange(steps + 1))
        dac = np.where(first_half, previous, level)
        begin, finish = u[:-1] - dac, u[1:] - dac
        area = step * (begin + finish) / 2
        moment = step * step * (2 * begin + finish) / 6
        before = np.concatenate(([0.0], np.cumsum(area)[:-1]))
        integral2 += steps * step * integral1 + np.sum(before * step + moment)
        integral1 += np.sum(area)
        previous = level
    return codes


def sine(amplitude, frequency, phase=0.0):
    """Input as a function of record time in seconds."""
    return lambda t: amplitude * np.sin(2 * np.pi * frequency * t + phase)


def record(codes, x_of_time, length, fs=FS, vdd=VDD, invert_codes=False):
    """Waveforms over `length` periods, clock edge k at (k + 1/16) Ts deciding codes[k]."""
    period = 1.0 / fs
    time = np.arange(int(round(length * POINTS_PER_CYCLE)) + 1) * period / POINTS_PER_CYCLE
    phase = time / period
    edges = int(np.floor(length - EDGE_PHASE)) + 1
    if len(codes) < edges:
        raise ValueError(f"{edges} clock edges in the record but only {len(codes)} codes")

    # Clock with edges of Ts/8 centred on the crossings
    corners = []
    for k in range(edges + 1):
        edge = k + EDGE_PHASE
        corners += [(edge - 1 / 16, 0.0), (edge + 1 / 16, vdd), (edge + 7 / 16, vdd), (edge + 9 / 16, 0.0)]
    clk = np.interp(phase, *zip(*corners))

    # Flash outputs change a decision time after each edge
    decided = np.floor(phase - EDGE_PHASE - DECISION_PHASE).astype(int)
    ones = np.zeros(len(time), dtype=int)
    valid = decided >= 0
    ones[valid] = np.rint((codes[decided[valid]] + 1) * 15 / 2).astype(int)
    if invert_codes:
        ones[valid] = 15 - ones[valid]
    douts = [np.where(ones > i, vdd, 0.0) for i in range(15)]

    x = x_of_time(time)
    columns = [("time", time), ("vip", VCM + x * FULL_SCALE / 2), ("vin", VCM - x * FULL_SCALE / 2), ("clk", clk)]
    columns += [(f"dout{i}", douts[i]) for i in range(15)]
    return columns


def loop_codes(x_of_time, count, fs=FS):
    period = 1.0 / fs
    return simulate(lambda tau: x_of_time((tau + EDGE_PHASE) * period), count)


def write_wrdata(path, columns, wrap_names=True, drop=(), garble_line=None):
    names = [name if name == "time" or not wrap_names else f"v({name})" for name, _ in columns]
    keep = [i for i, (name, _) in enumerate(columns) if name not in drop]
    data = np.column_stack([columns[i][1] for i in keep])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{names[i]:<16}" for i in keep) + "\n")
        for row_number, row in enumerate(data):
            line = " " + " ".join(f"{value:<16.9e}" for value in row)
            if row_number == garble_line:
                line = line.replace("e", "x", 1)
            handle.write(line + "\n")


def make_sine_case(path, amplitude_db=-3.0, frequency=100e3, cycles=232, skip=2, phase=-np.pi / 2,
                   invert_codes=False, bumps=(), **write_options):
    """Write a sine run with `cycles` measured cycles after `skip` and return its codes.

    The record ends 1.8125 Ts after the last measured edge, so exactly `cycles` are
    measured for a signal delay from -1.3125 to -0.3125 cycles.
    """
    x_of_time = sine(10 ** (amplitude_db / 20), frequency, phase)
    codes = loop_codes(x_of_time, skip + cycles + 1)
    for first, length, levels in bumps:
        codes[first : first + length] += levels * 2 / 15
    if np.any(np.abs(codes) > 1 + 1e-9):
        raise ValueError("a planted bump drives the codes past full scale")
    columns = record(codes, x_of_time, skip + cycles - 1 + 1.875, invert_codes=invert_codes)
    write_wrdata(path, columns, **write_options)
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write synthetic modulator records in ngspice wrdata format")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    cases = {
        "sine_100k_232.txt": dict(),
        "sine_100k_128_phase0.txt": dict(cycles=128, phase=0.0),
        "sine_400k_160_phase0.txt": dict(frequency=400e3, cycles=160, phase=0.0),
    }
    for name, options in cases.items():
        print(f"synthetic: writing {folder / name}")
        make_sine_case(folder / name, **options)
    return 0


if __name__ == "__main__":
    sys.exit(main())
