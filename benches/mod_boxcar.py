#!/usr/bin/env python3
"""Boxcar error of a 128-cycle transistor run"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import boxcar  # noqa: E402

CYCLES = 128
SPREAD_DECK = """Passive spread
.include {header}
Vrtest rtest 0 1
XRtest rtest 0 0 rppd w=1u l=30u b=0
Vctest ctest 0 dc 0 ac 1
XCtest ctest 0 cap_cmim w=40u l=40u
.control
op
print -1/i(vrtest)
ac lin 1 1e6 1e6
print imag(-i(vctest))/(2*pi*1e6)
.endc
.end
"""


def trim_code(header, folder):
    """Return the code that trims this corner's R x C back to typical (code 7 there)."""
    deck = folder / "spread.sp"
    deck.write_text(SPREAD_DECK.format(header=header))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.strip().startswith(("-1/i(vrtest)", "imag("))]
    if result.returncode != 0 or len(values) != 2:
        raise RuntimeError("the passive spread deck failed")
    spread = values[0] * values[1] / (7777.5 * 2.4064e-12)
    code = min(15, max(0, round((1.0313 / spread - 0.77) / 0.03733)))
    print(f"mod_boxcar: passive spread {spread:.4f}, trim code {code}", flush=True)
    return code


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))

    # derive the deck from the sine run: phase 0, 128 cycles and the reset, trimmed code
    code = trim_code(header, folder)
    body = (ROOT / "benches" / "mod_sine.spice").read_text().replace("$ROOT", str(ROOT))
    stop = f"{(CYCLES + 2 + 3) * 25e-3:.3f}u"
    for old, new in ((".param phase=-90 code=7", f".param phase=0 code={code}"), ("5.875u", stop)):
        if old not in body:
            raise RuntimeError(f"benches/mod_sine.spice has no '{old}'")
        body = body.replace(old, new)
    title, rest = body.split("\n", 1)
    deck = folder / "mod_boxcar.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")

    # simulate
    print(f"mod_boxcar: {CYCLES} cycles to {stop}", flush=True)
    log = folder / "mod_boxcar.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "aborted" in text or "too small" in text:
        raise RuntimeError(f"ngspice failed, see {log}")
    for line in text.splitlines():
        if line.startswith("p_analog_mw"):
            print(line.strip())

    # measure
    run = boxcar.boxcar_error(str(folder / "mod_run.txt"), vdd=vddd, skip_cycles=2)
    print(f"cycles = {run.cycles}")
    print(f"err_pct = {run.err_pct:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, boxcar.BoxcarError, KeyError, OSError) as failure:
        print(f"mod_boxcar: {failure}", file=sys.stderr)
        sys.exit(1)
