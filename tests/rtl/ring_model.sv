`timescale 1ns/1ps
// Behavioural ring, dividers and detectors around ridpll_ctrl for the sequence benches.
//
// Ring: period = T0 + coarse * TD1 + (fine-1 loads) * TD2 + (fine-2 loads) * TD3 + drift + prop,
// taken at every half period; stopped by en, it rests with osc high. dclk = osc / 4 (the prescaler's
// divide-by-4 keeps its state while the ring stops). The swallow counter is held at its start while
// div_en is low and gives fb's first rising edge at the first osc edge after div_en rises, then one
// every N = 2P + S osc edges (N taken at each wrap). The detector decides at ref's rising edge:
// late = 1 when fb is still low there (fb lags), valid 0.3 ns later. The proportional path: while
// pump_en is high, each fb edge sets prop = -ALPHA * (t_fb - t_ref) / N, clamped to +-10 ps (a
// vp clamp of about 100 mV at 60 MHz/V); with the pump off prop is 0 (vp at vrep).
// The watchdog's oscillator (wdosc) runs from time 0 whatever en does: wdclk at wd_half_ns, 6.95 ns
// by default (72.0 MHz, wdosc at tt, schematic, `signoff sim signoff/ridpll.toml wdosc` on commit
// 53645f4).
// The bench sets t0_ps, td1_ps, td2_ps, td3_ps, drift_ps, alpha, prop_max_ps and wd_half_ns by
// hierarchical assignment.
// Design review S2 is watched: s2_errors counts coarse changes while en is high or within 5 ns of
// its fall, and rises of en within 5 ns of a coarse change.
module ring_model #(
  parameter int  M     = ridpll_pkg::M,
  parameter int  F1    = ridpll_pkg::F1,
  parameter int  F2    = ridpll_pkg::F2,
  parameter real ALPHA = 0.5
) (
  input  logic          refclk,
  input  logic          en,
  input  logic [M-1:0]  coarse,
  input  logic [F1-1:0] fine1,
  input  logic [F2-1:0] fine2,
  input  logic          pump_en,
  input  logic          div_en,
  input  logic [4:0]    pcnt,
  input  logic          scnt,
  output logic          osc,
  output logic          dclk,
  output logic          wdclk,
  output logic          fb,
  output logic          late
);
  real t0_ps = 800.0, td1_ps = 157.3, td2_ps = 5.91, td3_ps = 1.164;
  real drift_ps = 0.0, prop_ps = 0.0, alpha = ALPHA, prop_max_ps = 10.0, wd_half_ns = 6.95;
  int  s2_errors = 0, coarse_changes = 0;

  function automatic real period_ps();
    return t0_ps + td1_ps * real'(coarse) + td2_ps * real'($countones(fine1))
         + td3_ps * real'($countones(fine2)) + drift_ps + prop_ps;
  endfunction

  // RING
  // Edge times accumulate in a real, so the simulator's 1 ps grid rounds each edge but never adds up.
  real t_next;
  initial begin osc = 1'b1; dclk = 1'b0; fb = 1'b0; late = 1'b1; end
  always begin
    if (en !== 1'b1) begin
      osc = 1'b1;
      @(en);
      t_next = $realtime;
    end else begin
      t_next = t_next + period_ps() / 2000.0;
      #(t_next - $realtime);
      if (en === 1'b1) osc = ~osc;
    end
  end

  // WATCHDOG OSCILLATOR
  initial begin
    wdclk = 1'b0;
    #0.37;                                   // unrelated to refclk's phase
    forever #(wd_half_ns) wdclk = ~wdclk;
  end

  // DIVIDE BY 4
  bit half = 1'b0;
  always @(posedge osc) begin
    half = ~half;
    if (!half) dclk = ~dclk;
  end

  // SWALLOW COUNTER
  int cnt = 0, n_now = 32;
  always @(posedge osc or negedge div_en) begin
    if (div_en !== 1'b1) begin
      cnt = 0;
      fb  = 1'b0;
    end else begin
      if (cnt == 0) begin
        n_now = 2 * int'(pcnt) + int'(scnt);
        fb = 1'b1;
      end
      if (cnt == n_now / 2) fb = 1'b0;
      cnt = (cnt + 1 >= n_now) ? 0 : cnt + 1;
    end
  end

  // DETECTOR AND PROPORTIONAL PATH
  realtime t_ref = -1.0e9;
  real     err_ps;
  always @(posedge refclk) begin
    t_ref = $realtime;
    late <= #0.3 !fb;
  end
  always @(posedge fb) begin
    err_ps = ($realtime - t_ref) * 1.0e3;
    if (err_ps > 20.0e3) err_ps = err_ps - 40.0e3;
    if (pump_en === 1'b1) begin
      prop_ps = -alpha * err_ps / real'(n_now);
      if (prop_ps > prop_max_ps)  prop_ps = prop_max_ps;
      if (prop_ps < -prop_max_ps) prop_ps = -prop_max_ps;
    end
  end
  always @(negedge pump_en) prop_ps = 0.0;

  // DESIGN REVIEW S2
  realtime t_en_fall = -1.0e9, t_coarse = -1.0e9;
  always @(negedge en) t_en_fall = $realtime;
  always @(coarse) begin
    if ($realtime > 0) begin
      coarse_changes++;
      if (en === 1'b1 || $realtime - t_en_fall < 5.0) s2_errors++;
    end
    t_coarse = $realtime;
  end
  always @(posedge en) if ($realtime - t_coarse < 5.0) s2_errors++;
endmodule
