"""Loop figures from a corner's measured pump and ring gain (model/crossing_loop.py): a corner's own
figures give its fit's parameters, a lower K_vp or pump current narrows the loop, garbled bands fail,
the worst over N and the K_vp ratio."""
import contextlib
import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "model"))
import crossing_loop  # noqa: E402
import fit_table  # noqa: E402
import loop_linear  # noqa: E402
import trim_table  # noqa: E402

FIT = {"t0_ps": 837.0, "td1_ps": 50.0, "td2_ps": 5.0, "td3_ps": 1.0, "kvp_800_mhz_per_v": 40.0,
       "r_eff_kohm": 100.0, "cr_ff": 300.0, "icp16_ua": 48.0, "icp63_ua": 189.0, "fine2_step_800_mhz": 0.8}


class CrossingParams(unittest.TestCase):
    def test_own_figures_give_the_fit(self):
        p = crossing_loop.crossing_params(FIT, 48.0, 189.0, 100.0, 300.0, 40.0)
        self.assertEqual(p, trim_table.loop_params(FIT))
        self.assertAlmostEqual(p["r"], 100e3)
        self.assertAlmostEqual(p["icp_table"][63], 189e-6)

    def test_half_the_gain_halves_the_crossover(self):
        base = crossing_loop.crossing_params(FIT, 48.0, 189.0, 100.0, 300.0, 40.0)
        half_kvp = crossing_loop.crossing_params(FIT, 48.0, 189.0, 100.0, 300.0, 20.0)
        half_icp = crossing_loop.crossing_params(FIT, 24.0, 94.5, 100.0, 300.0, 40.0)
        fc = loop_linear.analyse(32, 30, base)["fc_MHz"]
        for p in (half_kvp, half_icp):
            self.assertAlmostEqual(loop_linear.analyse(32, 30, p)["fc_MHz"] / fc, 0.5, delta=0.05)

    def test_committed_fits_and_a_garbled_band(self):
        args = ["--like", "tt", "--icp16", "47", "--icp63", "181.4", "--r-eff", "97.3", "--cr", "331",
                "--kvp800", "40.2"]
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            crossing_loop.main(args + ["--band", "32:2"])
        self.assertIn(" 32    2 ", out.getvalue())
        with self.assertRaises(ValueError), contextlib.redirect_stdout(io.StringIO()):
            crossing_loop.main(args + ["--band", "32-2"])
        self.assertIn("tt", fit_table.read())


def row(n, bw, pm):
    return {"N": n, "bw_MHz": bw, "pm_deg": pm}


class Worst(unittest.TestCase):
    def test_extremes_in_either_order(self):
        rows = [row(16, 1.2, 70.0), row(24, 2.4, 48.0), row(32, 0.9, 62.0)]
        for order in (rows, rows[::-1]):
            self.assertEqual(crossing_loop.worst(order),
                             {"bw_min_mhz": 0.9, "bw_max_mhz": 2.4, "pm_min_deg": 48.0})

    def test_no_figure_fails(self):
        with self.assertRaises(ValueError):
            crossing_loop.worst([])
        for bad in (row(20, float("nan"), 60.0), row(20, 1.5, float("nan"))):
            for order in ([row(16, 1.2, 70.0), bad], [bad, row(16, 1.2, 70.0)]):
                with self.assertRaises(ValueError):
                    crossing_loop.worst(order)

    def test_every_placed_band_counts(self):
        p = crossing_loop.crossing_params(FIT, 48.0, 189.0, 100.0, 300.0, 40.0)
        codes = {(32, 1): 20, (32, 2): 40}
        rows = crossing_loop.over_n(p, lambda n: [1, 2], lambda n, b: codes[n, b], ns=[32])
        self.assertEqual([(r["N"], r["band"], r["code"]) for r in rows], [(32, 1, 20), (32, 2, 40)])
        self.assertGreater(rows[1]["bw_MHz"], rows[0]["bw_MHz"])
        self.assertEqual(crossing_loop.worst(rows)["bw_max_mhz"], rows[1]["bw_MHz"])


class KvpRatio(unittest.TestCase):
    def test_ratio_either_way(self):
        self.assertAlmostEqual(crossing_loop.kvp_ratio(17.0, 85.0), 0.2)
        self.assertAlmostEqual(crossing_loop.kvp_ratio(85.0, 17.0), 5.0)

    def test_gain_not_positive_fails(self):
        for args in ((0.0, 40.0), (40.0, -1.0), (float("nan"), 40.0)):
            with self.assertRaises(ValueError):
                crossing_loop.kvp_ratio(*args)


if __name__ == "__main__":
    unittest.main()
