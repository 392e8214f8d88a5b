# Logic: an 8-cycle reversal window missed lock in a settled loop

**Seen.** Loop model (`python3 model/run_loop.py --all-n`), with a quiet cycle needing a reversal of
`late` within 8 cycles: with the phase held within 5 ps at N = 32, lock fell 1 to 4 times in 800
cycles, and with the entry step at 2^-3 LSB lock never rose at N = 32 (both signs) within 200 cycles.
The settling run at ff (`signoff sim signoff/ridpll.toml settle --corner ff`, schematic pump, PFD,
detector and bias) held fb within 25 ps from 3.4 us on, but lock was still low at 8.2 us: one run of
48 equal decisions at about -12 ps.

**Cause.** In a noiseless loop the phase sits so close to the detector's threshold that the
decisions follow the sigma-delta's pattern. When the accumulator's fraction lies near a whole fine-2
LSB, its dither pulses come seldom; between them the phase creeps a fraction of a picosecond a cycle
to one side, and each pulse kicks it 3..5 ps to the other. The decisions then run one way for 9..48
cycles, past any short window, while the phase error stays within a few picoseconds. A fine-1
hand-off dropped lock too, although a loop tracking a drift across fine-1 steps must hold it.

**Fix.** rtl/lockdet.sv reads phase lock from the integral path's gear, an adaptive window on the
reversals: the step comes down only by reversals and reopens after every 16 equal decisions. A cycle
is quiet with one fb edge, no fine-1 step, the step geared down to 4 KI or less (five reversals from
the entry step) and a reversal within the last 64 cycles, so a standing phase error never counts.
Lock rises on 32 quiet cycles and falls on a wrong fb count, on the step reopening to KI_START / 4, on
64 cycles without a reversal, on leaving TRACK or on lol; it holds across a hand-off.
`run_loop.py --all-n` then locks at every N = 16..32 and both signs (3.8..5.3 us, final error
1..5 ps); tests/rtl/tb_lockdet.sv and tb_top.sv hold these rules.
