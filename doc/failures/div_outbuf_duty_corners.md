# Output buffer: duty drifted 3 % between ss and ff

**Seen.** `python3 bench/div.py --outbuf`, first outbuf (NAND3 mux, one P/N ratio of 2.0 in every
stage, schematic, osc from a kit clkbuf_2): the outbuf's own duty error at /1 was +0.1 % at ss
(125 °C), -1.2 % at tt and -2.9 % at ff (-40 °C), against a share of ±1.5 %.

**Cause.** The seven stages of the /1 path each pass one rise and one fall; their rise/fall delay
differences enter the output's high time with alternating signs, so a drift common to all stages
(the pfet/nfet balance moves with temperature and supply) cancels only when the odd and even stages
carry equal delay. Here the odd stages (input inverter, NAND3, the first and last driver inverters)
had fan-outs of 3..5 and the even ones 1.5..3: the odd stages' drift won (-4.9 % against +1.8 %
from ss to ff), and the NAND3's slow rise added a fixed -2 %.

**Fix.** The mux became two NAND2 levels on the /1 path (the /2 and /4 legs merged off it), and the
stage sizes were set so that the odd stages carry low fan-out and the even ones higher, until the
drift cancelled (ss to ff: 0.2 %); the pfet of one even stage (ratio 2.6) then centred the sum.
Result: -0.3 .. +0.3 % at ss, tt, ff with the kit-buffer drive.
