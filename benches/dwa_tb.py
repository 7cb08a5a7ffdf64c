#!/usr/bin/env python3
"""Averaging logic bench in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "dwa.sv", ROOT / "tb" / "dwa_tb.sv"]
TOP = "dwa_tb"
FIGURES = ("failures", "reset_unknown")
END_LINE = re.compile(r"^dwa_tb: done, (\d+) checks\b")
# The testbench stops itself at its cycle limit; this only catches a hung simulator.
TIMEOUT_SECONDS = 600


class BenchError(Exception):
    pass


def parse(transcript):
    """Figures of a testbench transcript, {name: count}"""
    lines = transcript.splitlines()

    # the run must have reached its end
    ends = [END_LINE.match(line) for line in lines]
    ends = [match for match in ends if match]
    if len(ends) != 1:
        raise BenchError("the testbench did not reach its end line 'dwa_tb: done, K checks'")
    if int(ends[0].group(1)) == 0:
        raise BenchError("the testbench made no checks")

    # each figure exactly once, as a whole count
    found = {}
    for name in FIGURES:
        printed = [line for line in lines if re.match(rf"^{name}\s*=", line)]
        if len(printed) != 1:
            raise BenchError(f"'{name} = N' printed {len(printed)} times, expected once")
        value = re.fullmatch(rf"{name} = (\d+)\s*", printed[0])
        if not value:
            raise BenchError(f"unreadable figure line {printed[0]!r}")
        found[name] = int(value.group(1))
    return found


def echoed(transcript):
    """The transcript without its figure lines, which are printed only once they have been read"""
    held = re.compile(rf"^({'|'.join(FIGURES)})\s*=")
    return "\n".join(line for line in transcript.splitlines() if not held.match(line))


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "dwa_tb.vvp"

    # compile
    print(f"dwa_tb: compiling {' '.join(str(path.relative_to(ROOT)) for path in SOURCES)}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    if compiled.stdout or compiled.stderr:
        print((compiled.stdout + compiled.stderr).rstrip(), flush=True)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed with exit code {compiled.returncode}")

    # simulate
    print("dwa_tb: running vvp", flush=True)
    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not finish within {TIMEOUT_SECONDS} s") from None
    transcript = simulated.stdout
    (folder / "dwa_tb.log").write_text(transcript)
    print(echoed(transcript), flush=True)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed with exit code {simulated.returncode}")
    return parse(transcript)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    figures = run(folder)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, OSError) as failure:
        print(f"dwa_tb: {failure}", file=sys.stderr)
        sys.exit(1)
