"""Corner-fit table (model/fit_table.py): figures as the benches print them give the known row; a
missing figure, a garbled line and a table that is not the generator's fail; the committed table is
what its committed inputs give."""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit_table  # noqa: E402

OSC_LOG = """# band 2: fine mid 861.5 MHz, K_vp 46.60 MHz/V
vrep_v = 0.9
fmin_mhz = 150
fmax_mhz = 1300
code800_coarse = 2
code800_f1 = 20
code800_f2 = 3
f800_mhz = 800
coarse_step_800_mhz = 100
fine1_step_800_mhz = 4
fine2_step_800_mhz = 0.8
kvp_800_mhz_per_v = 40
pushing_800_mhz_per_v = 600
"""
MODEL_LOG = """pump: vrep 0.9019 V, R 41.3 kOhm, Icp(16) 46.9/48.2 uA, Icp(63) 181.3/183.8 uA
vrep_v = 0.901909
r_kohm = 41.2785
r_eff_kohm = 43.5
cr_ff = 362.9
icp16_ua = 47
icp63_ua = 181.4
model N 16: code 63 f_c 0.790 MHz bw 0.944 MHz pm 80.1 deg ok False
"""


def run_folder(root, osc=OSC_LOG, model=MODEL_LOG):
    for bench, text in (("osc", osc), ("model", model)):
        for c in fit_table.CORNERS:
            d = os.path.join(root, "spec", bench, c)
            os.makedirs(d, exist_ok=True)
            with open(os.path.join(d, "command.log"), "w") as f:
                f.write(text)


class FitTable(unittest.TestCase):
    def test_known_row(self):
        with tempfile.TemporaryDirectory() as d:
            run_folder(d)
            rows = fit_table.from_runs([d])
        r = rows[0]
        self.assertEqual(r["corner"], "tt")
        # steps of 100, 4 and 0.8 MHz at 800 MHz are 156.25, 6.25 and 1.25 ps; 1250 ps at (2, 20, 3)
        self.assertAlmostEqual(r["td1_ps"], 156.25, places=6)
        self.assertAlmostEqual(r["td2_ps"], 6.25, places=6)
        self.assertAlmostEqual(r["td3_ps"], 1.25, places=6)
        self.assertAlmostEqual(r["t0_ps"], 1250.0 - 312.5 - 125.0 - 3.75, places=6)
        self.assertEqual(r["vrep_v"], 0.9)                  # the ring's vrep, from osc
        self.assertEqual(r["r_eff_kohm"], 43.5)

    def test_table_round_trip(self):
        with tempfile.TemporaryDirectory() as d:
            run_folder(d)
            out = os.path.join(d, "fits.csv")
            fit_table.write(fit_table.from_runs([d]), "a test folder", out)
            table = fit_table.read(out)
        self.assertEqual(sorted(table), sorted(fit_table.CORNERS))
        self.assertAlmostEqual(table["ss"]["t0_ps"], 808.75, places=3)

    def test_committed_table_from_its_inputs(self):
        pattern = os.path.join(ROOT, "tests", "cases", "corner_figures_{corner}.log")
        with tempfile.TemporaryDirectory() as d:
            out = os.path.join(d, "fits.csv")
            fit_table.write(fit_table.from_figures(pattern), "x", out)
            made = fit_table.read(out)
        with open(fit_table.TABLE) as f:
            first = f.readline()
        self.assertIn("tests/cases/corner_figures_<corner>.log", first)
        self.assertEqual(made, fit_table.read())

    def test_missing_figure(self):
        with tempfile.TemporaryDirectory() as d:
            run_folder(d, osc=OSC_LOG.replace("fine1_step_800_mhz = 4\n", ""))
            with self.assertRaisesRegex(fit_table.FitError, "fine1_step_800_mhz"):
                fit_table.from_runs([d])

    def test_missing_log(self):
        with tempfile.TemporaryDirectory() as d:
            run_folder(d)
            os.remove(os.path.join(d, "spec", "model", "ff", "command.log"))
            with self.assertRaisesRegex(fit_table.FitError, "model/ff"):
                fit_table.from_runs([d])

    def test_garbled_line(self):
        with tempfile.TemporaryDirectory() as d:
            run_folder(d, model=MODEL_LOG.replace("cr_ff = 362.9", "cr_ff = 36x2.9"))
            with self.assertRaisesRegex(fit_table.FitError, "garbled"):
                fit_table.from_runs([d])

    def test_figure_given_twice(self):
        with tempfile.TemporaryDirectory() as d:
            run_folder(d, osc=OSC_LOG + "f800_mhz = 810\n")
            with self.assertRaisesRegex(fit_table.FitError, "twice"):
                fit_table.from_runs([d])

    def test_not_the_generators_table(self):
        with tempfile.TemporaryDirectory() as d:
            run_folder(d)
            out = os.path.join(d, "fits.csv")
            fit_table.write(fit_table.from_runs([d]), "a test folder", out)
            with open(out) as f:
                lines = f.read().splitlines()
            with open(out, "w") as f:
                f.write("\n".join(lines[1:]) + "\n")
            with self.assertRaisesRegex(fit_table.FitError, "first line"):
                fit_table.read(out)
            with open(out, "w") as f:
                f.write("\n".join(lines[:-1]) + "\n")
            with self.assertRaisesRegex(fit_table.FitError, "corner missing: ff"):
                fit_table.read(out)


if __name__ == "__main__":
    unittest.main()
