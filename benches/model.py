#!/usr/bin/env python3
"""Modulator model at a corner and sample"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# tools ahead of benches: both hold a coeff module
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import model_params  # noqa: E402
import noise_rank  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402
import trimmed  # noqa: E402

FS = 40e6
MAIN_SAMPLES = 32768
SWEEP_SAMPLES = 16384
# The loop settles within a few hundred cycles; the record starts after this many.
SETTLE_CYCLES = 512
TONE = 100e3
MAIN_DBFS = -3.0
SWEEP_DBFS = (-60.0, -40.0, -20.0)
# Comparators: 2 mV steps over +-32 mV, about ten times the offsets' sigma.
OFFSET_SPAN_MV = 32
# The noise deck's supply ramp, in steps of vdda tried one after the other. At ss_cold, mismatch
# sample 1, the 2.5 and 5 mV ramps each ran 3.5 minutes before they stopped at 0.595 V, and the
# 1 mV ramp passed in 21 s (CI run of 0c70be4); where both pass, 1 mV takes about 6 s more.
NOISE_RAMP_STEPS = (0.001, 0.0025, 0.005)
# The flash's SR latches present the code about a nanosecond after the rising edge. The model
# needs it only to order the code before the DAC's capture; the loop does not depend on it.
COMPARATOR_DELAY_NS = 1.0
SOURCES = ("model/modulator.sv", "model/model_tb.sv", "rtl/dwa.sv")


def coherent_frequency(samples, target=TONE, fs=FS):
    """The odd FFT bin nearest target, so the tone repeats exactly over the record."""
    bin_number = 2 * round((target * samples / fs - 1) / 2) + 1
    return bin_number * fs / samples


def run_ngspice(deck, folder, what):
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=trim.ONE_THREAD)
    text = log.read_text(errors="replace")
    failure = trimmed.FAILURES.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit code {result.returncode}"
        raise RuntimeError(f"{what} failed ({reason}), see {log}")
    return text


def plain_deck(source, folder, header, netlist, stem, replacements=()):
    """A bench deck with the corner's header and netlist, edited where the model needs less."""
    body = (ROOT / source).read_text().replace("$ROOT", str(ROOT))
    for old, new in replacements:
        if old not in body:
            raise RuntimeError(f"{source} has no '{old}'")
        body = body.replace(old, new)
    title, rest = body.split("\n", 1)
    deck = folder / f"{stem}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    return deck


def dac_units(folder, header, netlist):
    print("model: DAC element values (dac_levels)", flush=True)
    deck = plain_deck("benches/dac_levels.spice", folder, header, netlist, "model_dac_levels")
    return model_params.dac_units(run_ngspice(deck, folder, "dac_levels"))


def comparator_offsets(folder, header, netlist):
    print(f"model: comparator offsets over +-{OFFSET_SPAN_MV} mV (flash_offsets)", flush=True)
    span = OFFSET_SPAN_MV
    steps = span
    replacements = (
        ("PWL(0 -65m 5n -65m 1605n 63m)", f"PWL(0 -{span + 1}m 5n -{span + 1}m {5 + 25 * steps}n {span - 1}m)"),
        ("tran 0.5n 1630n", f"tran 0.5n {30 + 25 * steps}n"),
        ("let offset = 65", f"let offset = {span + 1}"),
        ("while cycle < 64", f"while cycle < {steps}"),
        ("let offset = -64 + 2*cycle - 1", f"let offset = -{span} + 2*cycle - 1"),
        ("if abs(offset) > 64", f"if abs(offset) > {span}"),
    )
    deck = plain_deck("benches/flash_offsets.spice", folder, header, netlist, "model_offsets", replacements)
    return model_params.comparator_offsets(run_ngspice(deck, folder, "flash_offsets"), span)


def input_noise(folder, header, netlist, code):
    """In-band input noise without and with the reference's share, from .noise at the code."""
    print("model: noise density (noise)", flush=True)
    deck = trimmed.write_deck(ROOT / "benches" / "noise.spice", code, header, netlist, folder, False,
                              NOISE_RAMP_STEPS)
    text = run_ngspice(deck, folder, "noise")
    total_uv = model_params.figure(text, "vn_in_uv")
    if total_uv >= 1000:
        raise RuntimeError("the noise bench refused its operating point")
    ranking, total = noise_rank.rank(*noise_rank.read_ascii_raw(folder / "noise_devices.raw"))
    other, reference = model_params.noise_split(noise_rank.blocks(ranking), total)
    print(f"model: noise {total_uv:.2f} uV in band, reference share {reference * 1e6:.2f} uV", flush=True)
    return other, reference


def write_parameters(folder, fit, units_fb, units_eld, offsets_mv, noise_v, reference_v, seed):
    frequency, response = trim.read_response(folder / "trim" / f"dac_{fit.code}.txt")
    b1, b0 = model_params.filter_poles(frequency, response)
    filter_model = model_params.fit_filter(fit.filter_samples, b1, b0, trim.DAC_DELAY / trim.PERIOD)
    print(f"model: filter a1 {filter_model.a1:.4f}, a0 {filter_model.a0:.4f}, b1 {filter_model.b1:.5f}, "
          f"b0 {filter_model.b0:.3e}, tau {filter_model.tau:.3f} periods, fit rms {filter_model.rms:.4f}", flush=True)
    dac_delay_ns = (trim.DAC_DELAY - 0.5 * trim.PERIOD) * 1e9
    text = model_params.parameter_lines(fit, filter_model, units_fb, units_eld, offsets_mv, noise_v, reference_v,
                                        seed, COMPARATOR_DELAY_NS, dac_delay_ns)
    (folder / "model_params.svh").write_text(text)
    return filter_model


def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog or vvp is not installed")
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model")]
    command += [str(ROOT / name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model: {result.stderr.strip()}")


def run_model(folder, record, cycles, frequency, amplitude_dbfs, phase=0.0):
    """Codes 0..15 of one model run, one a cycle from the first rising edge."""
    arguments = [f"+record={record}", f"+cycles={cycles}", f"+frequency={frequency!r}",
                 f"+amplitude_dbfs={amplitude_dbfs!r}", f"+phase={phase!r}"]
    result = subprocess.run(["vvp", "-n", "model"] + arguments, cwd=folder, capture_output=True, text=True)
    written = re.search(r"model_tb: (\d+) cycles written", result.stdout)
    if result.returncode != 0 or not written or "ERROR" in result.stdout + result.stderr:
        raise RuntimeError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    codes = [int(line) for line in (folder / record).read_text().split()]
    if len(codes) != cycles + 2 or min(codes) < 0 or max(codes) > 15:
        raise RuntimeError(f"{record}: {len(codes)} codes, expected {cycles + 2} in 0..15")
    return codes


def tone_spectrum(folder, samples, amplitude_dbfs):
    frequency = coherent_frequency(samples)
    codes = run_model(folder, f"model_{abs(amplitude_dbfs):g}dbfs.txt", SETTLE_CYCLES + samples, frequency,
                      amplitude_dbfs)
    record = [2 * code / 15 - 1 for code in codes[2 + SETTLE_CYCLES:]]
    result = spectrum.measure(np.array(record), fs=FS, expected_hz=frequency)
    print(f"model: {amplitude_dbfs:g} dBFS: SNDR {result.sndr_db:.2f} dB, SFDR {result.sfdr_db:.2f} dB, "
          f"signal {result.signal_dbfs:.2f} dBFS", flush=True)
    return result


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0) + 1

    # block benches at this corner and sample
    fit = trim.pick_code_from_environment(folder)
    print(f"code = {fit.code}", flush=True)
    units_fb, units_eld = dac_units(folder, header, netlist)
    offsets = comparator_offsets(folder, header, netlist)
    noise_v, reference_v = input_noise(folder, header, netlist, fit.code)
    write_parameters(folder, fit, units_fb, units_eld, offsets, noise_v, reference_v, seed)

    # the model: one tone for SNDR and SFDR, an amplitude sweep for the dynamic range
    compile_model(folder)
    main_tone = tone_spectrum(folder, MAIN_SAMPLES, MAIN_DBFS)
    sweep = [(MAIN_DBFS, main_tone.sndr_db)]
    for amplitude in SWEEP_DBFS:
        sweep.append((amplitude, tone_spectrum(folder, SWEEP_SAMPLES, amplitude).sndr_db))
    (folder / "model_sweep.txt").write_text("".join(f"{a:g} {s:.3f}\n" for a, s in sweep))
    print(f"sndr_db = {main_tone.sndr_db:.3f}")
    print(f"sfdr_db = {main_tone.sfdr_db:.3f}")
    print(f"dr_db = {spectrum.dynamic_range(sweep):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, trim.TrimError, model_params.ModelError, spectrum.SpectrumError, noise_rank.RankError,
            KeyError, OSError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
