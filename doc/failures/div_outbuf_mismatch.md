# Output buffer: mismatch spread the duty by 1.4 % (sigma)

**Seen.** Ten mismatch seeds (MC_MM_SWITCH = 1, seeds 1..10) of the outbuf at ss, driven by the
slow-edge stand-in of the ring (kit clkbuf_1 with 10 fF), schematic: the outbuf's own duty error
ranged from -1.6 % to +3.0 % (sigma about 1.4 %) around a nominal +0.5 %. Per stage, the input
inverter (0.5/0.75 um) moved by up to ±1.8 % and the next NAND2 by up to ±0.9 %.

**Cause.** With slow input edges a threshold offset is a timing offset (about 0.3 ps/mV), and the
kit's mismatch for 0.15 um devices of 0.5 um width is tens of mV; small stages also have weak,
mismatched drive.

**Fix.** The input inverter went to 1.5/2.25 um (osc then sees about 6 fF in place of 2.5 fF) and
every later /1 stage to 2.5..4x its width (NAND2 1.6 and 3.75 um nfets, gate 2.5, drivers 3.0,
3.75, 16 um nfets). Ten seeds at ss: error from 0.0 to +1.7 %, sigma about 0.55 %.
