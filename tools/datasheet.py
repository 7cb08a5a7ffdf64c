#!/usr/bin/env python3
"""Datasheet curves from a sign-off run"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__:
    from . import boxcar, spectrum
else:
    import boxcar
    import spectrum

FS = 40e6
SETTLE_CYCLES = 512
SWEEP_SAMPLES = 16384
SWEEP_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -6, -3, -1)


class DatasheetError(Exception):
    pass


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def coherent_frequency(samples, target=100e3, fs=FS):
    bin_number = 2 * round((target * samples / fs - 1) / 2) + 1
    return bin_number * fs / samples


def read_codes(path, skip):
    try:
        codes = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if codes.size <= skip or np.any((codes < 0) | (codes > 15)):
        raise DatasheetError(f"{path}: too few codes or a code outside 0..15")
    return 2 * codes[skip:] / 15 - 1


def model_spectrum(run, output):
    """Spectrum of the model's -3 dBFS record at one corner."""
    record = run / "model_3dbfs.txt"
    codes = read_codes(record, 2 + SETTLE_CYCLES)
    result = spectrum.measure(codes, fs=FS, expected_hz=coherent_frequency(len(codes)))
    spectrum.plot_spectrum(result, output)
    print(f"datasheet: {output} from {record}: SNDR {result.sndr_db:.2f} dB")


def model_sweep(run, output):
    """SNDR against input amplitude, running the model compiled in the run folder."""
    if not (run / "model").exists():
        raise DatasheetError(f"{run} holds no compiled model")
    frequency = coherent_frequency(SWEEP_SAMPLES)
    points = []
    for amplitude in SWEEP_DBFS:
        record = f"sweep_{-amplitude}dbfs.txt"
        arguments = ["vvp", "-n", "model", f"+record={record}", f"+cycles={SETTLE_CYCLES + SWEEP_SAMPLES}",
                     f"+frequency={frequency!r}", f"+amplitude_dbfs={float(amplitude)!r}"]
        result = subprocess.run(arguments, cwd=run, capture_output=True, text=True)
        if result.returncode != 0 or "cycles written" not in result.stdout:
            raise DatasheetError(f"model run at {amplitude} dBFS failed: {result.stdout[-300:]}{result.stderr[-300:]}")
        codes = read_codes(run / record, 2 + SETTLE_CYCLES)
        sndr = spectrum.measure(codes, fs=FS, expected_hz=frequency).sndr_db
        print(f"datasheet: {amplitude} dBFS: SNDR {sndr:.2f} dB", flush=True)
        points.append((amplitude, sndr))
    points = np.array(points)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    axes.plot(points[:, 0], points[:, 1], "o-", markersize=3)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 625 kHz (dB)")
    axes.set_title(f"model, {run.name}: peak {points[:, 1].max():.1f} dB, "
                   f"dynamic range {spectrum.dynamic_range(points.tolist()):.1f} dB", fontsize="medium")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"datasheet: {output}")


def ota_loop(runs, output):
    """Loop gain and phase of the biquad's differential loop, one curve a corner."""
    plt = pyplot()
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    for run in runs:
        try:
            data = np.loadtxt(run / "ota_loop.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise DatasheetError(f"cannot read {run / 'ota_loop.txt'}: {error}") from None
        if data.shape[1] != 6:
            raise DatasheetError(f"{run / 'ota_loop.txt'}: {data.shape[1]} columns, expected 6")
        gain.semilogx(data[:, 0], data[:, 1], linewidth=0.8, label=run.name)
        phase.semilogx(data[:, 0], data[:, 3], linewidth=0.8, label=run.name)
    gain.axhline(0, color="black", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize="small")
    gain.grid(True, which="both", linewidth=0.3)
    phase.grid(True, which="both", linewidth=0.3)
    gain.set_title("biquad's differential loop, extracted core", fontsize="medium")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"datasheet: {output}")


def boxcars(run, output, vdd):
    """32-code boxcars of the transistor run, the model and the input over the same 128 cycles."""
    result = boxcar.boxcar_error(str(run / "mod_run.txt"), vdd=vdd, skip_cycles=2)
    model_codes = read_codes(run / "model_boxcar.txt", 2)
    window = np.ones(boxcar.BOXCAR) / boxcar.BOXCAR
    length = min(len(result.codes), len(model_codes))
    model_mean = np.convolve(model_codes[:length], window, "valid")
    cycles = np.arange(len(result.out_mean)) + 2 + boxcar.BOXCAR
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    axes.plot(cycles, result.in_mean, "k-", linewidth=1.0, label="input")
    axes.plot(cycles, result.out_mean, "o", markersize=2.5, label="transistors")
    axes.plot(cycles[: len(model_mean)], model_mean, "x", markersize=3, label="model")
    axes.set_xlabel("cycle at the window's end")
    axes.set_ylabel("32-code boxcar (full scale 1)")
    axes.set_title(f"{run.name}: transistors against the model, "
                   f"{boxcar.agreement(result.codes, model_codes):.2f} % rms", fontsize="medium")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"datasheet: {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run folder")
    parser.add_argument("spec", type=Path, help="the run's spec folder, build/signoff/limberbiquad/spec")
    parser.add_argument("--corner", default="ss_hot", help="model corner for the spectrum and sweep")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    model_run = args.spec / "model" / args.corner
    model_spectrum(model_run, args.out / "model_spectrum.png")
    model_sweep(model_run, args.out / "model_sndr_amplitude.png")
    ota_loop([args.spec / "ota_loop" / corner for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")],
             args.out / "ota_loop_gain.png")
    boxcars(args.spec / "mod_boxcar" / "tt", args.out / "boxcar_model_tt.png", 1.2)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, spectrum.SpectrumError, boxcar.BoxcarError) as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        sys.exit(1)
