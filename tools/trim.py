#!/usr/bin/env python3
"""Trim code of the loop filter"""

import argparse
import itertools
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

if __package__:
    from . import coeff, loop
else:
    import coeff
    import loop

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.spice"
PERIOD = 25e-9
QUANTIZER_FULL_SCALE = 0.3
UNIT_STEP = 2 / 15
SAMPLES = range(1, 10)
CODES = range(16)
# Two codes a quarter in from each end of the range give the first line of the coefficients.
FIRST_CODES = (3, 12)
FIT_POLES = 16
FIT_ITERATIONS = 15

# The DAC's current switches half a cycle after the comparators sample, plus the delay of the
# clock buffers and the DAC flip-flop. The one transient of bench coeff measures the samples
# themselves; this delay only serves the small-signal search.
DAC_DELAY = 0.5 * PERIOD + 0.4e-9

# one thread for each ngspice run, whoever starts it
ONE_THREAD = dict(os.environ, OMP_NUM_THREADS="1")

NGSPICE_FAILURES = re.compile(r"^Error|aborted|singular|Transient op|Timestep too small", re.MULTILINE | re.IGNORECASE)
# With 10 mV steps, Newton failed at a few points of some mismatch samples, and each point fell
# back on a transient operating point of several CPU-minutes. On the worst deck found (trim
# search, tt, sample 1) 10 mV steps took more than 18 CPU-minutes, 5 mV steps 49 s and 2 mV
# steps 60 s, both without a fallback.
RAMP_STEP = 0.0025
# A sweep can stop at one point where Newton fails from its neighbour (vdda = 0.29 V at
# ss_cold, node vref, with the degenerated DAC); another step size passes that point. The
# noise deck at ss_cold, mismatch sample 1, stopped at 0.595 V with both and passed in 1 mV
# steps.
RETRY_STEPS = (0.005, 0.001)
# A shunt of 100 MOhm from every node to ground during the ramp only. Between 0.2 and 0.3 V of
# vdda every device is in deep weak inversion, and with the cascoded OTA bias chain on the
# extracted core (each finger its own device) Newton failed from its neighbour at a few points;
# each failure cost gmin stepping, source stepping and a transient fallback. On the trim deck at
# ff_cold the whole ramp took 219 s with the deck's 1e11 shunt, 131 s with 1e9 and 24 s with
# 1e8, without a fallback (doc/failures.md, Supply ramp in weak inversion). The ramp's node
# voltages are only nodesets: the operating point after it is solved with the deck's own shunt.
RAMP_SHUNT = 1e8
# ngspice warns of a singular matrix at some ramp points and recovers by gmin stepping; a sweep
# that cannot go on prints "aborted".
RAMP_FAILURES = re.compile(r"^Error|aborted|Timestep too small|Transient op failed", re.MULTILINE | re.IGNORECASE)
# A seeded operating point must converge by Newton alone.
SEEDED_FAILURES = re.compile(r"^Error|aborted|singular|gmin stepping|source stepping|Transient op|Timestep too small",
                             re.MULTILINE | re.IGNORECASE)
SEED = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
OWN_NODESET = re.compile(r"v\(([^)]+)\)\s*=", re.IGNORECASE)
SUPPLY = re.compile(r"^(V\w*)\s+vdda\s+0\s+(?:dc\s+)?\{vdd\}\s*$", re.MULTILINE | re.IGNORECASE)


class TrimError(Exception):
    pass


@dataclass
class CodeFit:
    code: int
    k1: float
    k2: float
    l1: float
    k0: float
    filter_samples: dict = field(repr=False)
    loop_samples: dict = field(repr=False)
    rms: float = 0.0

    @property
    def error(self):
        return max(abs(self.k1 / loop.K1 - 1), abs(self.k2 / loop.K2 - 1))


# --- rational fit of a frequency response -----------------------------------------------------

def _basis(s, poles):
    """Real basis of partial fractions: one column for a real pole, two for a complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.column_stack(columns)


def _state_space(poles):
    """A and b of the partial-fraction basis, in the same real form as _basis."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    a = np.zeros((size, size))
    b = np.zeros(size)
    i = 0
    for pole in poles:
        if pole.imag == 0:
            a[i, i] = pole.real
            b[i] = 1
            i += 1
        else:
            a[i:i + 2, i:i + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[i] = 2
            i += 2
    return a, b


def _pairs(values):
    """Keep one pole of each conjugate pair, make every pole stable."""
    kept = []
    for value in sorted(values, key=lambda v: (abs(v), v.imag)):
        value = complex(-abs(value.real), value.imag)
        if abs(value.imag) <= 1e-9 * abs(value):
            kept.append(complex(value.real, 0))
        elif value.imag > 0:
            kept.append(value)
    return kept


def _solve(matrix, target, weight):
    stacked = np.vstack([matrix.real, matrix.imag]) * np.concatenate([weight, weight])[:, None]
    right = np.concatenate([target.real, target.imag]) * np.concatenate([weight, weight])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / scale, right, rcond=None)
    return solution / scale


def vector_fit(s, response, pole_count=FIT_POLES, iterations=FIT_ITERATIONS):
    """Fit response(s) = sum r_i / (s - p_i) + d and return (poles, residues, d), all poles stable.

    The poles start as complex pairs spread over the band and move by the zeros of the
    weighting function (vector fitting), with each sample weighted by 1/|response|.
    """
    s = np.asarray(s, dtype=complex)
    response = np.asarray(response, dtype=complex)
    if s.shape != response.shape or s.ndim != 1 or len(s) < 2 * pole_count:
        raise TrimError(f"need at least {2 * pole_count} frequency points for {pole_count} poles")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(response))):
        raise TrimError("frequency response is not finite")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise TrimError("frequency response has a zero sample")
    weight = 1 / magnitude

    # start from complex pairs over the band
    omega = np.abs(s.imag)
    span = np.geomspace(omega.min(), omega.max(), pole_count // 2)
    poles = [complex(-w / 100, w) for w in span]

    for _ in range(iterations):
        basis = _basis(s, poles)
        count = basis.shape[1]
        matrix = np.hstack([basis, np.ones((len(s), 1)), -response[:, None] * basis])
        solution = _solve(matrix, response, weight)
        sigma = solution[count + 1:]
        a, b = _state_space(poles)
        poles = _pairs(np.linalg.eigvals(a - np.outer(b, sigma)))

    # residues with the poles fixed
    basis = _basis(s, poles)
    solution = _solve(np.hstack([basis, np.ones((len(s), 1))]), response, weight)
    residues = []
    i = 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(solution[i], 0))
            i += 1
        else:
            residues.append(complex(solution[i], solution[i + 1]))
            i += 2
    model = basis @ solution[:-1] + solution[-1]
    relative = float(np.sqrt(np.mean(np.abs((model - response) / response) ** 2)))
    return np.array(poles), np.array(residues), float(solution[-1]), relative


def pulse_response(poles, residues, direct, start, width, times):
    """Response of the fitted model to a unit pulse from start to start + width, at each time."""
    times = np.asarray(times, dtype=float)

    def step(t):
        value = np.zeros_like(t)
        after = t > 0
        for pole, residue in zip(poles, residues):
            term = residue / pole * np.expm1(pole * t[after])
            if pole.imag != 0:
                term = 2 * term.real
            else:
                term = term.real
            value[after] += term
        value[after] += direct
        return value

    return step(times - start) - step(times - start - width)


def sampled_pulse(frequency, response, current_step, start=DAC_DELAY, period=PERIOD):
    """Normalised pulse samples n = 1..9 of a transimpedance for one unit's current step.

    response is the differential sum voltage for 1 A into the positive node and 1 A out of the
    negative one. A unit that switches on moves current_step the other way, and the samples are
    normalised with that sign taken out, as the feedback is negative.
    """
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise TrimError("frequencies must be positive and increasing")

    # Fit over s in units of the clock rate, so poles and times are of order one. The residues
    # then carry the period, and the step response r/p (exp(pt) - 1) needs no rescaling.
    s = 2j * np.pi * frequency * period
    poles, residues, direct, relative = vector_fit(s, np.asarray(response))
    if relative > 1e-2:
        raise TrimError(f"rational fit misses the response by {100 * relative:.2f} % rms")
    times = np.array(SAMPLES, dtype=float)
    values = pulse_response(poles, residues, direct, start / period, 1.0, times)
    samples = current_step * values / (QUANTIZER_FULL_SCALE * UNIT_STEP)
    return {n: float(v) for n, v in zip(SAMPLES, samples)}, relative


# --- small-signal runs of the loaded filter ---------------------------------------------------

def read_response(path):
    """Read frequency and a complex transimpedance written by wrdata as real and imaginary parts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 40:
        raise TrimError(f"{path}: expected at least 40 rows of 4 columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise TrimError(f"{path}: value is not finite")
    if np.any(data[:, 0] != data[:, 2]):
        raise TrimError(f"{path}: the two frequency columns differ")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def read_figures(text, names):
    figures = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if not match:
            raise TrimError(f"{name} not printed by the trim run")
        figures[name] = float(match.group(1))
    return figures


def fit_code(code, frequency, dac, eld, dac_step, eld_step):
    filter_samples, _ = sampled_pulse(frequency, dac, dac_step)
    eld_samples, _ = sampled_pulse(frequency, eld, eld_step)
    k1, k2, rms = coeff.fit_pulse(filter_samples)
    loop_samples = {n: filter_samples[n] + eld_samples[n] for n in SAMPLES}
    return CodeFit(code, k1, k2, filter_samples[1], eld_samples[1], filter_samples, loop_samples, rms)


def code_sources(code, vdd):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    return [f"alter vt{bit} = {value * vdd:g}" for bit, value in zip((3, 2, 1, 0), bits)]


OPERATING_POINT = """.control
save all
op
let half = v(vddd)/2
let dac_ones = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let dac_ones = dac_ones + (v(xdac.xu{$unit}.xcell.bit) gt half)
end
let dac_step_ua = (i(vmdacn) - i(vmdacp))/(2*dac_ones - 15)*1e6
let eld_step_ua = (i(vmeldn) - i(vmeldp))/(2*dac_ones - 15)*1e6
let out_dm_mv = (v(outp) - v(outn))*1e3
echo "dac_ones = $&dac_ones"
echo "dac_step_ua = $&dac_step_ua"
echo "eld_step_ua = $&eld_step_ua"
echo "out_dm_mv = $&out_dm_mv"
wrnodev operating_point.txt
.endc
"""


def trim_circuit(header, netlist):
    body = DECK.read_text().replace("$ROOT", str(ROOT))
    if "\n.end" not in body:
        raise TrimError(f"{DECK} has no .end line")
    title, rest = body.split("\n", 1)
    rest = rest[: rest.rindex("\n.end")]
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def write_deck(path, header, netlist, control, nodesets):
    title, rest = trim_circuit(header, netlist).split("\n", 1)
    path.write_text(f"{title}\n.include {nodesets}\n{rest}\n{control}.end\n")


def run_ngspice(deck, work, what, failures=None):
    log = work / f"{deck.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT, env=ONE_THREAD)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or (failures or NGSPICE_FAILURES).search(text):
        raise TrimError(f"ngspice failed in the {what}, see {log}")
    return text


def supply_source(circuit):
    """Name of the deck's analog supply source, the one that the ramp sweeps"""
    names = SUPPLY.findall(circuit)
    if len(names) != 1:
        raise TrimError(f"the deck has {len(names)} sources 'V... vdda 0 {{vdd}}', not one")
    return names[0]


def nodesets_from(solved, path, what):
    """Write the node voltages that wrnodev left in solved as .nodeset lines to path"""
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in solved.read_text().splitlines()
             if line.startswith(".ic ")]
    if not lines:
        raise TrimError(f"the {what} wrote no node voltages")
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_nodesets(circuit, work, stem, vdd, steps=None):
    """Node voltages reached by ramping vdda up from zero, written as .nodeset lines.

    With fixed-seed mismatch and at some corners, ngspice's own gmin and source stepping fail
    on the DAC, and its transient fallback leaves the loop filter latched. A DC sweep of the
    analog supply from zero, with the logic supply and its static states already up, brings
    every bias up from the off state and converges at each 2.5 mV step. The first point, with
    vdda at zero, may need the transient fallback itself; the steps after it are Newton
    solutions from their neighbours, so the last point is a true operating point.
    """
    source = supply_source(circuit)
    steps = steps or (RAMP_STEP,) + RETRY_STEPS
    decks = [work / f"{stem}_ramp.sp"] + [work / f"{stem}_ramp_retry{'' if k == 0 else k + 1}.sp"
                                          for k in range(len(RETRY_STEPS))]
    for number, (step, deck) in enumerate(zip(steps, decks)):
        deck.write_text(f"{circuit}\n.options rshunt={RAMP_SHUNT:g}\n.control\ndc {source} 0 {vdd:g} {step:g}\n"
                        f"wrnodev {stem}_ramp.txt\n.endc\n.end\n")
        try:
            run_ngspice(deck, work, "supply ramp", RAMP_FAILURES)
            break
        except TrimError as failure:
            if number == len(steps) - 1:
                raise
            # ramp again with the next step
            print(f"trim: {failure}; ramping again in steps of {steps[number + 1] * 1e3:g} mV", flush=True)
    return nodesets_from(work / f"{stem}_ramp.txt", work / f"{stem}_nodesets.sp", "supply ramp")


def seed_names(name):
    """Names that a node of the trim deck takes in the other benches' decks.

    The benches instantiate the same blocks under the same names, either at the top, inside
    the modulator (xmod), or with the biquad's network and OTA, or the OTA's two cells, at the
    top. A name that a deck does not have is ignored by ngspice.
    """
    names = [name, f"xmod.{name}"]
    for prefix in ("xsab.xota.", "xsab."):
        if name.startswith(prefix):
            names.append(name[len(prefix):])
    return names


def seeded_nodesets(circuit, work, stem, seeds):
    """Node voltages of the deck's own operating point, solved by Newton from the trim deck's.

    Returns None where Newton does not converge from the seeds alone, so the caller ramps the
    supply instead. A point that needed gmin or source stepping or the transient fallback is
    refused, because it can land on another solution (a latch or the zero-current state of
    the constant-gm cell) than the ramp.
    """
    try:
        solved = Path(seeds).read_text().splitlines()
    except OSError as error:
        raise TrimError(f"cannot read the seeds: {error}") from None
    own = {match.lower() for match in OWN_NODESET.findall(circuit)}
    lines = []
    for line in solved:
        match = SEED.match(line)
        if not match:
            continue
        for name in seed_names(match.group(1).lower()):
            if name not in own:
                lines.append(f".nodeset v({name}) = {match.group(2)}")
    if not lines:
        raise TrimError(f"{seeds} holds no node voltages for this deck")
    path = work / f"{stem}_seeds.sp"
    path.write_text("\n".join(lines) + "\n")
    deck = work / f"{stem}_op.sp"
    deck.write_text(f"{circuit}\n.include {path}\n.control\nop\nwrnodev {stem}_op.txt\n.endc\n.end\n")
    try:
        run_ngspice(deck, work, "seeded operating point", SEEDED_FAILURES)
    except TrimError as failure:
        print(f"trim: {failure}; ramping the supply", flush=True)
        return None
    return nodesets_from(work / f"{stem}_op.txt", work / f"{stem}_nodesets.sp", f"operating point of {stem}")


def started_deck(text, work, stem, vdd, seeds=None, steps=None):
    """Write a deck whose control section starts from a solved operating point.

    With seeds (the trim deck's operating point) the point is solved by Newton alone, which
    takes seconds. Without them, or where Newton fails, it comes from the supply ramp, in the
    given steps of vdda one after the other until one passes.
    """
    circuit, control = text.split("\n.control", 1)
    nodesets = seeded_nodesets(circuit, work, stem, seeds) if seeds else None
    if nodesets is None:
        nodesets = ramp_nodesets(circuit, work, stem, vdd, steps)
    deck = work / f"{stem}.sp"
    deck.write_text(f"{circuit}\n.include {nodesets}\n.control{control}")
    return deck


def sweep_lines(codes, vdd):
    """Control lines of the two transimpedance sweeps at each code"""
    lines = []
    for code in codes:
        lines += code_sources(code, vdd)
        lines += ["alter @iinjdac[acmag] = 1", "alter @iinjeld[acmag] = 0", "ac dec 10 100 5e9",
                  "let z_re = real(v(qp) - v(qn))", "let z_im = imag(v(qp) - v(qn))",
                  f"wrdata dac_{code}.txt z_re z_im",
                  "alter @iinjdac[acmag] = 0", "alter @iinjeld[acmag] = 1", "ac dec 10 100 5e9",
                  "let z_re = real(v(qp) - v(qn))", "let z_im = imag(v(qp) - v(qn))",
                  f"wrdata eld_{code}.txt z_re z_im",
                  "destroy all"]
    return lines


def predicted_code(fits, codes=CODES):
    """Code whose coefficients a line through the fitted codes puts nearest the targets.

    Both coefficients scale with the time constants, which the code moves in equal steps of
    capacitance, so 1/k1 and 1/sqrt(k2) are close to straight lines in the code.
    """
    known = sorted(fits)
    if len(known) < 2:
        raise TrimError("a prediction needs two fitted codes")
    x = np.array(known, dtype=float)
    k1 = np.array([fits[code].k1 for code in known])
    k2 = np.array([fits[code].k2 for code in known])
    if not (np.all(np.isfinite(k1)) and np.all(np.isfinite(k2)) and np.all(k1 > 0) and np.all(k2 > 0)):
        raise TrimError("fitted coefficients must be positive")
    inverse_k1 = 1 / k1
    inverse_root_k2 = 1 / np.sqrt(k2)
    slope_k1, offset_k1 = np.polyfit(x, inverse_k1, 1)
    slope_k2, offset_k2 = np.polyfit(x, inverse_root_k2, 1)
    grid = np.array(list(codes), dtype=float)
    k1 = 1 / (offset_k1 + slope_k1 * grid)
    k2 = 1 / (offset_k2 + slope_k2 * grid) ** 2
    error = np.maximum(np.abs(k1 / loop.K1 - 1), np.abs(k2 / loop.K2 - 1))
    error[~np.isfinite(error)] = np.inf
    return int(grid[int(np.argmin(error))])


def next_codes(fits, codes=CODES):
    """Codes still to fit before the best one is known, or an empty list.

    The worst relative error of k1 and k2 has one minimum over the codes, because both
    coefficients fall monotonically as the code adds capacitance. The best fitted code is
    therefore the best of all once both its neighbours are fitted and no better.
    """
    codes = list(codes)
    if len(fits) < 2:
        return [code for code in FIRST_CODES if code not in fits]
    if len(fits) == len(FIRST_CODES):
        guess = predicted_code(fits, codes)
        missing = [code for code in (guess - 1, guess, guess + 1) if code in codes and code not in fits]
        if missing:
            return missing
    best = best_code(fits).code
    return [code for code in (best - 1, best + 1) if code in codes and code not in fits]


def search(fit_batch, codes=CODES):
    """Fit codes in batches until the best one has both neighbours fitted; return every fit."""
    fits = {}
    batch = next_codes(fits, codes)
    while batch:
        for fit in fit_batch(batch):
            fits[fit.code] = fit
        missing = [code for code in batch if code not in fits]
        if missing:
            raise TrimError(f"no fit came back for code {missing[0]}")
        if len(fits) > len(list(codes)):
            raise TrimError("the search fitted more codes than there are")
        batch = next_codes(fits, codes)
    return fits


def run_codes(header, netlist, folder, vdd, codes=CODES):
    """Fit the codes that the search needs, from one operating point and a few small-signal runs."""
    work = Path(folder) / "trim"
    work.mkdir(parents=True, exist_ok=True)

    # Solve the operating point at the nominal code from the supply ramp, together with the
    # first batch of sweeps. Its node voltages seed the operating points of the later batches
    # as nodesets, which takes each from about 10 s of gmin stepping to 0.5 s.
    ramp = ramp_nodesets(trim_circuit(header, netlist), work, "trim", vdd)
    solved = work / "nodesets.sp"
    steps = {}
    numbers = itertools.count(1)

    def fit_batch(batch):
        number = next(numbers)
        deck = work / f"sweep_{number}.sp"
        control = [] if steps else OPERATING_POINT.splitlines()[1:-1]
        control += ["save qp qn"] + sweep_lines(batch, vdd)
        write_deck(deck, header, netlist, "\n".join([".control"] + control + [".endc", ""]),
                   solved if steps else ramp)
        text = run_ngspice(deck, work, f"small-signal sweep {number}")
        if not steps:
            steps.update(read_figures(text, ["dac_step_ua", "eld_step_ua", "out_dm_mv"]))
            if abs(steps["out_dm_mv"]) > 100:
                raise TrimError(f"the filter's outputs are {steps['out_dm_mv']:.1f} mV apart in the operating point")
            nodesets_from(work / "operating_point.txt", solved, "operating point")
        fitted = []
        for code in batch:
            frequency, dac = read_response(work / f"dac_{code}.txt")
            eld_frequency, eld = read_response(work / f"eld_{code}.txt")
            if not np.array_equal(frequency, eld_frequency):
                raise TrimError(f"the two sweeps at code {code} have different frequencies")
            fitted.append(fit_code(code, frequency, dac, eld, steps["dac_step_ua"] * 1e-6,
                                   steps["eld_step_ua"] * 1e-6))
        return fitted

    return search(fit_batch, codes)


def best_code(fits):
    """The code with the smallest worst relative error of k1 and k2; ties go to the lower code."""
    if not fits:
        raise TrimError("no code was fitted")
    return min(fits.values(), key=lambda fit: (fit.error, fit.code))


def pick_code(header, netlist, folder, vdd, report=print):
    """Trim code for this corner: the one function every bench uses."""
    fits = run_codes(header, netlist, folder, vdd)
    for code in sorted(fits):
        fit = fits[code]
        report(f"trim: code {fit.code:2d}: k1 {fit.k1:.4f}, k2 {fit.k2:.4f}, l1 {fit.l1:.4f}, "
               f"k0 {fit.k0:.4f}")
    best = best_code(fits)
    report(f"trim: code {best.code} chosen of {len(fits)} fitted")
    return best


def pick_code_from_environment(folder=None, report=print):
    """pick_code with the header, netlist, folder and supply that signoff gives a command bench."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise TrimError(f"{missing} is not set") from None
    return pick_code(header, netlist, Path(folder or os.environ.get("SIGNOFF_DIR", ".")), vdd, report)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the trim code at a corner from the loaded filter")
    parser.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        best = pick_code_from_environment(args.folder)
    except (TrimError, ValueError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    numerator, denominator, fit_rms = loop.measured_ntf(best.loop_samples)
    print(f"code = {best.code}")
    print(f"k1 = {best.k1:.4f}")
    print(f"k2 = {best.k2:.4f}")
    print(f"l1 = {best.l1:.4f}")
    print(f"k0 = {best.k0:.4f}")
    print(f"first = {best.loop_samples[1]:.4f}")
    print(f"pole_radius = {loop.pole_radius(denominator):.4f}")
    print(f"ntf_peak = {loop.peak_gain(numerator, denominator):.4f}")
    print(f"loop_fit_rms = {fit_rms:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
