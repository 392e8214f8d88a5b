"""The DCO decks load osc as cells/ridpll_analog.sp does: the same subcircuits on osc and the same wire."""
import os
import re
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import dco_meas  # noqa: E402


def on_net(text, net):
    """The subcircuits with a pin on NET (instance lines X...), and the capacitors from NET to vss."""
    subckts, caps = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and net in words[1:-1]:
            subckts.append(words[-1])
        if words[0][0] in "Cc" and net in words[1:3] and words[1:3].count("vss") == 1:
            caps.append(words[3])
    return sorted(subckts), sorted(caps)


class OscLoad(unittest.TestCase):
    def test_the_deck_loads_osc_as_the_ip(self):
        with open(os.path.join(ROOT, "cells", "ridpll_analog.sp")) as fh:
            analog = fh.read()
        body = analog.split(".subckt ridpll_analog", 1)[1].split(".ends", 1)[0]
        deck = dco_meas.deck_text("* header\n", "* netlist\n", [dict(coarse=1, f1=40, f2=3, vp=0.9, fest=8e8)],
                                  1.8, "* std\n", mode=dco_meas.QUICK)
        ip_subckts, ip_caps = on_net(body, "osc")
        deck_subckts, deck_caps = on_net(deck, "osc")
        self.assertEqual([s for s in ip_subckts if s != "dco"], sorted(dco_meas.LOADS))
        self.assertEqual([s for s in deck_subckts if s != "dco"], sorted(dco_meas.LOADS))
        self.assertEqual(deck_caps, ip_caps)

    def test_a_missing_load_is_seen(self):
        deck = "Xdut vdd vss osc dco\nXout vld vss osc vld vss vss vld clk_out outbuf\nCw_osc osc vss 5f\n"
        self.assertNotEqual(on_net(deck, "osc")[0], sorted(["dco"] + list(dco_meas.LOADS)))


if __name__ == "__main__":
    unittest.main()
