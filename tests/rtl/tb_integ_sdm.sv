`timescale 1ns/1ps
// Unit bench of integ and sdm at their defaults (the IP's split, FB = 12, KI = 4, KI_START = 512).
// Prints one line per check, starting PASS or FAIL. Fixed seed.
module tb_integ_sdm;
  localparam int F1 = ridpll_pkg::F1, F2 = ridpll_pkg::F2, SH = ridpll_pkg::F1_IN_F2;
  localparam int RUN = ridpll_pkg::RUN, REOPEN = ridpll_pkg::REOPEN, SURGE = ridpll_pkg::SURGE;
  localparam int SPAN = ridpll_pkg::SPAN, KP = ridpll_pkg::KP, GT = 7 + SURGE;
  localparam int FB = 12, KI = 4, KIS = 512, G = 7, MID1 = (F1 + 1) / 2;
  localparam int AWD = 3 + FB;        // width of integ's acc_q
  localparam real LSB = 1.0 / (1 << FB);
  localparam int  NDRIFT = 32768;     // cycles of a 5-step drift

  logic refclk = 1'b0, dclk = 1'b0, rst_n = 1'b1;
  logic acq = 1'b0, trk = 1'b0, late = 1'b0;
  logic [F1-1:0] fine1;
  logic [2:0]    xfer_int;
  logic [FB-1:0] xfer_frac;
  logic          xfer_tog, f1_step, lol;
  logic [F2-1:0] fine2;
  real           dclk_half = 2.5;     // 200 MHz: f_dco = 800 MHz

  integ dut_i (
    .clk(refclk), .rst_n(rst_n), .acquire(acq), .track(trk), .late(late),
    .hold(1'b0), .clear(1'b0), .load(1'b0), .load_f1('0), .fine1(fine1), .f1_count(),
    .xfer_int(xfer_int), .xfer_frac(xfer_frac), .xfer_tog(xfer_tog), .f1_step(f1_step), .lol(lol));
  sdm dut_s (
    .dclk(dclk), .rst_n(rst_n), .xfer_int(xfer_int), .xfer_frac(xfer_frac), .xfer_tog(xfer_tog),
    .fine2(fine2));

  always #20 refclk = ~refclk;
  always #(dclk_half) dclk = ~dclk;

  int n_pass = 0, n_fail = 0;
  integer seed = 20261220;          // fixed seed of the detector-noise model
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  function automatic real accval();      // integ's accumulator in fine-2 LSBs
    return dut_i.acc_q * LSB;
  endfunction

  // One reference cycle: inputs change at the falling edge, as the top's late register does.
  task automatic cycle(input logic l);
    @(negedge refclk); late = l;
    @(posedge refclk); #1;
  endtask

  // Loop model: the fine code in fine-2 LSBs, with one fine-1 step worth r LSBs.
  function automatic real code(input real r);
    return dut_i.f1_q * r + accval();
  endfunction

  // The code the ring runs at: fine-1 as applied and fine-2 as sent to sdm, both carrying the
  // proportional term.
  function automatic real ring_code(input real r);
    return dut_i.out1_q * r + dut_i.xfer_q * LSB;
  endfunction

  // Frequency-domain bang-bang model: late when the ring's code is slower than the target, with noise.
  // Returns the number of fine1 steps and of direction reversals, and the largest code jump at a
  // hand-off beyond the move taken at that edge.
  task automatic track_run(input real r, input real t0, input real t1, input int ncyc,
                           input real noise, output int steps, output int reversals,
                           output real max_jump);
    real tgt, c_pre, c_post, nz, stp;
    int  dir, last_dir;
    steps = 0; reversals = 0; last_dir = 0; max_jump = 0.0;
    for (int k = 0; k < ncyc; k++) begin
      tgt = t0 + (t1 - t0) * k / ncyc;
      nz  = noise * ($random(seed) % 1001) / 1000.0;   // uniform in -noise..noise
      c_pre = code(r);
      dir = dut_i.f1_q;
      @(negedge refclk); late = (ring_code(r) + nz > tgt);
      #1 stp = (late ? -1.0 : 1.0) * dut_i.step * LSB;    // the signed step this edge takes
      @(posedge refclk); #1;
      c_post = code(r) - stp;                              // the jump beyond the step
      if (dut_i.f1_q != dir) begin
        steps++;
        dir = (dut_i.f1_q > dir) ? 1 : -1;
        if (last_dir != 0 && dir != last_dir) reversals++;
        last_dir = dir;
        if ((c_post - c_pre) > max_jump)  max_jump = c_post - c_pre;
        if ((c_pre - c_post) > max_jump)  max_jump = c_pre - c_post;
      end
    end
  endtask

  // Mean of fine2 (loads engaged) over n dclk cycles.
  task automatic fine2_mean(input int n, output real m);
    int sum;
    sum = 0;
    for (int k = 0; k < n; k++) begin
      @(posedge dclk); #0.1;
      sum += $countones(fine2);
    end
    m = real'(sum) / n;
  endtask

  // The code in fraction LSBs with a fine-1 step counted as F1_IN_F2: a hand-off leaves it unchanged.
  function automatic longint whole();
    return longint'(dut_i.f1_q) * (SH << FB) + longint'(dut_i.acc_q);
  endfunction

  // The applied code (fine-1 as applied and the holding register of the crossing), in the same units.
  function automatic longint applied();
    return longint'(dut_i.out1_q) * (SH << FB) + longint'(dut_i.xfer_q);
  endfunction

  // One TRACK decision; ok stays set while the integral moves by exactly the step want (0 for none),
  // the gear takes the step's size, and the applied code is the integral plus KP steps of the new
  // gear toward this decision.
  task automatic step_is(input logic l, input int want, inout bit ok);
    longint c;
    c = whole(); cycle(l);
    ok &= (whole() == c + (l ? -1 : 1) * longint'(want)) && (want == 0 || (KI << dut_i.gear_q) == want)
          && (applied() == whole() + (l ? -1 : 1) * longint'(KP) * (longint'(KI) << dut_i.gear_q));
  endtask

  initial begin
    int   f1_0, steps, rev, g;
    real  a0, jump, m, want, lo, hi, jmax;
    bit   ok;
    int   ints[5], fracs[5];
    real  rs[4];
    ints[0] = 0; ints[1] = 2;  ints[2] = 3;   ints[3] = 6;   ints[4] = 0;
    fracs[0] = 1; fracs[1] = 1365; fracs[2] = 2048; fracs[3] = 4095; fracs[4] = 0;
    // one fine-1 step in fine-2 LSBs: 5.19, 5.07, 6.86 at ss, tt, ff (osc bench), and 4.6 below
    rs[0] = 5.19; rs[1] = 5.07; rs[2] = 6.86; rs[3] = 4.6;

    // ------------------------------------------------ reset values
    #3; rst_n = 1'b0; #1;
    check(dut_i.f1_q == MID1 && $countones(fine1) == MID1 && fine1 == {{(F1 - MID1){1'b0}}, {MID1{1'b1}}},
          $sformatf("reset: fine1 at %0d loads, thermometer", MID1));
    check(fine2 == 7'b0000111 && lol == 1'b0, "reset: fine2 at 3 loads, lol low");
    repeat (3) @(posedge refclk);
    #7 rst_n = 1'b1;
    repeat (2) @(posedge refclk);

    // ------------------------------------------------ acquisition: one fine1 step a cycle
    acq = 1'b1;
    ok = 1;
    for (int k = 0; k < 3; k++) begin
      f1_0 = dut_i.f1_q; cycle(1'b1);
      ok &= (dut_i.f1_q == f1_0 - 1) && f1_step && ($countones(fine1) == dut_i.f1_q);
    end
    check(ok && dut_i.f1_q == MID1 - 3, "acquire: late removes one fine1 load a cycle");
    ok = 1;
    for (int k = 0; k < 4; k++) begin
      f1_0 = dut_i.f1_q; cycle(1'b0);
      ok &= (dut_i.f1_q == f1_0 + 1) && ($countones(fine1) == dut_i.f1_q);
    end
    check(ok && dut_i.f1_q == MID1 + 1, "acquire: early adds one fine1 load a cycle");
    ok = 1;
    for (int k = 0; k < MID1 + 10; k++) begin
      cycle(1'b1);
      ok &= ($countones(fine2) == 3) && (xfer_int == 3) && (xfer_frac == 0);
    end
    check(ok && dut_i.f1_q == 0 && fine1 == '0 && !lol, "acquire: fine1 stops at 0 loads, fine2 held at 3, no lol");
    repeat (F1 + 10) cycle(1'b0);
    check(dut_i.f1_q == F1 && fine1 == '1 && !lol, $sformatf("acquire: fine1 stops at %0d loads", F1));

    // ------------------------------------------------ tracking: the gear of the integral step
    acq = 1'b0;
    cycle(1'b1);
    dut_i.f1_q = 6'(MID1);
    dut_i.acc_q = AWD'(3 << FB);
    repeat (2) cycle(1'b0);     // settles fine1_q, hold mode: nothing moves; last sample early
    check(dut_i.f1_q == MID1 && $countones(fine1) == MID1 && dut_i.acc_q == (3 << FB) && dut_i.gear_q == G,
          "hold: preset fine1 and acc stay put, gear at KI_START outside TRACK");
    trk = 1'b1;
    ok = 1;
    step_is(1'b1, KIS, ok);     // differs from the last sample outside TRACK: not a reversal
    check(ok && dut_i.f1_q == MID1,
          "gear: first TRACK step is KI_START (2^-3 LSB), applied with a proportional term of KP steps");
    ok = 1;
    for (int k = 2; k < RUN; k++) step_is(1'b1, KIS, ok);
    check(ok && dut_i.gear_q == G && !dut_i.step_high,
          $sformatf("gear: %0d equal decisions at KI_START keep the step", RUN - 1));
    ok = 1;
    for (int k = 1; k <= SURGE; k++) begin
      step_is(1'b1, KIS << k, ok);
      ok &= dut_i.step_high;
    end
    check(ok && dut_i.gear_q == GT,
          $sformatf("gear: the %0dth equal decision surges, the step doubling on each one up to 2 LSBs", RUN));
    ok = 1;
    for (int k = 0; k < SPAN; k++) step_is(1'b1, KIS << SURGE, ok);
    for (int k = 0; k < 3; k++) step_is(1'b1, 0, ok);
    check(ok && dut_i.gear_q == GT,
          $sformatf("gear: %0d more steps at the top, then the proportional term alone", SPAN));
    ok = 1;
    for (int k = 1; k <= GT; k++) step_is(!k[0], KI << (GT - k), ok);   // early, late, early, ...
    check(ok && dut_i.gear_q == 0 && !dut_i.step_high,
          $sformatf("gear: each reversal of late halves the step, the top to KI in %0d reversals", GT));
    ok = 1;
    for (int k = 0; k < 20; k++) step_is(k[0], KI, ok);
    check(ok && dut_i.gear_q == 0, "gear: floor at KI over 20 more reversals");

    // from KI, the run's RUN-th decision reopens the step to KI_START / 2^REOPEN and surges
    ok = 1;
    for (int j = 2; j < RUN; j++) step_is(1'b1, KI, ok);   // the last reversal (late) was decision 1
    step_is(1'b1, KIS >> REOPEN, ok);
    check(ok && !dut_i.step_high && dut_i.surge_q,
          $sformatf("gear: a run of %0d equal decisions at KI reopens the step to KI_START / %0d at once",
                    RUN, 1 << REOPEN));
    ok = 1;
    for (int k = 1; k <= REOPEN + 1; k++) step_is(1'b1, (KIS >> REOPEN) << k, ok);
    check(ok && dut_i.step_high && dut_i.gear_q == G + 1, "gear: the surge doubles on, step_high above KI_START");
    // a reversal halves and ends the surge; a run of RUN - 1 then keeps the step
    ok = 1;
    step_is(1'b0, KIS, ok);
    for (int j = 2; j < RUN; j++) step_is(1'b0, KIS, ok);
    check(ok && dut_i.gear_q == G && !dut_i.surge_q,
          $sformatf("gear: a reversal halves and ends the surge; %0d equal decisions keep the step", RUN - 1));

    dut_i.gear_q = '0; dut_i.acc_q = AWD'(3 << FB); dut_i.f1_q = 6'(MID1);
    ok = 1;
    step_is(1'b1, KI, ok); step_is(1'b1, KI, ok);
    check(ok && dut_i.f1_q == MID1, "track: late subtracts KI");
    ok = 1;
    step_is(1'b0, KI, ok); step_is(1'b0, KI, ok); step_is(1'b0, KI, ok);
    check(ok && dut_i.f1_q == MID1, "track: early adds KI");
    repeat (8) @(posedge dclk); #0.1;
    check(dut_s.int_q == dut_i.xfer_q[AWD-1:FB] && dut_s.frac_q == dut_i.xfer_q[FB-1:0],
          "crossing: sdm holds the applied fine-2 code 8 dclk cycles later");
    trk = 1'b0; cycle(1'b0);
    check(dut_i.gear_q == G && dut_i.run_q == 0 && !dut_i.surge_q && dut_i.spent_q == 0,
          "gear: back at KI_START on leaving TRACK, run and surge cleared");
    trk = 1'b1;
    ok = 1;
    step_is(1'b0, KIS, ok); step_is(1'b1, KIS / 2, ok);
    check(ok, "gear: restarts at KI_START on the next entry to TRACK, halves at its first reversal");
    dut_i.gear_q = 4'd0;               // between edges, in TRACK
    ok = 1;
    step_is(1'b1, KI, ok);
    check(ok, "gear: preset u_integ.gear_q = 0 tracks at KI at once");

    // ------------------------------------------------ hand-off at fine2's ends: fine1 steps once,
    // acc shifts by F1_IN_F2; then alternating late and early steps fine1 no more
    trk = 1'b0; cycle(1'b0);
    dut_i.f1_q = 6'(MID1);
    dut_i.acc_q = AWD'(KIS / 2);  // half a step: the next late underflows
    trk = 1'b1;
    ok = 1;
    step_is(1'b1, KIS, ok);
    check(ok && dut_i.f1_q == MID1 - 1 && accval() == SH + (KIS / 2 - KIS) * LSB,
          $sformatf("hand-off low at KI_START: fine1 -1, acc shifted up by F1_IN_F2 = %0d", SH));
    ok = 1;
    for (int k = 0; k < 60; k++) begin cycle(k % 2); ok &= (dut_i.f1_q == MID1 - 1); end
    check(ok && dut_i.gear_q == 0, "hand-off low: alternating late and early after it steps fine1 no more");
    trk = 1'b0; cycle(1'b0);
    dut_i.acc_q = AWD'((F2 << FB) - KIS / 2);  // 6.94 LSB: the next early overflows
    trk = 1'b1;
    ok = 1;
    step_is(1'b0, KIS, ok);
    check(ok && dut_i.f1_q == MID1 && accval() == F2 - SH + (KIS / 2) * LSB,
          $sformatf("hand-off high at KI_START: fine1 +1, acc shifted down by F1_IN_F2 = %0d", SH));
    ok = 1;
    for (int k = 0; k < 60; k++) begin cycle(~k[0]); ok &= (dut_i.f1_q == MID1); end
    check(ok && dut_i.gear_q == 0, "hand-off high: alternating early and late after it steps fine1 no more");
    // the same at the tracking step: gear preset to KI
    trk = 1'b0; cycle(1'b0);
    dut_i.acc_q = AWD'(KI / 2);
    trk = 1'b1; dut_i.gear_q = 4'd0;
    ok = 1;
    step_is(1'b1, KI, ok);
    check(ok && dut_i.f1_q == MID1 - 1 && accval() == SH + (KI / 2 - KI) * LSB,
          "hand-off low at KI: fine1 -1, acc shifted up by F1_IN_F2");
    ok = 1;
    for (int k = 0; k < 60; k++) begin cycle(k % 2); ok &= (dut_i.f1_q == MID1 - 1); end
    check(ok, "hand-off low at KI: alternating late and early after it steps fine1 no more");
    trk = 1'b0; cycle(1'b0);
    dut_i.acc_q = AWD'((F2 << FB) - KI / 2);
    trk = 1'b1; dut_i.gear_q = 4'd0;
    ok = 1;
    step_is(1'b0, KI, ok);
    check(ok && dut_i.f1_q == MID1 && accval() == F2 - SH + (KI / 2) * LSB,
          "hand-off high at KI: fine1 +1, acc shifted down by F1_IN_F2");
    ok = 1;
    for (int k = 0; k < 60; k++) begin cycle(~k[0]); ok &= (dut_i.f1_q == MID1); end
    check(ok, "hand-off high at KI: alternating early and late after it steps fine1 no more");

    // ------------------------------------------------ drifting target over several fine1 steps (R8)
    // r = real size of one fine1 step in fine-2 LSBs (F1_IN_F2 is its nearest whole value). The
    // target moves 5 r LSBs in NDRIFT cycles: 0.7..1.1 KI a cycle, which the reopening gear follows.
    dclk_half = 20.0;                  // sdm is not observed here: a slow dclk saves simulation time
    begin
      foreach (rs[i]) begin
        // acc (range 7 LSB) absorbs the rest of the drift: the step count lies in (5 r - 7) / r ..
        // (5 r + 7) / r; beyond the step of that edge the code jumps by |r - F1_IN_F2| at a hand-off.
        lo = $ceil((5.0 * rs[i] - 7.0) / rs[i]);
        hi = $floor((5.0 * rs[i] + 7.0) / rs[i]);
        jmax = ((rs[i] > SH) ? rs[i] - SH : SH - rs[i]) + 1e-6;
        for (int d = 0; d < 2; d++) begin
          trk = 1'b0; cycle(1'b0);
          dut_i.f1_q = 6'(MID1); dut_i.acc_q = AWD'(3 << FB);
          trk = 1'b1;
          a0 = code(rs[i]);
          track_run(rs[i], a0, d ? a0 + 5.0 * rs[i] : a0 - 5.0 * rs[i], NDRIFT, 0.5, steps, rev, jump);
          check(steps >= lo && steps <= hi && rev == 0 && jump <= jmax && !lol,
                $sformatf("drift %s 5 fine1 steps, r %.2f: %0d steps, %0d reversals, jump %.3f LSB",
                          d ? "up," : "down,", rs[i], steps, rev, jump));
        end
        // Target parked where a hand-off just happened, with noise of +/- 1 LSB: at most one step.
        trk = 1'b0; cycle(1'b0);
        dut_i.f1_q = 6'(MID1); dut_i.acc_q = AWD'(KIS);
        trk = 1'b1;
        a0 = code(rs[i]);
        track_run(rs[i], a0 - 0.1, a0 - 0.1, 4000, 1.0, steps, rev, jump);
        check(steps <= 1 && rev == 0 && !lol,
              $sformatf("target parked at fine2's end, r %.2f, noise 1 LSB: %0d steps in 4000 cycles", rs[i], steps));
      end
    end

    // ------------------------------------------------ fine1 at its end while tracking: lol, codes hold
    trk = 1'b0; cycle(1'b0);
    dut_i.f1_q = 6'd0; dut_i.acc_q = AWD'(KIS / 2);
    trk = 1'b1;
    cycle(1'b1);
    check(lol && dut_i.f1_q == 0 && dut_i.acc_q == KIS / 2, "fine1 at 0, late: lol rises, codes hold");
    ok = 1;
    for (int k = 0; k < 20; k++) begin cycle(k % 3 == 0); ok &= lol && dut_i.f1_q == 0 && dut_i.acc_q == KIS / 2; end
    check(ok, "after lol: codes stay held, lol stays high");
    trk = 1'b0;
    rst_n = 1'b0; #1;
    check(!lol && dut_i.f1_q == MID1, "reset clears lol");
    @(posedge refclk); #7 rst_n = 1'b1;
    repeat (2) @(posedge refclk);
    #1;
    dut_i.f1_q = 6'(F1); dut_i.acc_q = AWD'((F2 << FB) - KIS / 2);
    trk = 1'b1;
    cycle(1'b0);
    check(lol && dut_i.f1_q == F1 && dut_i.acc_q == (F2 << FB) - KIS / 2,
          $sformatf("fine1 at %0d, early: lol rises, codes hold", F1));
    trk = 1'b0;
    rst_n = 1'b0; @(posedge refclk); #7 rst_n = 1'b1;
    repeat (2) @(posedge refclk);

    // ------------------------------------------------ mean of fine2 = int + fraction (first-order sigma-delta)
    foreach (ints[i]) begin
      for (int h = 0; h < 2; h++) begin
        dclk_half = h ? 5.0 : 2.5;     // dclk 200 MHz (800 MHz DCO) and 100 MHz (400 MHz DCO)
        @(negedge refclk);
        dut_i.acc_q = AWD'((ints[i] << FB) + fracs[i]);
        repeat (2) @(posedge refclk);
        repeat (4) @(posedge dclk);
        want = ints[i] + fracs[i] * LSB;
        fine2_mean(2560, m);
        check(m >= want - 1.0 / 2560 - 1e-9 && m <= want + 1.0 / 2560 + 1e-9,
              $sformatf("sigma-delta mean over 2560 dclk at %0.0f MHz: %.5f for %.5f", 500.0 / dclk_half, m, want));
      end
    end

    $display("integ_sdm: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end
endmodule
