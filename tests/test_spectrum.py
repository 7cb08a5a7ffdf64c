"""Spectrum measurement tests"""

import math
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
import spectrum  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
import synthetic  # noqa: E402

FS = 40e6
BAND = 625e3
SHORT = 16384
LONG = 1 << 21
TONE_DBFS = -3.0


def run_command(*arguments):
    return synthetic.run_tool("spectrum", *arguments)


figure = synthetic.printed_figure


def amplitude(dbfs):
    return 10 ** (dbfs / 20)


def sigma_for(sndr_db, dbfs=TONE_DBFS):
    """White noise rms that gives sndr_db in the band against a tone at dbfs."""
    in_band = amplitude(dbfs) ** 2 / 2 / 10 ** (sndr_db / 10)
    return math.sqrt(in_band * (FS / 2) / BAND)


def tone(count, cycles, dbfs=TONE_DBFS, phase=0.4):
    return amplitude(dbfs) * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def noise(count, sigma, seed):
    return sigma * np.random.default_rng(seed).standard_normal(count)


def cycles_near(count, frequency):
    return round(frequency * count / FS)


def write_record(path, samples, form="{:.9f}"):
    path.write_text("".join(form.format(value) + "\n" for value in samples))
    return path


class Folder(unittest.TestCase):
    def setUp(self):
        self.handle = tempfile.TemporaryDirectory()
        self.folder = Path(self.handle.name)

    def tearDown(self):
        self.handle.cleanup()


class KnownAnswers(unittest.TestCase):
    def test_coherent_sine_in_white_noise(self):
        # Use two million samples, because one periodogram of 16384 scatters by 0.5 dB over its 250 band bins
        cycles = cycles_near(LONG, 100e3)
        x = tone(LONG, cycles) + noise(LONG, sigma_for(75.0), seed=11)
        result = spectrum.measure(x)
        print(f"\n  75 dB expected: sndr {result.sndr_db:.3f}, snr {result.snr_db:.3f}, "
              f"{result.signal_dbfs:.3f} dBFS at {result.signal_hz:.1f} Hz")
        self.assertAlmostEqual(result.sndr_db, 75.0, delta=0.1)
        self.assertAlmostEqual(result.snr_db, 75.0, delta=0.1)
        self.assertAlmostEqual(result.signal_dbfs, TONE_DBFS, delta=0.01)
        self.assertEqual(result.signal_bin, cycles)
        self.assertAlmostEqual(result.signal_hz, cycles * FS / LONG, delta=0.01 * result.bin_hz)

    def test_third_harmonic(self):
        count = 1 << 18
        cycles = cycles_near(count, 100e3)
        x = (tone(count, cycles) + tone(count, 3 * cycles, TONE_DBFS - 85, phase=1.1)
             + noise(count, sigma_for(95.0), seed=12))
        result = spectrum.measure(x)
        expected_sndr = -10 * math.log10(10 ** -8.5 + 10 ** -9.5)
        print(f"\n  3rd at -85 dBc, noise at -95 dBc: sfdr {result.sfdr_db:.3f} at {result.spur_hz:.1f} Hz, "
              f"sndr {result.sndr_db:.3f} ({expected_sndr:.3f} expected), snr {result.snr_db:.3f}, "
              f"{result.signal_dbfs:.3f} dBFS")
        self.assertAlmostEqual(result.sfdr_db, 85.0, delta=0.5)
        self.assertAlmostEqual(result.spur_hz, 3 * cycles * FS / count, delta=result.bin_hz)
        self.assertAlmostEqual(result.sndr_db, expected_sndr, delta=0.2)
        self.assertAlmostEqual(result.snr_db, 95.0, delta=0.5)
        self.assertAlmostEqual(result.signal_dbfs, TONE_DBFS, delta=0.1)

    def test_larger_spur_in_both_orders(self):
        count = 1 << 18
        cycles = cycles_near(count, 100e3)
        low, high = cycles_near(count, 230e3), cycles_near(count, 410e3)
        base = tone(count, cycles) + noise(count, sigma_for(100.0), seed=13)
        for big, small in ((low, high), (high, low)):
            x = base + tone(count, big, TONE_DBFS - 82, phase=0.2) + tone(count, small, TONE_DBFS - 88, phase=0.9)
            result = spectrum.measure(x)
            print(f"\n  -82 dBc at bin {big}, -88 dBc at bin {small}: sfdr {result.sfdr_db:.3f} "
                  f"at {result.spur_hz:.1f} Hz")
            self.assertAlmostEqual(result.sfdr_db, 82.0, delta=0.5)
            self.assertAlmostEqual(result.spur_hz, big * FS / count, delta=result.bin_hz)

    def test_off_bin_sine(self):
        count = 1 << 18
        cycles = cycles_near(count, 100e3) + 0.37
        x = tone(count, cycles) + noise(count, sigma_for(75.0), seed=14)
        result = spectrum.measure(x, expected_hz=100e3)
        print(f"\n  bin {cycles}: sndr {result.sndr_db:.3f} (75 expected), {result.signal_hz:.1f} Hz "
              f"({cycles * FS / count:.1f} Hz true)")
        self.assertAlmostEqual(result.sndr_db, 75.0, delta=1.0)
        self.assertAlmostEqual(result.signal_hz, cycles * FS / count, delta=result.bin_hz)
        self.assertAlmostEqual(result.signal_dbfs, TONE_DBFS, delta=0.1)

    def test_doubled_noise_power(self):
        cycles = cycles_near(SHORT, 100e3)
        sine = tone(SHORT, cycles)
        white = noise(SHORT, sigma_for(70.0), seed=15)
        single = spectrum.measure(sine + white).sndr_db
        double = spectrum.measure(sine + math.sqrt(2) * white).sndr_db
        print(f"\n  sndr {single:.3f} with the noise, {double:.3f} with its power doubled")
        self.assertAlmostEqual(single - double, 3.0, delta=0.2)

    def test_halved_amplitude(self):
        cycles = cycles_near(SHORT, 100e3)
        white = noise(SHORT, sigma_for(70.0), seed=16)
        full = spectrum.measure(tone(SHORT, cycles) + white)
        half = spectrum.measure(0.5 * tone(SHORT, cycles) + white)
        print(f"\n  {full.signal_dbfs:.3f} dBFS, {half.signal_dbfs:.3f} dBFS at half amplitude")
        self.assertAlmostEqual(full.signal_dbfs - half.signal_dbfs, 20 * math.log10(2), delta=0.01)
        self.assertAlmostEqual(full.sndr_db - half.sndr_db, 20 * math.log10(2), delta=0.1)

    def test_expected_frequency(self):
        cycles = cycles_near(SHORT, 100e3)
        x = tone(SHORT, cycles) + noise(SHORT, sigma_for(70.0), seed=17)
        right = spectrum.measure(x, expected_hz=cycles * FS / SHORT)
        self.assertEqual(right.signal_bin, cycles)
        for offset in (-10, 10):
            with self.assertRaisesRegex(spectrum.SpectrumError, "expected"):
                spectrum.measure(x, expected_hz=(cycles + offset) * FS / SHORT)


class Files(Folder):
    def test_command_matches_function(self):
        cycles = cycles_near(SHORT, 100e3)
        x = tone(SHORT, cycles) + noise(SHORT, sigma_for(70.0), seed=21)
        path = write_record(self.folder / "record.txt", x)
        png = self.folder / "spectrum.png"
        result = run_command(path, "--png", png)
        print(f"\n{result.stdout.rstrip()}")
        self.assertEqual(result.returncode, 0, result.stderr)
        direct = spectrum.measure(spectrum.read_record(path))
        for name in ("sndr_db", "sfdr_db", "snr_db", "signal_dbfs"):
            self.assertAlmostEqual(figure(result.stdout, name), getattr(direct, name), delta=0.001)
        self.assertAlmostEqual(figure(result.stdout, "signal_hz"), direct.signal_hz, delta=0.1)
        self.assertAlmostEqual(direct.sndr_db, 70.0, delta=1.0)

        # Check the plot size from the PNG header
        header = png.read_bytes()[:24]
        self.assertEqual(header[:8], b"\x89PNG\r\n\x1a\n")
        self.assertEqual(struct.unpack(">II", header[16:24]), (600, 400))

    def test_integer_codes(self):
        path = write_record(self.folder / "codes.txt", [0, 15, 5, 10], "{}")
        np.testing.assert_allclose(spectrum.read_record(path, integer_codes=True), [-1, 1, -1 / 3, 1 / 3])
        with self.assertRaisesRegex(spectrum.SpectrumError, r"codes.txt:2: .*outside"):
            spectrum.read_record(path)

    def test_integer_codes_out_of_range(self):
        for text in ("16", "-1", "3.5"):
            path = self.folder / "codes.txt"
            path.write_text(f"0\n{text}\n")
            with self.assertRaisesRegex(spectrum.SpectrumError, "codes.txt:2: .*integer code"):
                spectrum.read_record(path, integer_codes=True)


class Failures(Folder):
    def check_fails(self, path, pattern):
        with self.assertRaisesRegex(spectrum.SpectrumError, pattern):
            spectrum.measure_record(path)
        result = run_command(path)
        print(f"\n  {result.stderr.strip()}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("spectrum: error:", result.stderr)
        self.assertNotIn("sndr_db", result.stdout)

    def sine_lines(self):
        return [f"{value:.9f}" for value in tone(SHORT, cycles_near(SHORT, 100e3))
                + noise(SHORT, sigma_for(70.0), seed=31)]

    def test_missing_file(self):
        self.check_fails(self.folder / "absent.txt", "cannot read")

    def test_empty_file(self):
        path = self.folder / "empty.txt"
        path.write_text("\n\n")
        self.check_fails(path, "no samples")

    def test_garbled_line(self):
        lines = self.sine_lines()
        lines[500] = "0.12x"
        path = self.folder / "garbled.txt"
        path.write_text("\n".join(lines) + "\n")
        self.check_fails(path, "garbled.txt:501: not a number")

    def test_nan_line(self):
        lines = self.sine_lines()
        lines[700] = "nan"
        path = self.folder / "nan.txt"
        path.write_text("\n".join(lines) + "\n")
        self.check_fails(path, "nan.txt:701: value is not finite")

    def test_too_short(self):
        path = write_record(self.folder / "short.txt", tone(200, 5))
        self.check_fails(path, "200 samples")

    def test_too_few_band_bins(self):
        path = write_record(self.folder / "few_bins.txt", tone(1024, 3))
        self.check_fails(path, "too short")

    def test_all_zero(self):
        path = write_record(self.folder / "zero.txt", np.zeros(SHORT))
        self.check_fails(path, "constant")

    def test_noise_only(self):
        path = write_record(self.folder / "noise.txt", noise(SHORT, 0.01, seed=32))
        self.check_fails(path, "no signal above noise")

    def test_nan_array(self):
        x = tone(SHORT, cycles_near(SHORT, 100e3))
        x[123] = np.nan
        with self.assertRaisesRegex(spectrum.SpectrumError, "sample 123 is not finite"):
            spectrum.measure(x)


class Pieces(unittest.TestCase):
    def test_aliased_harmonics(self):
        self.assertAlmostEqual(spectrum.aliased(300e3, FS), 300e3, delta=1e-6)
        self.assertAlmostEqual(spectrum.aliased(2 * 15e6, FS), 10e6, delta=1e-6)
        self.assertAlmostEqual(spectrum.aliased(3 * 13.4e6, FS), 0.2e6, delta=1e-6)
        self.assertAlmostEqual(spectrum.aliased(5 * 9e6, FS), 5e6, delta=1e-6)

    def test_window_sums(self):
        window = spectrum.blackman_harris(SHORT)
        self.assertAlmostEqual(window[0], 6e-5, delta=1e-9)
        self.assertAlmostEqual(np.mean(window), 0.35875, delta=1e-12)
        self.assertAlmostEqual(SHORT * np.sum(window ** 2) / np.sum(window) ** 2, 2.0044, delta=1e-4)


class DynamicRange(unittest.TestCase):
    POINTS = [(-80.0, 4.0), (-60.0, 25.0), (-40.0, 44.5), (-20.0, 64.5), (-6.0, 74.0), (-1.0, 60.0)]

    def test_known_answer_both_orders(self):
        # Intercepts at -84, -85, -84.5 and -84.5 dBFS give 84.5 dB
        forward = spectrum.dynamic_range(self.POINTS)
        backward = spectrum.dynamic_range(self.POINTS[::-1])
        print(f"\n  dr {forward:.3f} dB in rising order, {backward:.3f} dB in falling order")
        self.assertAlmostEqual(forward, 84.5, places=9)
        self.assertAlmostEqual(backward, 84.5, places=9)

    def test_fit_limit(self):
        self.assertAlmostEqual(spectrum.dynamic_range(self.POINTS, fit_below_dbfs=-50), 84.5, places=9)
        self.assertAlmostEqual(spectrum.dynamic_range(self.POINTS[:2], fit_below_dbfs=-70), 84.0, places=9)

    def test_bad_points(self):
        for points in ([], [(-6.0, 74.0)], [(70.0, -60.0)], [(-60.0, float("nan"))], [1.0, 2.0]):
            with self.assertRaises(spectrum.SpectrumError, msg=repr(points)):
                spectrum.dynamic_range(points)


if __name__ == "__main__":
    unittest.main()
