`timescale 1ns/1ps
// Reference watchdog of ridpll: a counter on the always-on wdclk, cleared by synchronised reference toggles.
module watchdog #(
  // 15 wdclk cycles: 100 ns at 150 MHz, the top of wdosc's designed range, so a single missing
  // reference edge (80 ns between toggles, one more cycle of synchroniser) never trips it; at 30 MHz,
  // the bottom, a toggle every 40 ns is still seen, and lost rises 20 cycles (0.67 us) after the
  // last edge at most.
  parameter int LIMIT = 15
) (
  input  logic refclk,
  input  logic rst_ref_n,     // reference-domain reset
  input  logic wdclk,         // wdosc, running in every sequencer state
  input  logic rst_wd_n,      // wdclk-domain reset
  output logic lost,          // wdclk flop: no reference toggle for LIMIT cycles, not yet acknowledged
  output logic seen           // reference domain: lost, synchronised
);
  localparam int CW = $clog2(LIMIT + 1);

  // REFERENCE TOGGLE
  logic tog_q;
  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) tog_q <= 1'b0;
    else            tog_q <= ~tog_q;
  end

  // TOGGLE, REFERENCE TO WDCLK: two flops and the last level taken
  logic t1_q, t2_q, t3_q;
  always_ff @(posedge wdclk or negedge rst_wd_n) begin
    if (!rst_wd_n) begin
      t1_q <= 1'b0;
      t2_q <= 1'b0;
      t3_q <= 1'b0;
    end else begin
      t1_q <= tog_q;
      t2_q <= t1_q;
      t3_q <= t2_q;
    end
  end

  // COUNTER AND LOST FLAG
  // lost holds until the reference domain has acknowledged it and toggles have come back, so the
  // reference domain sees it however short the outage was.
  logic [CW-1:0] cnt_q;
  logic          lost_q, a1_q, a2_q, ack_q;
  logic          quiet;
  assign quiet = (cnt_q == CW'(LIMIT));
  always_ff @(posedge wdclk or negedge rst_wd_n) begin
    if (!rst_wd_n) begin
      cnt_q  <= '0;
      lost_q <= 1'b0;
      a1_q   <= 1'b0;
      a2_q   <= 1'b0;
    end else begin
      if (t2_q != t3_q) cnt_q <= '0;
      else if (!quiet)  cnt_q <= cnt_q + 1'b1;
      lost_q <= quiet || (lost_q && !a2_q);
      // ACKNOWLEDGE, REFERENCE TO WDCLK: a level, two flops
      a1_q <= ack_q;
      a2_q <= a1_q;
    end
  end

  // LOST, WDCLK TO REFERENCE: a level, two flops. The acknowledgement rises one cycle after seen, at
  // the edge where the top's pump enable and lock registers fall, so lost, which masks those two
  // outputs while the reference is away, stays high until they are low.
  logic r1_q, r2_q;
  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      r1_q  <= 1'b0;
      r2_q  <= 1'b0;
      ack_q <= 1'b0;
    end else begin
      r1_q  <= lost_q;
      r2_q  <= r1_q;
      ack_q <= r2_q;
    end
  end

  assign lost = lost_q;
  assign seen = r2_q;
endmodule
