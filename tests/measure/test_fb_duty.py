"""Short tests of the settling run's divider figures in bench/model_bench.py: fb's high fraction."""
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import loop_common  # noqa: E402
import model_bench  # noqa: E402
import measure  # noqa: E402


def square(period, high, cycles, delay, grid=400):
    """A 1.8 V square wave of known period and high time, first rise at delay, sampled finely."""
    t = np.arange(0.0, cycles * period, period / grid)
    phase = ((t - delay) / period) % 1.0
    return t, np.where((t >= delay) & (phase < high / period), 1.8, 0.0)


class HighFraction(unittest.TestCase):
    def test_known_duty(self):
        t, v = square(40e-9, 14e-9, 5, 3e-9)
        rises, _ = measure.crossings(t, v, 0.9, "rise")
        falls, _ = measure.crossings(t, v, 0.9, "fall")
        self.assertAlmostEqual(model_bench.high_fraction(rises, falls), 0.35, delta=0.005)

    def test_swapped_edges_give_the_low_fraction(self):
        t, v = square(40e-9, 14e-9, 5, 3e-9)
        rises, _ = measure.crossings(t, v, 0.9, "rise")
        falls, _ = measure.crossings(t, v, 0.9, "fall")
        self.assertAlmostEqual(model_bench.high_fraction(falls, rises), 0.65, delta=0.005)

    def test_fall_before_first_rise_is_ignored(self):
        rises = np.array([10.0, 50.0, 90.0])
        falls = np.array([2.0, 30.0, 70.0])
        self.assertAlmostEqual(model_bench.high_fraction(rises, falls), 0.5)

    def test_unequal_high_times_average(self):
        rises = np.array([0.0, 40.0, 80.0])
        self.assertAlmostEqual(model_bench.high_fraction(rises, np.array([10.0, 70.0])), 0.5)
        self.assertAlmostEqual(model_bench.high_fraction(rises, np.array([30.0, 50.0])), 0.5)

    def test_garbled(self):
        with self.assertRaises(loop_common.BenchError):
            model_bench.high_fraction([1.0], [2.0])
        with self.assertRaises(loop_common.BenchError):
            model_bench.high_fraction([5.0, 45.0], [1.0, 2.0])
        with self.assertRaises(loop_common.BenchError):
            model_bench.high_fraction([0.0, 40.0], [])


if __name__ == "__main__":
    unittest.main()
