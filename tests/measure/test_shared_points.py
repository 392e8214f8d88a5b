"""Short tests of the point sharing in bench/dco_meas.py: one key for one deck whatever the include
paths, a second ask that simulates nothing, a waiter that takes the result another process made, and
no sharing outside a signoff run."""
import multiprocessing
import os
import sys
import tempfile
import time
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import dco_meas  # noqa: E402


def deck(path):
    return f"* a deck\n.include {path}\nVdd vdd 0 1.8\ntran 1p 1n\n"


def maker(run_dir, hold_s, queue):
    """Another bench: takes the point's lock, holds it hold_s seconds, stores 2 GHz."""
    os.environ["SIGNOFF_DIR"] = run_dir
    def compute(idx):
        queue.put("made")
        time.sleep(hold_s)
        return [dict(coarse=1, f_hz=2e9) for _ in idx]
    dco_meas._shared("precise", [dict(coarse=1)], lambda p: "* the point\n", compute)


class SharedPoints(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.run_dir = os.path.join(self.tmp.name, "spec", "osc", "tt")
        os.makedirs(self.run_dir)
        self.old = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = self.run_dir

    def tearDown(self):
        if self.old is None:
            os.environ.pop("SIGNOFF_DIR", None)
        else:
            os.environ["SIGNOFF_DIR"] = self.old
        self.tmp.cleanup()

    def test_key_reads_contents_not_paths(self):
        a, b = os.path.join(self.tmp.name, "a.sp"), os.path.join(self.tmp.name, "b.sp")
        for p in (a, b):
            with open(p, "w") as fh:
                fh.write(".subckt x a b\nR1 a b 1k\n.ends\n")
        self.assertEqual(dco_meas.point_key("precise", deck(a)), dco_meas.point_key("precise", deck(b)))
        with open(b, "w") as fh:
            fh.write(".subckt x a b\nR1 a b 2k\n.ends\n")
        self.assertNotEqual(dco_meas.point_key("precise", deck(a)), dco_meas.point_key("precise", deck(b)))
        self.assertNotEqual(dco_meas.point_key("precise", deck(a)), dco_meas.point_key("quick", deck(a)))

    def test_second_ask_simulates_nothing(self):
        calls = []
        def compute(idx):
            calls.append(list(idx))
            return [dict(p, f_hz=1e9 + i) for i, p in enumerate(pts[i] for i in idx)]
        pts = [dict(coarse=0, f1=3), dict(coarse=1, f1=3)]
        deck_of = lambda p: f"* point {p['coarse']} {p['f1']}\n"
        first = dco_meas._shared("precise", pts, deck_of, compute)
        again = dco_meas._shared("precise", [dict(coarse=1, f1=3), dict(coarse=0, f1=3)], deck_of, compute)
        self.assertEqual(calls, [[0, 1]])
        self.assertEqual([r["f_hz"] for r in again], [first[1]["f_hz"], first[0]["f_hz"]])

    def test_waiter_takes_the_other_benchs_result(self):
        q = multiprocessing.Queue()
        other = multiprocessing.Process(target=maker, args=(os.path.join(self.tmp.name, "spec", "model", "tt"),
                                                            1.0, q))
        other.start()
        self.assertEqual(q.get(timeout=20), "made")       # the other bench holds the lock now
        own = []
        got = dco_meas._shared("precise", [dict(coarse=1)], lambda p: "* the point\n",
                               lambda idx: own.append(idx) or [dict(coarse=1, f_hz=1.0)])
        other.join(20)
        self.assertEqual(own, [])
        self.assertEqual(got[0]["f_hz"], 2e9)

    def test_nothing_shared_outside_signoff(self):
        os.environ.pop("SIGNOFF_DIR")
        calls = []
        compute = lambda idx: calls.append(1) or [dict(coarse=0, f_hz=1e9)]
        for _ in range(2):
            dco_meas._shared("precise", [dict(coarse=0)], lambda p: "* p\n", compute)
        self.assertEqual(len(calls), 2)


if __name__ == "__main__":
    unittest.main()
