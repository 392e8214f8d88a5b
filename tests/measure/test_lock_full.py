"""Short tests of the whole transistor loop's figures and run in parts (bench/measure.py, bench/loop_common.py, bench/loop.py):
known answers, swapped signs, garbled input."""
import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import loop  # noqa: E402
import loop_common  # noqa: E402
import measure  # noqa: E402

PS = 1e-12
T_REF = 40e-9


def gaps_of(errors):
    return np.column_stack([np.arange(len(errors)) * T_REF, np.asarray(errors, dtype=float)])


def ring_edges(f, count, amplitude, f_spur=25e6, start=3e-9):
    """Rising edges of a ring at f whose timing is modulated by amplitude (s) at f_spur."""
    t = start + np.arange(count) / f
    return t + amplitude * np.sin(2 * np.pi * f_spur * t + 0.4)


class RmsError(unittest.TestCase):
    def test_known_answer_over_the_window_only(self):
        errors = [400 * PS] * 20 + [5 * PS, -5 * PS] * 16
        self.assertAlmostEqual(measure.rms_error(gaps_of(errors), 32) / PS, 5.0, places=9)

    def test_an_offset_counts(self):
        errors = [10 * PS + (3 * PS if i % 2 else -3 * PS) for i in range(32)]
        self.assertAlmostEqual(measure.rms_error(gaps_of(errors), 32) / PS, math.sqrt(109.0), places=9)

    def test_swapped_sign_gives_the_same(self):
        errors = np.linspace(-20, 35, 40) * PS
        self.assertAlmostEqual(measure.rms_error(gaps_of(errors), 32), measure.rms_error(gaps_of(-errors), 32),
                               places=18)

    def test_too_few_or_garbled(self):
        with self.assertRaises(measure.MeasureError):
            measure.rms_error(gaps_of([1 * PS] * 31), 32)
        with self.assertRaises(measure.MeasureError):
            measure.rms_error(gaps_of([1 * PS] * 31 + [float("nan")]), 32)
        with self.assertRaises(measure.MeasureError):
            measure.rms_error(np.ones(40), 32)


class Spur(unittest.TestCase):
    def test_known_answer(self):
        f, spur = measure.spur_dbc(ring_edges(800e6, 640, 2 * PS), 25e6)
        self.assertAlmostEqual(f / 1e6, 800.0, delta=0.01)
        self.assertAlmostEqual(spur, 20 * math.log10(math.pi * 800e6 * 2 * PS), delta=0.1)     # -45.97 dBc

    def test_twice_the_wobble_is_6_db_up(self):
        _, low = measure.spur_dbc(ring_edges(799.3e6, 640, 1 * PS), 25e6)
        _, high = measure.spur_dbc(ring_edges(799.3e6, 640, 2 * PS), 25e6)
        self.assertAlmostEqual(high - low, 6.02, delta=0.1)

    def test_a_drift_or_another_tone_is_no_spur(self):
        t = ring_edges(800e6, 640, 0.0)
        drift = t + 20 * PS * ((t - t[0]) / (t[-1] - t[0])) ** 2
        other = t + 2 * PS * np.sin(2 * np.pi * 3.1e6 * t)
        self.assertLess(measure.spur_dbc(drift, 25e6)[1], -80)
        self.assertLess(measure.spur_dbc(other, 25e6)[1], -60)

    def test_garbled_edges_fail(self):
        t = ring_edges(800e6, 640, 1 * PS)
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(t[:50], 25e6)
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(t[::-1], 25e6)
        bad = t.copy()
        bad[100] = float("nan")
        with self.assertRaises(measure.MeasureError):
            measure.spur_dbc(bad, 25e6)


class TrackTrace(unittest.TestCase):
    LOG = ("loop_top preset TRACK at 97.500 ns\n"
           "loop_top acc 12288 late 1 at reference edge 7 gear 9 fine1 44\n"
           "junk line\n"
           "loop_top acc -20 late 0 at reference edge 8 gear 8 fine1 43\n")

    def test_rows_take_their_edges_times(self):
        edges = [10e-9 * i for i in range(1, 11)]
        rows = loop_common.track_trace(self.LOG, edges)
        self.assertEqual(rows, [(70e-9, 12288, 1, 9, 44), (80e-9, -20, 0, 8, 43)])

    def test_an_edge_beyond_the_deck_fails(self):
        with self.assertRaises(loop_common.BenchError):
            loop_common.track_trace(self.LOG, [10e-9 * i for i in range(1, 8)])

    def test_the_ten_cycle_runs_still_read_the_line(self):
        got = loop.accumulator_trace(self.LOG, [10e-9 * i for i in range(1, 11)])
        self.assertEqual(got, [(70e-9, 12288, 1), (80e-9, -20, 0)])


class TransientInParts(unittest.TestCase):
    VECTORS = "v(ref) v(fb)"

    def test_one_go_writes_once_at_the_end(self):
        lines = loop_common.transient_lines(25e-12, 1e-6, self.VECTORS)
        self.assertTrue(lines[0].startswith("tran "))
        self.assertEqual(lines[-1], "wrdata loop.txt v(ref) v(fb)")
        self.assertFalse(any(line.startswith(("stop", "resume")) for line in lines))

    def test_parts_pause_write_and_resume_to_the_end(self):
        lines = loop_common.transient_lines(25e-12, 1e-6, self.VECTORS, parts=[0.2e-6, 0.6e-6])
        stops = [line for line in lines if line.startswith("stop when time")]
        self.assertEqual(stops, ["stop when time > 2.000000e-07", "stop when time > 6.000000e-07"])
        order = [line.split()[0] for line in lines if line.split()[0] in ("stop", "tran", "resume", "delete", "shell")]
        self.assertEqual(order, ["stop", "tran", "shell", "delete", "stop", "resume", "shell", "delete", "resume",
                                 "shell"])
        self.assertEqual(sum(line == "shell mv loop_part.txt loop.txt" for line in lines), 3)
        self.assertLess(lines.index("set wr_vecnames"), lines.index("wrdata loop_part.txt v(ref) v(fb)"))


if __name__ == "__main__":
    unittest.main()
