"""Flow report parser tests"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dwa_flow  # noqa: E402

SLOW = """\
OpenROAD 26Q2
figure slow setup_slack_ns 4.3284
figure slow hold_slack_ns 0.7495
figure slow therm_to_sel_ns 1.6716
figure slow clk_to_sel_ns 2.5459
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
figure slow antenna_nets 0
"""

FAST = """\
figure fast setup_slack_ns 5.3100
figure fast hold_slack_ns 0.5942
figure fast therm_to_sel_ns 0.6900
figure fast clk_to_sel_ns 1.0587
figure fast antenna_nets 2
"""


def without(text, name):
    return "\n".join(line for line in text.splitlines() if f" {name} " not in line)


class Figures(unittest.TestCase):
    def test_known_slacks(self):
        figures = dwa_flow.parse_figures(SLOW, "slow")
        self.assertEqual(figures["setup_slack_ns"], 4.3284)
        self.assertEqual(figures["hold_slack_ns"], 0.7495)
        self.assertEqual(figures["therm_to_sel_ns"], 1.6716)
        self.assertEqual(figures["antenna_nets"], 0)

    def test_missing_hold_fails(self):
        with self.assertRaisesRegex(dwa_flow.FlowError, "hold_slack_ns"):
            dwa_flow.parse_figures(without(SLOW, "hold_slack_ns"), "slow")

    def test_empty_report_fails(self):
        with self.assertRaises(dwa_flow.FlowError):
            dwa_flow.parse_figures("", "slow")

    def test_garbled_line_fails(self):
        garbled = SLOW.replace("figure slow hold_slack_ns 0.7495", "figure slow hold_slack_ns")
        with self.assertRaisesRegex(dwa_flow.FlowError, "unparsed"):
            dwa_flow.parse_figures(garbled, "slow")

    def test_garbled_value_fails(self):
        garbled = SLOW.replace("0.7495", "0.74.95")
        with self.assertRaisesRegex(dwa_flow.FlowError, "unparsed"):
            dwa_flow.parse_figures(garbled, "slow")

    def test_unconstrained_slack_fails(self):
        with self.assertRaisesRegex(dwa_flow.FlowError, "no path"):
            dwa_flow.parse_figures(SLOW.replace("0.7495", "1e+30"), "slow")

    def test_other_corner_fails(self):
        with self.assertRaisesRegex(dwa_flow.FlowError, "corner"):
            dwa_flow.parse_figures(SLOW, "fast")

    def test_repeated_figure_fails(self):
        with self.assertRaisesRegex(dwa_flow.FlowError, "twice"):
            dwa_flow.parse_figures(SLOW + "figure slow setup_slack_ns 1.0\n", "slow")

    def test_fractional_antenna_count_fails(self):
        with self.assertRaisesRegex(dwa_flow.FlowError, "count"):
            dwa_flow.parse_figures(SLOW.replace("antenna_nets 0", "antenna_nets 0.5"), "slow")


class Route(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(dwa_flow.parse_drc('{"detailedroute__route__drc_errors": 3}'), 3)

    def test_missing_count_fails(self):
        with self.assertRaises(dwa_flow.FlowError):
            dwa_flow.parse_drc('{"detailedroute__route__wirelength": 4200}')

    def test_garbled_metrics_fail(self):
        with self.assertRaises(dwa_flow.FlowError):
            dwa_flow.parse_drc('{"detailedroute__route__drc_errors": ')

    def test_count_that_is_not_a_number_fails(self):
        with self.assertRaises(dwa_flow.FlowError):
            dwa_flow.parse_drc('{"detailedroute__route__drc_errors": "N/A"}')


class Combined(unittest.TestCase):
    def test_worst_of_both_corners(self):
        corners = {"slow": dwa_flow.parse_figures(SLOW, "slow"),
                   "fast": dwa_flow.parse_figures(FAST, "fast")}
        result = dwa_flow.combine(corners, 1)
        self.assertEqual(result["setup_slack_ns"], 4.3284)
        self.assertEqual(result["hold_slack_ns"], 0.5942)
        self.assertEqual(result["therm_to_sel_ns"], 1.6716)
        self.assertEqual(result["clk_to_sel_ns"], 2.5459)
        self.assertEqual(result["violations"], 1)

    def test_missing_corner_fails(self):
        with self.assertRaises(dwa_flow.FlowError):
            dwa_flow.combine({"slow": dwa_flow.parse_figures(SLOW, "slow")}, 0)


if __name__ == "__main__":
    unittest.main()
