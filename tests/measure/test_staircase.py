"""Short tests of the staircase measurement in bench/dco_meas.py and bench/measure.py: a waveform whose
levels have known periods and currents, in both orders; a level that runs slow, a grid too coarse, and a
missing or garbled file."""
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import dco_meas  # noqa: E402
import measure  # noqa: E402

VDD = 1.8


def stair_wave(points, true_periods, currents, grid=400):
    """osc and the supply current over the staircase of `points`: each level runs at its true period
    (phase continuous, edges of a tenth of a period), sampled every period/grid of the fastest level."""
    spans = dco_meas.staircase(points, dco_meas.PRECISE)
    t = np.arange(0.0, spans[-1][1], min(true_periods) / grid)
    freq = np.zeros_like(t)
    i = np.zeros_like(t)
    for (begin, end), per, amps in zip(spans, true_periods, currents):
        sel = (t >= begin) & (t < end)
        freq[sel] = 1.0 / per
        i[sel] = -amps
    phase = np.concatenate(([0.0], np.cumsum(freq[1:] * np.diff(t)))) % 1.0
    v = VDD * np.clip(np.minimum(phase / 0.1, (0.6 - phase) / 0.1), 0.0, 1.0)
    return t, v, i


def write_wave(path, t, v, i):
    with open(path, "w") as fh:
        fh.write("time v(osc) i(vdd)\n")
        for row in zip(t, v, i):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


class Staircase(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.wave = os.path.join(self.dir, "stair.txt")

    def levels(self, periods, guesses=None):
        guesses = guesses or periods
        return [dict(coarse=1, f1=k, f2=3, vp=0.9, fest=1.0 / g) for k, g in enumerate(guesses)]

    def test_known_periods_both_orders(self):
        for periods in ([1.25e-9, 1.30e-9, 1.20e-9, 2.5e-9], [2.5e-9, 1.20e-9, 1.30e-9, 1.25e-9]):
            points = self.levels(periods)
            currents = [1e-3 * (k + 1) for k in range(len(periods))]
            write_wave(self.wave, *stair_wave(points, periods, currents))
            got = dco_meas.read_levels(self.wave, points, VDD)
            for r, per, amps in zip(got, periods, currents):
                self.assertIsInstance(r, dict)
                self.assertAlmostEqual(r["f_hz"] * per, 1.0, delta=2e-4)
                self.assertAlmostEqual(r["i_a"] / amps, 1.0, delta=1e-6)

    def test_neighbours_do_not_leak(self):
        # a level 4 % slower than its neighbours, which must not pull it
        periods = [1.25e-9, 1.30e-9, 1.25e-9]
        points = self.levels(periods)
        write_wave(self.wave, *stair_wave(points, periods, [1e-3] * 3))
        got = dco_meas.read_levels(self.wave, points, VDD)
        self.assertAlmostEqual(got[1]["f_hz"] * 1.30e-9, 1.0, delta=2e-4)

    def test_slow_level_fails_alone(self):
        # the middle level runs 30 % slower than guessed: too few crossings in its window
        guesses = [1.25e-9, 1.25e-9, 1.25e-9]
        periods = [1.25e-9, 1.625e-9, 1.25e-9]
        points = self.levels(periods, guesses)
        write_wave(self.wave, *stair_wave(points, periods, [1e-3] * 3))
        got = dco_meas.read_levels(self.wave, points, VDD)
        self.assertIsInstance(got[0], dict)
        self.assertIsInstance(got[1], measure.MeasureError)
        self.assertIsInstance(got[2], dict)

    def test_irregular_periods_fail_with_a_spread(self):
        # the middle level runs at twice its frequency for its first half (a second edge dying out)
        periods = [1.25e-9, 1.25e-9, 1.25e-9]
        points = self.levels(periods)
        t, v, i = stair_wave(points, periods, [1e-3] * 3)
        begin, end = dco_meas.staircase(points, dco_meas.PRECISE)[1]
        t2, v2, _ = stair_wave(points, [p / 2 for p in periods], [1e-3] * 3)
        first_half = (t >= begin) & (t < begin + (end - begin) * 0.45)
        v = np.where(first_half, np.interp(t, t2, v2), v)
        write_wave(self.wave, t, v, i)
        loose = dco_meas.read_levels(self.wave, points, VDD, dco_meas.PRECISE, grid=50)
        strict = dco_meas.read_levels(self.wave, points, VDD, dco_meas.PRECISE, grid=50, spread=0.02)
        self.assertIsInstance(strict[0], dict)
        self.assertIsInstance(strict[1], measure.MeasureError)
        self.assertIsInstance(strict[2], dict)
        self.assertIsInstance(loose[0], dict)

    def test_grid_too_coarse(self):
        periods = [1.25e-9, 1.25e-9]
        points = self.levels(periods)
        write_wave(self.wave, *stair_wave(points, periods, [1e-3] * 2, grid=100))
        got = dco_meas.read_levels(self.wave, points, VDD)
        self.assertTrue(all(isinstance(r, measure.MeasureError) for r in got))
        quick = dco_meas.read_levels(self.wave, points, VDD, dco_meas.QUICK)
        self.assertTrue(all(isinstance(r, dict) for r in quick))

    def test_missing_or_garbled_file(self):
        points = self.levels([1.25e-9])
        with self.assertRaises(measure.MeasureError):
            dco_meas.read_levels(os.path.join(self.dir, "none.txt"), points, VDD)
        with open(self.wave, "w") as fh:
            fh.write("time v(osc) i(vdd)\n0 0 0\n1e-12 0.5\n")
        with self.assertRaises(measure.MeasureError):
            dco_meas.read_levels(self.wave, points, VDD)
        with open(self.wave, "w") as fh:
            fh.write("time v(osc)\n0 0\n1e-12 0.5\n")
        with self.assertRaises(measure.MeasureError):
            dco_meas.read_levels(self.wave, points, VDD)


class Waits(unittest.TestCase):
    def test_idle_loads_and_supply_wait_the_settling(self):
        base = dict(coarse=1, f1=46, f2=3, vp=0.9, vdd=1.8, fest=8e8)
        warm = dco_meas.PRECISE["settle"]
        for prev, wait in ((dict(base, f1=45), 2), (dict(base, vp=1.0), 2), (dict(base, f2=0), 2),
                           (dict(base, f1=47), warm), (dict(base, f2=7), warm), (dict(base, coarse=2), warm)):
            self.assertEqual(dco_meas.lead(dco_meas.PRECISE, 1, [prev, base]), wait)
        self.assertEqual(dco_meas.lead(dco_meas.PRECISE, 1, [base, dict(base, vdd=1.82)]), warm)
        self.assertEqual(dco_meas.lead(dco_meas.PRECISE, 0, [base]), warm)

    def test_sessions_raise_the_loads_and_the_supply_last(self):
        base = dict(coarse=1, f1=46, f2=3, vp=0.9, vdd=1.8, fest=8e8, grid=200)
        points = [dict(base, vdd=1.82), dict(base, f1=54, fest=7.7e8), base, dict(base, f1=38, fest=8.3e8),
                  dict(base, vp=0.8)]
        sessions = dco_meas.plan_sessions(points, 1)
        self.assertEqual(sessions, [[3, 4, 2, 1, 0]])

    def test_a_point_may_wait_its_own_warm_up(self):
        base = dict(coarse=1, f1=46, f2=3, vp=0.9, vdd=1.8, fest=8e8)
        self.assertEqual(dco_meas.lead(dco_meas.PRECISE, 0, [dict(base, warmup=50e-9)]), 40)

    def test_seq_sets_the_order_in_a_session(self):
        base = dict(coarse=1, f1=46, f2=3, vp=0.9, vdd=1.8, fest=8e8, grid=200)
        points = [dict(base, vp=0.8, seq=2), dict(base, vp=1.0, seq=0), dict(base, vp=0.9, seq=1)]
        self.assertEqual(dco_meas.plan_sessions(points, 1), [[1, 2, 0]])


class Balanced(unittest.TestCase):
    def test_a_linear_drift_leaves_the_slope(self):
        x = [0.0, -0.1, -0.05, -0.025, 0.05, 0.1]
        order = dco_meas.balanced(x)
        self.assertEqual(order[0], 0)
        self.assertEqual(sorted(order), list(range(len(x))))
        xs = np.array(x)[order]
        y = 40.0 * xs + 0.3 * np.arange(len(xs))          # slope 40, drift 0.3 a level
        self.assertAlmostEqual(np.polyfit(xs, y, 1)[0], 40.0, delta=0.2)
        # the same drift in the values' own order moves the slope by several units
        self.assertGreater(abs(np.polyfit(np.array(x), 40.0 * np.array(x) + 0.3 * np.arange(len(x)), 1)[0] - 40.0), 2.0)

    def test_too_many_levels_fail(self):
        with self.assertRaises(ValueError):
            dco_meas.balanced(list(range(9)))


class LevelPeriod(unittest.TestCase):
    def test_window_picks_its_own_edges(self):
        t = np.arange(0.0, 60e-9, 1.0e-12)
        per = np.where(t < 30e-9, 1.0e-9, 2.0e-9)
        phase = np.concatenate(([0.0], np.cumsum(np.diff(t) / per[1:]))) % 1.0
        v = np.where(phase < 0.5, 1.8, 0.0)
        first, _, _ = measure.level_period(t, v, 0.9, 2e-9, 30e-9, count=20)
        second, _, _ = measure.level_period(t, v, 0.9, 31e-9, 60e-9, count=10)
        self.assertAlmostEqual(first / 1.0e-9, 1.0, places=3)
        self.assertAlmostEqual(second / 2.0e-9, 1.0, places=3)
        with self.assertRaises(measure.MeasureError):
            measure.level_period(t, v, 0.9, 31e-9, 60e-9, count=20)
        with self.assertRaises(measure.MeasureError):
            measure.level_period(t, v, 0.9, 40e-9, 31e-9)


class Steps(unittest.TestCase):
    def test_pwl_steps_at_level_times(self):
        self.assertEqual(dco_meas._pwl([(0.0, 1.8), (5e-9, 1.8)]), "1.8")
        text = dco_meas._pwl([(0.0, 0.0), (5e-9, 1.8), (9e-9, 0.0)])
        self.assertEqual(text, "pwl(0 0 5e-09 0 5.05e-09 1.8 9e-09 1.8 9.05e-09 0)")


if __name__ == "__main__":
    unittest.main()


class Retry(unittest.TestCase):
    """_measure runs a level that gave no period again at the frequency it showed, however far that
    lies from its guess. The staircase run is replaced by a stand-in that fails once."""

    def run_with(self, shown):
        calls = []

        def stand_in(header, net, points, workdir, name, mode, grid=None, **kw):
            calls.append([p['fest'] for p in points])
            if len(calls) == 1:
                return [("no period", shown) for _ in points]
            return [dict(p, f_hz=p['fest'], i_a=1e-3) for p in points]
        saved = dco_meas._run_staircase, dco_meas.ring_cells
        dco_meas._run_staircase, dco_meas.ring_cells = stand_in, lambda netlist, workdir, roots: netlist
        try:
            with tempfile.TemporaryDirectory() as d:
                out = dco_meas.measure_many("* header\n", "* netlist\n",
                                            [dict(coarse=1, f1=40, f2=3, fest=8e8)], d)
        finally:
            dco_meas._run_staircase, dco_meas.ring_cells = saved
        return calls, out

    def test_a_near_frequency_is_taken(self):
        calls, out = self.run_with(7.5e8)
        self.assertEqual(calls, [[8e8], [7.5e8]])
        self.assertEqual(out[0]['f_hz'], 7.5e8)

    def test_a_far_frequency_is_taken(self):
        calls, out = self.run_with(5.6e8)
        self.assertEqual(calls, [[8e8], [5.6e8]])
        self.assertEqual(out[0]['f_hz'], 5.6e8)

    def test_a_level_that_never_gives_a_period_fails(self):
        def never(header, net, points, workdir, name, mode, grid=None, **kw):
            return [("no period", 8e8) for _ in points]
        saved = dco_meas._run_staircase, dco_meas.ring_cells
        dco_meas._run_staircase, dco_meas.ring_cells = never, lambda netlist, workdir, roots: netlist
        try:
            with tempfile.TemporaryDirectory() as d, self.assertRaises(dco_meas.DcoSimError):
                dco_meas.measure_many("* header\n", "* netlist\n", [dict(coarse=1, f1=40, f2=3)], d)
        finally:
            dco_meas._run_staircase, dco_meas.ring_cells = saved
