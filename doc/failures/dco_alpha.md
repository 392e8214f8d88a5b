# DCO: fine-1 NOR2 load's idle delay is 1.4x its switched delay, not <= 0.75

**Seen.** Review finding R1 asked for alpha (the fine loads' lightest-state delay over their span) before
anything else. Ring of enable NAND, one mux level and two drivers at ss, 16 NOR2 loads on the first driver's
node, none / idle / engaged (scratch deck, schematic with junction areas and wire loads): alpha = 2.5 with
pA next to the output at 0.84/0.15 um, 1.86 at 1.68 um, 1.39 with pA 1.0/0.5 um, 1.59 with an HVT pB.
An inverter load with both rails switched (the fine-2 style) gave 1.96.

**Cause.** A load that changes only its gate capacitance keeps most of it when idle: nA's channel is there in
both states (its source and drain sit at 0), the pfet overlap, fringe and junction capacitances stay, and
pB's leakage lifts the floating stack node so pA's channel partly forms. The switched part is pA's channel
and the Miller charge of a toggling output.

**Fix.** Kept the NOR2 load at its best measured shape (nA minimum, pA long 0.5 um next to the output, pB on
the supply side) and paid for it in the range budget: the shortest loop carries alpha x span = 1.4 x 2 coarse
steps, which is why the coarse step had to shrink to two gate delays (failure note 'DCO: coarse step of two inverters and a two-gate mux level was too large'). The design target
alpha <= 0.75 is not met; the range rows are met with it.

**As built.** The 63 loads with pA 1.3/0.5 um, measured together with the fine-2 loads idle in every state
(`python3 bench/osc_alpha.py`, ss): alpha = 1.00 (216 ps idle, 217 ps span, half period).
