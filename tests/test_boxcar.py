"""Boxcar measurement tests"""

import importlib
import re
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import boxcar  # noqa: E402
import loop  # noqa: E402
import synthetic  # noqa: E402

FAST = 400e3
FAST_DELAY = float(loop.signal_delay_cycles(FAST, synthetic.FS, loop.K1, loop.K2, loop.K0))
BIG_BUMP = 3 * 4 * (2 / 15) / 32


def run_command(*arguments):
    return synthetic.run_tool("boxcar", *arguments)


figure = synthetic.printed_figure


CASES = {
    "phase0_100k": dict(cycles=128, phase=0.0),
    "negative_peak_232": dict(cycles=232, wrap_names=False),
    "fast": dict(frequency=FAST, cycles=160, phase=0.0),
    "inverted": dict(cycles=128, phase=0.0, invert_codes=True),
    "big_first": dict(frequency=200e3, phase=0.0, bumps=[(98, 4, 3), (198, 4, 1)]),
    "small_first": dict(frequency=200e3, phase=0.0, bumps=[(98, 4, 1), (198, 4, -3)]),
    "short": dict(cycles=32, phase=0.0),
    "garbled": dict(cycles=128, phase=0.0, garble_line=500),
    "no_dout7": dict(cycles=128, phase=0.0, drop=("dout7",)),
    "no_clk": dict(cycles=128, phase=0.0, drop=("clk",)),
}
folder_handle = None


def setUpModule():
    global folder_handle
    folder_handle = tempfile.TemporaryDirectory()
    print(f"\nwriting {len(CASES)} synthetic records to {folder_handle.name}")
    for name, options in CASES.items():
        synthetic.make_sine_case(Path(folder_handle.name) / f"{name}.txt", **options)


def tearDownModule():
    folder_handle.cleanup()


class Records(unittest.TestCase):
    @property
    def folder(self):
        return Path(folder_handle.name)

    def path(self, name):
        return self.folder / f"{name}.txt"

    def measure(self, name, **options):
        options.setdefault("skip_cycles", 2)
        return boxcar.boxcar_error(self.path(name), **options)


class KnownAnswers(Records):
    def test_right_delay_is_small(self):
        result = run_command(self.path("phase0_100k"), "--skip-cycles", 2)
        print(f"\n{result.stdout.rstrip()}")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLess(figure(result.stdout, "err_pct"), 1.0)
        self.assertEqual(figure(result.stdout, "cycles"), 128)

    def test_sine_from_negative_peak(self):
        # The loop starts from rest at the negative peak, so the first boxcars carry its start-up
        result = self.measure("negative_peak_232")
        settled = self.measure("negative_peak_232", skip_cycles=8)
        print(f"\n  232 cycles from the negative peak: err_pct {result.err_pct:.3f} at cycle "
              f"{result.worst_cycle}, {settled.err_pct:.3f} from cycle 8")
        self.assertEqual(result.cycles, 232)
        self.assertLess(result.err_pct, 3.0)
        self.assertLess(settled.err_pct, 1.0)

    def test_one_cycle_wrong_delay(self):
        right = self.measure("fast", delay=FAST_DELAY).err_pct
        late = self.measure("fast", delay=FAST_DELAY + 1).err_pct
        early = self.measure("fast", delay=FAST_DELAY - 1).err_pct
        print(f"\n  400 kHz: err_pct {right:.3f} right delay, {late:.3f} one late, {early:.3f} one early")
        self.assertLess(right, 1.0)
        self.assertGreater(late, 3 * right)
        self.assertGreater(early, 3 * right)

    def test_half_cycle_wrong_edge(self):
        right = self.measure("fast", delay=FAST_DELAY).err_pct
        shifted = self.measure("fast", delay=FAST_DELAY + 0.5).err_pct
        print(f"\n  400 kHz: err_pct {right:.3f} right, {shifted:.3f} half a cycle off")
        self.assertGreater(shifted, 2 * right)

    def test_swapped_output_sign(self):
        right = self.measure("phase0_100k").err_pct
        swapped = self.measure("inverted").err_pct
        print(f"\n  err_pct {right:.3f} right sign, {swapped:.3f} codes inverted")
        self.assertGreater(swapped, 50.0)

    def test_full_scale_factor_of_two(self):
        right = self.measure("phase0_100k").err_pct
        double = self.measure("phase0_100k", full_scale=1.0).err_pct
        half = self.measure("phase0_100k", full_scale=0.25).err_pct
        print(f"\n  err_pct {right:.3f} right, {double:.3f} full scale doubled, {half:.3f} halved")
        self.assertGreater(double, 20.0)
        self.assertGreater(half, 20.0)

    def test_dc_input_exact(self):
        count = 64
        columns = synthetic.record(np.full(count + 2, 0.2), lambda t: np.full_like(t, 0.2), count + 0.875)
        path = self.folder / "dc.txt"
        synthetic.write_wrdata(path, columns)
        exact = boxcar.boxcar_error(path, delay=-1.0)
        double = boxcar.boxcar_error(path, delay=-1.0, full_scale=1.0)
        print(f"\n  dc 0.2: err_pct {exact.err_pct:.2e} right, {double.err_pct:.3f} full scale doubled")
        self.assertEqual(exact.cycles, count)
        self.assertLess(exact.err_pct, 1e-9)
        self.assertAlmostEqual(double.err_pct, 10.0, places=9)

    def test_names_with_and_without_wrapper(self):
        columns = synthetic.record(synthetic.loop_codes(synthetic.sine(0.5, 100e3), 60),
                                   synthetic.sine(0.5, 100e3), 58.875)
        wrapped, plain = self.folder / "wrapped.txt", self.folder / "plain.txt"
        synthetic.write_wrdata(wrapped, columns, wrap_names=True)
        synthetic.write_wrdata(plain, columns, wrap_names=False)
        self.assertTrue(wrapped.read_text().split()[1] == "v(vip)")
        self.assertEqual(boxcar.boxcar_error(wrapped).err_pct, boxcar.boxcar_error(plain).err_pct)


class WorstPick(Records):
    def check_bump(self, name, bump_start):
        result = self.measure(name)
        print(f"\n  {name}: err_pct {result.err_pct:.3f} at cycle {result.worst_cycle}")
        self.assertAlmostEqual(result.err_pct, 100 * BIG_BUMP, delta=1.0)
        self.assertGreaterEqual(result.worst_cycle, bump_start)
        self.assertLessEqual(result.worst_cycle, bump_start + 3 + 31)
        self.assertAlmostEqual(result.worst_time, (result.worst_cycle + synthetic.EDGE_PHASE) / synthetic.FS,
                               delta=1e-12)

    def test_big_bump_first(self):
        self.check_bump("big_first", 98)

    def test_big_bump_last(self):
        self.check_bump("small_first", 198)


class Gain(Records):
    def test_known_gain_both_signs(self):
        right = self.measure("phase0_100k")
        high = self.measure("phase0_100k", full_scale=0.5 * 1.05)
        low = self.measure("phase0_100k", full_scale=0.5 / 1.05)
        print(f"\n  gain {right.gain:.4f} right, {high.gain:.4f} input read 5 % low, "
              f"{low.gain:.4f} read 5 % high")
        self.assertAlmostEqual(right.gain, 1.0, delta=0.01)
        self.assertAlmostEqual(high.gain / right.gain, 1.05, delta=1e-6)
        self.assertAlmostEqual(low.gain / right.gain, 1 / 1.05, delta=1e-6)
        self.assertLess(abs(right.offset), 0.005)

    def test_inverted_codes_give_negative_gain(self):
        self.assertLess(self.measure("inverted").gain, -0.9)

    def test_command_prints_gain(self):
        result = run_command(self.path("phase0_100k"), "--skip-cycles", 2, "--full-scale", 0.5 * 1.02)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout, "gain_err_pct"), 2.0, delta=1.0)

    def test_dc_record_has_no_gain(self):
        count = 64
        columns = synthetic.record(np.full(count + 2, 0.2), lambda t: np.full_like(t, 0.2), count + 0.875)
        path = self.folder / "dc_gain.txt"
        synthetic.write_wrdata(path, columns)
        self.assertFalse(np.isfinite(boxcar.boxcar_error(path, delay=-1.0).gain))
        result = run_command(path, "--delay", -1.0)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no gain", result.stderr)


class Pieces(unittest.TestCase):
    def test_rising_edges_interpolated(self):
        time = np.arange(9.0)
        clk = np.array([0, 0.2, 1.2, 1.2, 0.0, 0.0, 0.9, 1.2, 0.1])
        edges = boxcar.rising_edges(time, clk, 0.6)
        np.testing.assert_allclose(edges, [1.4, 5 + 0.6 / 0.9])

    def test_window_integral_uses_every_point(self):
        # A narrow pulse between the window ends must count in full
        time = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
        wave = np.array([0.0, 0.0, 10.0, 0.0, 0.0])
        cumulative = boxcar.cumulative_integral(time, wave)
        instants = np.array([0.5, 1.05, 2.5])
        np.testing.assert_allclose(boxcar.integral_at(time, wave, cumulative, instants), [0.0, 0.125, 1.0])


    def test_importable_from_project_root(self):
        sys.path.insert(0, str(ROOT))
        try:
            module = importlib.import_module("tools.boxcar")
        finally:
            sys.path.remove(str(ROOT))
        self.assertTrue(callable(module.boxcar_error))
        self.assertAlmostEqual(module.default_delay(40e6), -0.9991, places=4)


class BadInputs(Records):
    def check_fails(self, path, message, *arguments):
        result = run_command(path, "--skip-cycles", 2, *arguments)
        with self.subTest(path=Path(path).name, message=message):
            self.assertNotEqual(result.returncode, 0)
            self.assertIn(message, result.stderr)
            self.assertNotIn("err_pct", result.stdout)

    def test_missing_file(self):
        self.check_fails(self.folder / "absent.txt", "cannot read")
        with self.assertRaises(boxcar.BoxcarError):
            boxcar.boxcar_error(self.folder / "absent.txt")

    def test_missing_columns(self):
        self.check_fails(self.path("no_dout7"), "missing column(s): dout7")
        self.check_fails(self.path("no_clk"), "missing column(s): clk")

    def test_garbled_line(self):
        self.check_fails(self.path("garbled"), "not a number")

    def test_short_record(self):
        self.check_fails(self.path("short"), "32 measured cycles, at least 33")

    def test_window_before_record(self):
        self.check_fails(self.path("phase0_100k"), "before the record", "--delay", "3")

    def test_clock_rate_mismatch(self):
        self.check_fails(self.path("phase0_100k"), "does not match", "--fs", "20e6")

    def test_no_clock_edges(self):
        columns = synthetic.record(np.zeros(50), lambda t: 0 * t, 48.875)
        columns = [(name, np.full_like(values, 1.2) if name == "clk" else values) for name, values in columns]
        path = self.folder / "stopped_clock.txt"
        synthetic.write_wrdata(path, columns)
        self.check_fails(path, "no rising edge")

    def test_not_finite(self):
        text = self.path("phase0_100k").read_text().splitlines()
        fields = text[200].split()
        fields[1] = "nan"
        text[200] = " ".join(fields)
        path = self.folder / "nan.txt"
        path.write_text("\n".join(text) + "\n")
        self.check_fails(path, "not finite")

    def test_header_only(self):
        path = self.folder / "header.txt"
        path.write_text(self.path("phase0_100k").read_text().splitlines()[0] + "\n")
        self.check_fails(path, "fewer than two data rows")


class Plot(Records):
    def test_png(self):
        png = self.folder / "boxcar.png"
        result = run_command(self.path("phase0_100k"), "--skip-cycles", 2, "--png", png)
        self.assertEqual(result.returncode, 0, result.stderr)
        header = png.read_bytes()[:24]
        self.assertEqual(header[:8], b"\x89PNG\r\n\x1a\n")
        self.assertEqual(struct.unpack(">II", header[16:24]), (640, 400))

    def test_png_without_matplotlib_fails(self):
        # Hide the module in the child process, so the test runs whether or not it is installed.
        png = self.folder / "hidden.png"
        script = ("import runpy, sys; sys.modules['matplotlib'] = None; "
                  f"sys.path.insert(0, {str(ROOT / 'tools')!r}); "
                  f"sys.argv = ['boxcar.py', {str(self.path('phase0_100k'))!r}, '--png', {str(png)!r}]; "
                  f"runpy.run_path({str(ROOT / 'tools' / 'boxcar.py')!r}, run_name='__main__')")
        result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("matplotlib", result.stderr)
        self.assertFalse(png.exists())

class Agreement(unittest.TestCase):
    def test_same_codes_agree(self):
        print("boxcar: a run agrees with itself")
        codes = [2 * (k % 15) / 15 - 1 for k in range(128)]
        self.assertEqual(boxcar.agreement(codes, codes), 0.0)

    def test_known_difference(self):
        print("boxcar: one level higher everywhere is 2/15 of full scale")
        codes = [2 * (k % 14) / 15 - 1 for k in range(128)]
        higher = [code + 2 / 15 for code in codes]
        self.assertAlmostEqual(boxcar.agreement(codes, higher), 100 * 2 / 15, places=9)
        self.assertAlmostEqual(boxcar.agreement(higher, codes), 100 * 2 / 15, places=9)

    def test_one_window_off(self):
        print("boxcar: one code off by a level moves 32 windows")
        codes = [0.0] * 96
        moved = list(codes)
        moved[50] = 2 / 15
        windows = 96 - 32 + 1
        expected = 100 * (2 / 15 / 32) * (32 / windows) ** 0.5
        self.assertAlmostEqual(boxcar.agreement(codes, moved), expected, places=9)

    def test_short_or_garbled_fails(self):
        print("boxcar: too few common codes, a code out of range or not finite fails")
        with self.assertRaises(boxcar.BoxcarError):
            boxcar.agreement([0.0] * 20, [0.0] * 128)
        with self.assertRaises(boxcar.BoxcarError):
            boxcar.agreement([0.0] * 64, [float("nan")] * 64)
        with self.assertRaises(boxcar.BoxcarError):
            boxcar.agreement([0.0] * 64, [7.0] * 64)


if __name__ == "__main__":
    unittest.main()
