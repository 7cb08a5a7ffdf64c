"""Trim search tests"""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import trim  # noqa: E402

PERIOD = trim.PERIOD
FREQUENCY = np.geomspace(100, 5e9, 78)
S = 2j * np.pi * FREQUENCY * PERIOD
STEP = 4e-6
NORM = trim.QUANTIZER_FULL_SCALE * trim.UNIT_STEP


def filter_response(k1, k2, step=STEP, low=1e-6):
    """Transimpedance whose unit-step pulse gives the loop filter k1/s + k2/s^2, s in units of fs."""
    return NORM / step * (k1 / (S + low) + k2 / ((S + low) * (S + 2 * low)))


def fitted(response, start=0.5 * PERIOD, step=STEP):
    samples, _ = trim.sampled_pulse(FREQUENCY, response, step, start=start)
    k1, k2, _ = trim.coeff.fit_pulse(samples)
    return samples, k1, k2


class RationalFit(unittest.TestCase):
    def test_three_poles_against_partial_fractions(self):
        k1, k2, e1, e2, wp = 1.66, 0.75, 1e-4, 0.012, 3.0
        response = (k1 / (S + e1) + k2 / ((S + e1) * (S + e2))) / (1 + S / wp)
        poles, residues, direct, relative = trim.vector_fit(S, response)
        print(f"\n  rms fit error {relative:.1e} with {len(poles)} poles")
        self.assertLess(relative, 1e-6)

        exact_poles = np.array([-e1, -e2, -wp], dtype=complex)
        numerator = lambda x: (k1 * (x + e2) + k2) * wp  # noqa: E731
        exact = np.array([numerator(p) / np.prod([p - q for q in exact_poles if q != p]) for p in exact_poles])
        times = np.arange(1, 10.0)
        got = trim.pulse_response(poles, residues, direct, 0.5, 1.0, times)
        want = trim.pulse_response(exact_poles, exact, 0.0, 0.5, 1.0, times)
        np.testing.assert_allclose(got, want, atol=3e-3)

    def test_too_few_points_and_nan_fail(self):
        with self.assertRaises(trim.TrimError):
            trim.vector_fit(S[:10], filter_response(1.66, 0.75)[:10])
        broken = filter_response(1.66, 0.75)
        broken[5] = np.nan
        with self.assertRaises(trim.TrimError):
            trim.vector_fit(S, broken)


class KnownFilter(unittest.TestCase):
    def test_ideal_filter_gives_its_coefficients(self):
        samples, k1, k2 = fitted(filter_response(1.66, 0.75))
        print(f"\n  k1 {k1:.4f}, k2 {k2:.4f}, l1 {samples[1]:.4f}")
        self.assertAlmostEqual(k1, 1.66, delta=0.005)
        self.assertAlmostEqual(k2, 0.75, delta=0.003)
        self.assertAlmostEqual(samples[1], 0.5 * 1.66 + 0.125 * 0.75, delta=0.003)

    def test_swapped_coefficients_and_double_current(self):
        _, k1, k2 = fitted(filter_response(0.75, 1.66))
        self.assertAlmostEqual(k1, 0.75, delta=0.005)
        self.assertAlmostEqual(k2, 1.66, delta=0.005)
        _, k1, k2 = fitted(filter_response(1.66, 0.75), step=2 * STEP)
        self.assertAlmostEqual(k1, 3.32, delta=0.01)
        self.assertAlmostEqual(k2, 1.50, delta=0.01)

    def test_sign_and_edge(self):
        _, k1, _ = fitted(-filter_response(1.66, 0.75))
        self.assertLess(k1, 0)

        # a DAC that switches a whole cycle late gives nothing at the first sample
        samples, _, _ = fitted(filter_response(1.66, 0.75), start=1.5 * PERIOD)
        self.assertAlmostEqual(samples[1], 0.0, delta=0.003)
        self.assertAlmostEqual(samples[2], 0.5 * 1.66 + 0.125 * 0.75, delta=0.003)

    def test_first_sample_moves_with_the_delay(self):
        early, _, _ = fitted(filter_response(1.66, 0.75), start=0.5 * PERIOD)
        late, _, _ = fitted(filter_response(1.66, 0.75), start=0.6 * PERIOD)
        self.assertAlmostEqual(early[1] - late[1], 0.1 * 1.66 + (0.125 - 0.08) * 0.75, delta=0.003)


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, rows):
        path = self.path / name
        path.write_text("\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")
        return path

    def test_round_trip(self):
        response = filter_response(1.66, 0.75)
        rows = [(f, z.real, f, z.imag) for f, z in zip(FREQUENCY, response)]
        frequency, read = trim.read_response(self.write("good.txt", rows))
        np.testing.assert_allclose(read, response, rtol=1e-12)

    def test_missing_garbled_and_short_records_fail(self):
        rows = [(f, 1.0, f, -1.0) for f in FREQUENCY]
        with self.assertRaises(trim.TrimError):
            trim.read_response(self.path / "missing.txt")
        garbled = [list(row) for row in rows]
        garbled[7][1] = "1.0e+0x"
        with self.assertRaises(trim.TrimError):
            trim.read_response(self.write("garbled.txt", garbled))
        with self.assertRaises(trim.TrimError):
            trim.read_response(self.write("short.txt", rows[:20]))
        with self.assertRaises(trim.TrimError):
            trim.read_response(self.write("columns.txt", [row[:3] for row in rows]))
        shifted = [(f, 1.0, 2 * f, -1.0) for f in FREQUENCY]
        with self.assertRaises(trim.TrimError):
            trim.read_response(self.write("shifted.txt", shifted))


class Choice(unittest.TestCase):
    def fit(self, code, k1, k2):
        return trim.CodeFit(code, k1, k2, 0.5, 1.1, {}, {})

    def test_smaller_error_wins_in_either_order(self):
        near = self.fit(6, 1.67, 0.745)
        far = self.fit(7, 1.60, 0.73)
        self.assertEqual(trim.best_code({6: near, 7: far}).code, 6)
        self.assertEqual(trim.best_code({7: far, 6: near}).code, 6)
        near = self.fit(7, 1.67, 0.745)
        far = self.fit(6, 1.60, 0.73)
        self.assertEqual(trim.best_code({6: far, 7: near}).code, 7)

    def test_worst_of_the_two_coefficients_counts(self):
        # k1 exact but k2 6 % off loses to both 2 % off
        one_bad = self.fit(3, 1.66, 0.705)
        both_fair = self.fit(4, 1.69, 0.765)
        self.assertEqual(trim.best_code({3: one_bad, 4: both_fair}).code, 4)

    def test_no_fit_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.best_code({})

    def test_code_sources(self):
        self.assertEqual(trim.code_sources(10, 1.2), ["alter vt3 = 1.2", "alter vt2 = 0", "alter vt1 = 1.2",
                                                      "alter vt0 = 0"])


class SupplyRamp(unittest.TestCase):
    def test_finds_the_analog_supply(self):
        circuit = "title\nVddd vddd 0 {vddd}\nVdda vdda 0 {vdd}\nVref vref_s 0 0.4\n"
        self.assertEqual(trim.supply_source(circuit), "Vdda")

    def test_missing_supply_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.supply_source("title\nVddd vddd 0 {vddd}\n")

    def test_two_supplies_fail(self):
        with self.assertRaises(trim.TrimError):
            trim.supply_source("title\nVdda vdda 0 {vdd}\nV2 vdda 0 {vdd}\n")


# k1 and k2 printed for every code by the exhaustive search at tt (CI run of b0e2f68, mod_boxcar)
RECORDED_TT = {
    0: (2.1814, 1.1465), 1: (2.0757, 1.0541), 2: (1.9643, 0.9805), 3: (1.8914, 0.9166),
    4: (1.8004, 0.8466), 5: (1.7288, 0.7881), 6: (1.6620, 0.7461), 7: (1.6098, 0.7037),
    8: (1.5410, 0.6639), 9: (1.4891, 0.6236), 10: (1.4345, 0.5880), 11: (1.3962, 0.5588),
    12: (1.3543, 0.5283), 13: (1.3144, 0.4998), 14: (1.2772, 0.4774), 15: (1.2468, 0.4559),
}


class Search(unittest.TestCase):
    def fits_from(self, table):
        return {code: trim.CodeFit(code, k1, k2, 0.5, 1.1, {}, {}) for code, (k1, k2) in table.items()}

    def scaled(self, scale, bend=0.0):
        """Coefficients of a filter whose time constant is scale times nominal at code 7"""
        table = {}
        for code in trim.CODES:
            tau = scale * (1 + 0.037 * (code - 7) + bend * (code - 7) ** 2)
            table[code] = (trim.loop.K1 / tau, trim.loop.K2 / tau**2)
        return table

    def run_search(self, table):
        asked = []

        def fit_batch(batch):
            asked.append(list(batch))
            return [fit for code, fit in self.fits_from(table).items() if code in batch]

        fits = trim.search(fit_batch)
        return trim.best_code(fits).code, fits, asked

    def test_recorded_corner_gives_the_exhaustive_code(self):
        code, fits, asked = self.run_search(RECORDED_TT)
        print(f"\n  batches {asked}")
        self.assertEqual(code, 6)
        self.assertEqual(code, trim.best_code(self.fits_from(RECORDED_TT)).code)
        self.assertLessEqual(len(fits), 5)

    def test_every_optimum_over_the_range(self):
        worst = 0
        for scale in np.linspace(0.72, 1.32, 61):
            for bend in (0.0, 0.002, -0.001):
                table = self.scaled(scale, bend)
                code, fits, _ = self.run_search(table)
                self.assertEqual(code, trim.best_code(self.fits_from(table)).code, f"scale {scale:.3f}")
                worst = max(worst, len(fits))
        print(f"\n  at most {worst} codes fitted")
        self.assertLessEqual(worst, 7)

    def test_ends_of_the_range(self):
        for scale, want in ((0.6, 15), (1.5, 0)):
            code, _, _ = self.run_search(self.scaled(scale))
            self.assertEqual(code, want)

    def test_missing_fit_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.search(lambda batch: [])

    def test_negative_coefficient_fails(self):
        table = dict(RECORDED_TT)
        table[3] = (-1.89, 0.92)
        with self.assertRaises(trim.TrimError):
            self.run_search(table)


class Seeds(unittest.TestCase):
    def test_names_in_the_other_decks(self):
        names = trim.seed_names("xsab.xota.xcore.x1")
        for name in ("xsab.xota.xcore.x1", "xmod.xsab.xota.xcore.x1", "xota.xcore.x1", "xcore.x1"):
            self.assertIn(name, names)
        self.assertEqual(trim.seed_names("vgp"), ["vgp", "xmod.vgp"])

    def test_missing_and_empty_seeds_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)
            with self.assertRaises(trim.TrimError):
                trim.seeded_nodesets("title\n", work, "deck", work / "missing.txt")
            garbled = work / "garbled.txt"
            garbled.write_text("* no node voltages\n.ic v(vgp = 0.35\n")
            with self.assertRaises(trim.TrimError):
                trim.seeded_nodesets("title\n", work, "deck", garbled)

    def test_own_nodesets_are_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)
            seeds = work / "seeds.txt"
            seeds.write_text(".ic v(xdac.xu0.xcell.m) = 0.6\n")
            circuit = "title\n.nodeset v(xdac.xu0.xcell.m)=0\n"
            with self.assertRaises(trim.TrimError):
                trim.seeded_nodesets(circuit, work, "deck", seeds)


if __name__ == "__main__":
    unittest.main()
