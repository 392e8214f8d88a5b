# Divider: the first restart let two flip-flops sample run at the same edge

**Seen.** `python3 bench/div.py --quick` on the first restart of cells/swc.sp, ff at 800 MHz
(schematic): with run rising at 12.3 osc periods, fb's first rise came 16.28, 16.28, 30.29 and
32.28 osc periods after run's at N = 16, 17, 31 and 32, a whole period late (the ss case at 1.1 GHz
restarted within 2 periods).

**Cause.** That restart took run into a synchroniser (rq = run at each edge of p) and, through
go = run and not rq, into the fb and mc flip-flops at the same edge. The path to rq's flip-flop was
two gates shorter than the one to fb's, and at ff run's rise fell between their set-up times: rq took
run, fb missed go, and with rq high the held counter counted from P without fb set, so fb first rose
at the next terminal count.

**Fix.** Only one flip-flop samples run while it can change. fb takes go = run and not rq alone; rq
takes run and (rq or fb), which moves only after fb has risen, and the counter is held while rq and
fb are both low. A set-up miss now moves fb's first rise to the next edge of p with the count
following it. Swept over 40 phases of run's rise across a prescaler period at N = 17 (scratch decks
of psc and swc, schematic), fb's first rise came 0.31..2.26 osc periods after run's at ff, 800 MHz and
0.79..2.72 at ss, 1.1 GHz, and every first period was 17 within 0.03 of a period (at ss the fb
flip-flop resolved 28 ps late where run met its set-up by a few picoseconds).
