"""Short tests of the divider figures in bench/model_bench.py: fb's high fraction and the swallow
counter's restart."""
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


class Restart(unittest.TestCase):
    PER, RUN = 1.25e-9, 15.375e-9

    def rises(self, first, period, before=()):
        return np.array(list(before) + [self.RUN + first * self.PER + k * period * self.PER for k in range(3)])

    def test_right_restart(self):
        held, first, period, ok = model_bench.restart_figures(self.rises(1.6, 32), self.RUN, self.PER, 32,
                                                              10e-9, True)
        self.assertTrue(held and ok)
        self.assertAlmostEqual(first, 1.6, places=6)
        self.assertAlmostEqual(period, 32.0, places=6)

    def test_a_rise_while_held_fails(self):
        rises = self.rises(1.6, 32, before=(12e-9,))
        held, _, _, ok = model_bench.restart_figures(rises, self.RUN, self.PER, 32, 10e-9, True)
        self.assertFalse(held or ok)

    def test_fb_high_while_held_fails(self):
        held, _, _, ok = model_bench.restart_figures(self.rises(1.6, 32), self.RUN, self.PER, 32, 10e-9, False)
        self.assertFalse(held or ok)

    def test_a_free_counter_fails(self):
        # the next rise of a counter that ignores run comes anywhere in its period
        _, first, _, ok = model_bench.restart_figures(self.rises(17.0, 32), self.RUN, self.PER, 32, 10e-9, True)
        self.assertFalse(ok)
        self.assertAlmostEqual(first, 17.0, places=6)

    def test_a_wrong_first_period_fails(self):
        for period in (30, 34):
            _, _, _, ok = model_bench.restart_figures(self.rises(1.6, period), self.RUN, self.PER, 32, 10e-9,
                                                      True)
            self.assertFalse(ok)

    def test_too_few_edges_or_garbage_fail(self):
        with self.assertRaises(loop_common.BenchError):
            model_bench.restart_figures(self.rises(1.6, 32)[:1], self.RUN, self.PER, 32, 10e-9, True)
        with self.assertRaises(loop_common.BenchError):
            model_bench.restart_figures(np.array([np.nan, 20e-9, 60e-9]), self.RUN, self.PER, 32, 10e-9, True)
        with self.assertRaises(loop_common.BenchError):
            model_bench.restart_figures(self.rises(1.6, 32), self.RUN, 0.0, 32, 10e-9, True)
