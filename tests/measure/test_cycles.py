"""Short tests of the ten-cycle runs' start (bench/loop.py): known answers, swapped signs, garbled input."""
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import loop  # noqa: E402
import loop_common  # noqa: E402

PS = 1e-12


def periods_for(t0, step1_below, step1_above, step2, k=40, gated=0.0):
    """Segment periods of a ring whose period at (k, Q_LOW) is t0."""
    return [t0, t0 + (loop.Q_HIGH - loop.Q_LOW) * step2, t0 - step1_below, t0 + step1_above, t0 + gated]


class SegmentPeriod(unittest.TestCase):
    def test_known_period_with_crossing_noise(self):
        rng = np.random.default_rng(3)
        per = 1252.3 * PS
        edges = 100e-9 + per * np.arange(60) + rng.uniform(-18 * PS, 18 * PS, 60)
        got = loop.segment_period(edges, 105e-9, 170e-9)
        self.assertLess(abs(got - per), 0.3 * PS)

    def test_window_picks_its_own_edges(self):
        edges = np.concatenate([np.arange(40) * 1.25e-9, 50e-9 + np.arange(40) * 1.30e-9])
        self.assertAlmostEqual(loop.segment_period(edges, 51e-9, 99e-9) / 1.30e-9, 1.0, places=9)
        self.assertAlmostEqual(loop.segment_period(edges, 0.5e-9, 48e-9) / 1.25e-9, 1.0, places=9)

    def test_too_few_edges(self):
        with self.assertRaises(loop_common.BenchError):
            loop.segment_period(np.arange(10) * 1.25e-9, 0.0, 20e-9)


class VpCorrection(unittest.TestCase):
    def test_low_vp_reads_the_ring_slow(self):
        # 800 MHz measured with vp 10 mV below vrep at 40 MHz/V: 800.4 MHz at vrep
        got = loop.at_vrep(1 / 800e6, -0.010, 40e6)
        self.assertAlmostEqual(1 / got / 1e6, 800.4, places=9)
        self.assertAlmostEqual(1 / loop.at_vrep(1 / 800e6, 0.010, 40e6) / 1e6, 799.6, places=9)

    def test_steps(self):
        fine = loop.fine_model(periods_for(1250 * PS, 7.5 * PS, 6.5 * PS, 1.5 * PS), 40)
        self.assertAlmostEqual(fine["step2"] / PS, 1.5, places=9)
        self.assertAlmostEqual(fine["step1"] / PS, 7.0, places=9)
        self.assertAlmostEqual(fine["at"](39) / PS, 1242.5, places=6)
        self.assertAlmostEqual(fine["at"](41) / PS, 1256.5, places=6)
        self.assertAlmostEqual(fine["at"](37) / PS, 1242.5 - 14.0, places=6)
        self.assertAlmostEqual(fine["at"](43) / PS, 1256.5 + 14.0, places=6)

    def test_a_load_that_speeds_the_ring_fails(self):
        with self.assertRaises(loop_common.BenchError):
            loop.fine_model(periods_for(1250 * PS, 7 * PS, 7 * PS, -1.5 * PS), 40)
        with self.assertRaises(loop_common.BenchError):
            loop.fine_model(periods_for(1250 * PS, -7 * PS, 7 * PS, 1.5 * PS), 40)


class StartPosition(unittest.TestCase):
    def test_target_at_the_measured_count(self):
        fine = loop.fine_model(periods_for(1250 * PS, 7 * PS, 7 * PS, 1.5 * PS), 40)
        k, q, measured = loop.start_position(fine, 40, 1250 * PS + 2.25 * PS)
        self.assertEqual((k, measured), (40, True))
        self.assertAlmostEqual(q, loop.Q_LOW + 1.5, places=9)

    def test_ring_slow_takes_fewer_loads(self):
        # 5 ps slow at k: one fine-1 load less (7 ps) leaves the ring 2 ps fast, which fine-2 takes back
        fine = loop.fine_model(periods_for(1255 * PS, 7 * PS, 7 * PS, 1.5 * PS), 40)
        k, q, measured = loop.start_position(fine, 40, 1250 * PS)
        self.assertEqual((k, measured), (39, True))
        self.assertAlmostEqual(q, loop.Q_LOW + 2 * PS / (1.5 * PS), places=6)

    def test_ring_fast_takes_more_loads(self):
        fine = loop.fine_model(periods_for(1240 * PS, 7 * PS, 7 * PS, 1.5 * PS), 40)
        k, q, _ = loop.start_position(fine, 40, 1250 * PS)
        self.assertEqual(k, 41)
        self.assertAlmostEqual(q, loop.Q_LOW + 2.0, places=6)

    def test_far_target_is_extrapolated(self):
        fine = loop.fine_model(periods_for(1250 * PS, 7 * PS, 7 * PS, 1.5 * PS), 40)
        k, q, measured = loop.start_position(fine, 40, 1250 * PS + 30 * PS)
        self.assertFalse(measured)
        self.assertGreater(k, 41)
        self.assertAlmostEqual(fine["at"](k) + (q - loop.Q_LOW) * fine["step2"], 1280 * PS, delta=0.01 * PS)


class MainFbEdge(unittest.TestCase):
    def test_shifts_before_and_after_the_take(self):
        per = 1.25e-9
        ring = 80e-9 + per * np.arange(80)
        fb = ring[50] + 0.3e-9
        take = ring[10] - 4 / loop.F_T - 0.1e-9
        got = loop.main_fb_edge(ring, fb, take, 1 * PS, 2 * PS)
        self.assertAlmostEqual((got - fb) / PS, 10 * 1 + 40 * 2, places=6)
        faster = loop.main_fb_edge(ring, fb, take, -1 * PS, -2 * PS)
        self.assertAlmostEqual((faster - fb) / PS, -90, places=6)

    def test_take_after_fb_fails(self):
        ring = 80e-9 + 1.25e-9 * np.arange(80)
        with self.assertRaises(loop_common.BenchError):
            loop.main_fb_edge(ring, ring[20] + 0.3e-9, ring[30], 0.0, 0.0)


class BufferDelay(unittest.TestCase):
    def test_known_delay(self):
        sources = np.array([20e-9, 25e-9, 30e-9])
        outputs = np.array([5e-9, 20.12e-9, 25.121e-9, 30.119e-9, 60e-9])
        self.assertAlmostEqual(loop.buffer_delay(sources, outputs) / PS, 120.0, places=6)

    def test_missing_or_scattered_edges_fail(self):
        with self.assertRaises(loop_common.BenchError):
            loop.buffer_delay(np.array([20e-9, 25e-9]), np.array([20.12e-9]))
        with self.assertRaises(loop_common.BenchError):
            loop.buffer_delay(np.array([20e-9, 25e-9]), np.array([20.12e-9, 25.2e-9]))


class Trace(unittest.TestCase):
    def test_log_times_and_counts(self):
        text = "loop_top segment 1 at 160.0000 ns\nnoise\nloop_top segment 2 at 200.5000 ns\n"
        got = loop.log_times(text, r"loop_top segment \d+ at ([0-9.]+) ns")
        self.assertEqual(len(got), 2)
        self.assertAlmostEqual(got[1], 200.5e-9)
        ring = np.arange(100) * 1.0
        self.assertEqual(loop.counts_per_period(ring, np.array([0.5, 32.5, 64.5])), [32, 32])

    def test_trace_past_the_deck_fails(self):
        with self.assertRaises(loop_common.BenchError):
            loop.accumulator_trace("loop_top acc 5 late 1 at reference edge 9", [1.0, 2.0])


def edge_rows(times_ns, gaps_ps):
    return np.column_stack([np.asarray(times_ns) * 1e-9, np.asarray(gaps_ps) * PS])


T_STEP = 200e-9
BEFORE = [100.0, 140.0, 180.0]
AFTER = [220.0, 260.0, 300.0, 340.0]


def two_runs(pre_stepped=(-5, 3, 10), after_stepped=(212, 170, 130, 100), after_unstepped=(12, 15, 20, 25)):
    stepped = edge_rows(BEFORE + [t - 0.2 for t in AFTER], list(pre_stepped) + list(after_stepped))
    unstepped = edge_rows(BEFORE + AFTER, [-5, 3, 10] + list(after_unstepped))
    return stepped, unstepped


class StepDifference(unittest.TestCase):
    def test_known_difference(self):
        gap, d = loop.step_difference(*two_runs(), T_STEP)
        self.assertAlmostEqual(gap / PS, 0.0, places=9)
        np.testing.assert_allclose(d / PS, [200, 155, 110, 75], atol=1e-6)

    def test_runs_in_the_wrong_order_fail(self):
        stepped, unstepped = two_runs()
        with self.assertRaises(loop_common.BenchError):
            loop.step_difference(unstepped, stepped, T_STEP)

    def test_largest_gap_before_the_step_in_both_orders(self):
        for pre in ((-4.7, 3, 10.4), (-4.6, 3, 10.3)):
            gap, _ = loop.step_difference(*two_runs(pre_stepped=pre), T_STEP)
            self.assertAlmostEqual(gap / PS, 0.4, places=6)

    def test_runs_apart_before_the_step_fail(self):
        with self.assertRaises(loop_common.BenchError):
            loop.step_difference(*two_runs(pre_stepped=(-5, 3, 13)), T_STEP)

    def test_garbled_or_missing_rows_fail(self):
        stepped, unstepped = two_runs()
        broken = stepped.copy()
        broken[4, 1] = np.nan
        with self.assertRaises(loop_common.BenchError):
            loop.step_difference(broken, unstepped, T_STEP)
        with self.assertRaises(loop_common.BenchError):
            loop.step_difference(stepped[:, :1], unstepped, T_STEP)
        with self.assertRaises(loop_common.BenchError):
            loop.step_difference(stepped[:5], unstepped[:5], T_STEP)
        with self.assertRaises(loop_common.BenchError):
            loop.step_difference(stepped[3:], unstepped[3:], T_STEP)
        with self.assertRaises(loop_common.BenchError):
            loop.step_difference(stepped, unstepped, T_STEP, step=100e-12)


def trace(before, after_values, t_step=T_STEP):
    return [(t_step - (len(before) - i) * 40e-9, a, 1) for i, a in enumerate(before)] + \
        [(t_step + (i + 1) * 40e-9, a, 1) for i, a in enumerate(after_values)]


class AccumulatorMoves(unittest.TestCase):
    def test_known_moves_at_the_last_common_edge(self):
        stepped = trace([1000, 1004], [1008, 1012, 1016, 1020])
        unstepped = trace([1000, 1004], [1000, 1004, 1000])
        moved_st, moved_un = loop.accumulator_moves(stepped, unstepped, T_STEP)
        self.assertAlmostEqual(moved_st, 12 / 4096, places=12)
        self.assertAlmostEqual(moved_un, -4 / 4096, places=12)

    def test_runs_apart_before_the_step_or_no_trace_fail(self):
        with self.assertRaises(loop_common.BenchError):
            loop.accumulator_moves(trace([1000, 1004], [1008]), trace([1000, 1000], [1004]), T_STEP)
        with self.assertRaises(loop_common.BenchError):
            loop.accumulator_moves(trace([1000, 1004], []), trace([1000, 1004], [1008]), T_STEP)
        with self.assertRaises(loop_common.BenchError):
            loop.accumulator_moves([], [], T_STEP)


class CorrectionSign(unittest.TestCase):
    def test_both_paths_correct(self):
        self.assertEqual(loop.correction_sign(0.004, 0.001, -12 / 4096, 4 / 4096), 1)

    def test_runs_in_the_wrong_order_give_no_correction(self):
        stepped = trace([1000, 1004], [996, 992, 988])
        unstepped = trace([1000, 1004], [1008, 1004, 1008])
        moved_st, moved_un = loop.accumulator_moves(stepped, unstepped, T_STEP)
        self.assertEqual(loop.correction_sign(0.004, 0.001, moved_st, moved_un), 1)
        moved_st, moved_un = loop.accumulator_moves(unstepped, stepped, T_STEP)
        self.assertEqual(loop.correction_sign(0.001, 0.004, moved_st, moved_un), 0)

    def test_one_path_wrong_gives_no_correction(self):
        self.assertEqual(loop.correction_sign(0.001, 0.004, -12 / 4096, 4 / 4096), 0)
        self.assertEqual(loop.correction_sign(0.004, 0.001, 4 / 4096, -12 / 4096), 0)
        self.assertEqual(loop.correction_sign(0.004, 0.004, -12 / 4096, 4 / 4096), 0)

    def test_both_runs_late_at_every_edge(self):
        self.assertEqual(loop.correction_sign(0.007, -0.001, -36 / 4096, -36 / 4096), 1)
        self.assertEqual(loop.correction_sign(0.007, -0.001, 0.0, 0.0), 0)
        self.assertEqual(loop.correction_sign(0.007, -0.001, 36 / 4096, 36 / 4096), 0)

    def test_less_toward_faster_than_unstepped_gives_no_correction(self):
        self.assertEqual(loop.correction_sign(0.004, 0.001, -4 / 4096, -12 / 4096), 0)
        self.assertEqual(loop.correction_sign(0.004, 0.001, -12 / 4096, -4 / 4096), 1)

    def test_missing_input_fails(self):
        with self.assertRaises(loop_common.BenchError):
            loop.correction_sign(float("nan"), 0.001, -1.0, 0.0)
        with self.assertRaises(loop_common.BenchError):
            loop.correction_sign(0.004, None, -1.0, 0.0)


class ModelError(unittest.TestCase):
    def test_known_error(self):
        got = loop.model_error_pct(np.array([200, 150, 100]) * PS, np.array([200, 140, 100]) * PS)
        self.assertAlmostEqual(got, 5.0, places=9)
        self.assertAlmostEqual(loop.model_error_pct(np.array([200, 150]) * PS, np.array([200, 170]) * PS,
                                                      step=100 * PS), 20.0, places=9)

    def test_worst_edge_in_both_orders(self):
        d = np.array([200, 150, 100]) * PS
        early = loop.model_error_pct(d, np.array([170, 150, 110]) * PS)
        late = loop.model_error_pct(d, np.array([210, 150, 70]) * PS)
        self.assertAlmostEqual(early, 15.0, places=9)
        self.assertAlmostEqual(late, 15.0, places=9)

    def test_garbled_or_missing_input_fails(self):
        with self.assertRaises(loop_common.BenchError):
            loop.model_error_pct(np.array([200, 150]) * PS, np.array([200, 150, 100]) * PS)
        with self.assertRaises(loop_common.BenchError):
            loop.model_error_pct(np.array([200, np.nan]) * PS, np.array([200, 150]) * PS)
        with self.assertRaises(loop_common.BenchError):
            loop.model_error_pct([], [])


class MainDeck(unittest.TestCase):
    def test_each_run_writes_its_own_waveform(self):
        env = {"header": "h.spice", "netlist": "n.spice", "corner": "tt", "vdd": 1.8}
        start = {"kit": "kit.spice", "vvp": "loop_top.vvp", "tstop": 600e-9, "tstep": 25e-12}
        edges = loop_common.ref_edges(100e-9)
        stepped = loop.main_deck(env, start, edges, "step_stepped.txt")
        self.assertEqual(stepped.count("wrdata step_stepped.txt "), 1)
        self.assertNotIn("loop.txt", stepped)
        self.assertEqual(loop.main_deck(env, start, edges, "loop.txt").count("wrdata loop.txt "), 1)

    def test_the_unstepped_deck_keeps_its_reference(self):
        env = {"header": "h.spice", "netlist": "n.spice", "corner": "tt", "vdd": 1.8}
        start = {"kit": "kit.spice", "vvp": "loop_top.vvp", "tstop": 600e-9, "tstep": 25e-12}
        edges = loop_common.ref_edges(100e-9, spacing=5e-9)
        plain = loop.main_deck(env, start, edges, "step_unstepped.txt")
        self.assertEqual(loop.main_deck(env, start, edges, "step_unstepped.txt", edges), plain)
        stepped = loop.main_deck(env, start, loop_common.ref_edges(100e-9, 200e-12, at=4, spacing=5e-9),
                                   "step_stepped.txt", edges)
        self.assertEqual(stepped.count("Vrefs refs 0 PWL("), 1)
        self.assertNotEqual(stepped, plain)


def corners(text):
    values = [float(x) for x in text.split()]
    return np.array(values).reshape(-1, 2)


class ReferencePwl(unittest.TestCase):
    def test_unstepped_matches_the_loop_decks_source(self):
        edges = loop_common.ref_edges(100e-9, spacing=5e-9)
        self.assertEqual(loop.reference_pwl(edges, edges, 1.8, 600e-9), loop_common.ref_pwl(edges, 1.8, 600e-9))

    def test_the_step_moves_rising_edges_only_from_the_step_on(self):
        nominal = loop_common.ref_edges(100e-9, spacing=5e-9)
        stepped = loop_common.ref_edges(100e-9, 200e-12, at=4, spacing=5e-9)
        a = corners(loop.reference_pwl(stepped, nominal, 1.8, 600e-9))
        b = corners(loop_common.ref_pwl(nominal, 1.8, 600e-9))
        self.assertEqual(a.shape, b.shape)
        moved = np.nonzero(np.abs(a[:, 0] - b[:, 0]) > 1e-15)[0]
        first_step = 1 + 4 * (5 + 4)
        self.assertEqual(moved[0], first_step)
        np.testing.assert_allclose((b[moved, 0] - a[moved, 0]) / PS, 200.0, atol=1e-3)
        # the loop deck's own source moves the fall before the step by half the step
        c = corners(loop_common.ref_pwl(stepped, 1.8, 600e-9))
        self.assertAlmostEqual((b[first_step - 1, 0] - c[first_step - 1, 0]) / PS, 100.0, places=3)

    def test_garbled_edges_fail(self):
        edges = loop_common.ref_edges(100e-9, spacing=5e-9)
        with self.assertRaises(loop_common.BenchError):
            loop.reference_pwl(edges[:-1], edges, 1.8, 600e-9)
        with self.assertRaises(loop_common.BenchError):
            loop.reference_pwl([100e-9, 100.05e-9, 140e-9], [100e-9, 100.05e-9, 140e-9], 1.8, 600e-9)


class RingGap(unittest.TestCase):
    ring = 100e-9 + 1.25e-9 * np.arange(200)

    def test_same_run_before_the_step(self):
        later = self.ring.copy()
        later[150:] += 30 * PS
        self.assertAlmostEqual(loop.ring_gap(later, self.ring, 150e-9), 0.0, places=15)
        self.assertAlmostEqual(loop.ring_gap(self.ring, later, 150e-9), 0.0, places=15)

    def test_largest_gap_in_both_orders(self):
        a = self.ring.copy()
        a[20] += 0.4 * PS
        a[30] -= 0.9 * PS
        self.assertAlmostEqual(loop.ring_gap(a, self.ring, 150e-9) / PS, 0.9, places=6)
        self.assertAlmostEqual(loop.ring_gap(self.ring, a, 150e-9) / PS, 0.9, places=6)

    def test_runs_that_part_before_the_step_fail(self):
        early = self.ring.copy()
        early[20:] -= 15 * PS
        with self.assertRaises(loop_common.BenchError):
            loop.ring_gap(early, self.ring, 150e-9)
        with self.assertRaises(loop_common.BenchError):
            loop.ring_gap(self.ring, early, 150e-9)

    def test_missing_or_garbled_edges_fail(self):
        with self.assertRaises(loop_common.BenchError):
            loop.ring_gap(self.ring[:5], self.ring[:5], 150e-9)
        with self.assertRaises(loop_common.BenchError):
            loop.ring_gap(self.ring[5:], self.ring, 150e-9)
        broken = self.ring.copy()
        broken[3] = np.nan
        with self.assertRaises(loop_common.BenchError):
            loop.ring_gap(broken, self.ring, 150e-9)


if __name__ == "__main__":
    unittest.main()
