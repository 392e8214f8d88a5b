import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
from ip_split import ip_split  # noqa: E402

PACKAGE = """`timescale 1ns/1ps
// The split.
package ridpll_pkg;
  /* verilator lint_off UNUSEDPARAM */
  localparam int M        = 5;    // coarse bits
  localparam int F1       = 63;   // fine-1 loads
  localparam int F2       = 7;
  // localparam int F2 = 9;
  localparam int F1_IN_F2 = 5;
  localparam int RUN      = 8;
endpackage
"""


class IpSplit(unittest.TestCase):
    def test_known_package(self):
        self.assertEqual(ip_split(PACKAGE),
                         {"M": 5, "F1": 63, "F2": 7, "F1_IN_F2": 5, "RUN": 8})

    def test_missing_entry(self):
        text = PACKAGE.replace("  localparam int RUN      = 8;\n", "")
        with self.assertRaises(ValueError):
            ip_split(text)

    def test_garbled_number(self):
        with self.assertRaises(ValueError):
            ip_split(PACKAGE.replace("F1       = 63;", "F1       = 6x3;"))

    def test_project_package(self):
        split = ip_split()
        self.assertEqual(sorted(split), sorted(["M", "F1", "F2", "F1_IN_F2", "RUN"]))


if __name__ == "__main__":
    unittest.main()
