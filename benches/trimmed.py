#!/usr/bin/env python3
"""Deck at the corner's trim code"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import boxcar  # noqa: E402
import cosim  # noqa: E402
import noise_rank  # noqa: E402
import trim  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CODE = re.compile(r"^(\.param\b[^\n]*?)\bcode=7\b", re.MULTILINE)
FAILURES = re.compile(r"^Error|aborted|Timestep too small|failed|Transient op", re.MULTILINE | re.IGNORECASE)


def write_deck(source, code, header, netlist, folder, seeded, steps=None):
    body = source.read_text().replace("$ROOT", str(ROOT))
    body, count = CODE.subn(rf"\g<1>code={code}", body)
    if count != 1:
        raise RuntimeError(f"{source} has {count} '.param ... code=7' lines, not one")
    title, rest = body.split("\n", 1)

    # start from the trim search's operating point where the deck holds the same state, else ramp
    seeds = folder / "trim" / "operating_point.txt" if seeded else None
    print(f"trimmed: solving the operating point of {source.name}", flush=True)
    return trim.started_deck(f"{title}\n.include {header}\n.include {netlist}\n{rest}", folder, source.stem,
                             float(os.environ["SIGNOFF_VDD"]), seeds=seeds, steps=steps)


def figures(text):
    lines = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            lines.append(f"{match.group(1)} = {match.group(2)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a deck at the trim code that this corner's search picks")
    parser.add_argument("deck", type=Path, nargs="+", help="decks run one after the other at the code")
    parser.add_argument("--boxcar", action="store_true",
                        help="measure the boxcar error and gain of the run's mod_run.txt")
    parser.add_argument("--seeded", action="store_true",
                        help="solve each deck's operating point by Newton from the trim search's")
    parser.add_argument("--timing", action="store_true",
                        help="measure the half cycle from ckq's edge to the DAC's capture in mod_timing.txt")
    parser.add_argument("--rank", action="store_true",
                        help="rank the in-band noise of the run's noise_devices.raw by device")
    args = parser.parse_args(argv)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # pick the code
    best = trim.pick_code_from_environment(folder)
    print(f"code = {best.code}", flush=True)

    # run each deck at that code, with the averaging logic compiled where a deck co-simulates it
    printed = {}
    for source in args.deck:
        if "d_cosim" in (ROOT / source).read_text():
            print(f"trimmed: compiling the averaging logic into {folder}", flush=True)
            cosim.compile_logic(folder)
        deck = write_deck(ROOT / source, best.code, header, netlist, folder, args.seeded)
        log = folder / f"{deck.stem}.log"
        print(f"trimmed: running {deck.name}", flush=True)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    env=trim.ONE_THREAD)
        text = log.read_text(errors="replace")
        failure = FAILURES.search(text)
        if result.returncode != 0 or failure:
            reason = failure.group(0) if failure else f"exit code {result.returncode}"
            raise RuntimeError(f"ngspice run of {deck.name} failed ({reason}), see {log}")
        for line in figures(text):
            name = line.split(" = ")[0]
            if name in printed:
                raise RuntimeError(f"{name} is printed by both {printed[name]} and {deck.name}")
            printed[name] = deck.name
            print(line)

    # rank the noise by device
    if args.rank:
        ranking, total = noise_rank.rank(*noise_rank.read_ascii_raw(folder / "noise_devices.raw"))
        print(f"noise by block, of {math.sqrt(total) * 1e6:.2f} uV in band:")
        for key, power in noise_rank.blocks(ranking):
            if power > 0.001 * total:
                print(f"  {key:32s} {math.sqrt(power) * 1e6:8.2f} uV {100 * power / total:6.1f} %")
        print("noise by device:")
        for path, power in ranking[:25]:
            print(f"  {path:32s} {math.sqrt(power) * 1e6:8.2f} uV {100 * power / total:6.1f} %")

    # time the comparators, the averaging logic and the DAC inside the half cycle
    if args.timing:
        vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
        timing = cosim.half_cycle(boxcar.read_wrdata(folder / "mod_timing.txt"), vddd)
        print(f"half cycle: {timing.cycles} cycles, sel moved in {timing.moved}")
        if timing.count_errors:
            raise RuntimeError(f"the DAC took another number of units than the code in {timing.count_errors} cycles")
        print(f"decision_ns = {timing.decision_ns:.3f}")
        print(f"sel_settle_ns = {timing.settle_ns:.3f}")
        print(f"sel_margin_ns = {timing.margin_ns:.3f}")

    # measure the modulator's record
    if args.boxcar:
        vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
        run = boxcar.boxcar_error(str(folder / "mod_run.txt"), vdd=vddd, skip_cycles=2)
        if not math.isfinite(run.gain):
            raise RuntimeError("the input boxcars span too little for a gain")
        print(f"boxcar: worst at cycle {run.worst_cycle}")
        print(f"cycles = {run.cycles}")
        print(f"err_pct = {run.err_pct:.4f}")
        print(f"gain_err_pct = {100 * (run.gain - 1):.4f}")
        print(f"offset_pct = {100 * run.offset:.4f}")

if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, trim.TrimError, boxcar.BoxcarError, cosim.CosimError, noise_rank.RankError, KeyError, OSError, ValueError) as failure:
        print(f"trimmed: {failure}", file=sys.stderr)
        sys.exit(1)
