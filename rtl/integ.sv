`timescale 1ns/1ps
// integ: the digital integral path of ridpll (reference domain).
//
// The fine code of the DCO is c = fine1 + (int + frac) / F1_IN_F2 in fine-1 steps, more load = slower.
// ACQUIRE: fine1 moves one thermometer step a reference cycle, toward fewer loads (faster) when the
//   feedback is late, toward more loads when it is early; fine2 is held at MID (acc = MID.0).
// TRACK: fine1 is frozen; acc = int.frac (fine-2 LSBs) moves by -step (late) or +step (early) fraction
//   LSBs a cycle, and sdm dithers fine2 between int and int + 1 with the fraction's duty. int is held in
//   0..F2-1, so that int + dither <= F2. When acc would leave [0, F2) fine1 steps once toward that end
//   and acc shifts back by F1_IN_F2 whole LSBs, the nearest whole fine-2 equivalent of one fine-1 step
//   (Locking technique, architecture). With F1_IN_F2 <= (F2 - 1) / 2 the shift lands at least F1_IN_F2
//   LSBs inside the far end, so a hand-off is never undone by the next one (design review R8).
//   If fine1 would step past its own end, lol rises (sticky until reset) and every code holds.
// Any other mode: fine1 and acc hold (a bench wrapper may preset them).
//
// Gear of the integral step (loop model, "Model: an integral step of 1/16 LSB wanders 21 ps rms"):
// step = KI << gear_q fraction LSBs, a power of two times KI. Outside TRACK gear_q is held at G, so
// every entry to TRACK starts at KI_START = KI << G (2^-4 LSB by default: it removes a 2-LSB
// frequency error in 32 cycles). In TRACK a reversal of late (a sample that differs from the previous
// TRACK sample; the first TRACK sample has none to differ from) halves the step, down to KI (2^-10 LSB
// by default: its bang-bang limit cycle is 0.2..0.3 ps rms against the 1.2 ps budget). The step that
// a reversal decides is already the halved one (a bisection of the frequency error). A run of equal
// samples (the phase still running one way) keeps the step. The worst case needs G = log2(KI_START/KI)
// reversals to reach KI: 6 at the defaults (256 -> 128 -> 64 -> 32 -> 16 -> 8 -> 4). ki_settled
// (step == KI) goes to lockdet, which counts no quiet cycle, so lock can't rise, before it.
// The gear does not reopen in TRACK (a hand-off of fine2 leaves it as it is); lol holds it.
//
// The value crosses to sdm (dclk domain) by a toggle handshake: xfer_q is loaded, and xfer_tog flips,
// at a reference edge where the new acc differs from the one last sent. xfer_q is then stable for at
// least one reference period (40 ns); sdm takes it 2..3 dclk cycles after the toggle, which is inside
// that period for dclk >= 75 MHz (f_dco >= 300 MHz). acc changes every cycle only in TRACK, where
// f_dco = N * 25 MHz >= 400 MHz (dclk >= 100 MHz, 30 ns); in every other mode xfer_q stops changing.
module integ #(
  parameter int F1       = 15,  // fine-1 loads (thermometer bits)
  parameter int F2       = 7,   // fine-2 loads; fine2 = int + dither in 0..F2
  parameter int FB       = 12,  // fraction bits of the accumulator (>= 6)
  parameter int KI       = 4,   // tracking integral step, fraction LSBs (4 / 2^12 = 2^-10 fine-2 LSB)
  parameter int KI_START = 1 << (FB - 4),  // step at TRACK's entry (2^-4 LSB); KI times a power of two
  parameter int F1_IN_F2 = 2,   // one fine-1 step in whole fine-2 LSBs (nearest), <= (F2 - 1) / 2
  parameter int F1W      = $clog2(F1 + 1),  // width of the fine-1 count 0..F1
  parameter int IW       = $clog2(F2)       // width of int 0..F2-1
) (
  input  logic              clk,       // refclk
  input  logic              rst_n,     // reference-domain reset (asynchronous assert, synchronised release)
  input  logic              acq,       // mode is ACQUIRE
  input  logic              trk,       // mode is TRACK
  input  logic              late,      // detector output, already registered on refclk's falling edge
  output logic [F1-1:0]     fine1,     // registered thermometer of f1_q
  output logic [IW-1:0]     xfer_int,  // holding register toward sdm: integer part
  output logic [FB-1:0]     xfer_frac, //   and fraction
  output logic              xfer_tog,  // flips when the holding register is loaded
  output logic              f1_step,   // fine1 changed at the last edge (for lockdet)
  output logic              ki_settled,// the step has geared down to KI (for lockdet)
  output logic              lol        // fine1 would have stepped past an end in TRACK (sticky)
);
  localparam int MID  = (F2 - 1) / 2;    // fine2 position held in acquisition (3 of 0..7)
  localparam int F1C  = (F1 + 1) / 2;    // fine-1 loads engaged after reset (8 of 15)
  localparam int AW   = IW + FB + 2;     // signed width that holds acc +/- step without wrapping
  localparam logic signed [AW-1:0] TOP   = AW'(F2) <<< FB;        // acc must stay below F2.0
  localparam logic signed [AW-1:0] SHIFT = AW'(F1_IN_F2) <<< FB;  // hand-off shift
  localparam logic signed [AW-1:0] STEP  = AW'(KI);                // tracking step
  localparam int G    = $clog2(KI_START / KI);   // halvings from KI_START to KI (6 at the defaults)
  localparam int GW   = (G > 0) ? $clog2(G + 1) : 1;   // width of the gear count 0..G
  localparam logic [IW+FB-1:0]     ACQ_ACC = (IW + FB)'(MID) << FB; // MID.0

  // Parameter sanity: elaboration fails rather than building a loop that can ping-pong or wrap.
  if (F1_IN_F2 < 1 || 2 * F1_IN_F2 > F2 - 1) begin : g_bad_shift
    $error("integ: F1_IN_F2 must lie in 1..(F2-1)/2");
  end
  if (FB < 6 || KI < 1 || KI >= (1 << FB)) begin : g_bad_step
    $error("integ: need FB >= 6 and 1 <= KI < 2^FB");
  end
  if (KI_START < KI || KI_START >= (1 << FB) || (KI << G) != KI_START) begin : g_bad_gear
    $error("integ: KI_START must be KI times a power of two, below 2^FB (one fine-2 LSB)");
  end

  logic [F1W-1:0]    f1_q, f1_d;     // fine-1 loads engaged, 0..F1 (preset name u_integ.f1_q)
  logic [IW+FB-1:0]  acc_q, acc_d;   // int.frac in fine-2 LSBs (preset name u_integ.acc_q)
  logic              lol_q, lol_d;   // sticky loss of lock
  logic [F1-1:0]     fine1_q;        // registered fine-1 thermometer
  logic [IW+FB-1:0]  xfer_q;         // holding register of the crossing
  logic              tog_q, step_q;
  logic [GW-1:0]     gear_q, gear_d; // step = KI << gear_q; G at TRACK's entry (preset name u_integ.gear_q)
  logic              lp_q, lp_d;     // previous TRACK sample of late
  logic              armed_q, armed_d; // lp_q holds a TRACK sample (cleared outside TRACK)
  logic signed [AW-1:0] step, sum;

  always_comb begin
    f1_d  = f1_q;
    acc_d = acc_q;
    lol_d = lol_q;
    gear_d  = gear_q;
    lp_d    = lp_q;
    armed_d = armed_q;
    if (!trk) begin                                       // every entry to TRACK starts at KI_START
      gear_d  = GW'(G);
      armed_d = 1'b0;
    end else if (!lol_q) begin
      lp_d    = late;
      armed_d = 1'b1;
      if (armed_q && late != lp_q && gear_q != '0) gear_d = gear_q - 1'b1;  // reversal: halve
    end
    step = STEP <<< gear_d;                               // a shift: KI times a power of two
    sum  = $signed({2'b00, acc_q}) + (late ? -step : step);
    if (acq && !lol_q) begin
      acc_d = ACQ_ACC;
      if (late) begin
        if (f1_q != '0) f1_d = f1_q - 1'b1;              // fewer loads: faster
      end else begin
        if (f1_q != F1W'(F1)) f1_d = f1_q + 1'b1;        // more loads: slower
      end
    end else if (trk && !lol_q) begin
      if (sum < 0) begin                                  // below fine2 = 0: needs faster
        if (f1_q == '0) lol_d = 1'b1;                     // fine1 already at its end: hold
        else begin
          f1_d  = f1_q - 1'b1;
          acc_d = (IW + FB)'(sum + SHIFT);
        end
      end else if (sum >= TOP) begin                      // above fine2 = F2: needs slower
        if (f1_q == F1W'(F1)) lol_d = 1'b1;
        else begin
          f1_d  = f1_q + 1'b1;
          acc_d = (IW + FB)'(sum - SHIFT);
        end
      end else begin
        acc_d = (IW + FB)'(sum);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      f1_q    <= F1W'(F1C);
      acc_q   <= ACQ_ACC;
      lol_q   <= 1'b0;
      fine1_q <= therm(F1W'(F1C));
      xfer_q  <= ACQ_ACC;
      tog_q   <= 1'b0;
      step_q  <= 1'b0;
      gear_q  <= GW'(G);
      lp_q    <= 1'b0;
      armed_q <= 1'b0;
    end else begin
      f1_q    <= f1_d;
      acc_q   <= acc_d;
      lol_q   <= lol_d;
      fine1_q <= therm(f1_d);        // registered thermometer: no decode glitch reaches the DCO
      step_q  <= (f1_d != f1_q);
      gear_q  <= gear_d;
      lp_q    <= lp_d;
      armed_q <= armed_d;
      if (acc_d != xfer_q) begin     // send only a changed value (a preset acc is sent too)
        xfer_q <= acc_d;
        tog_q  <= ~tog_q;
      end
    end
  end

  function automatic logic [F1-1:0] therm(input logic [F1W-1:0] n);
    for (int i = 0; i < F1; i++) therm[i] = (F1W'(i) < n);
  endfunction

  assign fine1     = fine1_q;
  assign xfer_int  = xfer_q[IW+FB-1:FB];
  assign xfer_frac = xfer_q[FB-1:0];
  assign xfer_tog  = tog_q;
  assign f1_step   = step_q;
  assign ki_settled = (gear_q == '0);
  assign lol       = lol_q;
endmodule
