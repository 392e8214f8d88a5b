"""Short tests of the osc bench's planning and figures (bench/osc.py) and of the session's commands
(bench/dco_meas.py): a ring with known periods, the worst band in both orders, swapped signs and
missing levels."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import dco_meas  # noqa: E402
import osc  # noqa: E402

PS = 1e-12
NF1 = osc.NF1


def ring(spans, step=150 * PS, t_first=1100 * PS, first=1):
    """Levels of a ring whose band c starts at t_first + (c - first) * step, with its own fine span."""
    ends = {}
    for k, span in enumerate(spans + [spans[-1]]):
        c = first + k
        t0 = t_first + k * step
        ends[(c, 0, 0)] = dict(f_hz=1 / t0)
        ends[(c, NF1, 7)] = dict(f_hz=1 / (t0 + span))
    return ends


def measured(spans, kvp=(40e6, 10e6), fine=(5.6 * PS, 1.2 * PS), pushing=600e6, step=150 * PS):
    """The levels that figures() reads: fine-1 and fine-2 about a point at 800.5 MHz (fine-2 at 3)."""
    t8 = 1 / 800.5e6
    td2, td3 = fine
    f = lambda t, i=1e-3: dict(f_hz=1 / t, i_a=i)
    levels = [f(t8 - 3 * td3 - 16 * td2), f(t8 - 3 * td3, 0.97e-3), f(t8 + 4 * td3, 1.04e-3)]
    push = [f(t8), dict(f_hz=1 / t8 + pushing * osc.VDD_OFFSET, i_a=1e-3)]
    return dict(ends=ring(spans, step), fmax=dict(f_hz=1.29e9), fmin=dict(f_hz=1.5e8),
                serving=list(range(1, len(spans) + 1)), c8=1, a8=46,
                kv={1: (kvp[0], 801e6), len(spans): (kvp[1], 401e6)}, fine=levels, push=push)


class Figures(unittest.TestCase):
    def test_known_ring(self):
        out = osc.figures(measured([320 * PS, 330 * PS, 340 * PS]), 0.9)
        self.assertAlmostEqual(out["fine_span_coarse_steps"], 320 / 150, places=6)
        self.assertAlmostEqual(out["fine2_span_fine1_steps"], 7 * 1.2 / 5.6, places=6)
        self.assertAlmostEqual(out["fine2_step_800_mhz"], 800.5 ** 2 * 1.2e-6, places=3)
        self.assertAlmostEqual(out["kvp_min_mhz_per_v"], 10.0, places=6)
        self.assertAlmostEqual(out["kvp_800_mhz_per_v"], 40.0 * (800 / 801) ** 2, places=6)
        self.assertAlmostEqual(out["pushing_800_mhz_per_v"], 600.0 * (800 / 800.5) ** 2, places=6)
        self.assertAlmostEqual(out["fine_span_spread_pct"], 20 / 320 * 100, places=6)
        self.assertAlmostEqual(out["f800_mhz"], 800.5, places=6)
        self.assertAlmostEqual(out["i800_ma"], 1.0, places=9)

    def test_worst_band_in_both_orders(self):
        for spans in ([360 * PS, 300 * PS, 340 * PS], [340 * PS, 360 * PS, 300 * PS]):
            out = osc.figures(measured(spans), 0.9)
            self.assertAlmostEqual(out["fine_span_coarse_steps"], 2.0, places=6)

    def test_swapped_signs_fail(self):
        with self.assertRaises(dco_meas.DcoSimError):
            osc.figures(measured([-320 * PS, 330 * PS]), 0.9)
        with self.assertRaises(dco_meas.DcoSimError):
            osc.figures(measured([320 * PS, 330 * PS], fine=(-5.6 * PS, 1.2 * PS)), 0.9)
        out = osc.figures(measured([320 * PS, 330 * PS], pushing=-600e6), 0.9)
        self.assertLess(out["pushing_800_mhz_per_v"], 0)

    def test_missing_levels_fail(self):
        m = measured([320 * PS, 330 * PS])
        del m["ends"][(3, 0, 0)]
        with self.assertRaises(dco_meas.DcoSimError):
            osc.figures(m, 0.9)
        m = measured([320 * PS, 330 * PS])
        m["fine"] = m["fine"][:2]
        with self.assertRaises(dco_meas.DcoSimError):
            osc.figures(m, 0.9)


class Planning(unittest.TestCase):
    def test_candidate_bands_and_runs(self):
        t_fast = lambda c: 780 * PS + 165 * PS * c
        cand, runs = osc.plan_spans(t_fast, 340 * PS, 3)
        # lifted 3 %, band 1's slow end lies above 800 MHz and band 11's fast end above 400 / 1.05 MHz
        self.assertEqual(cand[0], 2)
        self.assertEqual(cand[-1], 11)
        self.assertEqual([c for r in runs for c in r], cand)
        self.assertEqual(len(runs), 3)

    def test_span_levels_engage_the_loads_once(self):
        levels = osc.span_levels([3, 4, 5], lambda c: 1e-9 + 0.15e-9 * c, 0.3e-9, 0.9)
        self.assertEqual([(p["coarse"], p["f1"]) for p in levels],
                         [(3, 0), (4, 0), (5, 0), (6, 0), (5, NF1), (4, NF1), (3, NF1)])
        falls = [k for k in range(1, len(levels)) if levels[k]["f1"] < levels[k - 1]["f1"]]
        self.assertEqual(falls, [])
        waits = [dco_meas.lead(osc.SPAN, k, levels) for k in range(len(levels))]
        # the first level waits 30 ns of 1.45 ns periods
        self.assertEqual(waits, [21, 2, 2, 2, 2, 2, 2])

    def test_kvp_levels_warm_up_at_vrep_and_end_with_the_supply(self):
        base = osc.point(1, 46, 3, 0.9, 8e8)
        levels = osc.kvp_levels(base, 0.9, 1.8, pushing=True)
        self.assertEqual(levels[0]["vp"], 0.9)
        self.assertEqual(levels[0]["count"], 2)
        self.assertEqual(sorted(round(p["vp"] - 0.9, 3) for p in levels[1:6]), sorted(osc.KVP_OFFSETS))
        self.assertEqual([(p["vp"], p.get("vdd")) for p in levels[6:]], [(0.9, None), (0.9, 1.8 + osc.VDD_OFFSET)])
        self.assertEqual(len(osc.kvp_levels(base, 0.9, 1.8)), 6)

    def test_fine_position_round_trip(self):
        t0, t1 = 1100 * PS, 1450 * PS
        for a in (16, 31, 46, 62):
            self.assertAlmostEqual(osc.fine_count(t0, t1, 1 / osc.fine_period(t0, t1, a, 3)), a, places=9)

    def test_line_extends_its_ends(self):
        xs, ys = (1, 6, 14), (1.0, 2.0, 4.0)
        self.assertAlmostEqual(osc.line(0, xs, ys), 0.8)
        self.assertAlmostEqual(osc.line(10, xs, ys), 3.0)
        self.assertAlmostEqual(osc.line(18, xs, ys), 5.0)


class FakeSession:
    def __init__(self):
        self.seconds = 5.0

    def cpu(self):
        return self.seconds


class Cost(unittest.TestCase):
    def test_pool_books_each_job_to_its_part(self):
        pool = osc.Pool.__new__(osc.Pool)
        pool.sessions = [FakeSession()]
        pool.spent = {id(pool.sessions[0]): 0.0}
        pool.free = osc.queue.Queue()
        pool.free.put(pool.sessions[0])
        ledger, osc.LEDGER = osc.LEDGER, osc.Ledger()
        try:
            def work(seconds):
                def job(s):
                    s.seconds += seconds
                    return seconds
                return job
            got = pool.map([("spans", work(60.0)), ("skeleton", work(6.0)), ("spans", work(30.0))])
            self.assertEqual(got, [60.0, 6.0, 30.0])
            pool.sessions[0].close = lambda: None
            pool.close()
            self.assertEqual(osc.LEDGER.parts, {"spans": 90.0, "skeleton": 6.0,
                                                "sessions, outside their staircases": 5.0})
        finally:
            osc.LEDGER = ledger


class SessionCommands(unittest.TestCase):
    def test_sources_hold_every_pin(self):
        points = [dict(coarse=5, f1=2, f2=1, vp=0.9, fest=8e8), dict(coarse=6, f1=2, f2=1, vp=0.95, fest=8e8, vdd=1.82)]
        src = dco_meas.sources(points, 1.8)
        self.assertEqual(len(src), 2 + len(dco_meas.pins()) - 2 + 2)
        self.assertEqual(src["vsel0"][0][1], 1.8)
        self.assertEqual(src["vsel0"][1][1], 0.0)
        self.assertEqual(src["vsel1"][1][1], 1.82)
        self.assertEqual(src["vvp"][1][1], 0.95)
        corners = dco_meas._corners(src["vdd"])
        self.assertEqual([v for _, v in corners], [1.8, 1.8, 1.82])


if __name__ == "__main__":
    unittest.main()
