#!/usr/bin/env python3
"""Averaging logic in the transistor modulator"""

import argparse
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__:
    from . import boxcar
else:
    import boxcar

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/dwa.sv", "rtl/dwa_cosim.sv")
COMPILED = "dwa_cosim"
ELEMENTS = 15
PERIOD = 25e-9


class CosimError(Exception):
    pass


@dataclass
class HalfCycle:
    cycles: int
    moved: int
    decision_ns: float
    settle_ns: float
    margin_ns: float
    count_errors: int


def compile_logic(folder):
    """Compile the averaging logic for d_cosim into the run folder; sim_args names the result."""
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not installed")
    command = ["iverilog", "-g2012", "-o", str(Path(folder) / COMPILED)] + [str(ROOT / name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CosimError(f"iverilog failed: {result.stderr.strip()}")
    return Path(folder) / COMPILED


def crossings(time, wave, threshold):
    """Times at which wave crosses threshold either way, interpolated."""
    above = wave > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def half_cycle(columns, vddd, skip_cycles=2):
    """Worst times inside the half cycle, from ckq's rising edge to the DAC's capture (ckd rising)."""
    try:
        time = columns["time"]
        ckq = columns["xmod.ckq"]
        ckd = columns["xmod.ckd"]
        dout = [columns[f"dout{k}"] for k in range(ELEMENTS)]
        sel = [columns[f"xmod.sel{k}"] for k in range(ELEMENTS)]
    except KeyError as missing:
        raise CosimError(f"the timing record has no column {missing}") from None
    threshold = vddd / 2
    clock_edges = boxcar.rising_edges(time, ckq, threshold)
    capture_edges = boxcar.rising_edges(time, ckd, threshold)
    if len(clock_edges) < skip_cycles + 3:
        raise CosimError(f"only {len(clock_edges)} clock edges in the timing record")
    dout_edges = np.sort(np.concatenate([crossings(time, wave, threshold) for wave in dout]))
    sel_edges = np.sort(np.concatenate([crossings(time, wave, threshold) for wave in sel]))

    decision, settle, margin = [], [], []
    moved = count_errors = 0
    cycles = 0
    for start in clock_edges[skip_cycles:-1]:
        later = capture_edges[capture_edges > start]
        if len(later) == 0 or later[0] - start > PERIOD:
            continue
        capture = later[0]
        cycles += 1

        # last dout and sel edges before the capture
        window = (dout_edges > start) & (dout_edges < capture)
        if window.any():
            decision.append(dout_edges[window][-1] - start)
        window = (sel_edges > start) & (sel_edges < capture)
        if window.any():
            moved += 1
            settle.append(sel_edges[window][-1] - start)
            margin.append(capture - sel_edges[window][-1])

        # the DAC takes as many units as the code has ones
        ones_dout = sum(int(np.interp(capture, time, wave) > threshold) for wave in dout)
        ones_sel = sum(int(np.interp(capture, time, wave) > threshold) for wave in sel)
        count_errors += ones_dout != ones_sel
    if moved == 0:
        raise CosimError("sel never moved after the reset: the averaging logic did not run")
    return HalfCycle(cycles, moved, 1e9 * max(decision, default=float("nan")), 1e9 * max(settle),
                     1e9 * min(margin), count_errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Times inside the half cycle of a modulator run")
    parser.add_argument("record", help="wrdata file with ckq, ckd, dout and sel")
    parser.add_argument("--vddd", type=float, default=1.2)
    args = parser.parse_args(argv)
    result = half_cycle(boxcar.read_wrdata(args.record), args.vddd)
    print(f"half cycle: {result.cycles} cycles, sel moved in {result.moved}")
    print(f"decision_ns = {result.decision_ns:.3f}")
    print(f"sel_settle_ns = {result.settle_ns:.3f}")
    print(f"sel_margin_ns = {result.margin_ns:.3f}")
    print(f"sel_count_errors = {result.count_errors}")


if __name__ == "__main__":
    try:
        main()
    except (CosimError, boxcar.BoxcarError, OSError) as failure:
        print(f"cosim: {failure}", file=sys.stderr)
        sys.exit(1)
