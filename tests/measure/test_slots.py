import os
import sys
import tempfile
import threading
import time
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "bench"))
import slots  # noqa: E402


class SlotTest(unittest.TestCase):
    def test_count_from_memory(self):
        self.assertEqual(slots.count(23.4), 12)
        self.assertEqual(slots.count(8.0), 2)
        self.assertEqual(slots.count(2.0), 1)

    def test_one_slot_is_exclusive(self):
        folder = tempfile.mkdtemp()
        order = []

        def hold(name, seconds):
            with slots.slot(folder, slots=1, poll_s=0.05):
                order.append(name + " in")
                time.sleep(seconds)
                order.append(name + " out")

        first = threading.Thread(target=hold, args=("a", 0.3))
        first.start()
        time.sleep(0.1)
        hold("b", 0.0)
        first.join()
        self.assertEqual(order, ["a in", "a out", "b in", "b out"])

    def test_two_slots_run_together(self):
        folder = tempfile.mkdtemp()
        inside = []
        with slots.slot(folder, slots=2) as i:
            with slots.slot(folder, slots=2) as j:
                inside = [i, j]
        self.assertEqual(sorted(inside), [0, 1])


if __name__ == "__main__":
    unittest.main()
