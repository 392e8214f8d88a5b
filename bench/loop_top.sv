`timescale 1ns/1ps
// Closed-loop benches' wrapper of ridpll_ctrl for ngspice's d_cosim, presetting BAND and then TRACK.

// PORTS AND PRESETS
// One input vector and output ports of at most 32 bits each, because ngspice's Icarus bridge maps a
// wider vector wrongly. Three reference edges after reset's release the wrapper presets BAND (band,
// trim, P/S, fine-1 and the accumulator), whose band search stays idle and leaves the ring running.
// Three edges later, or PUMP_LEAD edges after that with the pump on, it presets TRACK. From the BAND
// preset on div_en is held high, as in lock, so the swallow counter counts from the ring's start;
// in TRACK the logic holds it high itself.
module loop_top #(
  parameter int M = 5, F1 = 63, F2 = 7,
  parameter int COARSE = 0, FINE1 = 7, F2Q = 3 * 4096, TRIM = 32, P = 16, S = 0,  // F2Q: fine-2 position in 1/4096 LSB
  parameter bit LOCKED = 1'b0,   // enter TRACK as in lock: the gear at its bottom and lock high
  parameter bit TRACE  = 1'b0,   // print the accumulator at every reference edge in TRACK
  parameter bit CLK_OUT = 1'b0,  // clk_out running from the BAND preset on, as in lock
  parameter int PUMP_LEAD = 0,   // reference edges with the pump on before TRACK
  parameter string SEGMENTS = "" // pre-roll schedule file: lines of dclk edges, fine-1, F2Q, oen
) (
  input  wire [5:0] din,                       // {wdclk, refclk, dclk, rst_n, late, fb}
  output wire [M-1:0]  o_coarse,
  output wire [(F1 > 32 ? F1 - 32 : 1)-1:0] o_f1h,   // fine1[F1-1:32] (one unused bit if F1 <= 32)
  output wire [(F1 > 32 ? 32 : F1)-1:0]      o_f1l,   // fine1[31:0]
  output wire [F2-1:0] o_f2,
  output wire [21:0]   o_misc                          // see the assignment below
);
  wire wdclk = din[5], refclk = din[4], dclk = din[3], rst_n = din[2], late = din[1], fb = din[0];

  logic [M-1:0] coarse; logic [F1-1:0] fine1; logic [F2-1:0] fine2; logic [5:0] trim;
  logic pump_en, dco_en, div_en, scnt, oen, lock, lol, cal_fail; logic [4:0] pcnt; logic [2:0] pdiv;

  ridpll_ctrl #(.M(M), .F1(F1), .F2(F2)) dut (
    .refclk, .dclk, .wdclk, .rst_n, .late, .fb,
    .reg_we(1'b0), .reg_addr(2'b00), .reg_wdata(8'h00), .reg_rdata(),
    .coarse, .fine1, .fine2, .trim, .pump_en, .dco_en, .div_en, .pcnt, .scnt, .pdiv, .oen,
    .lock, .lol, .cal_fail);

  assign o_coarse = coarse;
  if (F1 > 32) begin : g_wide
    assign o_f1h = fine1[F1-1:32];
    assign o_f1l = fine1[31:0];
  end else begin : g_narrow
    assign o_f1h = 1'b0;
    assign o_f1l = fine1;
  end
  assign o_f2   = fine2;
  assign o_misc = {trim, pump_en, dco_en, div_en, pcnt, scnt, pdiv, oen, lock, lol, cal_fail};

  int fbw;
  initial begin
    @(posedge rst_n);
    repeat (3) @(posedge refclk);
    @(negedge refclk);
    dut.band_q        = M'(COARSE);
    dut.trim_q        = 6'(TRIM);
    dut.pcnt_q        = 5'(P);
    dut.scnt_q        = 1'(S);
    dut.pdiv_q        = 3'b001;
    dut.u_integ.f1_q  = FINE1;
    fbw = $bits(dut.u_integ.acc_q) - $clog2(F2);              // the accumulator's fraction bits
    dut.u_integ.acc_q = (fbw >= 12) ? (F2Q << (fbw - 12)) : (F2Q >> (12 - fbw));
    dut.mode_q        = dut.MODE_BAND;
    force dut.div_en_q = 1'b1;
    if (CLK_OUT) force dut.oen_q = 1'b1;
    $display("loop_top preset BAND at %0.3f ns", $realtime);
    repeat (3) @(posedge refclk);
    @(negedge refclk);

    // In lock the pump has long been on; it enables quietly (cells/cp.sp), and the
    // bench turns it on this many edges before TRACK, on edges it has already placed on fb's.
    if (PUMP_LEAD > 0) begin
      force dut.pump_en_q = 1'b1;
      repeat (PUMP_LEAD) @(posedge refclk);
      @(negedge refclk);
      release dut.pump_en_q;
    end
    dut.mode_q        = dut.MODE_TRACK;
    release dut.div_en_q;
    if (CLK_OUT) release dut.oen_q;
    if (LOCKED) begin
      dut.u_integ.gear_q    = '0;
      dut.u_lockdet.since_q = '0;
      dut.u_lockdet.cnt_q   = $bits(dut.u_lockdet.cnt_q)'(dut.u_lockdet.LOCK_N);
      dut.u_lockdet.lock_q  = 1'b1;
    end
    $display("loop_top preset TRACK at %0.3f ns", $realtime);
  end

  // PRE-ROLL SEGMENTS
  // The ring holds each segment's codes while BAND waits for a reference edge that never comes: fine-1
  // at integ's output register, fine-2 at the sigma-delta's taken value, so no reference edge is
  // needed to pass them on. oen is forced because outside TRACK the logic clears it.
  if (SEGMENTS != "") begin : g_segments
    int fd, edges, f1, f2q, oe, n, sdm_fb;
    initial begin
      sdm_fb = $bits(dut.u_sdm.frac_q);
      fd = $fopen(SEGMENTS, "r");
      if (fd == 0) $fatal(1, "loop_top: no segment file %s", SEGMENTS);
      @(posedge rst_n);
      repeat (5) @(posedge refclk);
      n = 0;
      while ($fscanf(fd, "%d %d %d %d", edges, f1, f2q, oe) == 4) begin
        repeat (edges) @(posedge dclk);
        @(negedge dclk);
        dut.u_integ.f1_q   = f1;
        dut.u_integ.out1_q = $bits(dut.u_integ.out1_q)'(f1);
        for (int i = 0; i < F1; i++) begin
          dut.u_integ.rise_q[i] = (i < f1);
          dut.u_integ.fall_q[i] = (i < f1);
        end
        dut.u_sdm.int_q  = f2q >> 12;
        dut.u_sdm.frac_q = (sdm_fb >= 12) ? (f2q << (sdm_fb - 12)) : (f2q >> (12 - sdm_fb));
        if (oe) force dut.oen_q = 1'b1;
        else    force dut.oen_q = 1'b0;
        n = n + 1;
        $display("loop_top segment %0d at %0.4f ns", n, $realtime);
      end
      $fclose(fd);
    end
  end

  // SIGMA-DELTA TRACE
  // The pre-roll splits the ring's run where fine-2 takes its preset from the reference domain.
  if (SEGMENTS != "") begin : g_sdm_trace
    always @(dut.u_sdm.int_q or dut.u_sdm.frac_q)
      $display("loop_top fine-2 takes %0d at %0.4f ns", {dut.u_sdm.int_q, dut.u_sdm.frac_q}, $realtime);
  end

  // ACCUMULATOR TRACE
  // The ten-cycle runs read the integral path's answer here: at its tracking step it moves by
  // thousandths of a fine-2 LSB a cycle, which the fine-2 code does not show in ten cycles. Each line
  // names its reference edge by count, and the bench takes the edge's time from its own deck. The
  // gear and fine-1 follow at the end of the line for the whole loop's record.
  if (TRACE) begin : g_trace
    int ref_count = 0;
    always @(posedge refclk) begin
      ref_count <= ref_count + 1;
      if (dut.mode_q == dut.MODE_TRACK)
        $display("loop_top acc %0d late %0d at reference edge %0d gear %0d fine1 %0d", dut.u_integ.acc_q, late,
                 ref_count + 1, dut.u_integ.gear_q, dut.u_integ.f1_q);
    end
  end
endmodule
