"""Loop model from reset (model/run_start.py, Icarus): the ss row locks at N = 24 through every mode
within 20 us; a ring that can't reach N f_ref gives no lock time; the pump's line through its end codes;
the watchdog oscillator's frequency by corner; the code trace; a run without its summary or with a
garbled line is an error."""
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "model"))
import run_start  # noqa: E402


class RunStart(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory(prefix="ridpll_start_")
        cls.image = run_start.build(cls.tmp.name)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def test_lock_from_reset_ss(self):
        fit = run_start.fits("ss")
        tr = run_start.run(fit, 24, cycles=1000, end_after_lock=20, image=self.image)
        modes = [run_start.MODES[m[2]] for m in tr["modes"]]
        self.assertEqual(modes, ["BIAS", "BAND", "TRIM", "ACQUIRE", "TRACK"])
        self.assertLess(tr["lock_us"], 20.0)
        self.assertGreater(tr["lock_us"], tr["track_us"])
        self.assertEqual(tr["end"]["lol"], 0)
        t = run_start.lock_from_reset(fit, 24, image=self.image)
        self.assertAlmostEqual(t, tr["lock_us"], places=6)

    def test_no_lock_is_nan(self):
        fit = dict(run_start.fits("tt"), t0_ps=1400.0)           # band 0 at fine-1 0 below 720 MHz
        self.assertTrue(math.isnan(run_start.lock_from_reset(fit, 32, image=self.image, limit_us=15.0)))

    def test_pump_line(self):
        fit = dict(run_start.fits("tt"), icp16_ua=48.0, icp63_ua=189.0)
        args = dict(a[1:].split("=") for a in run_start.plusargs(fit))
        self.assertAlmostEqual(float(args["cp_i_unit"]), 3e-6, places=12)
        self.assertAlmostEqual(float(args["cp_i_zero"]), 0.0, places=12)

    def test_wdosc_by_corner(self):
        def mhz(fit):
            args = dict(a[1:].split("=") for a in run_start.plusargs(fit))
            return float(args["wdosc_mhz"])
        self.assertEqual(mhz(run_start.fits("ss")), 47.44)
        self.assertEqual(mhz(run_start.fits("ff")), 105.59)
        row = dict(run_start.fits("ss"))
        del row["corner"]
        self.assertEqual(mhz(row), 71.98)                          # a row of no corner takes tt's

    def test_code_trace(self):
        end = "END 10 400.0 0 0 0 2 8 32 0 2 0 0 0 0 cycles\n"
        tr = run_start.parse("REL 141.0\nK 200.5 16 32\nK 300.25 8 31\n" + end)
        self.assertEqual(tr["codes"], [(200.5, 16, 32), (300.25, 8, 31)])
        with self.assertRaises(run_start.RunError):
            run_start.parse("REL 141.0\nK 200.5 sixteen 32\n" + end)

    def test_no_summary_is_an_error(self):
        with self.assertRaises(run_start.RunError):
            run_start.parse("REL 141.0\nM 3 241.1 1 16 32 32\n")


if __name__ == "__main__":
    unittest.main()
