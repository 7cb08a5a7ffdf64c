#!/usr/bin/env python3
"""Trim search and loop coefficients on the transistor biquad"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import coeff  # noqa: E402
import loop  # noqa: E402
import trim  # noqa: E402

PULSE_CYCLE = 4


def run_transient(code, header, netlist, folder):
    """Simulate the DAC pulse at one code and return the loop's samples p[n], n = 1..9."""
    body = (ROOT / "benches" / "coeff.spice").read_text().replace("$ROOT", str(ROOT))
    if ".param code=7" not in body:
        raise RuntimeError("benches/coeff.spice has no '.param code=7'")
    body = body.replace(".param code=7", f".param code={code}")
    title, rest = body.split("\n", 1)
    work = folder / "transient"
    work.mkdir(exist_ok=True)

    # start from the operating point of the supply ramp
    deck = trim.started_deck(f"{title}\n.include {header}\n.include {netlist}\n{rest}", work, "coeff",
                             float(os.environ["SIGNOFF_VDD"]))

    log = work / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                env=trim.ONE_THREAD)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or trim.NGSPICE_FAILURES.search(text):
        raise RuntimeError(f"ngspice failed at code {code}, see {log}")

    # sample at the comparator clock's rising edges
    data = np.loadtxt(work / "pulse.txt")
    time, diff, ckq = data[:, 0], data[:, 1], data[:, 3]
    half = 0.5 * float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    above = ckq > half
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    edges = [time[i] + (half - ckq[i]) * (time[i + 1] - time[i]) / (ckq[i + 1] - ckq[i]) for i in rising]
    start = int(np.argmin(np.abs(np.array(edges) - PULSE_CYCLE * trim.PERIOD)))
    if start + 10 > len(edges):
        raise RuntimeError(f"only {len(edges)} clock edges at code {code}")
    values = np.interp(edges[start:start + 10], time, diff)

    # normalise: the DAC's feedback is negative, so the response falls
    response = -(values - values[0]) / trim.QUANTIZER_FULL_SCALE / trim.UNIT_STEP
    return {n: float(response[n]) for n in trim.SAMPLES}


def print_loop(prefix, samples):
    numerator, denominator, fit_rms = loop.measured_ntf(samples)
    print(f"{prefix}pole_radius = {loop.pole_radius(denominator):.4f}")
    print(f"{prefix}ntf_peak = {loop.peak_gain(numerator, denominator):.4f}")
    print(f"{prefix}ntf_zero_khz = {loop.zero_frequency(numerator, 1 / trim.PERIOD) / 1e3:.1f}")
    print(f"{prefix}loop_fit_rms = {fit_rms:.2e}")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # pick the code from the small-signal response
    best = trim.pick_code_from_environment(folder)
    print(f"code = {best.code}")
    print(f"k1_small = {best.k1:.4f}")
    print(f"k2_small = {best.k2:.4f}")
    print(f"l1 = {best.l1:.4f}")
    print(f"k0 = {best.k0:.4f}")
    print(f"first_small = {best.loop_samples[1]:.4f}")
    print("coeff: small-signal samples " + " ".join(f"{best.loop_samples[n]:.4f}" for n in trim.SAMPLES))
    print_loop("small_", best.loop_samples)

    # confirm it with one transient of the loop's pulse
    samples = run_transient(best.code, header, netlist, folder)
    k1, k2, rms = coeff.fit_pulse(samples)
    print("coeff: transient samples " + " ".join(f"{samples[n]:.4f}" for n in trim.SAMPLES))
    print(f"coeff: transient fit rms {rms:.2e}")
    print(f"k1 = {k1:.4f}")
    print(f"k2 = {k2:.4f}")
    print(f"first = {samples[1]:.4f}")
    print_loop("", samples)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, trim.TrimError, ValueError, KeyError, OSError) as failure:
        print(f"coeff: {failure}", file=sys.stderr)
        sys.exit(1)
