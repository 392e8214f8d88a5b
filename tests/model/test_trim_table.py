"""Pump trim table (model/trim_table.py): a known small ring gives known bands and codes; a band shared
by two corners, the bands between and beyond the landings; a missing corner or a garbled table fails;
the committed include file is what the committed corner fits give."""
import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit_table  # noqa: E402
import loop_linear  # noqa: E402
import trim_table  # noqa: E402

# A ring whose fine middle (fine-1 32, fine-2 3) is 1000 ps at band 0 and 50 ps slower a band, and a
# pump of exactly 3 uA a code.
RING = {"t0_ps": 1000.0 - 32 * 5.0 - 3 * 1.0, "td1_ps": 50.0, "td2_ps": 5.0, "td3_ps": 1.0,
        "kvp_800_mhz_per_v": 40.0, "r_eff_kohm": 100.0, "cr_ff": 300.0, "icp16_ua": 48.0,
        "icp63_ua": 189.0, "fine2_step_800_mhz": 0.8}


def small_table(**ss):
    """Three corners; tt is RING, ss and ff differ only where given."""
    t = {c: dict(RING) for c in fit_table.CORNERS}
    t["ss"].update(ss)
    return t


class Placing(unittest.TestCase):
    def test_nearer_band(self):
        # N = 32 is 1250 ps: band 5 (1250 ps) exactly, counted 800 MHz against 800
        self.assertEqual(trim_table.placed(RING, 32, 8, 63), [5])
        # N = 20 is 2000 ps: band 20 exactly, band 21 (2050 ps, 487.8 MHz) 12.2 MHz below
        self.assertEqual(trim_table.placed(RING, 20, 32, 63), [20])

    def test_midway_gives_both(self):
        # bands 4 and 5 at 816.3 and 784.3 MHz, 16.3 above and 15.7 below 800: within two counts
        ring = dict(RING, t0_ps=RING["t0_ps"] + 25.0)
        self.assertEqual(trim_table.placed(ring, 32, 8, 63), [4, 5])

    def test_ends(self):
        fast = dict(RING, t0_ps=RING["t0_ps"] - 500.0)          # band 7 at fine-1 63 995 MHz: N = 16 fails
        self.assertEqual(trim_table.placed(fast, 16, 8, 63), [])
        slow = dict(RING, t0_ps=RING["t0_ps"] + 300.0)          # band 0 at 1300 ps, at fine-1 0 1140 ps
        self.assertEqual(trim_table.placed(slow, 32, 8, 63), [0])


class Table(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.result = trim_table.build(small_table(), m=5, f1=63, ns=(16, 24, 32))

    def test_codes_are_the_loop_models(self):
        p = trim_table.loop_params(RING)
        self.assertEqual(p["icp_table"][8], 24e-6)
        for n in (16, 24, 32):
            code, r, ok = loop_linear.trim(n, p)
            self.assertTrue(ok)
            band = trim_table.placed(RING, n, 32, 63)[0]
            self.assertEqual(self.result["rows"][n][band], code)

    def test_known_codes(self):
        # K_vp 40 MHz/V at 800 MHz, R 100 kOhm, 3 uA a code, f_c window 0.8..1.6 MHz
        self.assertEqual(self.result["land"]["tt", 32], [5])
        self.assertEqual(self.result["rows"][32][5], 18)
        self.assertEqual(self.result["land"]["tt", 16], [30])
        self.assertEqual(self.result["rows"][16][30], 37)
        # 600 MHz lies 6.1 MHz below band 13 and 11.8 above band 14, within two counts
        self.assertEqual(self.result["land"]["tt", 24], [13, 14])
        self.assertEqual(self.result["rows"][24][13:15], [25, 25])
        self.assertEqual(self.result["notes"], [])

    def test_unreached_bands(self):
        # one corner's landing fills the whole row at each N
        for n in (16, 32):
            self.assertEqual(len(set(self.result["rows"][n])), 1)

    def test_log_interpolation(self):
        self.assertEqual(trim_table.fill({2: 10, 6: 40}, 8), [10, 10, 10, 14, 20, 28, 40, 40])

    def test_shared_band(self):
        # ss's K_vp 10 % above tt's on the same ring: one code keeps both inside at every N
        r = trim_table.build(small_table(kvp_800_mhz_per_v=44.0), m=5, f1=63, ns=(16, 24, 32))
        for n in (16, 24, 32):
            b = r["land"]["tt", n][0]
            self.assertEqual(r["land"]["ss", n], r["land"]["tt", n])
            p_tt, p_ss = trim_table.loop_params(RING), trim_table.loop_params(dict(RING, kvp_800_mhz_per_v=44.0))
            code = r["rows"][n][b]
            for p in (p_tt, p_ss):
                self.assertTrue(trim_table.fits_windows(loop_linear.analyse(n, code, p), p))
        self.assertEqual(r["notes"], [])

    def test_shared_band_without_a_code(self):
        # ss's K_vp 3 x tt's and ff's on the same ring: no code fits all three, the geometric mean of
        # their codes is taken and said
        r = trim_table.build(small_table(kvp_800_mhz_per_v=120.0), m=5, f1=63, ns=(32,))
        own = [r["own"][c, 32] for c in fit_table.CORNERS]
        self.assertEqual(r["rows"][32][5], round((own[0] * own[1] * own[2]) ** (1 / 3)))
        self.assertTrue(any("N 32 band 5" in x and "geometric mean" in x for x in r["notes"]))

    def test_svh(self):
        result = {"m": 5, "rows": {n: [n + 1] + [n] * 31 for n in trim_table.NS}}
        text = trim_table.svh(result, "a test table")
        lines = text.splitlines()
        self.assertEqual(lines[0], "// generated by model/trim_table.py from a test table")
        self.assertEqual(text.count("6'd"), 17 * 32)
        self.assertTrue(lines[4].lstrip().startswith("6'd32, "))                   # N = 32, band 31
        self.assertIn("6'd16, 6'd17   // N = 16, bands 15..0", text)                # band 0 last


class Inputs(unittest.TestCase):
    def write(self, d, rows):
        path = os.path.join(d, "fits.csv")
        full = []
        for c in fit_table.CORNERS:
            if c in rows:
                r = {k: 1.0 for k in fit_table.COLUMNS[1:]}
                r.update(RING)
                r["corner"] = c
                full.append(r)
        fit_table.write(full, "a test table", path)
        return path

    def test_missing_corner(self):
        with tempfile.TemporaryDirectory() as d:
            path = self.write(d, ("tt", "ss"))
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(trim_table.main(["--table", path, "--out", os.path.join(d, "t.svh")]), 2)
            self.assertFalse(os.path.exists(os.path.join(d, "t.svh")))

    def test_garbled_table(self):
        with tempfile.TemporaryDirectory() as d:
            path = self.write(d, fit_table.CORNERS)
            with open(path) as f:
                text = f.read()
            with open(path, "w") as f:
                f.write(text.replace("300,", "3x0,", 1))
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(trim_table.main(["--table", path, "--out", os.path.join(d, "t.svh")]), 2)
            self.assertFalse(os.path.exists(os.path.join(d, "t.svh")))

    def test_committed_table(self):
        with contextlib.redirect_stdout(io.StringIO()) as out:
            self.assertEqual(trim_table.main(["--check"]), 0)
        self.assertIn("cells outside the windows: 0", out.getvalue())


if __name__ == "__main__":
    unittest.main()
