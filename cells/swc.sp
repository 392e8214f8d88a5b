* swc: pulse-swallow counter of ridpll, N = 2P + S
* Ports: vdd vss p P0 P1 P2 P3 P4 S run mc fb
*   p      : prescaler output (psc); the counter clocks on p's rising edge
*   P4..P0 : P, 8..16 (static, from the logic through kit buffers); S: 0 or 1
*   run    : the logic's div_en through a kit buffer; low holds the counter, rising restarts it
*   mc     : to psc; 1 for one prescaler cycle in P when S = 1 (that cycle divides by 3)
*   fb     : one rising edge every P prescaler cycles = 2P + S osc cycles; high for P - (P >> 1)
*            prescaler cycles (2P - 2(P >> 1) + S osc cycles: 8 of 16, 9 of 17, 17 of 31,
*            16 of 32), about half the period. fb is a flip-flop output, so it is glitch-free;
*            the pfd times its rising edge only. The bbpd samples its level at ref's rising edge,
*            so its sign is right for any phase error within about half a period either way.
*
* Counter: five static master-slave flip-flops hold cnt, counting P, P-1, .., 1 and loading P at
* cnt = 1 (tc). There is no reset: any state (0 wraps to 31) reaches 1 within 32 cycles.
*   next = ld ? P : cnt - 1, each bit through an AOI22 mux into its flip-flop, whose QB is the bit.
*   cnt - 1: d0 = not b0, d1 = xnor(b1, b0), di = xor(bi, z(i-1)), z(i) = no bit 0..i set (the borrow).
*   mc flip-flop: D = nand(S, tc or (fb and not rq)), mc = QB, one cycle later: a clean level that
*   changes just after p's rising edge, which psc samples only 2 osc periods later (the setup budget).
*   fb flip-flop: D = go or rq and (tc or (fb and cnt[3:0] != q)), q = (P >> 1) + 1 from static
*   gates on P, so fb is set at the load of P and cleared at the edge that leaves cnt = q; fb = Q
*   through two inverters. The compare is three gates from the bits, well off the borrow chain's path.
* Restart: while run is low, rq is low, fb is cleared and the counter loads P at every edge of p
* (ld = tc or not (rq or fb)), with mc low, so the prescaler divides by 2. The first edge of p that
* sees run high (go = run and not rq) sets fb, and the counter, loaded with P there, counts on from
* the next edge, where mc = S (fb and not rq) swallows a cycle and rq rises (D = run and (rq or fb)).
* So fb's first rise comes within two osc periods of run's rise, and its first period is N. Only the
* fb flip-flop samples run while rq is low, and only rq's while rq or fb is high, which run's rise has
* long passed: at a set-up violation fb rises at the next edge instead, and nothing is torn.
* The longest path (p to the clock buffer, clock to b0, the borrow chain of three NOR2/INV pairs,
* the XOR AOI22, the mux AOI22, set-up) is about 1.2 ns at ss: at N = 32 the count is right with
* osc at 1.35 GHz (p period 1.48 ns) and wrong at 1.4 GHz (1.43 ns); 1.1 GHz is required.
* Sizes: minimum width logic (0.42 nfet, 0.84..1.26 pfet in stacks) keeps the clock load low;
* the feedback devices of the flip-flops are minimum and clocked, so a write never fights them.
* Wire load estimate: 1 fF on each internal net, 3 fF on the two clock nets.

.subckt swc vdd vss p P0 P1 P2 P3 P4 S run mc fb

* ---- clock buffer: ckb = not p, ck = not ckb; each drives 32 gates of the 8 flip-flops (~28 fF)
XMcb1n ckb p vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcb1p ckb p vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcb2n ck ckb vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcb2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- state flip-flops: D = not next, Q = bitb, QB = bit
* flip-flop F0: D = nx0b, Q = b0b, QB = b0
XMF0t1n nx0b ckb F0m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0t1p nx0b ck F0m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0i1n F0mb F0m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0i1p F0mb F0m vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF0f1n F0m ck F0fa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0f1a F0fa F0mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0f1p F0m ckb F0fb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0f1b F0fb F0mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0t2n F0mb ck F0s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0t2p F0mb ckb F0s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0i2n b0b F0s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0i2p b0b F0s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF0f2n F0s ckb F0fc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0f2a F0fc b0b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0f2p F0s ck F0fd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0f2b F0fd b0b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0i3n b0 b0b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0i3p b0 b0b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* flip-flop F1: D = nx1b, Q = b1b, QB = b1
XMF1t1n nx1b ckb F1m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1t1p nx1b ck F1m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1i1n F1mb F1m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1i1p F1mb F1m vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1f1n F1m ck F1fa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1f1a F1fa F1mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1f1p F1m ckb F1fb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1f1b F1fb F1mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1t2n F1mb ck F1s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1t2p F1mb ckb F1s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1i2n b1b F1s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1i2p b1b F1s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1f2n F1s ckb F1fc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1f2a F1fc b1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1f2p F1s ck F1fd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1f2b F1fd b1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1i3n b1 b1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1i3p b1 b1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* flip-flop F2: D = nx2b, Q = b2b, QB = b2
XMF2t1n nx2b ckb F2m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2t1p nx2b ck F2m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2i1n F2mb F2m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2i1p F2mb F2m vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2f1n F2m ck F2fa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2f1a F2fa F2mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2f1p F2m ckb F2fb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2f1b F2fb F2mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2t2n F2mb ck F2s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2t2p F2mb ckb F2s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2i2n b2b F2s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2i2p b2b F2s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2f2n F2s ckb F2fc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2f2a F2fc b2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2f2p F2s ck F2fd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2f2b F2fd b2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2i3n b2 b2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2i3p b2 b2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* flip-flop F3: D = nx3b, Q = b3b, QB = b3
XMF3t1n nx3b ckb F3m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3t1p nx3b ck F3m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3i1n F3mb F3m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3i1p F3mb F3m vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3f1n F3m ck F3fa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3f1a F3fa F3mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3f1p F3m ckb F3fb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3f1b F3fb F3mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3t2n F3mb ck F3s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3t2p F3mb ckb F3s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3i2n b3b F3s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3i2p b3b F3s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3f2n F3s ckb F3fc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3f2a F3fc b3b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3f2p F3s ck F3fd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3f2b F3fd b3b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3i3n b3 b3b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3i3p b3 b3b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* flip-flop F4: D = nx4b, Q = b4b, QB = b4
XMF4t1n nx4b ckb F4m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4t1p nx4b ck F4m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4i1n F4mb F4m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4i1p F4mb F4m vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF4f1n F4m ck F4fa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4f1a F4fa F4mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4f1p F4m ckb F4fb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4f1b F4fb F4mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4t2n F4mb ck F4s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4t2p F4mb ckb F4s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4i2n b4b F4s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4i2p b4b F4s vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF4f2n F4s ckb F4fc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4f2a F4fc b4b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4f2p F4s ck F4fd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4f2b F4fd b4b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4i3n b4 b4b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF4i3p b4 b4b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- terminal count tc = (cnt = 1) = b0 and not (b1 or b2 or b3 or b4)
XMtun1 tu b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtun2 tu b2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtup1 tu_s b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtup2 tu b2 tu_s vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtvn0 tv b3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtvn1 tv b4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtvn2 tv b0b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtvp1 tv_s1 b3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMtvp2 tv_s2 b4 tv_s1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMtvp3 tv b0b tv_s2 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMtcp1 tcb tu vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtcp2 tcb tv vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtcn1 tcb tu tc_s vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMtcn2 tc_s tv vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMtin tc tcb vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMtip tc tcb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ---- restart: rq <= run and (rq or fb), go = run and not rq, ld = tc or not (rq or fb)
* rqdb = not (run and (rq or fb)), an OAI21; minimum, it has a whole p period
XMrdn1 rqdb run rd_s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrdn2 rd_s rq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrdn3 rd_s fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrdp1 rqdb run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrdp2 rd_t rq vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrdp3 rqdb fb rd_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* flip-flop FR: D = rqdb, Q = rqb, QB = rq
XMFRt1n rqdb ckb FRm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRt1p rqdb ck FRm vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRi1n FRmb FRm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRi1p FRmb FRm vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFRf1n FRm ck FRfa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRf1a FRfa FRmb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRf1p FRm ckb FRfb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRf1b FRfb FRmb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRt2n FRmb ck FRs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRt2p FRmb ckb FRs vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRi2n rqb FRs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRi2p rqb FRs vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFRf2n FRs ckb FRfc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRf2a FRfc rqb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRf2p FRs ck FRfd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRf2b FRfd rqb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRi3n rq rqb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFRi3p rq rqb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* gob = nand(run, rqb): the only path from run to the fb flip-flop
XMgon1 gob run go_s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgon2 go_s rqb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgop1 gob run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgop2 gob rqb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hz = nor(rq, fb): the counter held; hzb its complement
XMhzn1 hz rq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhzn2 hz fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhzp1 hz_s rq vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhzp2 hz fb hz_s vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhzin hzb hz vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhzip hzb hz vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ld = nand(tcb, hzb), ldb = nor(tc, hz): each drives the five mux AOI22s (10 gates, ~14 fF), as tc did
XMldn1 ld tcb ld_s vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series: wider than tc's inverter
XMldn2 ld_s hzb vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMldp1 ld tcb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMldp2 ld hzb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMlbn1 ldb tc vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMlbn2 ldb hz vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMlbp1 lb_s tc vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlbp2 ldb hz lb_s vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- decrement: borrow chain z01 = nor(b0,b1), z012 = z01 and not b2, z0123 = z012 and not b3
XMz1n1 z01 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz1n2 z01 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz1p1 z1_s b0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMz1p2 z01 b1 z1_s vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMz1in z01b z01 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz1ip z01b z01 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMz2n1 z012 z01b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz2n2 z012 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz2p1 z2_s z01b vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMz2p2 z012 b2 z2_s vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMz2in z012b z012 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz2ip z012b z012 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMz3n1 z0123 z012b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz3n2 z0123 b3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz3p1 z3_s z012b vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMz3p2 z0123 b3 z3_s vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMz3in z0123b z0123 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMz3ip z0123b z0123 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* d1 = xnor(b1, b0); d2 = xor(b2, z01); d3 = xor(b3, z012); d4 = xor(b4, z0123)
XMx1n1 d1 b1 x1_a vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx1n2 x1_a b0b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx1n3 d1 b1b x1_b vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx1n4 x1_b b0 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx1p1 x1_t b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx1p2 x1_t b0b vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx1p3 d1 b1b x1_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx1p4 d1 b0 x1_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx2n1 d2 b2 x2_a vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx2n2 x2_a z01 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx2n3 d2 b2b x2_b vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx2n4 x2_b z01b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx2p1 x2_t b2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx2p2 x2_t z01 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx2p3 d2 b2b x2_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx2p4 d2 z01b x2_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx3n1 d3 b3 x3_a vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx3n2 x3_a z012 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx3n3 d3 b3b x3_b vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx3n4 x3_b z012b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx3p1 x3_t b3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx3p2 x3_t z012 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx3p3 d3 b3b x3_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx3p4 d3 z012b x3_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx4n1 d4 b4 x4_a vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx4n2 x4_a z0123 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx4n3 d4 b4b x4_b vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx4n4 x4_b z0123b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMx4p1 x4_t b4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx4p2 x4_t z0123 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx4p3 d4 b4b x4_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMx4p4 d4 z0123b x4_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ---- load mux: nx_ib = not (ld and P_i or ldb and d_i)
*      (d0 = b0b; the AOI22 above give d1..d4 true, since each inverts an xor/xnor of its inputs)
XMm0n1 nx0b ld m0_a vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm0n2 m0_a P0 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm0n3 nx0b ldb m0_b vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm0n4 m0_b b0b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm0p1 m0_t ld vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm0p2 m0_t P0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm0p3 nx0b ldb m0_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm0p4 nx0b b0b m0_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm1n1 nx1b ld m1_a vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm1n2 m1_a P1 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm1n3 nx1b ldb m1_b vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm1n4 m1_b d1 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm1p1 m1_t ld vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm1p2 m1_t P1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm1p3 nx1b ldb m1_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm1p4 nx1b d1 m1_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm2n1 nx2b ld m2_a vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm2n2 m2_a P2 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm2n3 nx2b ldb m2_b vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm2n4 m2_b d2 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm2p1 m2_t ld vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm2p2 m2_t P2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm2p3 nx2b ldb m2_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm2p4 nx2b d2 m2_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm3n1 nx3b ld m3_a vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm3n2 m3_a P3 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm3n3 nx3b ldb m3_b vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm3n4 m3_b d3 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm3p1 m3_t ld vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm3p2 m3_t P3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm3p3 nx3b ldb m3_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm3p4 nx3b d3 m3_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm4n1 nx4b ld m4_a vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm4n2 m4_a P4 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm4n3 nx4b ldb m4_b vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm4n4 m4_b d4 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMm4p1 m4_t ld vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm4p2 m4_t P4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm4p3 nx4b ldb m4_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMm4p4 nx4b d4 m4_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ---- swallow control: mc = S and (tc or (fb and not rq)), registered
XMmcnp1 mcd S vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMmcnp2 mcp_s tc vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMmcnp3 mcd fb mcp_s vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMmcnp4 mcd rqb mcp_s vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMmcnn1 mcd S mcn_s vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMmcnn2 mcn_s tc vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMmcnn3 mcn_s fb mcn_r vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMmcnn4 mcn_r rqb vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* flip-flop FM: D = mcd, Q = mcq, QB = mc
XMFMt1n mcd ckb FMm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMt1p mcd ck FMm vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMi1n FMmb FMm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMi1p FMmb FMm vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFMf1n FMm ck FMfa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMf1a FMfa FMmb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMf1p FMm ckb FMfb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMf1b FMfb FMmb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMt2n FMmb ck FMs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMt2p FMmb ckb FMs vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMi2n mcq FMs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMi2p mcq FMs vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFMf2n FMs ckb FMfc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMf2a FMfc mcq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMf2p FMs ck FMfd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMf2b FMfd mcq vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMi3n mc mcq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFMi3p mc mcq vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- half count: q = (P >> 1) + 1 from the static P pins
*      q0 = not P1, q1 = P2 xor P1, q2 = P3 xor (P2 and P1), q3 = P4 xor (P3 and P2 and P1)
XMh1in P1b P1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static: minimum devices, speed does not matter
XMh1ip P1b P1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMh2in P2b P2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh2ip P2b P2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMh3in P3b P3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh3ip P3b P3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMh4in P4b P4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh4ip P4b P4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq1n1 q1b P2 hq1_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq1n2 hq1_a P1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq1n3 q1b P2b hq1_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq1n4 hq1_b P1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq1p1 hq1_t P2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq1p2 hq1_t P1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq1p3 q1b P2b hq1_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq1p4 q1b P1 hq1_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq1in q1 q1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq1ip q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhc2n1 c2b P2 hc2_s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhc2n2 hc2_s P1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhc2p1 c2b P2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhc2p2 c2b P1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhc2in c2 c2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhc2ip c2 c2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq2n1 q2b P3 hq2_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq2n2 hq2_a c2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq2n3 q2b P3b hq2_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq2n4 hq2_b c2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq2p1 hq2_t P3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq2p2 hq2_t c2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq2p3 q2b P3b hq2_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq2p4 q2b c2 hq2_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq2in q2 q2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq2ip q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhc3n1 c3b c2 hc3_s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhc3n2 hc3_s P3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhc3p1 c3b c2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhc3p2 c3b P3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhc3in c3 c3b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhc3ip c3 c3b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq3n1 q3b P4 hq3_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq3n2 hq3_a c3b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq3n3 q3b P4b hq3_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq3n4 hq3_b c3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq3p1 hq3_t P4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq3p2 hq3_t c3b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq3p3 q3b P4b hq3_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq3p4 q3b c3 hq3_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhq3in q3 q3b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhq3ip q3 q3b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- half-count match: hmb = not (cnt[3:0] = q), each e_i = xnor(b_i, q_i) as an AOI22
*      cnt[4] is left out: q is 5..9 and in the count's cycle only cnt = 16 has bit 4 set
XMhe0n1 e0 b0 he0_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum: off the critical path, and each b sees only 2 more fF
XMhe0n2 he0_a P1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe0n3 e0 b0b he0_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe0n4 he0_b P1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe0p1 he0_t b0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe0p2 he0_t P1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe0p3 e0 b0b he0_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe0p4 e0 P1b he0_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe1n1 e1 b1 he1_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe1n2 he1_a q1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe1n3 e1 b1b he1_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe1n4 he1_b q1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe1p1 he1_t b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe1p2 he1_t q1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe1p3 e1 b1b he1_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe1p4 e1 q1 he1_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe2n1 e2 b2 he2_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe2n2 he2_a q2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe2n3 e2 b2b he2_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe2n4 he2_b q2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe2p1 he2_t b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe2p2 he2_t q2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe2p3 e2 b2b he2_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe2p4 e2 q2 he2_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe3n1 e3 b3 he3_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe3n2 he3_a q3b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe3n3 e3 b3b he3_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe3n4 he3_b q3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhe3p1 he3_t b3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe3p2 he3_t q3b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe3p3 e3 b3b he3_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhe3p4 e3 q3 he3_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhmn1 hmb e0 hm_s1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ four in series: twice the width
XMhmn2 hm_s1 e1 hm_s2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhmn3 hm_s2 e2 hm_s3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhmn4 hm_s3 e3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhmp1 hmb e0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhmp2 hmb e1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhmp3 hmb e2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhmp4 hmb e3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- feedback output: fbd = go or rq and (tc or (fb and hmb)), registered, then two inverters to the pin
*      fb rises at the edge that loads P and falls at the edge that leaves cnt = q: high for
*      P - q + 1 = P - (P >> 1) prescaler cycles, the swallowed cycle among them.
*      (fb drives the pfd's two flip-flop clocks, the bbpd input buffer and wire: ~15 fF)
*      The hold input and the restart's gates (rqdb, hz, mcd) tap the pin and not fbq or fbqb. The
*      pin's driver barely feels five more gates, while a load inside the flip-flop's output chain
*      would slow fb's rising edge.
XMfbsn1 fbdb fb fbs_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum: fbd has a whole p period
XMfbsn2 fbs_a hmb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbsn3 fbdb tc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbsp1 fbs_t fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfbsp2 fbs_t hmb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfbsp3 fbdb tc fbs_t vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fbd = not ((rqb or fbdb) and gob), an OAI21 that drives one transmission gate
XMfbon1 fbd gob fbo_s vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMfbon2 fbo_s rqb vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMfbon3 fbo_s fbdb vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMfbop1 fbd gob vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfbop2 fbo_t rqb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMfbop3 fbd fbdb fbo_t vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* flip-flop FB: D = fbd, Q = fbq, QB = fbqb
XMFBt1n fbd ckb FBm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBt1p fbd ck FBm vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBi1n FBmb FBm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBi1p FBmb FBm vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFBf1n FBm ck FBfa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBf1a FBfa FBmb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBf1p FBm ckb FBfb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBf1b FBfb FBmb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBt2n FBmb ck FBs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBt2p FBmb ckb FBs vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBi2n fbq FBs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBi2p fbq FBs vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFBf2n FBs ckb FBfc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBf2a FBfc fbq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBf2p FBs ck FBfd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBf2b FBfd fbq vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBi3n fbqb fbq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBi3p fbqb fbq vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfon fb fbqb vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfop fb fbqb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- wire load estimates
Cwck ck vss 3f
Cwckb ckb vss 3f
Cw2 F0mb vss 1f
Cw3 b0b vss 1f
Cw4 b0 vss 1f
Cw5 F0m vss 1f
Cw6 F0fa vss 1f
Cw7 F0fb vss 1f
Cw8 F0s vss 1f
Cw9 F0fc vss 1f
Cw10 F0fd vss 1f
Cw11 nx0b vss 1f
Cw12 F1mb vss 1f
Cw13 b1b vss 1f
Cw14 b1 vss 1f
Cw15 F1m vss 1f
Cw16 F1fa vss 1f
Cw17 F1fb vss 1f
Cw18 F1s vss 1f
Cw19 F1fc vss 1f
Cw20 F1fd vss 1f
Cw21 nx1b vss 1f
Cw22 F2mb vss 1f
Cw23 b2b vss 1f
Cw24 b2 vss 1f
Cw25 F2m vss 1f
Cw26 F2fa vss 1f
Cw27 F2fb vss 1f
Cw28 F2s vss 1f
Cw29 F2fc vss 1f
Cw30 F2fd vss 1f
Cw31 nx2b vss 1f
Cw32 F3mb vss 1f
Cw33 b3b vss 1f
Cw34 b3 vss 1f
Cw35 F3m vss 1f
Cw36 F3fa vss 1f
Cw37 F3fb vss 1f
Cw38 F3s vss 1f
Cw39 F3fc vss 1f
Cw40 F3fd vss 1f
Cw41 nx3b vss 1f
Cw42 F4mb vss 1f
Cw43 b4b vss 1f
Cw44 b4 vss 1f
Cw45 F4m vss 1f
Cw46 F4fa vss 1f
Cw47 F4fb vss 1f
Cw48 F4s vss 1f
Cw49 F4fc vss 1f
Cw50 F4fd vss 1f
Cw51 nx4b vss 1f
Cw52 tu vss 1f
Cw53 tu_s vss 1f
Cw54 tv vss 1f
Cw55 tv_s1 vss 1f
Cw56 tv_s2 vss 1f
Cw57 tcb vss 1f
Cw58 tc_s vss 1f
Cw59 tc vss 1f
Cw60 z01 vss 1f
Cw61 z1_s vss 1f
Cw62 z01b vss 1f
Cw63 z012 vss 1f
Cw64 z2_s vss 1f
Cw65 z012b vss 1f
Cw66 z0123 vss 1f
Cw67 z3_s vss 1f
Cw68 z0123b vss 1f
Cw69 d1 vss 1f
Cw70 x1_a vss 1f
Cw71 x1_b vss 1f
Cw72 x1_t vss 1f
Cw73 d2 vss 1f
Cw74 x2_a vss 1f
Cw75 x2_b vss 1f
Cw76 x2_t vss 1f
Cw77 d3 vss 1f
Cw78 x3_a vss 1f
Cw79 x3_b vss 1f
Cw80 x3_t vss 1f
Cw81 d4 vss 1f
Cw82 x4_a vss 1f
Cw83 x4_b vss 1f
Cw84 x4_t vss 1f
Cw85 m0_a vss 1f
Cw86 m0_b vss 1f
Cw87 m0_t vss 1f
Cw88 m1_a vss 1f
Cw89 m1_b vss 1f
Cw90 m1_t vss 1f
Cw91 m2_a vss 1f
Cw92 m2_b vss 1f
Cw93 m2_t vss 1f
Cw94 m3_a vss 1f
Cw95 m3_b vss 1f
Cw96 m3_t vss 1f
Cw97 m4_a vss 1f
Cw98 m4_b vss 1f
Cw99 m4_t vss 1f
Cw100 mcd vss 1f
Cw101 mcn_s vss 1f
Cw102 FMmb vss 1f
Cw103 mcq vss 1f
Cw104 FMm vss 1f
Cw105 FMfa vss 1f
Cw106 FMfb vss 1f
Cw107 FMs vss 1f
Cw108 FMfc vss 1f
Cw109 FMfd vss 1f
Cw110 fbd vss 1f
Cw113 FBmb vss 1f
Cw114 fbq vss 1f
Cw115 fbqb vss 1f
Cw116 FBm vss 1f
Cw117 FBfa vss 1f
Cw118 FBfb vss 1f
Cw119 FBs vss 1f
Cw120 FBfc vss 1f
Cw121 FBfd vss 1f
Cwh0 P1b vss 1f
Cwh1 P2b vss 1f
Cwh2 P3b vss 1f
Cwh3 P4b vss 1f
Cwh4 q1b vss 1f
Cwh5 q1 vss 1f
Cwh6 hq1_a vss 1f
Cwh7 hq1_b vss 1f
Cwh8 hq1_t vss 1f
Cwh9 c2b vss 1f
Cwh10 hc2_s vss 1f
Cwh11 c2 vss 1f
Cwh12 q2b vss 1f
Cwh13 q2 vss 1f
Cwh14 hq2_a vss 1f
Cwh15 hq2_b vss 1f
Cwh16 hq2_t vss 1f
Cwh17 c3b vss 1f
Cwh18 hc3_s vss 1f
Cwh19 c3 vss 1f
Cwh20 q3b vss 1f
Cwh21 q3 vss 1f
Cwh22 hq3_a vss 1f
Cwh23 hq3_b vss 1f
Cwh24 hq3_t vss 1f
Cwh25 e0 vss 1f
Cwh26 he0_a vss 1f
Cwh27 he0_b vss 1f
Cwh28 he0_t vss 1f
Cwh29 e1 vss 1f
Cwh30 he1_a vss 1f
Cwh31 he1_b vss 1f
Cwh32 he1_t vss 1f
Cwh33 e2 vss 1f
Cwh34 he2_a vss 1f
Cwh35 he2_b vss 1f
Cwh36 he2_t vss 1f
Cwh37 e3 vss 1f
Cwh38 he3_a vss 1f
Cwh39 he3_b vss 1f
Cwh40 he3_t vss 1f
Cwh41 hmb vss 1f
Cwh42 hm_s1 vss 1f
Cwh43 hm_s2 vss 1f
Cwh44 hm_s3 vss 1f
Cwh45 fbdb vss 1f
Cwh46 fbs_a vss 1f
Cwh47 fbs_t vss 1f
Cwr0 FRm vss 1f
Cwr1 FRmb vss 1f
Cwr2 FRfa vss 1f
Cwr3 FRfb vss 1f
Cwr4 FRs vss 1f
Cwr5 FRfc vss 1f
Cwr6 FRfd vss 1f
Cwr7 rq vss 1f
Cwr8 rqb vss 1f
Cwr9 rqdb vss 1f
Cwr10 rd_s vss 1f
Cwr11 rd_t vss 1f
Cwr12 gob vss 1f
Cwr13 go_s vss 1f
Cwr14 hz vss 1f
Cwr15 hz_s vss 1f
Cwr16 hzb vss 1f
Cwr17 ld vss 1f
Cwr18 ld_s vss 1f
Cwr19 ldb vss 1f
Cwr20 lb_s vss 1f
Cwr21 mcp_s vss 1f
Cwr22 mcn_r vss 1f
Cwr23 fbo_s vss 1f
Cwr24 fbo_t vss 1f
.ends swc
