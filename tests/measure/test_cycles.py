"""Short tests of the ten-cycle runs' start (bench/cycles.py): known answers, swapped signs, garbled input."""
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import cycles  # noqa: E402
import loop  # noqa: E402

PS = 1e-12


def periods_for(t0, step1_below, step1_above, step2, k=40, gated=0.0):
    """Segment periods of a ring whose period at (k, Q_LOW) is t0."""
    return [t0, t0 + (cycles.Q_HIGH - cycles.Q_LOW) * step2, t0 - step1_below, t0 + step1_above, t0 + gated]


class SegmentPeriod(unittest.TestCase):
    def test_known_period_with_crossing_noise(self):
        rng = np.random.default_rng(3)
        per = 1252.3 * PS
        edges = 100e-9 + per * np.arange(60) + rng.uniform(-18 * PS, 18 * PS, 60)
        got = cycles.segment_period(edges, 105e-9, 170e-9)
        self.assertLess(abs(got - per), 0.3 * PS)

    def test_window_picks_its_own_edges(self):
        edges = np.concatenate([np.arange(40) * 1.25e-9, 50e-9 + np.arange(40) * 1.30e-9])
        self.assertAlmostEqual(cycles.segment_period(edges, 51e-9, 99e-9) / 1.30e-9, 1.0, places=9)
        self.assertAlmostEqual(cycles.segment_period(edges, 0.5e-9, 48e-9) / 1.25e-9, 1.0, places=9)

    def test_too_few_edges(self):
        with self.assertRaises(loop.BenchError):
            cycles.segment_period(np.arange(10) * 1.25e-9, 0.0, 20e-9)


class VpCorrection(unittest.TestCase):
    def test_low_vp_reads_the_ring_slow(self):
        # 800 MHz measured with vp 10 mV below vrep at 40 MHz/V: 800.4 MHz at vrep
        got = cycles.at_vrep(1 / 800e6, -0.010, 40e6)
        self.assertAlmostEqual(1 / got / 1e6, 800.4, places=9)
        self.assertAlmostEqual(1 / cycles.at_vrep(1 / 800e6, 0.010, 40e6) / 1e6, 799.6, places=9)

    def test_steps(self):
        fine = cycles.fine_model(periods_for(1250 * PS, 7.5 * PS, 6.5 * PS, 1.5 * PS), 40)
        self.assertAlmostEqual(fine["step2"] / PS, 1.5, places=9)
        self.assertAlmostEqual(fine["step1"] / PS, 7.0, places=9)
        self.assertAlmostEqual(fine["at"](39) / PS, 1242.5, places=6)
        self.assertAlmostEqual(fine["at"](41) / PS, 1256.5, places=6)
        self.assertAlmostEqual(fine["at"](37) / PS, 1242.5 - 14.0, places=6)
        self.assertAlmostEqual(fine["at"](43) / PS, 1256.5 + 14.0, places=6)

    def test_a_load_that_speeds_the_ring_fails(self):
        with self.assertRaises(loop.BenchError):
            cycles.fine_model(periods_for(1250 * PS, 7 * PS, 7 * PS, -1.5 * PS), 40)
        with self.assertRaises(loop.BenchError):
            cycles.fine_model(periods_for(1250 * PS, -7 * PS, 7 * PS, 1.5 * PS), 40)


class StartPosition(unittest.TestCase):
    def test_target_at_the_measured_count(self):
        fine = cycles.fine_model(periods_for(1250 * PS, 7 * PS, 7 * PS, 1.5 * PS), 40)
        k, q, measured = cycles.start_position(fine, 40, 1250 * PS + 2.25 * PS)
        self.assertEqual((k, measured), (40, True))
        self.assertAlmostEqual(q, cycles.Q_LOW + 1.5, places=9)

    def test_ring_slow_takes_fewer_loads(self):
        # 5 ps slow at k: one fine-1 load less (7 ps) leaves the ring 2 ps fast, which fine-2 takes back
        fine = cycles.fine_model(periods_for(1255 * PS, 7 * PS, 7 * PS, 1.5 * PS), 40)
        k, q, measured = cycles.start_position(fine, 40, 1250 * PS)
        self.assertEqual((k, measured), (39, True))
        self.assertAlmostEqual(q, cycles.Q_LOW + 2 * PS / (1.5 * PS), places=6)

    def test_ring_fast_takes_more_loads(self):
        fine = cycles.fine_model(periods_for(1240 * PS, 7 * PS, 7 * PS, 1.5 * PS), 40)
        k, q, _ = cycles.start_position(fine, 40, 1250 * PS)
        self.assertEqual(k, 41)
        self.assertAlmostEqual(q, cycles.Q_LOW + 2.0, places=6)

    def test_far_target_is_extrapolated(self):
        fine = cycles.fine_model(periods_for(1250 * PS, 7 * PS, 7 * PS, 1.5 * PS), 40)
        k, q, measured = cycles.start_position(fine, 40, 1250 * PS + 30 * PS)
        self.assertFalse(measured)
        self.assertGreater(k, 41)
        self.assertAlmostEqual(fine["at"](k) + (q - cycles.Q_LOW) * fine["step2"], 1280 * PS, delta=0.01 * PS)


class MainFbEdge(unittest.TestCase):
    def test_shifts_before_and_after_the_take(self):
        per = 1.25e-9
        ring = 80e-9 + per * np.arange(80)
        fb = ring[50] + 0.3e-9
        take = ring[10] - 4 / cycles.F_T - 0.1e-9
        got = cycles.main_fb_edge(ring, fb, take, 1 * PS, 2 * PS)
        self.assertAlmostEqual((got - fb) / PS, 10 * 1 + 40 * 2, places=6)
        faster = cycles.main_fb_edge(ring, fb, take, -1 * PS, -2 * PS)
        self.assertAlmostEqual((faster - fb) / PS, -90, places=6)

    def test_take_after_fb_fails(self):
        ring = 80e-9 + 1.25e-9 * np.arange(80)
        with self.assertRaises(loop.BenchError):
            cycles.main_fb_edge(ring, ring[20] + 0.3e-9, ring[30], 0.0, 0.0)


class BufferDelay(unittest.TestCase):
    def test_known_delay(self):
        sources = np.array([20e-9, 25e-9, 30e-9])
        outputs = np.array([5e-9, 20.12e-9, 25.121e-9, 30.119e-9, 60e-9])
        self.assertAlmostEqual(cycles.buffer_delay(sources, outputs) / PS, 120.0, places=6)

    def test_missing_or_scattered_edges_fail(self):
        with self.assertRaises(loop.BenchError):
            cycles.buffer_delay(np.array([20e-9, 25e-9]), np.array([20.12e-9]))
        with self.assertRaises(loop.BenchError):
            cycles.buffer_delay(np.array([20e-9, 25e-9]), np.array([20.12e-9, 25.2e-9]))


class Trace(unittest.TestCase):
    def test_log_times_and_counts(self):
        text = "loop_top segment 1 at 160.0000 ns\nnoise\nloop_top segment 2 at 200.5000 ns\n"
        got = cycles.log_times(text, r"loop_top segment \d+ at ([0-9.]+) ns")
        self.assertEqual(len(got), 2)
        self.assertAlmostEqual(got[1], 200.5e-9)
        ring = np.arange(100) * 1.0
        self.assertEqual(cycles.counts_per_period(ring, np.array([0.5, 32.5, 64.5])), [32, 32])

    def test_trace_past_the_deck_fails(self):
        with self.assertRaises(loop.BenchError):
            cycles.accumulator_trace("loop_top acc 5 late 1 at reference edge 9", [1.0, 2.0])


if __name__ == "__main__":
    unittest.main()
