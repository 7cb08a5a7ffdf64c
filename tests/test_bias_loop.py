"""Reference loop gain measurement tests"""

import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

DECK = Path(__file__).resolve().parent.parent / "benches" / "bias_loop.spice"

# Two-pole loop with the bench's node and source names. The forward gain is
# g1 r1 / (1 + s r1 c1) times g2 ro, and ro drives cin at the broken input.
LOOP = """synthetic reference loop
Vdda vdda 0 1.2
Rdda vdda 0 10k
Vmibn ibn 0 0
Vmibdac ibdac 0 0
Vmibeld ibeld 0 0
Vmibflash ibflash 0 0
Rcmo vcmo 0 1k
Rcmi vcmi 0 1k
Vinj fb vr dc 0 ac 1
Vprobe fb fbgate 0
Iinj 0 fb dc 0 ac 0
Cin fbgate 0 {cin}
G1 a 0 fbgate 0 {g1}
R1 a 0 {r1}
C1 a 0 {c1}
G2 0 vr a 0 {g2}
Ro vr 0 {ro}
"""

NOMINAL = {"g1": 1e-3, "r1": 1e6, "c1": 79.6e-12, "g2": 1e-4, "ro": 10e3, "cin": 3e-12}


def control_section():
    text = DECK.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if not match:
        raise AssertionError(f"no control section in {DECK}")
    return match.group(0)


def run_deck(values):
    """Run the bench's measurement on the synthetic loop and return its printed figures."""
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "loop.spice"
        deck.write_text(LOOP.format(**values) + control_section() + ".end\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                timeout=120, cwd=folder)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def exact_margin(values):
    """Crossover in MHz and phase margin in degrees of the synthetic loop gain."""
    frequency = np.geomspace(10, 1e10, 500001)
    s = 2j * np.pi * frequency
    gain = (values["g1"] * values["r1"] / (1 + s * values["r1"] * values["c1"])
            * values["g2"] * values["ro"] / (1 + s * values["ro"] * values["cin"]))
    magnitude = np.abs(gain)
    index = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[-1]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return frequency[index] / 1e6, 180 + phase[index]


class DoubleInjection(unittest.TestCase):
    def setUp(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed")

    def test_two_pole_loop_gives_its_margin(self):
        figures = run_deck(NOMINAL)
        crossover, margin = exact_margin(NOMINAL)
        print(f"\n  pm {figures.get('pm_deg')} deg against {margin:.2f}, "
              f"ugf {figures.get('ugf_mhz')} MHz against {crossover:.3f}, "
              f"voltage injection alone {figures.get('pm_vinj_deg')} deg")
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=0.3)
        self.assertAlmostEqual(figures["ugf_mhz"], crossover, delta=0.01 * crossover)
        self.assertAlmostEqual(figures["dc_gain_db"], 60.0, delta=0.1)

    def test_voltage_injection_alone_reads_high(self):
        figures = run_deck(NOMINAL)
        _, margin = exact_margin(NOMINAL)
        self.assertGreater(figures["pm_vinj_deg"], margin + 3)

    def test_second_pole_moves_margin(self):
        for cin in (1.5e-12, 6e-12):
            values = dict(NOMINAL, cin=cin)
            figures = run_deck(values)
            _, margin = exact_margin(values)
            with self.subTest(cin=cin):
                print(f"\n  cin {cin * 1e12:.1f} pF: pm {figures.get('pm_deg')} deg against {margin:.2f}")
                self.assertAlmostEqual(figures["pm_deg"], margin, delta=0.3)

    def test_half_gain_moves_crossover(self):
        values = dict(NOMINAL, g2=0.5e-4)
        figures = run_deck(values)
        crossover, _ = exact_margin(values)
        self.assertAlmostEqual(figures["ugf_mhz"], crossover, delta=0.01 * crossover)
        self.assertLess(figures["ugf_mhz"], 0.6 * run_deck(NOMINAL)["ugf_mhz"])

    def test_no_crossing_prints_no_margin(self):
        figures = run_deck(dict(NOMINAL, g2=1e-8))
        print(f"\n  figures without a crossing: {sorted(figures)}")
        self.assertNotIn("pm_deg", figures)
        self.assertNotIn("ugf_mhz", figures)


if __name__ == "__main__":
    unittest.main()
