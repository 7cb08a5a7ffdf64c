"""Normalised loop tests"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import synthetic  # noqa: E402

FS = 40e6
DESIGN = (1.66, 0.75, 0.74)
DENOMINATOR = [1.0, -0.336, 0.082, 0.004]


def simulated_delay(frequency, periods, amplitude=0.5, settle=200):
    """Fit the codes of the continuous-time loop to a sine and return (delay, gain)."""
    omega = 2 * np.pi * frequency / FS
    count = int(round(periods * FS / frequency))
    codes = synthetic.simulate(lambda tau: amplitude * np.sin(omega * tau), settle + count, steps=64)
    n = np.arange(settle, settle + count)
    basis = np.column_stack([np.sin(omega * n), np.cos(omega * n), np.ones(count)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, codes[settle:], rcond=None)
    return -np.arctan2(cosine, sine) / omega, np.hypot(sine, cosine) / amplitude


class NoiseTransfer(unittest.TestCase):
    def test_design_denominator(self):
        numerator, denominator = loop.ntf_coefficients(*DESIGN)
        print(f"\n  ntf denominator {np.round(denominator, 4)}")
        np.testing.assert_allclose(denominator, DENOMINATOR, atol=1e-3)
        np.testing.assert_allclose(numerator[:3], [1, -2, 1])

    def test_wrong_k0_or_swapped_coefficients_move_denominator(self):
        for k1, k2, k0 in [(1.66, 0.75, 0.37), (1.66, 0.75, 0.0), (0.75, 1.66, 0.74), (1.66, 1.5, 0.74)]:
            _, denominator = loop.ntf_coefficients(k1, k2, k0)
            with self.subTest(k1=k1, k2=k2, k0=k0):
                self.assertGreater(np.max(np.abs(denominator - DENOMINATOR)), 1e-2)

    def test_pulse_response(self):
        pulse = loop.pulse_response(*DESIGN, count=5)
        np.testing.assert_allclose(pulse, [0, 0.83 + 0.09375 + 0.74, 2.41, 3.16, 3.91])

    def test_out_of_band_gain_and_zero(self):
        self.assertAlmostEqual(abs(loop.ntf(FS / 2, FS, *DESIGN)), 2.827, places=3)
        self.assertLess(abs(loop.ntf(1e3, FS, *DESIGN)), 1e-5)


class SignalTransfer(unittest.TestCase):
    def test_unity_at_low_frequency(self):
        for frequency in (1e3, 10e3):
            with self.subTest(frequency=frequency):
                self.assertAlmostEqual(abs(loop.stf(frequency, FS, *DESIGN)), 1.0, places=4)

    def test_delay_tends_to_dac_pulse_centre(self):
        # The NRZ pulse from 0.5 to 1.5 is centred one period late, so the code leads by one
        self.assertAlmostEqual(loop.signal_delay_cycles(1e3, FS, *DESIGN), -1.0, places=4)

    def test_delay_at_100k(self):
        delay = loop.signal_delay_cycles(100e3, FS, *DESIGN)
        print(f"\n  delay at 100 kHz {delay:.4f} cycles")
        self.assertAlmostEqual(delay, -0.9991, places=4)

    def test_delay_against_time_domain_loop(self):
        print()
        for frequency, periods in [(100e3, 10), (400e3, 40), (1e6, 60)]:
            expected = loop.signal_delay_cycles(frequency, FS, *DESIGN)
            gain = abs(loop.stf(frequency, FS, *DESIGN))
            delay, simulated_gain = simulated_delay(frequency, periods)
            print(f"  {frequency / 1e3:.0f} kHz: delay {expected:.4f} formula, {delay:.4f} simulated; "
                  f"gain {gain:.4f} formula, {simulated_gain:.4f} simulated")
            with self.subTest(frequency=frequency):
                self.assertAlmostEqual(delay, expected, delta=0.02)
                self.assertAlmostEqual(simulated_gain, gain, delta=0.005)


def ramp_samples(first, k1=1.66, k2=0.75, count=9):
    samples = {1: first}
    samples.update({n: k1 + k2 * (n - 1) for n in range(2, count + 1)})
    return samples


def filter_samples(first, poles, gain=0.75, count=9):
    """Pulse samples of a second-order filter with the given poles, first sample set apart."""
    a1, a2 = -(poles[0] + poles[1]), poles[0] * poles[1]
    samples = {1: first, 2: 2.41, 3: 2.41 + gain}
    for n in range(4, count + 1):
        samples[n] = -a1 * samples[n - 1] - a2 * samples[n - 2]
    return samples, np.real([1.0, a1, a2])


class MeasuredLoop(unittest.TestCase):
    def test_design_samples_give_design_ntf(self):
        numerator, denominator, fit_rms = loop.measured_ntf(ramp_samples(0.5 * 1.66 + 0.125 * 0.75 + 0.74))
        np.testing.assert_allclose(numerator, [1, -2, 1], atol=1e-9)
        np.testing.assert_allclose(denominator, DENOMINATOR, atol=1e-3)
        radius, peak = loop.pole_radius(denominator), loop.peak_gain(numerator, denominator)
        print(f"\n  design loop: pole radius {radius:.4f}, peak gain {peak:.4f}, fit {fit_rms:.1e}")
        self.assertAlmostEqual(radius, 0.311, places=3)
        self.assertAlmostEqual(peak, 2.827, places=3)
        self.assertLess(fit_rms, 1e-9)
        self.assertLess(loop.zero_frequency(numerator, FS), 1.0)

    def test_short_first_sample_moves_poles_out(self):
        # the first cut's filter gave l1 = 0.51 with k0 = 0.74
        numerator, denominator, _ = loop.measured_ntf(ramp_samples(0.51 + 0.74))
        radius, peak = loop.pole_radius(denominator), loop.peak_gain(numerator, denominator)
        print(f"\n  first sample 1.25: pole radius {radius:.4f}, peak gain {peak:.4f}")
        self.assertGreater(radius, 0.8)
        self.assertGreater(peak, 5)

    def test_halved_or_negated_loop_is_caught(self):
        halved = {n: v / 2 for n, v in ramp_samples(1.664).items()}
        self.assertGreater(loop.pole_radius(loop.measured_ntf(halved)[1]), 0.5)
        negated = {n: -v for n, v in ramp_samples(1.664).items()}
        self.assertGreater(loop.pole_radius(loop.measured_ntf(negated)[1]), 1)

    def test_known_filter_poles(self):
        # a resonator at 300 kHz and a leaky pair at 0.98 and 0.995, each recovered exactly
        angle = 2 * np.pi * 300e3 / FS
        for poles in ([np.exp(1j * angle), np.exp(-1j * angle)], [0.98, 0.995]):
            samples, expected = filter_samples(1.664, poles)
            numerator, denominator, fit_rms = loop.measured_ntf(samples)
            with self.subTest(poles=poles):
                np.testing.assert_allclose(numerator, expected, atol=1e-9)
                self.assertLess(fit_rms, 1e-9)
        numerator, _, _ = loop.measured_ntf(filter_samples(1.664, [np.exp(1j * angle), np.exp(-1j * angle)])[0])
        self.assertAlmostEqual(loop.zero_frequency(numerator, FS), 300e3, delta=1)

    def test_denominator_adds_the_loop(self):
        # NTF = A / (A + B), with B from the first three samples and the fitted poles
        samples, filter_denominator = filter_samples(1.7, [0.98, 0.995])
        _, denominator, _ = loop.measured_ntf(samples)
        a1, a2 = filter_denominator[1:]
        expected = [1.0, a1 + 1.7, a2 + 2.41 + a1 * 1.7, 3.16 + a1 * 2.41 + a2 * 1.7]
        np.testing.assert_allclose(denominator, expected, atol=1e-9)

    def test_tail_that_is_not_second_order_shows_in_the_fit(self):
        samples = ramp_samples(1.664)
        samples[7] += 0.3
        self.assertGreater(loop.measured_ntf(samples)[2], 1e-2)

    def test_gaps_short_and_nan_fail(self):
        samples = ramp_samples(1.664)
        del samples[4]
        with self.assertRaises(ValueError):
            loop.measured_ntf(samples)
        with self.assertRaises(ValueError):
            loop.measured_ntf(ramp_samples(float("nan")))
        with self.assertRaises(ValueError):
            loop.measured_ntf(ramp_samples(1.664, count=5))
        with self.assertRaises(ValueError):
            loop.measured_ntf({})


class CommandLine(unittest.TestCase):
    def test_prints_design_figures(self):
        import contextlib
        import io

        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(loop.main(["--freq", "100e3"]), 0)
        self.assertIn("delay_cycles = -0.9991", output.getvalue())
        self.assertIn("ntf_den = +1.0000 -0.3363 +0.0825 +0.0037", output.getvalue())


if __name__ == "__main__":
    unittest.main()
