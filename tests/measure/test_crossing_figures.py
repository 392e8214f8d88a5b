"""Short tests of the crossing benches' figures: the pump table's summary, the DCO's band ends and the
model bench's crossing headers."""
import os
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import blocks  # noqa: E402
import dco_ends  # noqa: E402
import loop_common  # noqa: E402
import model_bench  # noqa: E402


def pump_table(up_unit=3.0, dn_unit=3.0, dvs=(-0.1, 0.0, 0.1)):
    return [f"{c} {dv} {c * up_unit} {c * dn_unit}" for c in range(8, 64) for dv in dvs]


class PumpFigures(unittest.TestCase):
    def test_known_currents_and_steps(self):
        out = blocks.pump_figures(pump_table(3.0, 3.0))
        self.assertAlmostEqual(out["icp_up_code16_ua"], 48.0)
        self.assertAlmostEqual(out["icp_dn_code63_ua"], 189.0)
        self.assertAlmostEqual(out["up_dn_worst_pct"], 0.0)
        self.assertAlmostEqual(out["up_step_largest_pct"], 100.0 / 16)
        self.assertAlmostEqual(out["up_step_least_pct"], 100.0 / 62)

    def test_worst_mismatch_keeps_its_sign_in_either_order(self):
        table = pump_table(3.0, 3.0)
        high_dn = "40 0.1 120.0 126.0"        # -4.88 %
        high_up = "41 -0.1 125.0 123.0"       # +1.61 %
        for rows in (table + [high_dn, high_up], table + [high_up, high_dn]):
            self.assertAlmostEqual(blocks.pump_figures(rows)["up_dn_worst_pct"], 200 * -6.0 / 246.0)

    def test_a_step_back_is_negative(self):
        table = pump_table(3.0, 3.0) + ["33 0.0 95.0 99.0"]   # below code 32's 96 uA
        self.assertLess(blocks.pump_figures(table)["up_step_least_pct"], 0)

    def test_garbled_or_missing(self):
        with self.assertRaises(ValueError):
            blocks.pump_figures(pump_table() + ["40 0.0 12.0"])
        with self.assertRaises(ValueError):
            blocks.pump_figures([l for l in pump_table() if not l.startswith("63 0.0")])
        with self.assertRaises(ValueError):
            blocks.pump_figures(pump_table() + ["20 0.0 0.0 60.0"])
        with self.assertRaises(ValueError):
            blocks.pump_figures([])


def ring(fast_ns=0.5, step_ns=0.1, span_ns=0.2, bands=dco_ends.NC):
    """Points {(coarse, fine): f_hz} of a ring linear in the code."""
    points = {}
    for c in range(bands):
        points[(c, (0, 0))] = 1e9 / (fast_ns + step_ns * c)
        points[(c, dco_ends.FULL)] = 1e9 / (fast_ns + step_ns * c + span_ns)
    return points


class DcoEnds(unittest.TestCase):
    def test_known_ends_and_span(self):
        out = dco_ends.figures(ring(), {800e6: 7, 400e6: 19})
        self.assertAlmostEqual(out["fmax_mhz"], 2000.0)
        self.assertAlmostEqual(out["fmin_mhz"], 1e3 / (0.5 + 3.1 + 0.2))
        self.assertAlmostEqual(out["band_800_fast_mhz"], 1e3 / 1.2)
        self.assertAlmostEqual(out["band_800_slow_mhz"], 1e3 / 1.4)
        self.assertAlmostEqual(out["band_800_span_coarse_steps"], 2.0)
        self.assertEqual(out["band_400_coarse"], 19)

    def test_smallest_span_in_either_order(self):
        points = ring()
        points[(7, dco_ends.FULL)] = 1e9 / (1.2 + 0.15)       # 1.5 steps at band 7
        for bands in ({800e6: 7, 400e6: 19}, {400e6: 19, 800e6: 7}):
            self.assertAlmostEqual(dco_ends.figures(points, bands)["fine_span_coarse_steps"], 1.5)
        points = ring()
        points[(19, dco_ends.FULL)] = 1e9 / (2.4 + 0.12)      # 1.2 steps at band 19
        self.assertAlmostEqual(dco_ends.figures(points, {800e6: 7, 400e6: 19})["fine_span_coarse_steps"], 1.2)

    def test_swapped_fine_ends_fail(self):
        points = ring()
        points[(7, (0, 0))], points[(7, dco_ends.FULL)] = points[(7, dco_ends.FULL)], points[(7, (0, 0))]
        with self.assertRaises(dco_ends.EndsError):
            dco_ends.figures(points, {800e6: 7})

    def test_missing_point_or_band(self):
        points = ring()
        del points[(8, (0, 0))]
        with self.assertRaises(dco_ends.EndsError):
            dco_ends.figures(points, {800e6: 7})
        with self.assertRaises(dco_ends.EndsError):
            dco_ends.figures(ring(), {800e6: dco_ends.NC - 1})
        with self.assertRaises(dco_ends.EndsError):
            dco_ends.figures(ring(), {})

    def test_kvp_known_sign_and_f2_law(self):
        self.assertAlmostEqual(dco_ends.kvp_at(795e6, 805e6, 0.1, 800e6), 100e6)
        self.assertAlmostEqual(dco_ends.kvp_at(805e6, 795e6, 0.1, 800e6), -100e6)
        self.assertAlmostEqual(dco_ends.kvp_at(395e6, 405e6, 0.1, 800e6), 400e6)
        with self.assertRaises(dco_ends.EndsError):
            dco_ends.kvp_at(0.0, 805e6, 0.1, 800e6)

    def test_nearest_band(self):
        fast = lambda c: (0.5 + 0.1 * c) * 1e-9
        span = lambda c: 0.2e-9
        self.assertEqual(dco_ends.nearest_band(fast, span, 1e9 / 1.2), 6)   # middle 1.2 ns
        self.assertEqual(dco_ends.nearest_band(fast, span, 400e6), 19)  # middle 2.5 ns


HEADER = """* ss
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/rescap/res_high__cap_high.spice
.include /kit/rescap/res_high__cap_high__lin.spice
.temp 125
.param vdd=1.71
"""


class CrossingHeader(unittest.TestCase):
    def setUp(self):
        self.dir = pathlib.Path(tempfile.mkdtemp())
        (self.dir / "header.spice").write_text(HEADER)
        self.env = {"header": str(self.dir / "header.spice"), "dir": self.dir}

    def tearDown(self):
        shutil.rmtree(self.dir)

    def test_corner_state(self):
        self.assertEqual(model_bench.header_state(HEADER), "ss, 1.71 V, 125 C, res and cap high")

    def test_moved_lines_only(self):
        path, state = model_bench.crossing_header(self.env, "cold", temp=-40)
        self.assertEqual(state, "ss, 1.71 V, -40 C, res and cap high")
        path, state = model_bench.crossing_header(self.env, "hot_low", vdd=1.62, temp=85)
        self.assertEqual(state, "ss, 1.62 V, 85 C, res and cap high")
        path, state = model_bench.crossing_header(self.env, "rc_low", rescap="low")
        self.assertEqual(state, "ss, 1.71 V, 125 C, res and cap low")
        text = path.read_text()
        self.assertIn("/kit/rescap/res_low__cap_low.spice", text)
        self.assertIn("/kit/rescap/res_low__cap_low__lin.spice", text)
        self.assertNotIn("high", text)
        self.assertIn(".temp 125", text)

    def test_a_line_missing_fails(self):
        (self.dir / "header.spice").write_text(HEADER.replace(".temp 125\n", ""))
        with self.assertRaises(loop_common.BenchError):
            model_bench.crossing_header(self.env, "cold", temp=-40)
        with self.assertRaises(loop_common.BenchError):
            model_bench.header_state(HEADER.replace(".param vdd=1.71\n", ""))


if __name__ == "__main__":
    unittest.main()
