"""Loop model around the RTL (model/run_loop.py, Icarus): TRACK entered 2.7 MHz off frequency at
N = 32 settles below 100 ps within 5 us, and lock rises by the end of the run."""
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
import run_loop  # noqa: E402

SETTLE_NS = 5000.0
LIMIT_PS = 100.0
CYCLES = 250                        # 10 us: the error must stay settled after 5 us


def settled_at(tr, t_ns):
    """Largest |fb - ref| over the 10 cycles up to t_ns, and over everything after t_ns."""
    t = tr["t_ns"] - tr["t_ns"][0]
    e = np.abs(tr["err_ps"])
    k = int(np.searchsorted(t, t_ns))
    return float(e[k - 10:k].max()), float(e[k:].max())


class LoopSettling(unittest.TestCase):
    def check_case(self, df_mhz, phase_ps):
        tr = run_loop.run(32, phase_ps, CYCLES, df_mhz=df_mhz)
        self.assertEqual(tr["cycles"], CYCLES)
        last10, after = settled_at(tr, SETTLE_NS)
        what = "ring %+.1f MHz, %+.0f ps: %.0f ps over the 10 cycles to 5 us, %.0f ps after" % (
            df_mhz, phase_ps, last10, after)
        self.assertLess(last10, LIMIT_PS, what)
        self.assertLess(after, LIMIT_PS, what)
        self.assertEqual(tr["lol_end"], 0, what)
        self.assertEqual(tr["lock_end"], 1, what)

    def test_ring_slow_2p7_mhz(self):
        self.check_case(2.7, 400.0)

    def test_ring_fast_2p7_mhz(self):
        self.check_case(-2.7, -400.0)

    def test_no_summary_is_an_error(self):
        with self.assertRaises(RuntimeError):
            run_loop.parse("E 1.0 2.0 0.0 0 0 20 12288 6\n")

    def test_icarus_failure_is_an_error(self):
        with tempfile.TemporaryDirectory(prefix="ridpll_loop_") as work:
            with self.assertRaisesRegex(RuntimeError, "F1_IN_F2"):
                run_loop.build(work, {"F1_IN_F2": 6})        # integ refuses it at elaboration


if __name__ == "__main__":
    unittest.main()
