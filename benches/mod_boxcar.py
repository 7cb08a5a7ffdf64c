#!/usr/bin/env python3
"""Boxcar error of a 128-cycle transistor run"""

import os
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
# tools ahead of benches: both hold a coeff module
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import boxcar  # noqa: E402
import cosim  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402
import trim  # noqa: E402

CYCLES = 128


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))

    # derive the deck from the sine run: phase 0, 128 cycles and the reset, trimmed code
    fit = trim.pick_code_from_environment(folder)
    code = fit.code
    print(f"code = {code}", flush=True)
    body = (ROOT / "benches" / "mod_sine.spice").read_text().replace("$ROOT", str(ROOT))
    stop = f"{(CYCLES + 2 + 3) * 25e-3:.3f}u"
    for old, new in ((".param phase=-90 code=7", f".param phase=0 code={code}"), ("5.875u", stop)):
        if old not in body:
            raise RuntimeError(f"benches/mod_sine.spice has no '{old}'")
        body = body.replace(old, new)
    title, rest = body.split("\n", 1)

    # compile the averaging logic, then start from the operating point of the supply ramp
    cosim.compile_logic(folder)
    print("mod_boxcar: ramping the supply", flush=True)
    deck = trim.started_deck(f"{title}\n.include {header}\n.include {netlist}\n{rest}", folder, "mod_boxcar",
                             float(os.environ["SIGNOFF_VDD"]))

    # simulate
    print(f"mod_boxcar: {CYCLES} cycles to {stop}", flush=True)
    log = folder / "mod_boxcar.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=trim.ONE_THREAD)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or trim.NGSPICE_FAILURES.search(text):
        raise RuntimeError(f"ngspice failed, see {log}")
    for line in text.splitlines():
        if line.startswith(("p_analog_mw", "p_vdda_mw", "p_vddd_mw")):
            print(line.strip())

    # measure
    run = boxcar.boxcar_error(str(folder / "mod_run.txt"), vdd=vddd, skip_cycles=2)
    print(f"cycles = {run.cycles}")
    print(f"err_pct = {run.err_pct:.4f}")
    print(f"gain_err_pct = {100 * (run.gain - 1):.4f}")
    print(f"offset_pct = {100 * run.offset:.4f}")

    # The model with this corner's filter and DAC on the same input. The transistor transient
    # has no noise, so none is injected. Without mismatch every comparator's offset reads
    # +-1 mV, the resolution of the offset bench, so the offsets are taken as zero and its
    # 70 s a corner are saved.
    units_fb, units_eld = model.dac_units(folder, header, netlist)
    offsets = [0.0] * model_params.ELEMENTS
    model.write_parameters(folder, fit, units_fb, units_eld, offsets, 0.0, 0.0, 1)
    model.compile_model(folder)
    codes = model.run_model(folder, "model_boxcar.txt", CYCLES + 1, 100e3, -3.0, phase=0.0)
    model_codes = [2 * code / 15 - 1 for code in codes[2:]]
    print(f"model_rms_pct = {boxcar.agreement(run.codes, model_codes):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, boxcar.BoxcarError, cosim.CosimError, model_params.ModelError, trim.TrimError, KeyError, OSError, ValueError) as failure:
        print(f"mod_boxcar: {failure}", file=sys.stderr)
        sys.exit(1)
