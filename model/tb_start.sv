`timescale 1ns/1ps
// tb_start: the block models closed around ridpll_ctrl from reset, with disturbances set by plusargs.
module tb_start;
  localparam int M = ridpll_pkg::M, F1 = ridpll_pkg::F1, F2 = ridpll_pkg::F2;

  logic          refclk = 1'b0, rst_n = 1'b1, released = 1'b0;
  logic          reg_we = 1'b0;
  logic [1:0]    reg_addr = '0;
  logic [7:0]    reg_wdata = '0, reg_rdata;
  logic          late, late_bb, fb, dclk, wdclk, osc, up, dn;
  logic [M-1:0]  coarse;
  logic [F1-1:0] fine1;
  logic [F2-1:0] fine2;
  logic [5:0]    trim;
  logic          pump_en, dco_en, div_en, scnt, oen, lock, lol, cal_fail;
  logic [4:0]    pcnt;
  logic [2:0]    pdiv;
  real           vp, period_ps, vdd, vdd0, dt_ps, vrep;

  // PLUSARGS
  int  n, max_cycles, end_after_lock;
  real fref_mhz, t_ref_ns;
  real track_step_mhz;
  int  track_lead;
  int  late_hold_track, late_hold_after_lock, late_hold_cycles;
  int  vdd_step_after_lock;
  real vdd_step_mv;
  int  ref_stop_after_lock, ref_extra_after_lock, ref_stop_mode, ref_stop_count, late_slow_acquire;
  real ref_stop_ns;
  int  drift_after_lock, drift_back;
  real drift_ps_per_us, drift_us, drift_hold_us;
  initial begin
    n = 32; max_cycles = 1000; end_after_lock = -1; fref_mhz = 25.0;
    track_step_mhz = 0.0; track_lead = 0;
    late_hold_track = 0; late_hold_after_lock = -1; late_hold_cycles = 64;
    vdd_step_after_lock = -1; vdd_step_mv = 0.0;
    ref_stop_after_lock = -1; ref_extra_after_lock = -1; ref_stop_ns = 4000.0;
    ref_stop_mode = 0; ref_stop_count = 1; late_slow_acquire = 0;
    drift_after_lock = -1; drift_back = 0; drift_ps_per_us = 0.0; drift_us = 0.0; drift_hold_us = 0.0;
    vdd0 = 1.8; vrep = 0.9; dt_ps = 0.0;
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("cycles=%d", max_cycles));
    void'($value$plusargs("end_after_lock=%d", end_after_lock));
    void'($value$plusargs("fref_mhz=%f", fref_mhz));
    void'($value$plusargs("track_step_mhz=%f", track_step_mhz));
    void'($value$plusargs("track_lead=%d", track_lead));
    void'($value$plusargs("late_hold_track=%d", late_hold_track));
    void'($value$plusargs("late_hold_after_lock=%d", late_hold_after_lock));
    void'($value$plusargs("late_hold_cycles=%d", late_hold_cycles));
    void'($value$plusargs("vdd_step_after_lock=%d", vdd_step_after_lock));
    void'($value$plusargs("vdd_step_mv=%f", vdd_step_mv));
    void'($value$plusargs("ref_stop_after_lock=%d", ref_stop_after_lock));
    void'($value$plusargs("ref_stop_ns=%f", ref_stop_ns));
    void'($value$plusargs("ref_extra_after_lock=%d", ref_extra_after_lock));
    void'($value$plusargs("ref_stop_mode=%d", ref_stop_mode));
    void'($value$plusargs("ref_stop_count=%d", ref_stop_count));
    void'($value$plusargs("late_slow_acquire=%d", late_slow_acquire));
    void'($value$plusargs("drift_after_lock=%d", drift_after_lock));
    void'($value$plusargs("drift_ps_per_us=%f", drift_ps_per_us));
    void'($value$plusargs("drift_us=%f", drift_us));
    void'($value$plusargs("drift_hold_us=%f", drift_hold_us));
    void'($value$plusargs("drift_back=%d", drift_back));
    void'($value$plusargs("dco_vdd0=%f", vdd0));      // the ring model's own plusarg
    void'($value$plusargs("cp_vrep=%f", vrep));       // the pump model's own plusarg
    vdd = vdd0;
    t_ref_ns = 1.0e3 / fref_mhz;
  end

  // LOOP
  ridpll_ctrl dut (
    .refclk(refclk), .dclk(dclk), .wdclk(wdclk), .rst_n(rst_n), .late(late), .fb(fb),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .coarse(coarse), .fine1(fine1), .fine2(fine2), .trim(trim), .pump_en(pump_en), .dco_en(dco_en),
    .div_en(div_en), .pcnt(pcnt), .scnt(scnt), .pdiv(pdiv), .oen(oen), .lock(lock), .lol(lol),
    .cal_fail(cal_fail));

  dco_model u_dco (
    .en(dco_en), .coarse(coarse), .fine1(fine1), .fine2(fine2), .vp(vp), .vdd(vdd), .dt_ps(dt_ps),
    .osc(osc), .period_ps(period_ps));

  // +div_free=1: a swallow counter without the restart input, which counts on whatever div_en does
  bit div_free = 1'b0;
  initial void'($value$plusargs("div_free=%d", div_free));
  div_model u_div (.osc(osc), .rst_n(rst_n), .run(div_en | div_free), .p(pcnt), .s(scnt), .fb(fb), .dclk(dclk));

  pfd_cp_model u_cp (.ref_clk(refclk), .fb(fb), .en(pump_en), .trim(trim), .up(up), .dn(dn), .vp(vp));

  bbpd_model u_bb (.ref_clk(refclk), .fb(fb), .late(late_bb));

  wdosc_model u_wd (.wdclk(wdclk));

  bit   late_force = 1'b0;
  logic late_held;
  assign late = late_force ? late_held : late_bb;

  // REFERENCE
  // Stopped and extra edges are decided at a rising edge, so neither leaves a runt pulse.
  bit ref_stopped = 1'b0, ref_extra = 1'b0;
  initial begin
    #1;
    forever begin
      if (!ref_stopped) refclk = 1'b1;
      if (ref_extra && !ref_stopped) begin
        ref_extra = 1'b0;
        #4 refclk = 1'b0;
        #4 refclk = 1'b1;
        #(t_ref_ns / 2 - 8.0);
      end else begin
        #(t_ref_ns / 2);
      end
      refclk = 1'b0;
      #(t_ref_ns / 2);
    end
  end

  // RESET AND CYCLE COUNT
  int      cyc = 0, lock_cyc = -1, resume_cyc = -1;
  realtime t_rel, t_ref_last = -1.0e9;
  always @(posedge refclk) begin
    t_ref_last = $realtime;
    if (released) cyc++;
  end
  always @(posedge lock) if (released && lock_cyc < 0) lock_cyc = cyc;
  initial begin
    #0.5 rst_n = 1'b0;
    repeat (4) @(negedge refclk);
    rst_n = 1'b1;
    released = 1'b1;
    t_rel = $realtime;
    $display("REL %0.3f", t_rel);
  end

  task automatic after_lock(input int k);
    wait (lock_cyc >= 0);
    wait (cyc >= lock_cyc + k);
  endtask

  // REGISTER PORT
  // N is written in BIAS, where it only sets N; then the list of +writes= runs in order, one entry a
  // line: base (0 = cycles after the release, 1 = cycles after lock first rose, 2 = cycles after a
  // stopped reference resumed), cycle, operation (0 = write, 1 = read), address, data, cycles the
  // strobe is held.
  int    w_base[64], w_at[64], w_op[64], w_addr[64], w_data[64], w_held[64];
  int    w_count = 0;
  string w_path;
  initial begin
    int fd, got;
    if ($value$plusargs("writes=%s", w_path)) begin
      fd = $fopen(w_path, "r");
      if (fd == 0) $fatal(1, "tb_start: can't open %s", w_path);
      while (w_count < 64) begin
        got = $fscanf(fd, "%d %d %d %d %d %d", w_base[w_count], w_at[w_count], w_op[w_count],
                      w_addr[w_count], w_data[w_count], w_held[w_count]);
        if (got != 6) break;
        w_count++;
      end
      $fclose(fd);
    end
    wait (released);
    wait (cyc >= 4);
    port(0, 0, n, 1);
    for (int i = 0; i < w_count; i++) begin
      if (w_base[i] == 1)      after_lock(w_at[i]);
      else if (w_base[i] == 2) begin wait (resume_cyc >= 0); wait (cyc >= resume_cyc + w_at[i]); end
      else                     wait (cyc >= w_at[i]);
      port(w_op[i], w_addr[i], w_data[i], w_held[i]);
    end
  end

  task automatic port(input int op, input int a, input int d, input int held);
    @(negedge refclk);
    reg_addr = 2'(a);
    if (op == 0) begin
      reg_wdata = 8'(d);
      reg_we    = 1'b1;
      $display("W %0d %0.3f %0d %0d %0d", cyc, $realtime, a, d, held);
      repeat (held) @(negedge refclk);
      reg_we = 1'b0;
    end else begin
      @(negedge refclk);
      $display("R %0d %0.3f %0d %0d", cyc, $realtime, a, reg_rdata);
    end
  endtask

  // DISTURBANCES
  // Each waits for the release, after the plusargs have been read.
  initial begin : track_step
    real f;
    wait (released);
    if (track_step_mhz == 0.0) disable track_step;
    wait (dut.mode_q == dut.MODE_TRACK);
    f = n * fref_mhz;
    dt_ps = dt_ps + 1.0e6 / (f - track_step_mhz) - 1.0e6 / f;
    $display("D %0.3f track_step %0.4f", $realtime, track_step_mhz);
  end

  // fb's phase steps early by track_lead osc cycles at TRACK's entry: the divider's count moves on
  // just after an fb edge, the ring's frequency unchanged.
  initial begin : track_phase
    wait (released);
    if (track_lead <= 0) disable track_phase;
    wait (dut.mode_q == dut.MODE_TRACK);
    @(posedge fb);
    #0.01;
    u_div.skip(track_lead);
    $display("D %0.3f track_lead %0d", $realtime, track_lead);
  end

  initial begin : late_track
    wait (released);
    if (late_hold_track <= 0) disable late_track;
    wait (dut.mode_q == dut.MODE_TRACK);
    hold_late(late_hold_track);
  end

  initial begin : late_lock
    wait (released);
    if (late_hold_after_lock < 0) disable late_lock;
    after_lock(late_hold_after_lock);
    hold_late(late_hold_cycles);
  end

  task automatic hold_late(input int cycles);
    late_held  = late_bb;
    late_force = 1'b1;
    $display("D %0.3f late_hold %0d", $realtime, late_held);
    repeat (cycles) @(posedge refclk);
    late_force = 1'b0;
    $display("D %0.3f late_free", $realtime);
  endtask

  initial begin : vdd_step
    wait (released);
    if (vdd_step_after_lock < 0) disable vdd_step;
    after_lock(vdd_step_after_lock);
    vdd = vdd0 + vdd_step_mv * 1.0e-3;
    $display("D %0.3f vdd_step %0.2f", $realtime, vdd_step_mv);
  end

  // The reference stops after lock, or in a sequencer state (ref_stop_mode, a mode's number): in
  // BIAS after ref_stop_count of its edges, in BAND or ACQUIRE at the ref_stop_count-th stop of the
  // ring there (a probe's end, a band move). It stops at the falling edge after the last rising one.
  initial begin : ref_stop
    wait (released);
    if (ref_stop_after_lock >= 0) begin
      after_lock(ref_stop_after_lock);
    end else if (ref_stop_mode == int'(dut.MODE_BIAS)) begin
      wait (dut.mode_q == dut.MODE_BIAS);
      repeat (ref_stop_count) @(posedge refclk);
    end else if (ref_stop_mode == int'(dut.MODE_BAND) || ref_stop_mode == int'(dut.MODE_ACQUIRE)) begin
      wait (int'(dut.mode_q) == ref_stop_mode);
      repeat (ref_stop_count) @(negedge dco_en);
    end else begin
      disable ref_stop;
    end
    @(negedge refclk);
    ref_stopped = 1'b1;
    $display("D %0.3f ref_stop %0d", $realtime, dut.mode_q);
    #(ref_stop_ns);
    ref_stopped = 1'b0;
    resume_cyc = cyc;
    $display("D %0.3f ref_resume", $realtime);
  end

  // late held slow from ACQUIRE's steering until the ring stops there: fine-1 runs to 0 and the
  // band moves one faster.
  initial begin : late_acquire
    wait (released);
    if (!late_slow_acquire) disable late_acquire;
    wait (dut.mode_q == dut.MODE_ACQUIRE && dut.u_acquire.state_q == dut.u_acquire.S_STEER);
    late_held  = 1'b1;
    late_force = 1'b1;
    $display("D %0.3f late_slow", $realtime);
    @(negedge dco_en);
    late_force = 1'b0;
    $display("D %0.3f late_free", $realtime);
  end

  initial begin : ref_extra_edge
    wait (released);
    if (ref_extra_after_lock < 0) disable ref_extra_edge;
    after_lock(ref_extra_after_lock);
    @(negedge refclk);
    ref_extra = 1'b1;
    $display("D %0.3f ref_extra", $realtime);
  end

  // The ring's period moves by drift_ps_per_us for drift_us, holds, and with drift_back returns at the
  // same rate; it moves once a reference cycle.
  initial begin : drift
    int k;
    wait (released);
    if (drift_after_lock < 0) disable drift;
    after_lock(drift_after_lock);
    k = int'(drift_us / (t_ref_ns * 1.0e-3));
    $display("D %0.3f drift_start %0.4f", $realtime, drift_ps_per_us);
    repeat (k) begin
      @(posedge refclk);
      dt_ps = dt_ps + drift_ps_per_us * t_ref_ns * 1.0e-3;
    end
    $display("D %0.3f drift_top %0.4f", $realtime, dt_ps);
    if (drift_back) begin
      #(drift_hold_us * 1.0e3);
      $display("D %0.3f drift_back", $realtime);
      repeat (k) begin
        @(posedge refclk);
        dt_ps = dt_ps - drift_ps_per_us * t_ref_ns * 1.0e-3;
      end
      $display("D %0.3f drift_end %0.4f", $realtime, dt_ps);
    end
  end

  // OUTPUT BUFFER
  // Behavioural: osc, osc / 2 and osc / 4 through the one-hot pdiv, with oen latched while the
  // selected clock is low, as the output buffer's circuit does.
  logic       div2 = 1'b0;
  logic [1:0] div4 = 2'b00;
  logic       selected, gate_en = 1'b0, clk_out;
  always @(posedge osc) begin
    div2 <= ~div2;
    div4 <= {div4[0], ~div4[1]};
  end
  always_comb begin
    case (pdiv)
      3'b001:  selected = osc;
      3'b010:  selected = div2;
      3'b100:  selected = div4[1];
      default: selected = 1'bx;
    endcase
  end
  always @(selected or oen) if (selected === 1'b0) gate_en = oen;
  assign clk_out = selected & gate_en;

  // GATE WINDOWS
  // From each fall of oen to the 16th rising edge of clk_out after oen rises again: the shortest high
  // and low pulse, the post-divide before and after, and clk_out's mean period over those 16 edges.
  bit       window = 1'b0;
  int       window_edges = 0;
  real      short_high, short_low;
  realtime  t_out_rise = -1.0, t_out_fall = -1.0, t_first;
  logic [2:0] pdiv_before;
  always @(negedge oen) if (released) begin
    window = 1'b1; window_edges = -1; short_high = 1.0e9; short_low = 1.0e9; pdiv_before = pdiv;
  end
  always @(posedge oen) if (window) window_edges = 0;
  always @(posedge clk_out) begin
    if (window && t_out_fall >= 0.0 && $realtime - t_out_fall < short_low) short_low = $realtime - t_out_fall;
    t_out_rise = $realtime;
    if (window && window_edges >= 0) begin
      if (window_edges == 0) t_first = $realtime;
      if (window_edges == 16) begin
        $display("Q %0.3f %0d %0d %0.4f %0.4f %0.5f", $realtime, pdiv_before, pdiv, short_high,
                 short_low, ($realtime - t_first) / 16.0);
        window = 1'b0;
      end
      window_edges++;
    end
  end
  always @(negedge clk_out) begin
    if (window && $realtime - t_out_rise < short_high) short_high = $realtime - t_out_rise;
    t_out_fall = $realtime;
  end

  // MONITORS
  // Design review S2: a coarse change while the ring runs, or within 5 ns of its stop or its start.
  int      s2_errors = 0, coarse_changes = 0, not_onehot = 0, pdiv_open = 0, oen_outside = 0;
  int      clk_outside = 0;
  realtime t_en_fall = -1.0e9, t_coarse = -1.0e9;
  always @(negedge dco_en) t_en_fall = $realtime;
  always @(coarse) if (released) begin
    coarse_changes++;
    if (dco_en === 1'b1 || $realtime - t_en_fall < 5.0) s2_errors++;
    t_coarse = $realtime;
  end
  always @(posedge dco_en) if ($realtime - t_coarse < 5.0) s2_errors++;
  always @(pdiv) if (released) begin
    if (!$onehot(pdiv)) not_onehot++;
    if (oen !== 1'b0 || gate_en !== 1'b0) pdiv_open++;
  end
  always @(posedge refclk) begin
    #0.5;
    if (oen === 1'b1 && dut.mode_q != dut.MODE_TRACK) oen_outside++;
  end
  always @(posedge clk_out) if (dut.mode_q != dut.MODE_TRACK) clk_outside++;

  // TRACE
  always @(dut.mode_q) if (released) begin
    #0.1;
    $display("M %0d %0.3f %0d %0d %0d %0d", cyc, $realtime, dut.mode_q, coarse, dut.u_integ.f1_q, trim);
  end
  always @(lock or lol or cal_fail or oen or pump_en or div_en or dco_en) if (released)
    $strobe("F %0.3f %0d %0d %0d %0d %0d %0d %0d", $realtime, lock, lol, cal_fail, oen, pump_en, div_en,
            dco_en);
  always @(posedge dco_en) if (dut.mode_q == dut.MODE_BAND)
    $display("P %0d %0.3f %0d %0d", cyc, $realtime, coarse, dut.u_integ.f1_q);
  always @(coarse or dut.u_integ.f1_q) if (released)
    $strobe("K %0.3f %0d %0d", $realtime, coarse, dut.u_integ.f1_q);
  real err;
  always @(posedge fb) if (div_en === 1'b1) begin
    err = ($realtime - t_ref_last) * 1.0e3;
    if (err > 0.5e3 * t_ref_ns) err = err - 1.0e3 * t_ref_ns;
    $display("E %0.3f %0.1f %0.2f %0d %0d %0d %0d %0d %0d", $realtime, err, (vp - vrep) * 1.0e3, lock, lol,
             dut.u_integ.f1_q, dut.u_integ.acc_q, dut.u_integ.gear_q, coarse);
  end

  // END
  task automatic finish(input string why);
    $display("END %0d %0.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %s", cyc, $realtime, lock, lol,
             cal_fail, dut.mode_q, coarse, dut.u_integ.f1_q, s2_errors, coarse_changes, not_onehot,
             pdiv_open, oen_outside, clk_outside, why);
    $finish;
  endtask
  always @(posedge refclk) if (released) begin
    if (cyc >= max_cycles) finish("cycles");
    if (end_after_lock >= 0 && lock_cyc >= 0 && cyc >= lock_cyc + end_after_lock) finish("after_lock");
  end
  initial begin
    #1;
    #(t_ref_ns * (max_cycles + 10) + ref_stop_ns);
    finish("time");
  end
endmodule
