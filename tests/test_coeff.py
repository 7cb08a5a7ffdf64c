"""Coefficient fit tests"""

import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import coeff  # noqa: E402


def run_command(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "coeff.py"), str(path)],
                          capture_output=True, text=True, timeout=60)


def line(k1, k2):
    return {n: k1 + k2 * (n - 1) for n in range(2, 10)}


class Fit(unittest.TestCase):
    def test_exact_line(self):
        k1, k2, rms = coeff.fit_pulse(line(1.66, 0.75))
        self.assertAlmostEqual(k1, 1.66, places=12)
        self.assertAlmostEqual(k2, 0.75, places=12)
        self.assertLess(rms, 1e-12)

    def test_swapped_line(self):
        k1, k2, _ = coeff.fit_pulse(line(0.75, 1.66))
        self.assertAlmostEqual(k1, 0.75, places=12)
        self.assertAlmostEqual(k2, 1.66, places=12)

    def test_samples_outside_window_are_ignored(self):
        samples = line(1.66, 0.75)
        samples.update({0: 0.0, 1: 1.66375, 10: 100.0})
        k1, k2, _ = coeff.fit_pulse(samples)
        self.assertAlmostEqual(k1, 1.66, places=12)
        self.assertAlmostEqual(k2, 0.75, places=12)

    def test_small_noise_moves_fit_little(self):
        noise = np.random.default_rng(7).normal(0, 1e-3, 8)
        samples = {n: value + noise[i] for i, (n, value) in enumerate(line(1.66, 0.75).items())}
        k1, k2, rms = coeff.fit_pulse(samples)
        print(f"\n  noisy fit k1 {k1:.5f} k2 {k2:.5f} rms {rms:.2e}")
        self.assertAlmostEqual(k1, 1.66, delta=3e-3)
        self.assertAlmostEqual(k2, 0.75, delta=1e-3)
        self.assertGreater(rms, 1e-4)
        self.assertLess(rms, 2e-3)

    def test_missing_sample_fails(self):
        samples = line(1.66, 0.75)
        del samples[9]
        with self.assertRaisesRegex(ValueError, "n = 9"):
            coeff.fit_pulse(samples)

    def test_non_finite_sample_fails(self):
        samples = line(1.66, 0.75)
        samples[4] = float("nan")
        with self.assertRaises(ValueError):
            coeff.fit_pulse(samples)


class CommandLine(unittest.TestCase):
    def test_exact_file(self):
        result = run_command(CASES / "pulse_exact.txt")
        print(f"\n{result.stdout.rstrip()}")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("k1 = 1.660000", result.stdout)
        self.assertIn("k2 = 0.750000", result.stdout)

    def test_bad_files_fail(self):
        cases = {
            "pulse_missing_n.txt": "n = 5",
            "pulse_garbled.txt": "not a number",
            "pulse_one_column.txt": "two columns",
            "no_such_file.txt": "cannot read",
        }
        for name, message in cases.items():
            with self.subTest(case=name):
                result = run_command(CASES / name)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(message, result.stderr)
                self.assertNotIn("k1 =", result.stdout)


if __name__ == "__main__":
    unittest.main()
