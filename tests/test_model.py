"""Modulator model tests"""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
import spectrum  # noqa: E402

SAMPLES = 8192


def ideal(units_fb=1.0, k1=1.66, offset=0.0, noise_rms=0.0):
    """Parameters of the specified loop: k1/s + k2/s^2, half-cycle ELD, k0 = 0.74 against l1 = 0.924."""
    lines = [f"a1 = {k1};", "a0 = 0.75;", "b1 = 1e-7;", "b0 = 1e-9;", "tau = 0.05;", "k0 = 0.74;",
             "comparator_delay = 1.0;", "dac_delay = 0.001;", f"noise_rms = {noise_rms};",
             "reference_rms = 0.0;", "reference_pole = 0.1;", "seed = 3;"]
    for k in range(15):
        lines += [f"offset[{k}] = {offset};", f"unit_fb[{k}] = {units_fb};", "unit_eld[{k}] = 1.0;".format(k=k)]
    return "\n".join("    " + line for line in lines) + "\n"


def measure(parameters, amplitude=-3.0):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "model_params.svh").write_text(parameters)
        model.compile_model(folder)
        frequency = model.coherent_frequency(SAMPLES)
        codes = model.run_model(folder, "codes.txt", model.SETTLE_CYCLES + SAMPLES, frequency, amplitude)
    record = np.array([2 * code / 15 - 1 for code in codes[2 + model.SETTLE_CYCLES:]])
    return spectrum.measure(record, expected_hz=frequency)


class Model(unittest.TestCase):
    def test_tools_present(self):
        print("model: iverilog and vvp are installed")
        self.assertIsNotNone(shutil.which("iverilog"))
        self.assertIsNotNone(shutil.which("vvp"))

    def test_specified_loop(self):
        print("model: the specified loop converts -3 dBFS at its ideal SQNR")
        result = measure(ideal())
        print(f"model: SNDR {result.sndr_db:.2f} dB, signal {result.signal_dbfs:.2f} dBFS")
        self.assertGreater(result.sndr_db, 78.0)
        self.assertLess(result.sndr_db, 86.0)
        self.assertAlmostEqual(result.signal_dbfs, -3.0, delta=0.1)

    def test_dac_gain(self):
        print("model: doubled DAC elements halve the signal")
        result = measure(ideal(units_fb=2.0))
        self.assertAlmostEqual(result.signal_dbfs, -3.0 - 6.02, delta=0.15)

    def test_noise_is_injected(self):
        print("model: 100 uV of input noise in band against 0.25 V rms sets the SNDR near 67.8 dB")
        # The held sample a cycle puts 1/sqrt(32) of its rms in the band.
        result = measure(ideal(noise_rms=100e-6 * 32 ** 0.5))
        print(f"model: SNDR {result.sndr_db:.2f} dB")
        expected = -10 * np.log10((100e-6 / 0.25) ** 2 + 10 ** (-81 / 10))
        self.assertAlmostEqual(result.sndr_db, expected, delta=1.0)

    def test_unstable_loop_fails_the_row(self):
        print("model: a loop with k1 of the wrong sign does not convert")
        result = None
        try:
            result = measure(ideal(k1=-1.66))
        except spectrum.SpectrumError:
            return
        self.assertLess(result.sndr_db, 40.0)

    def test_short_lag_is_refused(self):
        print("model: a lag shorter than the integration step allows stops the run")
        with self.assertRaises(RuntimeError):
            measure(ideal().replace("tau = 0.05;", "tau = 0.01;"))

    def test_missing_parameters_fail(self):
        print("model: a parameter file that is missing or garbled stops the build")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RuntimeError):
                model.compile_model(Path(folder))
            (Path(folder) / "model_params.svh").write_text("    a1 = ;\n")
            with self.assertRaises(RuntimeError):
                model.compile_model(Path(folder))

    def test_coherent_frequency(self):
        print("model: the tone sits in an odd bin near 100 kHz")
        frequency = model.coherent_frequency(32768)
        bin_number = frequency * 32768 / 40e6
        self.assertEqual(bin_number % 2, 1)
        self.assertAlmostEqual(frequency, 100e3, delta=40e6 / 32768)


if __name__ == "__main__":
    unittest.main()
