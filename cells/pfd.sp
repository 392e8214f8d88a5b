* pfd: tri-state phase-frequency detector (ridpll)
*
* ports: vdd vss ref fb up dn
*
* Two identical static resettable flip-flops with D = 1 (pfd_ff), clocked by ref and fb; up and dn
* are their buffered outputs. When both are high, the AND (a NOR of the complements) goes high
* and, after a delay line, resets both. The reset pulse (up and dn both high) is the AND, the delay
* line and the flip-flops' reset-to-output time: >= 150 ps at ff, so the pump's sources fully turn
* on in every cycle (no dead zone). up leads when ref leads fb.
*
* pfd_ff: master latch (transparent while clk low) stores D = 1; slave (transparent while clk high)
* passes it to q on the rising edge. rst = 1 clears both latches: b = NAND(a, rstb) is forced 1 (the
* master then holds a = 0 while clk is high) and q = NOR(c, rst) is forced 0. Clocked feedback
* (transmission gates) keeps both latches static.
.subckt pfd_ff vdd vss clk rst rstb q
XCK1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCK2 ckb clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* master: TG1 (clk low) writes D = vdd into a
XT1N a ckb vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1P a clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* b = NAND(a, rstb)
XNA1 b a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA2 b rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA3 b a na vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA4 na rstb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* master feedback: af = INV(b), TG2 (clk high) closes the loop
XFA1 af b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFA2 af b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2N a clk af vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2P a ckb af vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slave: TG3 (clk high) passes b to c
XT3N c clk b vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT3P c ckb b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* q = NOR(c, rst): pfets in series sized x2
XNO1 q c no vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNO2 no rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNO3 q c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNO4 q rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slave feedback: cf = INV(q), TG4 (clk low)
XFC1 cf q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFC2 cf q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT4N c ckb cf vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT4P c clk cf vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire load estimates
CW1 ckb vss 1f
CW2 a vss 0.5f
CW3 b vss 1f
CW4 af vss 0.5f
CW5 c vss 0.5f
CW6 cf vss 0.5f
CW7 na vss 0.3f
CW8 no vss 0.3f
.ends pfd_ff

.subckt pfd vdd vss ref fb up dn
XFU vdd vss ref rst rstb qu pfd_ff
XFD vdd vss fb rst rstb qd pfd_ff
* complements (feed the AND) and output drivers (drive the pump's switch drivers)
XQU1 qub qu vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQU2 qub qu vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQD1 qdb qd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQD2 qdb qd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOU1 up qub vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XOU2 up qub vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
XOD1 dn qdb vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XOD2 dn qdb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
* AND of qu, qd = NOR(qub, qdb); the series pfet stack is split in two halves with the inputs in
* opposite order, so the reset follows a late ref and a late fb equally fast (no static offset)
XAN1 an qub ap1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAN2 ap1 qdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAN5 an qdb ap2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAN6 ap2 qub vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAN3 an qub vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAN4 an qdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset delay: one inverter; with the AND, rst's driver and the flip-flops' reset-to-output time the
* reset pulse is ~250 ps at ff (the floor is 150 ps); more delay only widens it at ss
XDL1 rstb an vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDL2 rstb an vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rstb = INV(and), rst = INV(rstb): both flip-flops share them
XRS1 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRS2 rst rstb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wire load estimates
CW1 qu vss 1f
CW2 qd vss 1f
CW3 qub vss 1f
CW4 qdb vss 1f
CW5 an vss 0.5f
CW6 ap1 vss 0.3f
CW7 ap2 vss 0.3f
CW10 rst vss 2f
CW11 rstb vss 2f
CW12 up vss 2f
CW13 dn vss 2f
.ends pfd
