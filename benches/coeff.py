#!/usr/bin/env python3
"""Trim search and loop coefficient fit on the transistor biquad"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import coeff  # noqa: E402
import loop  # noqa: E402

PERIOD = 25e-9
PULSE_CYCLE = 4
QUANTIZER_FULL_SCALE = 0.3
PULSE_STEP = 2 / 15


def run_code(code, header, netlist, folder):
    """Simulate the pulse response at one trim code and return l[n] for n = 1..9."""
    body = (ROOT / "benches" / "coeff.spice").read_text()
    body = body.replace("$ROOT", str(ROOT))
    body = body.replace(".param code=7", f".param code={code}")
    title, rest = body.split("\n", 1)
    deck = folder / f"coeff_{code}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")

    # run ngspice in its own folder
    work = folder / f"code_{code}"
    work.mkdir(exist_ok=True)
    log = work / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "aborted" in text:
        raise RuntimeError(f"ngspice failed at code {code}, see {log}")

    # sample at the comparator clock's rising edges
    data = np.loadtxt(work / "pulse.txt")
    time, diff, ckq = data[:, 0], data[:, 1], data[:, 3]
    half = 0.5 * float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    above = ckq > half
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    edges = [time[i] + (half - ckq[i]) * (time[i + 1] - time[i]) / (ckq[i + 1] - ckq[i]) for i in rising]
    start = int(np.argmin(np.abs(np.array(edges) - PULSE_CYCLE * PERIOD)))
    if start + 10 > len(edges):
        raise RuntimeError(f"only {len(edges)} clock edges at code {code}")
    values = np.interp(edges[start:start + 10], time, diff)

    # normalise: the DAC's feedback is negative, so the response falls
    response = -(values - values[0]) / QUANTIZER_FULL_SCALE / PULSE_STEP
    return {n: float(response[n]) for n in range(1, 10)}


def error(k1, k2):
    return max(abs(k1 / loop.K1 - 1), abs(k2 / loop.K2 - 1))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fits = {}

    def measure(code):
        if code not in fits:
            samples = run_code(code, header, netlist, folder)
            k1, k2, rms = coeff.fit_pulse(samples)
            fits[code] = (k1, k2)
            print(f"code {code}: l1 = {samples[1]:.4f}, k1 = {k1:.4f}, k2 = {k2:.4f}, rms {rms:.2e}", flush=True)
        return fits[code]

    # search the bits from the top: more capacitance (higher code) lowers k2
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if measure(trial)[1] > loop.K2:
            code = trial

    # take the better of the two codes that straddle the target
    candidates = [code] + ([code + 1] if code < 15 else [])
    best = min(candidates, key=lambda c: error(*measure(c)))
    k1, k2 = measure(best)
    print(f"k1 = {k1:.4f}")
    print(f"k2 = {k2:.4f}")
    print(f"code = {best}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as failure:
        print(f"coeff: {failure}", file=sys.stderr)
        sys.exit(1)
