"""The loop model's divider (model/div_model.sv) against the swallow counter's cycle: N = 2P + S,
fb's high time, the hold while run is low and the restart at its rise, and a counter without it."""
import os
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.join(HERE, "..", "..", "model", "div_model.sv")
T_OSC = 1.25


class DivModel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory(prefix="ridpll_div_")
        cls.image = os.path.join(cls.tmp.name, "tb_div.vvp")
        subprocess.run(["iverilog", "-g2012", "-s", "tb_div", "-o", cls.image, MODEL,
                        os.path.join(HERE, "tb_div.sv")], check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def run_div(self, *args):
        out = subprocess.run(["vvp", "-n", self.image] + list(args), check=True, capture_output=True,
                             text=True).stdout
        rises, falls, osc, marks = [], [], [], {}
        for line in out.splitlines():
            w = line.split()
            if w and w[0] == "F":
                (rises if w[2] == "1" else falls).append(float(w[1]))
            elif w and w[0] == "O":
                osc.append(float(w[1]))
            elif w and w[0] in ("RUN", "FALL"):
                marks[w[0]] = float(w[1])
        return rises, falls, osc, marks

    def test_count_and_high_time_as_the_cell(self):
        for n, high in ((16, 8), (17, 9), (31, 17), (32, 16)):
            rises, falls, _, marks = self.run_div("+n=%d" % n)
            after = [r for r in rises if r > marks["RUN"]]
            self.assertGreaterEqual(len(after), 3)
            for a, b in zip(after, after[1:]):
                self.assertAlmostEqual((b - a) / T_OSC, n, places=6)
            fall = min(f for f in falls if f > after[1])
            self.assertAlmostEqual((fall - after[1]) / T_OSC, high, places=6)

    def test_held_then_first_rise_within_two_osc_periods(self):
        for run_ns in (30.3, 30.9, 31.6, 32.2):
            rises, _, _, marks = self.run_div("+n=17", "+run_ns=%g" % run_ns)
            self.assertFalse([r for r in rises if r < marks["RUN"]])
            first = min(r for r in rises if r > marks["RUN"])
            self.assertGreater(first, marks["RUN"])
            self.assertLessEqual(first - marks["RUN"], 2 * T_OSC + 1e-6)

    def test_run_falling_holds_again(self):
        rises, falls, _, marks = self.run_div("+n=16", "+run_ns=30.3", "+fall_ns=120.0")
        late = [r for r in rises if r > marks["FALL"] + 2 * 2 * T_OSC]
        self.assertFalse(late)
        self.assertGreater(max(falls), marks["FALL"])

    def test_free_counter_counts_from_its_phase(self):
        # run high before the release: the count runs on from the preset phase, fb already
        # high at the release (10 of its 16 high cycles)
        rises, _, osc, _ = self.run_div("+n=32", "+run_ns=1.0", "+div_phase=10")
        self.assertAlmostEqual(rises[0], 2.1, places=6)
        first_osc = min(t for t in osc if t > 2.1)
        self.assertAlmostEqual((rises[1] - first_osc) / T_OSC, 32 - 10 - 1, places=6)
        self.assertAlmostEqual((rises[2] - rises[1]) / T_OSC, 32, places=6)


if __name__ == "__main__":
    unittest.main()
