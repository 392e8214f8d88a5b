`timescale 1ns/1ps
// Band search of ridpll: binary search of the coarse code on dclk, each probe counted short first.
module band_search #(
  parameter int M      = ridpll_pkg::M,   // coarse bits
  parameter int F1     = ridpll_pkg::F1,  // fine-1 loads
  parameter int CW     = 10,              // fcount width
  parameter int WINDOW = 32,              // reference cycles of a full count
  parameter int SHORT  = 4,               // reference cycles of a probe's first count
  parameter int F1W    = $clog2(F1 + 1)
) (
  input  logic                clk,        // refclk
  input  logic                rst_n,      // reference-domain reset
  input  logic                start,      // a new search, on the edge where the mode enters BAND
  input  logic                active,     // mode is BAND; otherwise the search is idle
  input  logic                hold,       // lol: every register holds
  input  logic [CW-1:0]       target,     // 8 N: dclk = f_dco / 4 over WINDOW cycles of f_ref
  input  logic [CW-1:0]       count,      // fcount
  output logic                gate,       // to fcount, registered
  output logic                ring_run,   // 0 asks the top to stop the ring
  output logic                band_load,  // load band_value into the coarse code at this edge
  output logic [M-1:0]        band_value,
  output logic                f1_load,    // load f1_value into fine-1 (fine-2 to its middle)
  output logic [F1W-1:0]      f1_value,
  output logic                done,       // the placed band is loaded and the ring runs
  output logic                fail,       // the target is out of reach (held)
  output logic signed [CW:0]  error       // full count of the placed band at fine-1 middle, less target
);
  localparam logic [M-1:0]   TOP    = '1;                  // slowest band
  localparam logic [F1W-1:0] F1MID  = F1W'((F1 + 1) / 2);  // integ's reset position
  localparam int             TW     = $clog2(WINDOW);
  localparam int             RATIO  = WINDOW / SHORT;
  // A full count stays below 2^CW: about 530 at band 0, fine-1 0 at ff, 512 for a ring twice the
  // target at N = 32. A short count scaled by RATIO is kept RATIO times wider, so no value wraps.
  localparam int             VW     = CW + $clog2(RATIO);
  // A short count times RATIO lies within RATIO of what the full window counts, and a full count
  // within one of the ring's true figure, so a short value decides only beyond RATIO + 1.
  localparam int             UNSURE = RATIO + 1;

  // PARAMETER CHECKS
  if (SHORT < 1 || SHORT > WINDOW || WINDOW % SHORT != 0) begin : g_bad_short
    $error("band_search: SHORT must divide WINDOW");
  end

  // A probe stops the ring, loads the band and fine-1 one cycle later, restarts the ring a cycle
  // after that (design review S2: a coarse change in a running ring can inject edges), opens the gate
  // a cycle later, and reads the count two cycles after closing it. The first count runs SHORT
  // cycles, 10 in all at 4; only a count too near the target to decide is followed at once, with the
  // ring running, by a full one of WINDOW cycles (34 more).
  typedef enum logic [2:0] {
    S_IDLE, S_STOP, S_SET, S_START, S_OPEN, S_COUNT, S_CLOSE, S_FAIL
  } state_t;

  // What the probe is for: the binary search, the end cases (design review R6), a full count of a
  // bracket, then placing.
  typedef enum logic [2:0] {
    P_SEARCH, P_FAST_MID, P_FAST_END, P_SLOW_END, P_REFINE, P_PLACE
  } phase_t;

  typedef enum logic [1:0] {FINE_MID, FINE_FAST, FINE_SLOW} fine_t;

  state_t               state_q, state_d;
  phase_t               phase_q, phase_d;
  fine_t                fine_q, fine_d;
  logic [$clog2(M)-1:0] bit_q, bit_d;       // bit under trial
  logic [M-1:0]         base_q, base_d;     // bits kept so far
  logic [M-1:0]         probe_q, probe_d;   // band of this probe
  logic [TW-1:0]        timer_q, timer_d;
  logic                 gate_q, gate_d;
  logic                 full_q, full_d;     // this count runs the full window
  logic [CW-1:0]        first_q, first_d;   // count at the gate's opening
  logic [VW-1:0]        fast_q, fast_d;     // count of the slowest band found at or above target
  logic [VW-1:0]        slow_q, slow_d;     // count of the fastest band found below target
  logic                 fast_full_q, fast_full_d, slow_full_q, slow_full_d;
  logic                 any_fast_q, any_fast_d, any_slow_q, any_slow_d;
  logic signed [CW:0]   error_q, error_d;

  // THIS PROBE'S COUNT
  // sure: a full count, or a short one far enough from the target to give the same decision
  logic [CW-1:0]      measured;
  logic [VW-1:0]      value;
  logic signed [VW:0] above;
  logic               sure, reached;
  assign measured = count - first_q;
  assign value    = full_q ? VW'(measured) : VW'(measured) * VW'(RATIO);
  assign above    = $signed({1'b0, value}) - $signed((VW + 1)'(target));
  assign sure     = full_q || (above >= (VW + 1)'(UNSURE)) || (above <= -(VW + 1)'(UNSURE));
  assign reached  = (above >= 0);

  // PLACING
  // The nearer bracket is placed once its own count is a full one, which gives ACQUIRE its fine-1.
  // A bracket decided on a short count is counted in full when it looks the nearer, or when the
  // short counts leave the nearer in doubt: the placing is the one that full counts of both give.
  logic               decide;
  logic signed [VW:0] e_fast, e_slow, u_fast, u_slow;
  logic               near_fast, near_sure, near_full;

  always_comb begin
    state_d     = state_q;
    phase_d     = phase_q;
    fine_d      = fine_q;
    bit_d       = bit_q;
    base_d      = base_q;
    probe_d     = probe_q;
    timer_d     = timer_q;
    gate_d      = gate_q;
    full_d      = full_q;
    first_d     = first_q;
    fast_d      = fast_q;
    slow_d      = slow_q;
    fast_full_d = fast_full_q;
    slow_full_d = slow_full_q;
    any_fast_d  = any_fast_q;
    any_slow_d  = any_slow_q;
    error_d     = error_q;
    decide      = 1'b0;

    if (start) begin
      state_d    = S_STOP;
      phase_d    = P_SEARCH;
      fine_d     = FINE_MID;
      bit_d      = $clog2(M)'(M - 1);
      base_d     = '0;
      probe_d    = M'(1) << (M - 1);
      gate_d     = 1'b0;
      any_fast_d = 1'b0;
      any_slow_d = 1'b0;
    end else if (!active) begin
      state_d = S_IDLE;
      gate_d  = 1'b0;
    end else if (!hold) begin
      case (state_q)
        S_STOP:  state_d = S_SET;
        S_SET:   state_d = S_START;
        S_START: begin
          if (phase_q == P_PLACE) state_d = S_IDLE;
          else                    state_d = S_OPEN;
        end
        S_OPEN: begin
          state_d = S_COUNT;
          first_d = count;
          gate_d  = 1'b1;
          timer_d = '0;
          full_d  = (phase_q == P_REFINE);
        end
        S_COUNT: begin
          if (timer_q == TW'((full_q ? WINDOW : SHORT) - 1)) begin
            state_d = S_CLOSE;
            gate_d  = 1'b0;
            timer_d = '0;
          end else begin
            timer_d = timer_q + 1'b1;
          end
        end
        S_CLOSE: begin
          if (timer_q != TW'(1)) begin
            timer_d = timer_q + 1'b1;
          end else if (!sure) begin
            // Too near to decide: a full count at once, the ring still running at the same codes.
            // The gate has been closed two cycles, so the count is still and can be taken as the start.
            state_d = S_COUNT;
            first_d = count;
            gate_d  = 1'b1;
            timer_d = '0;
            full_d  = 1'b1;
          end else begin
            state_d = S_STOP;
            case (phase_q)
              // Successive approximation: keep the bit if the probe still reaches the target. After
              // the last bit, base is the slowest band that reaches it, and both bracketing bands
              // have been counted unless the target lies beyond an end.
              P_SEARCH: begin
                if (reached) begin
                  base_d      = probe_q;
                  fast_d      = value;
                  fast_full_d = full_q;
                  any_fast_d  = 1'b1;
                end else begin
                  slow_d      = value;
                  slow_full_d = full_q;
                  any_slow_d  = 1'b1;
                end
                if (bit_q != '0) begin
                  bit_d   = bit_q - 1'b1;
                  probe_d = base_d | (M'(1) << (bit_q - 1'b1));
                end else if (!any_fast_d) begin           // even band 1 is slow: count band 0
                  phase_d = P_FAST_MID;
                  probe_d = '0;
                end else if (!any_slow_d) begin           // even the slowest band is fast
                  phase_d = P_SLOW_END;
                  probe_d = TOP;
                  fine_d  = FINE_SLOW;
                end else begin
                  decide = 1'b1;
                end
              end
              // Band 0 at fine-1 middle: it brackets the target with band 1, or band 0 is judged at
              // its fastest.
              P_FAST_MID: begin
                fast_d      = value;                      // band 0 at the middle, for ACQUIRE
                fast_full_d = full_q;
                if (reached) begin
                  any_fast_d = 1'b1;
                  decide     = 1'b1;
                end else begin
                  phase_d = P_FAST_END;
                  fine_d  = FINE_FAST;
                end
              end
              // An end band at its extreme fine-1 code: placed if the target lies within its reach.
              P_FAST_END: begin
                if (reached) begin
                  any_slow_d = 1'b0;                      // band 0 alone
                  decide     = 1'b1;
                end else begin
                  state_d = S_FAIL;
                end
              end
              P_SLOW_END: begin
                if (above <= 0) decide  = 1'b1;
                else            state_d = S_FAIL;
              end
              P_REFINE: begin
                if (probe_q == base_q) begin
                  fast_d      = value;
                  fast_full_d = 1'b1;
                end else begin
                  slow_d      = value;
                  slow_full_d = 1'b1;
                end
                decide = 1'b1;
              end
              default: state_d = S_FAIL;
            endcase
          end
        end
        default: ;                                        // S_IDLE, S_FAIL hold
      endcase
    end

    // PLACE OR COUNT A BRACKET IN FULL
    e_fast    = $signed({1'b0, fast_d}) - $signed((VW + 1)'(target));
    e_slow    = $signed((VW + 1)'(target)) - $signed({1'b0, slow_d});
    u_fast    = fast_full_d ? '0 : (VW + 1)'(UNSURE);
    u_slow    = slow_full_d ? '0 : (VW + 1)'(UNSURE);
    near_fast = !any_slow_d || (e_fast <= e_slow);
    near_sure = !any_slow_d || (near_fast ? (e_fast + u_fast <= e_slow - u_slow)
                                          : (e_slow + u_slow < e_fast - u_fast));
    near_full = near_fast ? fast_full_d : slow_full_d;
    if (decide) begin
      fine_d = FINE_MID;
      if (!near_full) begin
        phase_d = P_REFINE;
        probe_d = near_fast ? base_d : base_d + 1'b1;
      end else if (!near_sure) begin                      // the other is then a short count
        phase_d = P_REFINE;
        probe_d = near_fast ? base_d + 1'b1 : base_d;
      end else begin
        phase_d = P_PLACE;
        probe_d = near_fast ? base_d : base_d + 1'b1;
        error_d = near_fast ? (CW + 1)'(e_fast) : (CW + 1)'(-e_slow);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= S_IDLE;
      phase_q     <= P_SEARCH;
      fine_q      <= FINE_MID;
      bit_q       <= '0;
      base_q      <= '0;
      probe_q     <= M'(1) << (M - 1);
      timer_q     <= '0;
      gate_q      <= 1'b0;
      full_q      <= 1'b0;
      first_q     <= '0;
      fast_q      <= '0;
      slow_q      <= '0;
      fast_full_q <= 1'b0;
      slow_full_q <= 1'b0;
      any_fast_q  <= 1'b0;
      any_slow_q  <= 1'b0;
      error_q     <= '0;
    end else begin
      state_q     <= state_d;
      phase_q     <= phase_d;
      fine_q      <= fine_d;
      bit_q       <= bit_d;
      base_q      <= base_d;
      probe_q     <= probe_d;
      timer_q     <= timer_d;
      gate_q      <= gate_d;
      full_q      <= full_d;
      first_q     <= first_d;
      fast_q      <= fast_d;
      slow_q      <= slow_d;
      fast_full_q <= fast_full_d;
      slow_full_q <= slow_full_d;
      any_fast_q  <= any_fast_d;
      any_slow_q  <= any_slow_d;
      error_q     <= error_d;
    end
  end

  // OUTPUTS
  always_comb begin
    case (fine_q)
      FINE_FAST: f1_value = '0;                           // fewest loads: fastest
      FINE_SLOW: f1_value = F1W'(F1);
      default:   f1_value = F1MID;
    endcase
  end
  assign gate       = gate_q;
  assign ring_run   = (state_q != S_STOP) && (state_q != S_SET);
  assign band_load  = (state_q == S_SET) && active && !hold && !start;
  assign f1_load    = band_load;
  assign band_value = probe_q;
  assign done       = (state_q == S_START) && (phase_q == P_PLACE) && active && !hold;
  assign fail       = (state_q == S_FAIL);
  assign error      = error_q;
endmodule
