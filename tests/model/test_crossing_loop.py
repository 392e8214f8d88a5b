"""Loop figures from a corner's measured pump and ring gain (model/crossing_loop.py): a corner's own
figures give its fit's parameters, a lower K_vp or pump current narrows the loop, garbled bands fail."""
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


if __name__ == "__main__":
    unittest.main()
