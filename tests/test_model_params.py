"""Model parameter tests"""

import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_params  # noqa: E402

PERIOD = model_params.PERIOD
FREQUENCY = np.geomspace(100, 5e9, 78)
START = 0.516
NUMBERS = range(1, 10)
# a resonance near 140 kHz and a lag of a fifth of a period, as the loaded filter at tt
A1, A0, B1, B0 = 1.76, 0.81, 0.0124, 4.96e-4
TAU = model_params.TAU_GRID[80]


def response(a1=A1, a0=A0, b1=B1, b0=B0, tau=TAU):
    s = 2j * np.pi * FREQUENCY * PERIOD
    far = 1 / (1 + s / 20)
    return 1e5 * (a1 * s + a0) / (s * s + b1 * s + b0) / (1 + s * tau) * far


def samples(a1=A1, a0=A0, b1=B1, b0=B0, tau=TAU):
    values = model_params.pulse_samples(a1, a0, b1, b0, tau, START, NUMBERS)
    return dict(zip(NUMBERS, values))


DAC_TEXT = "".join(f"i_fb_{k} = 2.1181\ni_eld_{k} = {2.66 if k else 2.66 * 1.1}\n" for k in range(15)) + "r1_ohm = 7777.5\n"


class FilterModel(unittest.TestCase):
    def test_double_integrator_steps(self):
        print("model_params: step of k1/s + k2/s^2 with a short lag")
        times = np.array([1.0, 2.0, 4.0])
        steps = model_params.filter_steps(1.66, 0.75, 1e-7, 1e-9, 1e-3, times)
        expected = 1.66 * times + 0.75 * times ** 2 / 2
        np.testing.assert_allclose(steps, expected, rtol=2e-3)

    def test_fit_recovers_filter(self):
        print("model_params: fit of a1, a0 and tau to pulse samples")
        fitted = model_params.fit_filter(samples(), B1, B0, START)
        self.assertAlmostEqual(fitted.a1, A1, places=4)
        self.assertAlmostEqual(fitted.a0, A0, places=4)
        self.assertAlmostEqual(fitted.tau, TAU, places=6)
        self.assertLess(fitted.rms, 1e-6)

    def test_fit_follows_doubled_samples(self):
        print("model_params: doubled samples double a1 and a0")
        doubled = {n: 2 * value for n, value in samples().items()}
        fitted = model_params.fit_filter(doubled, B1, B0, START)
        self.assertAlmostEqual(fitted.a1, 2 * A1, places=3)
        self.assertAlmostEqual(fitted.a0, 2 * A0, places=3)

    def test_longer_lag_lowers_first_sample(self):
        print("model_params: a longer lag lowers the first sample, not the later ones' slope")
        short = samples(tau=0.1)
        long = samples(tau=0.4)
        self.assertLess(long[1], short[1] - 0.1)
        self.assertAlmostEqual(long[9] - long[8], short[9] - short[8], delta=0.02)

    def test_lag_at_the_end_of_its_range_fails(self):
        print("model_params: a pulse with no lag to fit is refused")
        flat = {n: 1.0 for n in NUMBERS}
        with self.assertRaises(model_params.ModelError):
            model_params.fit_filter(flat, B1, B0, START)

    def test_poles_from_response(self):
        print("model_params: resonance of the loaded filter from its response")
        b1, b0 = model_params.filter_poles(FREQUENCY, response())
        self.assertAlmostEqual(b1, B1, delta=0.01 * B1)
        self.assertAlmostEqual(b0, B0, delta=0.01 * B0)

    def test_real_poles_from_response(self):
        print("model_params: two real poles from the response")
        b1, b0 = model_params.filter_poles(FREQUENCY, response(b1=0.05, b0=4e-4))
        self.assertAlmostEqual(b1, 0.05, delta=5e-4)
        self.assertAlmostEqual(b0, 4e-4, delta=4e-6)


class BenchFigures(unittest.TestCase):
    def test_dac_units(self):
        print("model_params: DAC element values normalised to full scale")
        feedback, eld = model_params.dac_units(DAC_TEXT)
        expected = 15 * 2.1181e-6 * (7777.5 + 100) / 0.25
        self.assertAlmostEqual(feedback[3], expected, places=6)
        self.assertAlmostEqual(expected, 1.00107, places=4)
        self.assertAlmostEqual(eld[0] / eld[1], 1.1, places=9)
        self.assertAlmostEqual(sum(eld), 15, places=9)

    def test_missing_unit_fails(self):
        print("model_params: a missing element fails")
        with self.assertRaises(model_params.ModelError):
            model_params.dac_units(DAC_TEXT.replace("i_fb_7 = 2.1181\n", ""))

    def test_garbled_figure_fails(self):
        print("model_params: a garbled figure fails")
        with self.assertRaises(model_params.ModelError):
            model_params.dac_units(DAC_TEXT.replace("r1_ohm = 7777.5", "r1_ohm = 77x7"))
        with self.assertRaises((model_params.ModelError, ValueError)):
            model_params.dac_units(DAC_TEXT.replace("i_fb_2 = 2.1181", "i_fb_2 = two"))

    def test_offsets(self):
        print("model_params: comparator offsets, a clipped one refused")
        text = "".join(f"offset_mv_{k} = {k - 7}\n" for k in range(15))
        self.assertEqual(model_params.comparator_offsets(text, 32)[0], -7.0)
        with self.assertRaises(model_params.ModelError):
            model_params.comparator_offsets(text.replace("offset_mv_4 = -3", "offset_mv_4 = 33"), 32)

    def test_noise_split(self):
        print("model_params: reference share of the noise")
        blocks = [("xbias.xcore", 4.0), ("xdac.xu*", 9.0), ("xsab.xnet", 1.0), ("xdac.xrkr", 2.0), ("rref", 1.0)]
        other, reference = model_params.noise_split(blocks, 17.0)
        self.assertAlmostEqual(reference, math.sqrt(7.0))
        self.assertAlmostEqual(other, math.sqrt(10.0))
        swapped = [("xbias.xcore", 9.0), ("xdac.xu*", 4.0)]
        other, reference = model_params.noise_split(swapped, 13.0)
        self.assertAlmostEqual(reference, 3.0)
        with self.assertRaises(model_params.ModelError):
            model_params.noise_split(blocks, 5.0)

    def test_held_sample(self):
        print("model_params: a held sample a cycle for white noise in the band")
        self.assertAlmostEqual(model_params.held_sample_rms(1.0), math.sqrt(32.0))

    def test_parameter_lines(self):
        print("model_params: assignments for the model")
        fit = type("Fit", (), {"k0": 1.05})()
        filter_model = model_params.Filter(A1, A0, B1, B0, TAU, 0.0)
        text = model_params.parameter_lines(fit, filter_model, [1.0] * 15, [1.0] * 15, [3.0] * 15, 30e-6, 10e-6, 2,
                                            1.0, 0.4)
        self.assertIn("    a1 = 1.76;", text)
        self.assertIn("    offset[14] = 0.01;", text)
        self.assertIn("    seed = 2;", text)
        reference = float(text.split("reference_rms = ")[1].split(";")[0])
        pole = model_params.low_pass_pole()
        self.assertAlmostEqual(reference, model_params.low_pass_rms(10e-6 / (0.5 * 7 / 15), pole), places=9)

    def test_low_pass_noise(self):
        print("model_params: white samples through the low-pass put the asked rms in the band")
        pole = model_params.low_pass_pole()
        self.assertAlmostEqual(pole, 1 - math.exp(-2 * math.pi / 64), places=12)
        rms = model_params.low_pass_rms(1.0, pole)
        generator = np.random.default_rng(5)
        white = rms * generator.standard_normal(1 << 20)
        filtered = np.empty_like(white)
        state = 0.0
        for index, value in enumerate(white):
            state += pole * (value - state)
            filtered[index] = state
        spectrum = np.abs(np.fft.rfft(filtered)) ** 2 * 2 / len(filtered) ** 2
        in_band = spectrum[1: int(len(filtered) * 625e3 / 40e6)].sum()
        self.assertAlmostEqual(math.sqrt(in_band), 1.0, delta=0.03)


if __name__ == "__main__":
    unittest.main()
