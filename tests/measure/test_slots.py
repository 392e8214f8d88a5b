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

    def test_higher_priority_waiter_goes_first(self):
        folder = tempfile.mkdtemp()
        order = []

        def hold(name, prio, seconds):
            with slots.slot(folder, slots=1, poll_s=0.05, prio=prio):
                order.append(name)
                time.sleep(seconds)

        first = threading.Thread(target=hold, args=("holder", 1, 0.4))
        first.start()
        time.sleep(0.1)
        low = threading.Thread(target=hold, args=("low", 0, 0.0))
        low.start()
        time.sleep(0.1)
        high = threading.Thread(target=hold, args=("high", 2, 0.0))
        high.start()
        for t in (first, low, high):
            t.join()
        self.assertEqual(order, ["holder", "high", "low"])

    def test_stale_marker_is_removed(self):
        folder = tempfile.mkdtemp()
        dead = 2 ** 22 + 12345          # above the kernel's default pid_max: no such process
        open(os.path.join(folder, f"wait-9-{dead}-0"), "w").close()
        with slots.slot(folder, slots=1, poll_s=0.05, prio=0) as i:
            self.assertEqual(i, 0)
        self.assertEqual(os.listdir(folder), ["0.lock"])


if __name__ == "__main__":
    unittest.main()
