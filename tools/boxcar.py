#!/usr/bin/env python3
"""Boxcar error of a modulator run"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

if __package__:
    from . import loop
else:
    import loop

BOXCAR = 32
COMPARATORS = 15
SAMPLE_PHASE = 3 / 8
DELAY_FREQUENCY = 100e3
PERIOD_TOLERANCE = 0.1
GAIN_MIN_SPAN = 0.1


class BoxcarError(Exception):
    pass


@dataclass
class BoxcarResult:
    err_pct: float
    cycles: int
    delay: float
    worst_cycle: int
    worst_time: float
    edge_times: np.ndarray
    codes: np.ndarray
    out_mean: np.ndarray
    in_mean: np.ndarray
    window_centre: np.ndarray
    err: np.ndarray
    time: np.ndarray
    x: np.ndarray
    gain: float
    offset: float


def default_delay(fs):
    return float(loop.signal_delay_cycles(DELAY_FREQUENCY, fs, loop.K1, loop.K2, loop.K0))


def column_name(raw):
    name = raw.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a dict of columns."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BoxcarError(f"cannot read {path}: {error.strerror}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise BoxcarError(f"{path}: file is empty")

    names = [column_name(field) for field in numbered[0][1]]
    if len(set(names)) != len(names):
        raise BoxcarError(f"{path}: repeated column names in the header")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise BoxcarError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BoxcarError(f"{path}:{number}: not a number in {' '.join(fields)[:80]!r}") from None
    if len(rows) < 2:
        raise BoxcarError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise BoxcarError(f"{path}:{numbered[row + 1][0]}: value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_edges(time, wave, threshold):
    index = np.nonzero((wave[:-1] < threshold) & (wave[1:] >= threshold))[0]
    before, after = wave[index], wave[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def cumulative_integral(time, wave):
    steps = np.diff(time) * (wave[1:] + wave[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def integral_at(time, wave, cumulative, instants):
    """Trapezoid integral of the piecewise-linear wave from time[0] to each instant."""
    index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, len(time) - 2)
    value = np.interp(instants, time, wave)
    return cumulative[index] + (instants - time[index]) * (wave[index] + value) / 2


def measure(columns, fs, vdd, full_scale, delay, skip_cycles=0, report=None):
    say = report or (lambda text: None)
    period = 1.0 / fs
    threshold = vdd / 2

    # Check columns
    douts = [f"dout{i}" for i in range(COMPARATORS)]
    missing = [name for name in ["time", "vip", "vin", "clk"] + douts if name not in columns]
    if missing:
        raise BoxcarError(f"missing column(s): {', '.join(missing)}")
    time = columns["time"]
    if np.any(np.diff(time) < 0):
        raise BoxcarError("time column is not increasing")

    # Find clock edges
    edges = rising_edges(time, columns["clk"], threshold)
    if len(edges) == 0:
        raise BoxcarError(f"no rising edge of clk through {threshold:.3f} V")
    intervals = np.diff(edges) / period
    if np.any(np.abs(intervals - 1) > PERIOD_TOLERANCE):
        worst = intervals[np.argmax(np.abs(intervals - 1))]
        raise BoxcarError(f"clock interval of {worst:.3f} periods does not match fs = {fs:g} Hz")
    say(f"boxcar: {len(edges)} rising clock edges")

    # Keep the cycles with a code and a whole input window
    first = min(skip_cycles, len(edges))
    covered = (edges + SAMPLE_PHASE * period <= time[-1]) & (edges - (delay - 0.5) * period <= time[-1])
    last = first + int(np.sum(covered[first:]))
    measured = edges[first:last]
    say(f"boxcar: skipped {first} cycles, dropped {len(edges) - last} at the end, {len(measured)} measured")
    if len(measured) < BOXCAR + 1:
        raise BoxcarError(f"{len(measured)} measured cycles, at least {BOXCAR + 1} are needed")

    # Sample the flash outputs
    sample_time = measured + SAMPLE_PHASE * period
    ones = sum((np.interp(sample_time, time, columns[name]) > threshold).astype(int) for name in douts)
    codes = 2.0 * ones / COMPARATORS - 1.0

    # Average the codes
    running = np.concatenate(([0.0], np.cumsum(codes)))
    out_mean = (running[BOXCAR:] - running[:-BOXCAR]) / BOXCAR

    # Average the input over the shifted windows
    x = (columns["vip"] - columns["vin"]) / full_scale
    start = measured[: len(measured) - BOXCAR + 1] - (delay + 0.5) * period
    end = measured[BOXCAR - 1 :] - (delay - 0.5) * period
    if start[0] < time[0]:
        raise BoxcarError(f"input window starts at {start[0] * 1e9:.3f} ns, before the record "
                          f"(delay {delay:.3f} cycles, skip {skip_cycles} cycles)")
    cumulative = cumulative_integral(time, x)
    in_mean = (integral_at(time, x, cumulative, end) - integral_at(time, x, cumulative, start)) / (end - start)
    say(f"boxcar: delay {delay:.4f} cycles, {len(out_mean)} boxcars of {BOXCAR} codes")

    # Pick the worst
    err = np.abs(out_mean - in_mean)
    worst = int(np.argmax(err))

    # Fit a line through the boxcar pairs
    # Gain needs the input boxcars to span a range; a near-DC record leaves it undefined.
    gain = offset = float("nan")
    if np.ptp(in_mean) >= GAIN_MIN_SPAN:
        gain, offset = (float(v) for v in np.polyfit(in_mean, out_mean, 1))
    return BoxcarResult(
        err_pct=float(100 * err[worst]),
        cycles=len(measured),
        delay=delay,
        worst_cycle=first + worst + BOXCAR - 1,
        worst_time=float(measured[worst + BOXCAR - 1]),
        edge_times=measured,
        codes=codes,
        out_mean=out_mean,
        in_mean=in_mean,
        window_centre=(start + end) / 2,
        err=err,
        time=time,
        x=x,
        gain=gain,
        offset=offset,
    )


def agreement(first_codes, second_codes):
    """rms difference of two runs' boxcars, cycle for cycle, in % of full scale.

    Both hold normalised codes (-1 to 1) from the same clock edge on; the longer is cut.
    """
    length = min(len(first_codes), len(second_codes))
    if length < BOXCAR + 1:
        raise BoxcarError(f"only {length} codes are common to the two runs, at least {BOXCAR + 1} are needed")
    window = np.ones(BOXCAR) / BOXCAR
    first = np.convolve(np.asarray(first_codes[:length], dtype=float), window, "valid")
    second = np.convolve(np.asarray(second_codes[:length], dtype=float), window, "valid")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise BoxcarError("a code is not finite")
    if np.max(np.abs(np.concatenate([first, second]))) > 1:
        raise BoxcarError("codes must be normalised to -1..1")
    return 100 * float(np.sqrt(np.mean((first - second) ** 2)))


def boxcar_error(path, fs=40e6, vdd=1.2, full_scale=0.5, delay=None, skip_cycles=0, report=None):
    """Measure the boxcar error of an ngspice wrdata file and return a BoxcarResult."""
    if not (fs > 0 and vdd > 0 and full_scale > 0 and skip_cycles >= 0):
        raise BoxcarError("fs, vdd and full scale must be positive and skip cycles not negative")
    if delay is None:
        delay = default_delay(fs)
    if not np.isfinite(delay):
        raise BoxcarError(f"delay must be finite, got {delay}")
    columns = read_wrdata(path)
    if report:
        points = len(next(iter(columns.values())))
        report(f"boxcar: read {points} points in {len(columns)} columns from {path}")
    return measure(columns, fs, vdd, full_scale, delay, skip_cycles, report)


def plot_boxcar(result, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    span = (result.time >= result.edge_times[0]) & (result.time <= result.edge_times[-1])
    boxcar_time = result.window_centre * 1e6
    axes.plot(result.time[span] * 1e6, result.x[span], color="0.7", linewidth=0.8, label="input")
    axes.plot(boxcar_time, result.in_mean, linewidth=1.0, label="input boxcar")
    axes.plot(boxcar_time, result.out_mean, linewidth=1.0, label="output boxcar")
    axes.set_xlabel("time, boxcars at their input window centre (us)")
    axes.set_ylabel("normalised to full scale")
    axes.set_title(f"boxcar error {result.err_pct:.3f} % of full scale")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="best", fontsize="small")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Boxcar error of a modulator transient")
    parser.add_argument("wrdata", help="ngspice wrdata file with time, vip, vin, clk, dout0..dout14")
    parser.add_argument("--fs", type=float, default=40e6, help="clock frequency in Hz")
    parser.add_argument("--vdd", type=float, default=1.2, help="logic supply, threshold at vdd/2")
    parser.add_argument("--full-scale", type=float, default=0.5, help="differential input in V that maps to +-1")
    parser.add_argument("--delay", type=float, default=None,
                        help="signal delay in cycles (default from the loop at 100 kHz)")
    parser.add_argument("--skip-cycles", type=int, default=0, help="clock cycles before the measurement")
    parser.add_argument("--png", help="write a plot of the input and the boxcars")
    args = parser.parse_args(argv)

    # Fail before the run if the plot cannot be made
    if args.png:
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            print("boxcar: error: --png needs matplotlib, which is not installed", file=sys.stderr)
            return 1

    try:
        result = boxcar_error(args.wrdata, args.fs, args.vdd, args.full_scale, args.delay,
                              args.skip_cycles, report=print)
    except BoxcarError as error:
        print(f"boxcar: error: {error}", file=sys.stderr)
        return 1

    print(f"boxcar: worst at cycle {result.worst_cycle} ({result.worst_time * 1e9:.2f} ns)")
    if not np.isfinite(result.gain):
        print(f"boxcar: error: the input boxcars span less than {GAIN_MIN_SPAN} of full scale, "
              "so no gain can be fitted", file=sys.stderr)
        return 1
    if args.png:
        plot_boxcar(result, args.png)
        print(f"boxcar: plot written to {args.png}")
    print(f"err_pct = {result.err_pct:.4f}")
    print(f"cycles = {result.cycles}")
    print(f"gain_err_pct = {100 * (result.gain - 1):.4f}")
    print(f"offset_pct = {100 * result.offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
