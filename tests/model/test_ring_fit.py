"""The loop benches' ring fit (bench/ring_fit.py): the code placed from a known period law, the levels'
order, the figures read back from levels of known frequency, and garbled or missing levels."""
import os
import random
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import dco_meas  # noqa: E402
import measure  # noqa: E402
import ring_fit  # noqa: E402

F1 = dco_meas.N_F1
MID1 = F1 // 2 + 1
F_T = 800e6


def law_period_ns(c, f1, f2=3, band0=0.21, band=0.165, step1=0.0056, step2=0.0011, base=0.8):
    """A period law like the ring's at tt: band 0 steps to band 1 by more than the later bands do."""
    return base + (band0 + (c - 1) * band if c else 0.0) + f1 * step1 + f2 * step2


def probe_results(**law):
    return [dict(p, f_hz=1e9 / law_period_ns(p["coarse"], p["f1"], p["f2"], **law), i_a=1e-3)
            for p in ring_fit.probe_points(F_T)]


class Place(unittest.TestCase):
    def expected(self, **law):
        """The slowest band at or above the target at fine-1 mid, and the nearest count in it."""
        c = max(b for b in range(ring_fit.PROBE_BANDS) if law_period_ns(b, MID1, **law) <= 1.25)
        k = min(range(F1 + 1), key=lambda j: abs(law_period_ns(c, j, **law) - 1.25))
        return c, k

    def test_known_law_in_any_order(self):
        for law in (dict(), dict(base=0.6, band=0.134, band0=0.134, step1=0.0049)):
            res = probe_results(**law)
            random.Random(1).shuffle(res)
            c, k, got = ring_fit.place_from(res, F_T)
            self.assertEqual((c, k), self.expected(**law))
            self.assertAlmostEqual(got["step1_ns"], law.get("step1", 0.0056), places=9)

    def test_band_zero_and_a_slow_ring(self):
        c, k, _ = ring_fit.place_from(probe_results(base=1.0, band0=0.26, band=0.26, step1=0.0073), F_T)
        self.assertEqual((c, k), (0, 34))

    def test_out_of_reach_fails(self):
        with self.assertRaises(dco_meas.DcoSimError):
            ring_fit.place_from(probe_results(base=1.5), F_T)        # every band too slow
        with self.assertRaises(dco_meas.DcoSimError):
            ring_fit.place_from(probe_results(base=0.3, band=0.05, band0=0.05), F_T)   # every band too fast

    def test_garbled_probe_fails(self):
        res = probe_results()
        res[1]["f_hz"], res[2]["f_hz"] = res[2]["f_hz"], res[1]["f_hz"]
        with self.assertRaises(dco_meas.DcoSimError):
            ring_fit.place_from(res, F_T)
        with self.assertRaises(KeyError):
            ring_fit.place_from(probe_results()[:-1], F_T)

    def test_other_band_point(self):
        _, _, law = ring_fit.place_from(probe_results(), F_T)
        self.assertAlmostEqual(ring_fit.other_band_guess(law, 1, F_T) * (1.25 + 0.165), 1e9, delta=1e-3)
        p = ring_fit.other_band_point(law, 1, 45, 0.9, 1.8, F_T)
        self.assertEqual((p["coarse"], p["f1"], p["f2"]), (2, 45, 3))
        self.assertLess(p["fest"], 1e9 / (1.25 + 0.165))
        self.assertAlmostEqual(1.0 / (p["fest"] * p["grid"]), 1.0 / (F_T * ring_fit.LOOP_GRID), delta=1e-18)
        self.assertEqual(ring_fit.other_band(2 ** dco_meas.M_BITS - 1), 2 ** dco_meas.M_BITS - 2)


class Levels(unittest.TestCase):
    def test_order_and_waits(self):
        for fine1, supply in (((1, 2), False), ((2,), True)):
            roles, pts = ring_fit.loop_points(1, 45, 0.9, 1.8, F_T, fine1=fine1, supply=supply)
            self.assertEqual(roles[:7], ["start"] + ["vp"] * 5 + ["fine2"])
            self.assertEqual([p["seq"] for p in pts], list(range(len(pts))))
            self.assertEqual(roles[-1] == "supply", supply)
            counts = [p["f1"] for r, p in zip(roles, pts) if r == "fine1"]
            self.assertEqual(counts, [45 + d for d in fine1])
            vp = np.array([p["vp"] - 0.9 for r, p in zip(roles, pts) if r == "vp"])
            self.assertEqual(sorted(vp.round(6)), sorted(np.round(ring_fit.VP_OFFSETS, 6)))
            self.assertAlmostEqual(float(np.dot(vp - vp.mean(), np.arange(5) - 2.0)), 0.0, places=12)
            self.assertEqual(pts[0]["vp"], 0.9)
            waits = [dco_meas.lead(dco_meas.PRECISE, j, pts) for j in range(len(pts))]
            self.assertEqual(waits[0], dco_meas.PRECISE_SETTLE)
            gentle = len(pts) - (1 if supply else 0)
            self.assertEqual(waits[1:gentle], [dco_meas.PRECISE["transition"]] * (gentle - 1))
            self.assertTrue(all(w == dco_meas.PRECISE_SETTLE for w in waits[gentle:]))

    def test_falling_counts_refused(self):
        with self.assertRaises(ValueError):
            ring_fit.loop_points(1, 45, 0.9, 1.8, F_T, fine1=(-1, 1))
        with self.assertRaises(ValueError):
            ring_fit.loop_points(1, F1 - 1, 0.9, 1.8, F_T, fine1=(1, 2))

    def test_vp_order_bends_least(self):
        """A drift that bends (fast, then slower) tilts the chosen order's slope less than
        balanced()'s own order with the first offset first."""
        drift = 0.5e6 * (1 - np.exp(-np.arange(5) / 1.5))
        tilt = lambda order: abs(np.polyfit(np.array(ring_fit.VP_OFFSETS)[order], drift, 1)[0])
        self.assertLess(tilt(ring_fit.vp_order()), 0.5 * tilt(dco_meas.balanced(ring_fit.VP_OFFSETS)))


class FitFrom(unittest.TestCase):
    K1, K2, STEP2, PUSH = 41e6, -85e6, 0.00109, 600e6
    STEPS = {0: 0.0055, 1: 0.0059}            # ns a load, by the count's parity

    def results(self, fine1, supply, drift_hz=0.0):
        roles, pts = ring_fit.loop_points(1, 45, 0.9, 1.8, F_T, fine1=fine1, supply=supply)
        out = []
        for j, p in enumerate(pts):
            t = 1.2 + sum(self.STEPS[i % 2] for i in range(p["f1"])) + p["f2"] * self.STEP2
            x = p["vp"] - 0.9
            f = 1e9 / t + self.K1 * x + self.K2 * x * x + self.PUSH * (p["vdd"] - 1.8) + drift_hz * j
            out.append(dict({q: v for q, v in p.items() if q not in ("grid", "seq")}, f_hz=f, i_a=1e-3))
        return roles, out

    def centre_period(self):
        return 1.2 + sum(self.STEPS[i % 2] for i in range(45)) + 3 * self.STEP2

    def test_known_figures(self):
        roles, res = self.results((1, 2), False)
        fit = ring_fit.loop_fit_from(roles, res, 1, 45, 0.9, {}, log=lambda _: None)
        self.assertAlmostEqual(fit["step2_ns"], self.STEP2, delta=1e-8)
        self.assertAlmostEqual(fit["steps_ns"][45], self.STEPS[1], delta=1e-9)
        self.assertAlmostEqual(fit["steps_ns"][46], self.STEPS[0], delta=1e-9)
        self.assertAlmostEqual(fit["steps_ns"][10], self.STEPS[0], delta=1e-9)
        self.assertAlmostEqual(fit["steps_ns"][11], self.STEPS[1], delta=1e-9)
        self.assertAlmostEqual(fit["k1"] / self.K1, 1.0, delta=1e-6)
        self.assertAlmostEqual(fit["k2"] / self.K2, 1.0, delta=1e-4)
        self.assertAlmostEqual(fit["kvp"] / self.K1, 1.0, delta=2e-2)
        self.assertAlmostEqual(fit["f_centre"] * self.centre_period(), 1e9, delta=1e-3)
        self.assertNotIn("pushing", fit)
        self.assertAlmostEqual(ring_fit.ring_period_ns(fit, 45, 3), self.centre_period(), delta=1e-9)
        self.assertAlmostEqual(ring_fit.ring_period_ns(fit, 47, 6), 1e9 / res[-1]["f_hz"], delta=1e-9)

    def test_pair_and_supply(self):
        roles, res = self.results((2,), True)
        fit = ring_fit.loop_fit_from(roles, res, 1, 45, 0.9, {}, log=lambda _: None)
        self.assertAlmostEqual(fit["step1_ns"], np.mean(list(self.STEPS.values())), delta=1e-9)
        self.assertAlmostEqual(fit["pushing"] / self.PUSH, 1.0, delta=1e-6)

    def test_linear_drift_leaves_kvp(self):
        still = ring_fit.loop_fit_from(*self.results((1, 2), False), 1, 45, 0.9, {}, log=lambda _: None)
        roles, res = self.results((1, 2), False, drift_hz=0.08e6)
        fit = ring_fit.loop_fit_from(roles, res, 1, 45, 0.9, {}, log=lambda _: None)
        self.assertAlmostEqual(fit["kvp"] / still["kvp"], 1.0, delta=1e-9)

    def test_two_sessions_give_the_same_fit(self):
        for fine1, supply in (((1, 2), True), ((), False)):
            roles, pts = ring_fit.loop_points(1, 45, 0.9, 1.8, F_T, fine1=fine1, supply=supply)
            (roles_a, pts_a), (roles_b, pts_b) = ring_fit.loop_sessions(roles, pts)
            self.assertEqual(roles_a, ["start"] + ["vp"] * 5)
            self.assertEqual(roles_b[:2], ["start", "fine2"])
            self.assertEqual(pts_b[0], dict(pts[0], seq=0))
            for session in (pts_a, pts_b):
                self.assertEqual([p["seq"] for p in session], list(range(len(session))))
                waits = [dco_meas.lead(dco_meas.PRECISE, j, session) for j in range(len(session))]
                self.assertEqual(waits[0], dco_meas.PRECISE_SETTLE)
            roles_j, pts_j = ring_fit.joined((roles_a, pts_a), (roles_b, pts_b))
            self.assertEqual(roles_j, roles)
            self.assertEqual([{q: v for q, v in p.items() if q != "seq"} for p in pts_j],
                             [{q: v for q, v in p.items() if q != "seq"} for p in pts])
        roles, res = self.results((1, 2), True)
        one = ring_fit.loop_fit_from(roles, res, 1, 45, 0.9, {}, log=lambda _: None)
        (ra, xa), (rb, xb) = ring_fit.loop_sessions(roles, res)
        two = ring_fit.loop_fit_from(*ring_fit.joined((ra, xa), (rb, xb)), 1, 45, 0.9, {}, log=lambda _: None)
        for key in ("step2_ns", "kvp", "f_centre", "t_base_ns", "pushing"):
            self.assertEqual(one[key], two[key])

    def test_bad_levels_fail(self):
        roles, res = self.results((1, 2), False)
        swapped = list(res)
        swapped[5], swapped[6] = res[6], res[5]
        with self.assertRaises((dco_meas.DcoSimError, measure.MeasureError)):
            ring_fit.loop_fit_from(roles, swapped, 1, 45, 0.9, {}, log=lambda _: None)
        slow = [dict(r) for r in res]
        slow[-1]["f_hz"] = slow[-2]["f_hz"] * 1.01
        with self.assertRaises(dco_meas.DcoSimError):
            ring_fit.loop_fit_from(roles, slow, 1, 45, 0.9, {}, log=lambda _: None)
        with self.assertRaises(dco_meas.DcoSimError):
            ring_fit.loop_fit_from(roles[:6], res[:6], 1, 45, 0.9, {}, log=lambda _: None)
        with self.assertRaises(dco_meas.DcoSimError):
            ring_fit.loop_fit_from(roles[1:], res[1:], 1, 45, 0.9, {}, log=lambda _: None)
        with self.assertRaises(dco_meas.DcoSimError):
            ring_fit.loop_fit_from(roles, res[:-1], 1, 45, 0.9, {}, log=lambda _: None)


if __name__ == "__main__":
    unittest.main()
