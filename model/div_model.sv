`timescale 1ns/1ps
// div_model: real-number model of the feedback divider (psc + swc) and the dclk divider.
//
// It follows cells/psc.sp and cells/swc.sp prescaler cycle by prescaler cycle. The prescaler's output
// p rises at an osc rise and again 2 osc rises later, or 3 when the swallow counter's mc was high at
// that rise. At each rise of p the counter steps as the cell does:
//   tc  = (cnt == 1)                               terminal count
//   go  = run and not rq                           the restart, seen by fb alone
//   cnt <= (tc or not (rq or fb)) ? P : cnt - 1    held at P while rq and fb are low
//   fb  <= go or rq and (tc or (fb and cnt[3:0] != (P >> 1) + 1))
//   mc  <= S and (tc or (fb and not rq))
//   rq  <= run and (rq or fb)
// So N = 2P + S, fb is high for P - (P >> 1) prescaler cycles, and with run low the counter is held
// at P, fb low and the prescaler at 2. fb's first rise after run rises comes at the first rise of p
// that sees it, within 2 osc periods, and its first period is N.
// A divider without the restart is the same with run high (+div_free=1 in tb_start). Each change of
// fb comes DLY_PS (+div_dly_ps=) after its osc edge; HIGH > 0 (+div_high=) overrides fb's high time in
// osc cycles. rst_n is the testbench's power-up: it holds dclk low and the divider still. At its
// release the divider is as if held, with a rise of p at the first osc rise, or with PHASE >= 0
// (+div_phase=) it counts from fb's rise, moved on by PHASE osc cycles.
module div_model #(
  parameter real DLY_PS = 0.0,
  parameter int  HIGH   = 0,       // fb's high time in osc cycles; 0 = the cell's own
  parameter int  PHASE  = -1
) (
  input  logic       osc,
  input  logic       rst_n,
  input  logic       run = 1'b1,   // the logic's div_en; low holds the counter
  input  logic [4:0] p,
  input  logic       s,
  output logic       fb,
  output logic       dclk
);
  real dly;
  int  high, phase;
  int  cnt, left, since;           // counter, osc rises to the next rise of p, osc rises since fb rose
  bit  rq, fbq, mc, fb_out, q;
  initial begin
    dly = DLY_PS;
    high = HIGH;
    phase = PHASE;
    void'($value$plusargs("div_dly_ps=%f", dly));
    void'($value$plusargs("div_high=%d", high));
    void'($value$plusargs("div_phase=%d", phase));
    fb = 1'b0; dclk = 1'b0; q = 1'b0;
    held();
  end

  // COUNTER
  function automatic void held();
    cnt = int'(p); rq = 1'b0; fbq = 1'b0; mc = 1'b0; left = 1; since = 0; fb_out = 1'b0;
  endfunction

  // Just after a load: fb has risen, the next rise of p two osc rises away.
  function automatic void loaded();
    cnt = int'(p); rq = 1'b1; fbq = 1'b1; mc = s; left = 2; since = 0; fb_out = 1'b1;
  endfunction

  function automatic void p_rise();
    bit tc, go, ld, fb_next, mc_next, rq_next;
    tc = (cnt == 1);
    go = run && !rq;
    ld = tc || !(rq || fbq);
    fb_next = go || (rq && (tc || (fbq && (cnt % 16) != (int'(p) >> 1) + 1)));
    mc_next = s && (tc || (fbq && !rq));
    rq_next = run && (rq || fbq);
    left = mc ? 3 : 2;                                   // mc as the prescaler samples it here
    cnt = ld ? int'(p) : (cnt == 0 ? 31 : cnt - 1);
    fbq = fb_next;
    mc = mc_next;
    rq = rq_next;
  endfunction

  // One osc rise: the prescaler, the counter at a rise of p, and fb as the pin shows it.
  function automatic void osc_rise();
    bit was;
    was = fbq;
    left = left - 1;
    if (left <= 0) p_rise();
    since = (fbq && !was) ? 0 : since + 1;
    if (high > 0) fb_out = (fbq && !was) ? 1'b1 : (since >= high ? 1'b0 : fb_out);
    else          fb_out = fbq;
  endfunction

  // Moves the count on by k osc cycles at once, the ring's edges unchanged (a phase step).
  task automatic skip(input int k);
    repeat (k) osc_rise();
    fb = fb_out;
  endtask

  always @(negedge rst_n) begin
    fb <= 1'b0; dclk <= 1'b0; q = 1'b0;
  end
  always @(posedge rst_n) begin
    if (phase < 0) begin
      held();
    end else begin
      loaded();
      skip(phase);
    end
  end

  always @(posedge osc) if (rst_n === 1'b1) begin
    osc_rise();
    fb <= #(dly * 1e-3) fb_out;
    q = !q;
    if (!q) dclk <= #(dly * 1e-3) ~dclk;
  end
endmodule
