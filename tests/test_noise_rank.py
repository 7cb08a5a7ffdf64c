import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import noise_rank  # noqa: E402

NAMES = ["frequency", "inref_gain2", "onoise_spectrum",
         "onoise_n.xsab.xm1.nsg13_lv_pmos", "onoise_n.xsab.xm1.nsg13_lv_pmos_idid",
         "onoise_n.xdac.xu0.xcell.xms.nsg13_lv_pmos", "onoise_rref", "onoise_rref_thermal"]


def raw_file(folder, names, rows, points=None):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    path = Path(folder) / "noise.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


class Ranking(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        # flat densities over 0 to 1 MHz with a gain of 4, so each power is density^2 / 4 * 1 MHz
        frequency = np.linspace(0, 1e6, 11)
        self.rows = [[f, 4.0, 9e-8, 4e-8, 3e-8, 2e-8, 1e-8, 1e-8] for f in frequency]

    def test_known_powers_and_order(self):
        names, table = noise_rank.read_ascii_raw(raw_file(self.folder.name, NAMES, self.rows))
        ranking, total = noise_rank.rank(names, table)
        self.assertEqual([path for path, _ in ranking], ["xsab.xm1", "xdac.xu0.xcell.xms", "rref"])
        self.assertAlmostEqual(ranking[0][1], (4e-8) ** 2 / 4 * 1e6, delta=1e-22)
        self.assertAlmostEqual(ranking[2][1], (1e-8) ** 2 / 4 * 1e6, delta=1e-22)
        self.assertAlmostEqual(total, (16e-16 + 4e-16 + 1e-16) / 4 * 1e6, delta=1e-21)

    def test_order_follows_the_values_not_the_file(self):
        rows = [[row[0], 4.0, 9e-8, 1e-8, 1e-8, 5e-8, 1e-8, 1e-8] for row in self.rows]
        names, table = noise_rank.read_ascii_raw(raw_file(self.folder.name, NAMES, rows))
        ranking, _ = noise_rank.rank(names, table)
        self.assertEqual(ranking[0][0], "xdac.xu0.xcell.xms")

    def test_blocks_sum_units(self):
        ranking = [("xdac.xu0.xcell.xms", 2.0), ("xdac.xu1.xcell.xms", 3.0), ("xsab.xota.xm1", 1.0)]
        self.assertEqual(noise_rank.blocks(ranking), [("xdac.xu*", 5.0), ("xsab.xota", 1.0)])

    def test_missing_gain_fails(self):
        names = [name for name in NAMES if name != "inref_gain2"]
        rows = [[row[0]] + row[2:] for row in self.rows]
        parsed = noise_rank.read_ascii_raw(raw_file(self.folder.name, names, rows))
        with self.assertRaises(noise_rank.RankError):
            noise_rank.rank(*parsed)

    def test_short_file_fails(self):
        path = raw_file(self.folder.name, NAMES, self.rows, points=12)
        with self.assertRaises(noise_rank.RankError):
            noise_rank.read_ascii_raw(path)

    def test_garbled_value_fails(self):
        path = raw_file(self.folder.name, NAMES, self.rows)
        path.write_text(path.read_text().replace("4.000000000000e+00", "four", 1))
        with self.assertRaises(noise_rank.RankError):
            noise_rank.read_ascii_raw(path)

    def test_missing_file_fails(self):
        with self.assertRaises(noise_rank.RankError):
            noise_rank.read_ascii_raw(Path(self.folder.name) / "none.raw")


if __name__ == "__main__":
    unittest.main()
