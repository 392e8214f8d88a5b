"""The model bench's supply and proportional figures: the proportional path's hold (loop_linear.
prop_hold_hz), the search for the largest supply step (run_start.largest_step) and the slip count it
judges by (run_start.slip_count)."""
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
import loop_linear  # noqa: E402
import run_start  # noqa: E402


class ProportionalHold(unittest.TestCase):
    def test_unclamped_hold_is_kvp_icp_r_err_over_t(self):
        p = loop_linear.params({"vclamp": 10.0})
        n, code, err = 32, 20, 300e-12
        want = loop_linear.kvp(n, p) * loop_linear.icp(code, p) * p["r"] * err * p["f_ref"]
        got = loop_linear.prop_hold_hz(n, code, p, err=err)
        self.assertAlmostEqual(got / want, 1.0, places=6)

    def test_hold_follows_kvp_and_err(self):
        p = loop_linear.params({"vclamp": 10.0})
        base = loop_linear.prop_hold_hz(32, 20, p, err=100e-12)
        double_kvp = loop_linear.prop_hold_hz(32, 20, dict(p, kvp800=2 * p["kvp800"]), err=100e-12)
        double_err = loop_linear.prop_hold_hz(32, 20, p, err=200e-12)
        self.assertAlmostEqual(double_kvp / base, 2.0, places=6)
        self.assertAlmostEqual(double_err / base, 2.0, places=6)
        self.assertGreater(base, 0.0)

    def test_clamp_holds_less(self):
        free = loop_linear.prop_hold_hz(32, 63, loop_linear.params({"vclamp": 10.0}), err=2e-9)
        clamped = loop_linear.prop_hold_hz(32, 63, loop_linear.params({"vclamp": 0.1}), err=2e-9)
        self.assertLess(clamped, 0.5 * free)

    def test_bad_error_fails(self):
        with self.assertRaises(ValueError):
            loop_linear.prop_hold_hz(32, 20, None, err=0.0)


class LargestStep(unittest.TestCase):
    def test_finds_a_symmetric_threshold(self):
        got = run_start.largest_step(lambda mv: abs(mv) <= 31.3, lo=5.0, hi=80.0, resolution=1.0)
        self.assertLessEqual(got, 31.3)
        self.assertGreaterEqual(got, 30.3)

    def test_the_worse_sign_sets_it_in_both_orders(self):
        up = run_start.largest_step(lambda mv: -40.0 <= mv <= 20.0, resolution=0.5)
        down = run_start.largest_step(lambda mv: -20.0 <= mv <= 40.0, resolution=0.5)
        for got in (up, down):
            self.assertLessEqual(got, 20.0)
            self.assertGreaterEqual(got, 19.5)

    def test_ends(self):
        self.assertEqual(run_start.largest_step(lambda mv: False), 0.0)
        self.assertEqual(run_start.largest_step(lambda mv: True, hi=80.0), 80.0)

    def test_bad_bounds_fail(self):
        with self.assertRaises(ValueError):
            run_start.largest_step(lambda mv: True, lo=10.0, hi=5.0)
        with self.assertRaises(ValueError):
            run_start.largest_step(lambda mv: True, resolution=0.0)


class RidesSupplyStep(unittest.TestCase):
    def test_a_row_without_its_figures_fails(self):
        with self.assertRaises(KeyError):
            run_start.rides_supply_step({"t0_ps": 800.0}, 10.0)


class SlipCount(unittest.TestCase):
    def trace(self, err_ps):
        return {"t_ns": 40.0 * np.arange(len(err_ps)), "err_ps": np.array(err_ps, dtype=float)}

    def test_a_wrap_is_one_slip(self):
        self.assertEqual(run_start.slip_count(self.trace([0.0, -12e3, -19.5e3, 19.6e3, 12e3])), 1)

    def test_a_fast_swing_within_the_period_is_none(self):
        self.assertEqual(run_start.slip_count(self.trace([0.0, -15e3, -5e3, 14e3, 0.0])), 0)

    def test_only_after_the_time_given(self):
        tr = self.trace([19.6e3, -19.6e3, 0.0, 100.0])
        self.assertEqual(run_start.slip_count(tr), 1)
        self.assertEqual(run_start.slip_count(tr, after_ns=40.0), 0)


if __name__ == "__main__":
    unittest.main()


class PhaseSummary(unittest.TestCase):
    NS, PHASES = (16, 17), (0, 2)

    def test_longest_and_spread_by_n(self):
        times = {(16, 0): 11.0, (16, 2): 12.5, (17, 0): 13.0, (17, 2): 9.0}
        by_n, misses, worst = run_start.phase_summary(times, self.NS, self.PHASES)
        self.assertEqual(by_n[16][:2], (11.0, 12.5))
        self.assertEqual(by_n[17][:2], (9.0, 13.0))
        self.assertEqual(misses, 0)
        self.assertEqual(worst, 13.0)

    def test_the_worst_in_both_orders(self):
        a = {(16, 0): 15.0, (16, 2): 12.0, (17, 0): 11.0, (17, 2): 10.0}
        b = {(16, 0): 10.0, (16, 2): 11.0, (17, 0): 12.0, (17, 2): 15.0}
        for times in (a, b):
            self.assertEqual(run_start.phase_summary(times, self.NS, self.PHASES)[2], 15.0)

    def test_a_run_without_lock_counts_and_bounds_the_time(self):
        times = {(16, 0): 11.0, (16, 2): float("nan"), (17, 0): 13.0, (17, 2): 9.0}
        by_n, misses, worst = run_start.phase_summary(times, self.NS, self.PHASES)
        self.assertEqual(misses, 1)
        self.assertEqual(by_n[16][2], [2])
        self.assertEqual(worst, run_start.LIMIT_US)

    def test_a_missing_run_fails(self):
        with self.assertRaises(KeyError):
            run_start.phase_summary({(16, 0): 11.0}, self.NS, self.PHASES)
