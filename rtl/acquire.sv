`timescale 1ns/1ps
// Acquisition of ridpll: fine-1 from the counted frequency error, a divider restart, then late steers.
module acquire #(
  parameter int M         = ridpll_pkg::M,   // coarse bits
  parameter int F1        = ridpll_pkg::F1,  // fine-1 loads
  parameter int CW        = 10,              // fcount width
  // Fine-1 steps per count of the band search, times N^2: one count is f_ref / 8 = 3.125 MHz and a
  // fine-1 step is f^2 T_D2, so steps per count = 3.125 MHz / ((N f_ref)^2 T_D2) = 846 / N^2 with
  // the oscillator bench's T_D2 = 5.91 ps at tt. To be refitted with T_D2 at each corner.
  parameter int K_COUNT   = 846,
  parameter int REVERSALS = 4,               // reversals of late that end the acquisition
  parameter int LIMIT     = 256,             // cycles from the start before cal_fail
  parameter int MOVES     = 2,               // band moves allowed
  parameter int KICK      = 2,               // proportional term while steering, fine-1 steps
  parameter int F1W       = $clog2(F1 + 1)
) (
  input  logic               clk,            // refclk
  input  logic               rst_n,          // reference-domain reset
  input  logic               start,          // on the edge where the mode enters ACQUIRE
  input  logic               active,         // mode is ACQUIRE; otherwise idle
  input  logic               hold,           // lol: every register holds
  input  logic               late,           // detector decision (registered on refclk's falling edge)
  input  logic               fb_once,        // one fb edge in the last reference cycle (lockdet)
  input  logic [F1W-1:0]     f1_count,       // fine-1 loads engaged (integ)
  input  logic [M-1:0]       band,           // coarse code now
  input  logic signed [CW:0] error,          // band search: count at fine-1 middle less 8 N
  input  logic [5:0]         n,              // 16..32
  output logic               f1_load,
  output logic [F1W-1:0]     f1_value,
  output logic               band_load,
  output logic [M-1:0]       band_value,
  output logic               steer,          // integ's acquisition input: late moves fine-1
  output logic               ring_run,       // 0 asks the top to stop the ring
  output logic               div_run,        // 0 holds the swallow counter at its start
  output logic               pump_run,
  output logic               done,           // one cycle: fine-1 has phase lock, enter TRACK
  output logic               fail            // held: cal_fail
);
  localparam logic [F1W-1:0] F1MID = F1W'((F1 + 1) / 2);
  localparam logic [M-1:0]   TOP   = '1;
  localparam int             LW    = $clog2(LIMIT + 1);
  localparam int             RW    = $clog2(REVERSALS + 1);
  localparam int             MW    = $clog2(MOVES + 1);

  // The swallow counter restarts at the reference edge where div_run rises, so fb's first edge follows
  // ref's and late starts from a small phase error (design review S3). A band move stops the ring
  // around the coarse change (S2) and restarts the counter again.
  typedef enum logic [3:0] {
    S_IDLE, S_SET, S_RESTART, S_WAIT, S_STEER, S_MIRROR, S_STOP, S_MOVE, S_START, S_FAIL
  } state_t;

  state_t        state_q, state_d;
  logic [LW-1:0] cycles_q, cycles_d;   // cycles since the start, saturating
  logic [RW-1:0] rev_q, rev_d;         // reversals of late while steering
  logic [MW-1:0] moves_q, moves_d;
  logic          lp_q, lp_d;           // previous steering decision
  logic          armed_q, armed_d;     // lp_q holds one
  logic          slower_q, slower_d;   // direction of the band move
  logic [F1W-1:0] turn1_q, turn1_d;    // fine-1 at the last counted reversal
  logic [F1W-1:0] turn2_q, turn2_d;    //   and at the one before
  logic [F1W-1:0] hand_q, hand_d;      // the code TRACK starts from
  logic          kick_c, mirror_c, done_c;

  // FINE-1 FROM THE COUNT: middle + error * steps per count, rounded and clamped
  function automatic logic [7:0] gain(input logic [5:0] nn);   // steps per count in 1/16
    gain = '0;
    for (int k = 16; k <= 32; k++)
      if (nn == 6'(k)) gain = 8'((16 * K_COUNT + k * k / 2) / (k * k));
  endfunction

  logic signed [7:0]  err8;
  logic signed [17:0] product;
  logic signed [13:0] delta, f1_set;
  assign err8    = (error > 127) ? 8'sd127 : (error < -127) ? -8'sd127 : 8'(error);
  assign product = 18'(err8) * $signed({10'b0, gain(n)}) + 18'sd8;
  assign delta   = 14'(product >>> 4);
  assign f1_set  = delta + $signed(14'(F1MID));

  // STEERING
  logic pin_fast, pin_slow, reversal, at_end;
  assign pin_fast = (f1_count == '0) && late;                 // fine-1 spent, still slow
  assign pin_slow = (f1_count == F1W'(F1)) && !late;          // fine-1 full, still fast
  assign reversal = armed_q && (late != lp_q);
  assign at_end   = (pin_fast && band == '0) || (pin_slow && band == TOP);

  // HAND-OVER CODE
  // Steering one step a cycle, fine-1 runs a limit cycle about the right code, several steps each way
  // when the pump's clamp limits its damping (loop model), and each reversal of late comes at one of
  // its turns. TRACK starts from the centre of the last three turns, weighted 1, 2, 1, which also
  // cancels a swing that grows or shrinks steadily; the code at the last reversal is a turn itself.
  logic [F1W-1:0] centre;
  assign centre = F1W'(({2'b00, turn2_q} + {1'b0, turn1_q, 1'b0} + {2'b00, f1_count} + (F1W + 2)'(2)) >> 2);

  // PROPORTIONAL KICK
  // Steered by the sign alone, fine-1 integrates into the ring's phase, another integrator, and only
  // the pump damps the pair. At ff and low N the pump at its clamp holds less than one fine-1 step,
  // and the swing grew to ten steps each way (block models from reset, N = 17). So fine-1 also
  // carries a proportional term of KICK steps on the sign of late: at each counted reversal it jumps
  // 2 KICK steps beyond the cycle's own step. A cycle slip takes no kick. The term alternates from
  // turn to turn, so the 1, 2, 1 centre cancels it.
  logic signed [F1W+1:0] kicked;
  assign kicked = late ? $signed({2'b00, f1_count}) - (F1W + 2)'(2 * KICK + 1)
                       : $signed({2'b00, f1_count}) + (F1W + 2)'(2 * KICK + 1);

  // MIRROR CYCLE
  // The last reversal is seen a cycle after the phase crossed zero, and the ring has run that cycle
  // at the turn's code: its drift was the phase error that TRACK began with (up to 2.5 ns from
  // reset). One cycle at the turn mirrored 1.5 times about the centre takes that drift back and
  // centres what is left on zero, then the centre is loaded and TRACK begins.
  logic signed [F1W+2:0] offset, mirror;
  assign offset = $signed({3'b000, f1_count}) - $signed({3'b000, centre});
  assign mirror = $signed({3'b000, centre}) - offset - (offset >>> 1);

  function automatic logic [F1W-1:0] clamp(input logic signed [F1W+2:0] x);
    clamp = (x < 0) ? '0 : (x > (F1W + 3)'(F1)) ? F1W'(F1) : F1W'(x);
  endfunction

  always_comb begin
    state_d  = state_q;
    cycles_d = cycles_q;
    rev_d    = rev_q;
    moves_d  = moves_q;
    lp_d     = lp_q;
    armed_d  = armed_q;
    slower_d = slower_q;
    turn1_d  = turn1_q;
    turn2_d  = turn2_q;
    hand_d   = hand_q;
    kick_c   = 1'b0;
    mirror_c = 1'b0;
    done_c   = 1'b0;

    if (start) begin
      state_d  = S_SET;
      cycles_d = '0;
      moves_d  = '0;
    end else if (!active) begin
      state_d = S_IDLE;
    end else if (!hold) begin
      if (cycles_q != LW'(LIMIT)) cycles_d = cycles_q + 1'b1;
      case (state_q)
        S_SET, S_START: state_d = S_RESTART;
        S_RESTART:      state_d = S_WAIT;
        S_WAIT: begin
          state_d = S_STEER;
          rev_d   = '0;
          armed_d = 1'b0;
        end
        S_STEER: begin
          lp_d    = late;
          armed_d = 1'b1;
          if (cycles_q >= LW'(LIMIT - 1)) begin
            state_d = S_FAIL;
          end else if (pin_fast || pin_slow) begin
            if (moves_q == MW'(MOVES) || at_end) state_d = S_FAIL;
            else begin
              state_d  = S_STOP;
              moves_d  = moves_q + 1'b1;
              slower_d = pin_slow;
            end
          end else if (!fb_once) begin
            // A cycle slip flips late as a reversal would: the count starts again.
            rev_d = '0;
          end else if (reversal) begin
            turn1_d = f1_count;
            turn2_d = turn1_q;
            if (rev_q == RW'(REVERSALS - 1)) begin
              state_d  = S_MIRROR;
              hand_d   = centre;
              mirror_c = 1'b1;
            end else begin
              rev_d  = rev_q + 1'b1;
              kick_c = 1'b1;
            end
          end
        end
        S_MIRROR: begin
          state_d = S_IDLE;
          done_c  = 1'b1;
        end
        S_STOP: state_d = S_MOVE;
        S_MOVE: state_d = S_START;
        default: ;                                        // S_IDLE, S_FAIL hold
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q  <= S_IDLE;
      cycles_q <= '0;
      rev_q    <= '0;
      moves_q  <= '0;
      lp_q     <= 1'b0;
      armed_q  <= 1'b0;
      slower_q <= 1'b0;
      turn1_q  <= F1MID;
      turn2_q  <= F1MID;
      hand_q   <= F1MID;
    end else begin
      state_q  <= state_d;
      cycles_q <= cycles_d;
      rev_q    <= rev_d;
      moves_q  <= moves_d;
      lp_q     <= lp_d;
      armed_q  <= armed_d;
      slower_q <= slower_d;
      turn1_q  <= turn1_d;
      turn2_q  <= turn2_d;
      hand_q   <= hand_d;
    end
  end

  // OUTPUTS
  // One band toward the end that fine-1 reached, fine-1 back to its middle: one band step is about
  // 27 fine-1 steps at tt, so the same frequency lands near the middle of the neighbouring band.
  logic go;
  assign go         = active && !hold && !start;
  assign f1_load    = go && ((state_q == S_SET) || (state_q == S_MOVE) || kick_c || mirror_c || done_c);
  assign f1_value   = (state_q == S_MOVE) ? F1MID
                    : done_c ? hand_q
                    : mirror_c ? clamp(mirror)
                    : kick_c ? clamp((F1W + 3)'(kicked))
                    : (f1_set < 0) ? '0 : (f1_set > 14'(F1)) ? F1W'(F1) : F1W'(f1_set);
  assign band_load  = go && (state_q == S_MOVE);
  assign band_value = slower_q ? band + 1'b1 : band - 1'b1;
  assign steer      = go && (state_q == S_STEER);
  assign ring_run   = (state_q != S_STOP) && (state_q != S_MOVE);
  assign div_run    = (state_q == S_RESTART) || (state_q == S_WAIT) || (state_q == S_STEER)
                      || (state_q == S_MIRROR);
  assign pump_run   = (state_q == S_WAIT) || (state_q == S_STEER) || (state_q == S_MIRROR);
  assign done       = go && done_c;
  assign fail       = (state_q == S_FAIL);
endmodule
