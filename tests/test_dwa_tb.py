"""Averaging logic bench tests"""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import dwa_tb  # noqa: E402


def transcript(name):
    return (CASES / name).read_text()


class ParseTest(unittest.TestCase):
    def test_known_counts(self):
        print("\nreading a finished run with 3 failures and 2 unknown bits")
        self.assertEqual(dwa_tb.parse(transcript("dwa_good.txt")), {"failures": 3, "reset_unknown": 2})

    def test_missing_end_line(self):
        print("\nreading a run stopped at its cycle limit")
        with self.assertRaisesRegex(dwa_tb.BenchError, "end line"):
            dwa_tb.parse(transcript("dwa_no_end.txt"))

    def test_garbled_figure(self):
        print("\nreading a run whose failure count is garbled")
        with self.assertRaisesRegex(dwa_tb.BenchError, "unreadable"):
            dwa_tb.parse(transcript("dwa_garbled.txt"))

    def test_missing_figure(self):
        print("\nreading a run without its reset figure")
        with self.assertRaisesRegex(dwa_tb.BenchError, "reset_unknown"):
            dwa_tb.parse(transcript("dwa_no_reset_figure.txt"))

    def test_figures_held_back(self):
        print("\nechoing a run without its figure lines")
        shown = dwa_tb.echoed(transcript("dwa_good.txt"))
        self.assertNotIn("failures = 3", shown)
        self.assertNotIn("reset_unknown = 2", shown)
        self.assertIn("dwa_tb: done, 8656 checks", shown)


class CommandTest(unittest.TestCase):
    def test_missing_simulator(self):
        print("\nrunning the bench with no iverilog on the path")
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, PATH=folder, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "dwa_tb.py")], env=environment,
                                    capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog is not installed", result.stderr)
        self.assertNotIn("failures =", result.stdout)


if __name__ == "__main__":
    unittest.main()
