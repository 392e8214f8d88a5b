"""Loop model around the RTL (model/run_loop.py, Icarus): the ring's supply steps by +-10 mV at
N = 32 after lock has risen (pushing K_vdd = 608 MHz/V at 800 MHz, the settling run's ring fit at
tt). The loop must bring the phase error back below 100 ps, lol must never rise, and lock must be
high at the end of the run."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
import run_loop  # noqa: E402

N = 32
STEP_CYCLE = 200                    # 8 us: lock has risen by 5.2 us in both starts
CYCLES = 800                        # 32 us: 24 us after the step, lock back by about 16 us
LIMIT_PS = 100.0


class LoopSupplyStep(unittest.TestCase):
    def check_case(self, df_mhz, phase_ps, step_mv):
        tr = run_loop.run(N, phase_ps, CYCLES, df_mhz=df_mhz, vdd_step_mv=step_mv,
                          vdd_step_cycle=STEP_CYCLE)
        what = "ring %+.1f MHz, %+.0f ps, supply %+.0f mV at ref edge %d" % (
            df_mhz, phase_ps, step_mv, STEP_CYCLE)
        print("\n" + what)
        run_loop.print_supply_step(tr)
        print("  final_err_ps = %.1f   lock_end = %d   lol_end = %d" % (
            tr["final_err_ps"], tr["lock_end"], tr["lol_end"]))
        self.assertEqual(tr["cycles"], CYCLES, what)
        self.assertEqual(tr["step_mv"], step_mv, what)
        self.assertEqual(tr["step_lock_before"], 1, what + ": lock had not risen before the step")
        self.assertLess(tr["final_err_ps"], LIMIT_PS, what)
        self.assertEqual(tr["lol_any"], 0, what)
        self.assertEqual(tr["lock_end"], 1, what)

    def test_supply_up_10_mv(self):
        self.check_case(2.7, 400.0, 10.0)

    def test_supply_down_10_mv(self):
        self.check_case(-2.7, -400.0, -10.0)

    def test_step_outside_the_run_is_an_error(self):
        with self.assertRaisesRegex(RuntimeError, "did not happen"):
            run_loop.run(N, 400.0, 20, vdd_step_mv=10.0, vdd_step_cycle=50)

    def test_no_step_in_trace_is_an_error(self):
        tr = run_loop.parse("E 1.0 2.0 0.0 0 0 20 12288 6\nEND 1 0 0 1\n")
        with self.assertRaisesRegex(RuntimeError, "no supply step"):
            run_loop.supply_step(tr)


if __name__ == "__main__":
    unittest.main()
