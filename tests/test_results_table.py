"""Results table tests"""

import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results_table  # noqa: E402

LIMITS = """kind = "models"
[[spec]]
name = "ugb"
figure = "ota_loop.ugb_mhz"
min = 60
unit = "MHz"
"""
CONFIG = """include = "signoff/limits.toml"
[[spec]]
name = "window"
figure = "dac_levels.fs_err_pct"
min = -1
max = 1
unit = "%"
"""
VALUES = "row,where,value,unit,netlist\nugb,tt,105.9,MHz,schematic\nugb,ss_hot,97.4,MHz,schematic\n" \
         "window,tt,0.13,%,schematic\nwindow,tt sample 1,-0.5,%,schematic\n"
REPORT = {"checks": {"spec": {"items": [{"name": "ugb", "status": "pass"},
                                         {"name": "window", "status": "fail", "pending": "not met"}]}}}


def project(folder, values=VALUES, report=REPORT):
    root = Path(folder)
    (root / "signoff").mkdir()
    (root / "signoff" / "limits.toml").write_text(LIMITS)
    (root / "signoff" / "own.toml").write_text(CONFIG)
    run = root / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    (run / "report.json").write_text(json.dumps(report))
    return root / "signoff" / "own.toml", run


class Table(unittest.TestCase):
    def test_rows_limits_and_figures(self):
        print("results_table: limits, corners, samples and status of each row")
        with tempfile.TemporaryDirectory() as folder:
            config, run = project(folder)
            lines = results_table.table(config, run, "Modulator")
        ugb = next(line for line in lines if line.startswith("| ugb "))
        window = next(line for line in lines if line.startswith("| window "))
        self.assertLess(lines.index(ugb), lines.index(window))
        self.assertIn("| >= 60 MHz | 105.9 | 97.4 |  |  |", ugb)
        self.assertIn("| met |", ugb)
        self.assertIn("| -1 to 1 % | 0.13 |", window)
        self.assertIn("tt sample 1: -0.5", window)
        self.assertIn("| pending |", window)
        self.assertIn("schematic", window)

    def test_boxcar_percent_names_its_peak(self):
        print("results_table: boxcar percentages are of the 0.5 V differential peak, others are not")
        boxcar = CONFIG + '[[spec]]\nname = "boxcar"\nfigure = "mod_boxcar.err_pct"\nmax = 3\nunit = "%"\n'
        with tempfile.TemporaryDirectory() as folder:
            config, run = project(folder, values=VALUES + "boxcar,tt,4.76,%,x\n")
            config.write_text(boxcar)
            lines = results_table.table(config, run, "Modulator")
        row = next(line for line in lines if line.startswith("| boxcar "))
        window = next(line for line in lines if line.startswith("| window "))
        self.assertIn("| <= 3 % of the 0.5 V peak | 4.76 |", row)
        self.assertIn("| -1 to 1 % | 0.13 |", window)

    def test_stretch_row_judged_from_its_figures(self):
        print("results_table: a stretch row is met only when every figure is inside its bound")
        stretch = CONFIG + '[[spec]]\nname = "sfdr"\nfigure = "model.sfdr_db"\nmin = 82\nunit = "dB"\nstretch = true\n'
        for first, second, state in ((85.7, 81.9, "not met"), (81.9, 85.7, "not met"), (85.7, 90.6, "met")):
            with tempfile.TemporaryDirectory() as folder:
                config, run = project(folder, values=VALUES + f"sfdr,tt sample 1,{first},dB,x\nsfdr,tt sample 2,{second},dB,x\n")
                config.write_text(stretch)
                row = next(line for line in results_table.table(config, run, "Modulator") if line.startswith("| sfdr "))
            self.assertTrue(row.endswith(f"| {state} (stretch) |"), row)
        with tempfile.TemporaryDirectory() as folder:
            config, run = project(folder)
            config.write_text(stretch)
            row = next(line for line in results_table.table(config, run, "Modulator") if line.startswith("| sfdr "))
        self.assertTrue(row.endswith("| no figure (stretch) |"), row)

    def test_missing_figure_is_shown(self):
        print("results_table: a row without a figure says so")
        with tempfile.TemporaryDirectory() as folder:
            config, run = project(folder, values="row,where,value,unit,netlist\nugb,tt,105.9,MHz,x\n")
            lines = results_table.table(config, run, "Modulator")
        self.assertIn("no figure", next(line for line in lines if line.startswith("| window ")))

    def test_garbled_or_missing_input_fails(self):
        print("results_table: a garbled value, a missing file or a wrong header fails")
        with tempfile.TemporaryDirectory() as folder:
            config, run = project(folder, values=VALUES.replace("105.9", "1O5.9"))
            with self.assertRaises(results_table.TableError):
                results_table.table(config, run, "Modulator")
        with tempfile.TemporaryDirectory() as folder:
            config, run = project(folder, values="name,value\nugb,1\n")
            with self.assertRaises(results_table.TableError):
                results_table.table(config, run, "Modulator")
        with tempfile.TemporaryDirectory() as folder:
            config, run = project(folder)
            (run / "report.json").unlink()
            with self.assertRaises(results_table.TableError):
                results_table.table(config, run, "Modulator")


if __name__ == "__main__":
    unittest.main()
