"""Half-cycle timing tests"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import cosim  # noqa: E402

VDDD = 1.2
STEP = 0.02e-9
CYCLES = 12


def ramp(time, edges, levels, rise=0.1e-9):
    """A wave that moves to each level in a straight line from its edge."""
    wave = np.full_like(time, levels[0])
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        moving = (time >= edge) & (time < edge + rise)
        wave[moving] = before + (after - before) * (time[moving] - edge) / rise
        wave[time >= edge + rise] = after
    return wave


def record(settle_ns, decision_ns=3.0, swap_count=False):
    """Columns of a run whose code alternates 3 and 9 ones; sel settles settle_ns[k] after edge k."""
    time = np.arange(0, (CYCLES + 1) * 25e-9, STEP)
    edges = np.arange(1, CYCLES + 1) * 25e-9
    clock = ramp(time, np.sort(np.concatenate([edges, edges + 12.5e-9])),
                 [0.0] + [VDDD, 0.0] * CYCLES)
    capture = ramp(time, np.sort(np.concatenate([edges + 12.5e-9, edges])),
                   [VDDD] + [0.0, VDDD] * CYCLES)
    columns = {"time": time, "xmod.ckq": clock, "xmod.ckd": capture}
    counts = [3 if k % 2 else 9 for k in range(CYCLES + 1)]
    for unit in range(15):
        code_levels = [VDDD * (unit < count) for count in counts]
        columns[f"dout{unit}"] = ramp(time, edges + decision_ns * 1e-9, code_levels)
        shifted = [VDDD * ((unit + 4 * k) % 15 < count) for k, count in enumerate(counts)]
        if swap_count:
            shifted = [VDDD * ((unit + 4 * k) % 15 < count + (unit == 14)) for k, count in enumerate(counts)]
        sel_edges = edges + np.array([settle_ns[k % len(settle_ns)] for k in range(CYCLES)]) * 1e-9
        columns[f"xmod.sel{unit}"] = ramp(time, sel_edges, shifted)
    return columns


class HalfCycle(unittest.TestCase):
    def test_known_times(self):
        print("cosim: decision 3 ns, sel settled 5 ns after the edge, 7.5 ns before the capture")
        result = cosim.half_cycle(record([5.0]), VDDD)
        self.assertAlmostEqual(result.decision_ns, 3.0, delta=0.03)
        self.assertAlmostEqual(result.settle_ns, 5.0, delta=0.03)
        self.assertAlmostEqual(result.margin_ns, 7.5, delta=0.03)
        self.assertEqual(result.count_errors, 0)
        self.assertGreaterEqual(result.moved, CYCLES - 4)

    def test_worst_cycle_either_order(self):
        print("cosim: the slowest cycle sets the figures in either order")
        for order in ([4.0, 6.0], [6.0, 4.0]):
            result = cosim.half_cycle(record(order), VDDD)
            self.assertAlmostEqual(result.settle_ns, 6.0, delta=0.03)
            self.assertAlmostEqual(result.margin_ns, 6.5, delta=0.03)

    def test_late_sel_is_not_counted_in_time(self):
        print("cosim: sel that settles after the capture never moved inside the half cycle")
        with self.assertRaises(cosim.CosimError):
            cosim.half_cycle(record([14.0]), VDDD)

    def test_count_mismatch(self):
        print("cosim: a DAC that takes another number of units is counted")
        result = cosim.half_cycle(record([5.0], swap_count=True), VDDD)
        self.assertGreater(result.count_errors, 0)

    def test_missing_column(self):
        print("cosim: a record without sel fails")
        columns = record([5.0])
        del columns["xmod.sel7"]
        with self.assertRaises(cosim.CosimError):
            cosim.half_cycle(columns, VDDD)

    def test_short_record(self):
        print("cosim: a record of two cycles fails")
        columns = {name: wave[: int(50e-9 / STEP)] for name, wave in record([5.0]).items()}
        with self.assertRaises(cosim.CosimError):
            cosim.half_cycle(columns, VDDD)


if __name__ == "__main__":
    unittest.main()
