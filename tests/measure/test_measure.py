"""Short tests of bench/measure.py: known answers, swapped signs and edges, garbled input."""
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import measure  # noqa: E402


def ring(period, cycles, grid, vdd=1.8, delay=0.0):
    """A ring-like wave of known period sampled every period/grid (edges of 10% of the period)."""
    t = np.arange(0.0, cycles * period, period / grid)
    phase = ((t - delay) / period) % 1.0
    v = vdd * np.clip(np.minimum((phase - 0.0) / 0.1, (0.6 - phase) / 0.1), 0.0, 1.0)
    return t, v


class Crossings(unittest.TestCase):
    def test_rising_and_falling_edges(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        v = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
        rise, _ = measure.crossings(t, v, 1.0, "rise")
        fall, _ = measure.crossings(t, v, 1.0, "fall")
        self.assertEqual(list(rise), [0.5])
        self.assertEqual(list(fall), [2.5])

    def test_garbled(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 1, 2], [0, 1, 0, 1], 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "sideways")


class Period(unittest.TestCase):
    def test_known_period(self):
        for per in (1.25e-9, 2.5e-9):
            t, v = ring(per, 32, 200, delay=0.37 * per)
            self.assertAlmostEqual(measure.period(t, v, 0.9) / per, 1.0, places=6)

    def test_too_few_cycles(self):
        t, v = ring(1.25e-9, 20, 200)
        with self.assertRaises(measure.MeasureError):
            measure.period(t, v, 0.9)

    def test_grid_too_coarse(self):
        t, v = ring(1.25e-9, 32, 50)
        with self.assertRaises(measure.MeasureError):
            measure.period(t, v, 0.9)

    def test_flat_input(self):
        t = np.linspace(0, 40e-9, 8000)
        with self.assertRaises(measure.MeasureError):
            measure.period(t, np.zeros_like(t), 0.9)


class Kvp(unittest.TestCase):
    offsets = [-0.1, -0.05, -0.025, 0.025, 0.05, 0.1]

    def test_known_gain_both_signs(self):
        f = [800e6 + 60e6 * x for x in self.offsets]
        self.assertAlmostEqual(measure.kvp(self.offsets, f) / 60e6, 1.0, places=9)
        f = [800e6 - 60e6 * x for x in self.offsets]
        self.assertAlmostEqual(measure.kvp(self.offsets, f) / -60e6, 1.0, places=9)

    def test_centre_point_left_out(self):
        f = [800e6 + 60e6 * x for x in self.offsets] + [900e6]
        self.assertAlmostEqual(measure.kvp(self.offsets + [0.0], f) / 60e6, 1.0, places=9)

    def test_too_few_or_one_sided(self):
        with self.assertRaises(measure.MeasureError):
            measure.kvp([-0.1, -0.05, 0.05, 0.1], [1, 2, 3, 4])
        with self.assertRaises(measure.MeasureError):
            measure.kvp([0.025, 0.04, 0.05, 0.08, 0.1], [1, 2, 3, 4, 5])
        with self.assertRaises(measure.MeasureError):
            measure.kvp(self.offsets, [1, 2, float("nan"), 4, 5, 6])


class Gaps(unittest.TestCase):
    def test_lag_and_lead(self):
        t_ref = np.arange(12) * 40e-9
        gaps = measure.edge_gaps(t_ref, t_ref + 100e-12, 40e-9)
        self.assertTrue(np.allclose(gaps[:, 1], 100e-12))
        gaps = measure.edge_gaps(t_ref, t_ref - 100e-12, 40e-9)
        self.assertTrue(np.allclose(gaps[:, 1], -100e-12))

    def test_worst_in_both_orders(self):
        t_ref = np.arange(12) * 40e-9
        off = np.array([0, 0, 10, -250, 20, 30, 5, 40, -5, 60, 7, 3]) * 1e-12
        self.assertAlmostEqual(measure.lock_error(measure.edge_gaps(t_ref, t_ref + off, 40e-9)), 250e-12)
        off = off[::-1].copy()
        off[[0, 1]] = 0
        self.assertAlmostEqual(measure.lock_error(measure.edge_gaps(t_ref, t_ref + off, 40e-9)), 250e-12)

    def test_only_last_window_counts(self):
        t_ref = np.arange(20) * 40e-9
        off = np.zeros(20)
        off[0] = 900e-12
        self.assertEqual(measure.lock_error(measure.edge_gaps(t_ref, t_ref + off, 40e-9)), 0.0)

    def test_missing_edges(self):
        t_ref = np.arange(12) * 40e-9
        with self.assertRaises(measure.MeasureError):
            measure.edge_gaps(t_ref, t_ref[:6], 40e-9)
        with self.assertRaises(measure.MeasureError):
            measure.lock_error(measure.edge_gaps(t_ref[:5], t_ref[:5], 40e-9))
        with self.assertRaises(measure.MeasureError):
            measure.edge_gaps(t_ref, [], 40e-9)

    def test_trend(self):
        g = np.column_stack([np.arange(10) * 40e-9, 5e-12 * np.arange(10)])
        self.assertAlmostEqual(measure.trend(g) / 5e-12, 1.0, places=9)
        g[:, 1] = g[::-1, 1]
        self.assertAlmostEqual(measure.trend(g) / -5e-12, 1.0, places=9)


class Level(unittest.TestCase):
    def test_high_low_and_dip(self):
        t = np.linspace(0, 10e-6, 1001)
        high = np.where(t > 2e-6, 1.8, 0.0)
        self.assertEqual(measure.level_at_end(t, high, 0.9, 1e-6), 1)
        self.assertEqual(measure.level_at_end(t, 1.8 - high, 0.9, 1e-6), 0)
        dip = high.copy()
        dip[950] = 0.0
        self.assertEqual(measure.level_at_end(t, dip, 0.9, 1e-6), 0)
        with self.assertRaises(measure.MeasureError):
            measure.level_at_end(t, high, 0.9, 20e-6)


class Columns(unittest.TestCase):
    def test_read_and_garbled(self):
        with tempfile.TemporaryDirectory() as d:
            good = os.path.join(d, "good.txt")
            with open(good, "w") as fh:
                fh.write("time v(a) v(b)\n0 0 1\n1e-9 1 2\n")
            cols = measure.read_columns(good, ["v(b)"])
            self.assertEqual(list(cols["v(b)"]), [1.0, 2.0])
            with self.assertRaises(measure.MeasureError):
                measure.read_columns(good, ["v(c)"])
            bad = os.path.join(d, "bad.txt")
            with open(bad, "w") as fh:
                fh.write("time v(a)\n0 0\n1e-9 x\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_columns(bad, ["v(a)"])
            with self.assertRaises(measure.MeasureError):
                measure.read_columns(os.path.join(d, "none.txt"), ["v(a)"])


if __name__ == "__main__":
    unittest.main()


class Mean(unittest.TestCase):
    def test_known_average_and_window(self):
        # a supply current of 1 mA with 3 mA pulses a quarter of each 1 ns period: mean 1.5 mA
        t = np.arange(0.0, 10e-9, 1e-12)
        i = np.where((t % 1e-9) < 0.25e-9, 3e-3, 1e-3)
        self.assertAlmostEqual(measure.mean_between(t, i, 2e-9, 8e-9), 1.5e-3, delta=2e-6)
        # the window matters: the first quarter only
        self.assertAlmostEqual(measure.mean_between(t, i, 2e-9, 2.2e-9), 3e-3, delta=2e-6)

    def test_sign_kept(self):
        t = np.arange(0.0, 1e-9, 1e-12)
        self.assertLess(measure.mean_between(t, -np.ones_like(t), 0.1e-9, 0.9e-9), 0.0)

    def test_window_outside_or_reversed(self):
        t = np.arange(0.0, 1e-9, 1e-12)
        for t0, t1 in ((0.5e-9, 2e-9), (0.8e-9, 0.2e-9), (-1e-9, 0.5e-9)):
            with self.assertRaises(measure.MeasureError):
                measure.mean_between(t, np.ones_like(t), t0, t1)

    def test_garbled(self):
        t = np.arange(0.0, 1e-9, 1e-12)
        x = np.ones_like(t)
        x[10] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.mean_between(t, x, 0.1e-9, 0.9e-9)
