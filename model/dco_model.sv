`timescale 1ns/1ps
// dco_model: real-number model of the coarse/fine delay-line DCO (dco_line, dco_mux, dco_fine).
//
//   T = T0 + coarse*T_D1 + n1*T_D2 + n2*T_D3 - K_T*(vp - vrep) - K_Tdd*(vdd - vdd0)
//   K_T = K_vp800 / (800 MHz)^2,   K_Tdd = K_vdd800 / (800 MHz)^2
//
// n1, n2 are the counts of engaged fine-1 and fine-2 loads (thermometer ones; a one is a load, slower).
// The pfet load's gain is a fixed period step per volt, so K_vp = K_T * f^2 (60 MHz/V at 800 MHz,
// 15 MHz/V at 400 MHz). Supply pushing is taken the same way, a fixed period step per volt of vdd:
// K_vdd(f) = K_vdd800 * (f / 800 MHz)^2, K_vdd800 = 608 MHz/V, the settling run's ring fit at tt
// (schematic, vdd + 20 mV); 950 ps/V, so +10 mV is 6.08 MHz faster at 800 MHz, 8.2 fine-2 LSBs.
// The phase is integrated exactly for a frequency that is piecewise constant: at any change of a
// code, of vp or of vdd the phase so far is banked and the following edge rescheduled, so the only
// error is the simulator's 1 ps time grid (+-0.5 ps an edge, not accumulated).
// Defaults are the IP's split (rtl/ridpll_pkg.sv) with the steps that the oscillator bench measured at
// tt near 800 MHz, taken as fixed period steps (coarse 101.4 MHz, fine-1 3.81 MHz, fine-2 0.75 MHz at
// 802.8 MHz: one fine-1 step is 5.08 fine-2 LSBs); 800 MHz at coarse 2, fine-1 20, fine-2 3, the
// bench's point. K_vp stays at the architecture's 60 MHz/V (tt measured 64.3). Every one can be
// replaced by a plusarg (+dco_t0_ps=, +dco_td1_ps=, +dco_td2_ps=, +dco_td3_ps=, +dco_kvp800=,
// +dco_vrep=, +dco_kvdd800=, +dco_vdd0=) with the figures fitted at a corner.
// vdd left unconnected is the nominal supply VDD0. dt_ps adds to the period (a drift of the ring that
// no code or voltage explains, for the logic bench); unconnected it is zero.
module dco_model #(
  parameter int  M      = ridpll_pkg::M,   // coarse bits (2^M cells)
  parameter int  F1     = ridpll_pkg::F1,  // fine-1 loads
  parameter int  F2     = ridpll_pkg::F2,  // fine-2 loads
  parameter real T0_PS   = 813.708, // lightest code; 800 MHz at coarse 2, fine1 20, fine2 3
  parameter real TD1_PS  = 157.3,   // coarse step
  parameter real TD2_PS  = 5.91,    // fine-1 step (5.08 fine-2 LSBs)
  parameter real TD3_PS  = 1.164,   // fine-2 step: 0.745 MHz at 800 MHz
  parameter real KVP800  = 60e6,    // Hz/V at 800 MHz
  parameter real VREP    = 0.9,     // V, vp in lock
  parameter real KVDD800 = 608e6,   // Hz/V at 800 MHz, supply pushing (settling run, tt)
  parameter real VDD0    = 1.8      // V, nominal supply
) (
  input  logic          en,         // ring enable (osc low while off)
  input  logic [M-1:0]  coarse,
  input  logic [F1-1:0] fine1,      // thermometer
  input  logic [F2-1:0] fine2,      // thermometer
  input  real           vp,
  input  real           vdd = VDD0, // ring supply
  input  real           dt_ps = 0.0,
  output logic          osc,
  output real           period_ps   // the period now (for benches and traces)
);
  real t0, td1, td2, td3, kvp800, vrep, kt_ps;   // kt_ps: ps per volt of vp
  real kvdd800, vdd0, ktdd_ps;                   // ktdd_ps: ps per volt of vdd
  real ph;                                       // phase since the last edge, in half periods
  real f_half;                                   // half periods per ns
  realtime t_last;

  initial begin
    t0 = T0_PS; td1 = TD1_PS; td2 = TD2_PS; td3 = TD3_PS; kvp800 = KVP800; vrep = VREP;
    void'($value$plusargs("dco_t0_ps=%f", t0));
    void'($value$plusargs("dco_td1_ps=%f", td1));
    void'($value$plusargs("dco_td2_ps=%f", td2));
    void'($value$plusargs("dco_td3_ps=%f", td3));
    void'($value$plusargs("dco_kvp800=%f", kvp800));
    void'($value$plusargs("dco_vrep=%f", vrep));
    kvdd800 = KVDD800; vdd0 = VDD0;
    void'($value$plusargs("dco_kvdd800=%f", kvdd800));
    void'($value$plusargs("dco_vdd0=%f", vdd0));
    kt_ps = kvp800 / (800e6 * 800e6) * 1e12;
    ktdd_ps = kvdd800 / (800e6 * 800e6) * 1e12;
    osc = 1'b0; ph = 0.0; t_last = 0; f_half = 0.0; period_ps = t0;
  end

  // $countones counts the bits at 1 only; a loop over the bits cost most of a run's time.
  function automatic int ones(input logic [63:0] v);
    return $countones(v);
  endfunction

  function automatic real period_now();
    real vpv;
    vpv = (vp == vp) ? vp : vrep;    // a vp not yet driven (NaN) counts as vrep
    return t0 + td1 * real'(coarse === {M{1'bx}} ? 0 : int'(coarse)) + td2 * ones(64'(fine1))
         + td3 * ones(64'(fine2)) - kt_ps * (vpv - vrep) - ktdd_ps * (vdd - vdd0) + dt_ps;
  endfunction

  // Edge loop: wait for the rest of the half period at the present frequency, then toggle.
  always begin : run
    if (en !== 1'b1 || f_half <= 0.0) begin
      @(en or coarse or fine1 or fine2 or vp or vdd or dt_ps);
    end else begin
      #((1.0 - ph) / f_half);
      ph = ph + f_half * ($realtime - t_last) - 1.0;   // keep the grid's remainder
      t_last = $realtime;
      osc = ~osc;
    end
  end

  // Any change: bank the phase at the old frequency, take the new one, reschedule.
  always @(en or coarse or fine1 or fine2 or vp or vdd or dt_ps) begin
    if (en === 1'b1 && f_half > 0.0) ph = ph + f_half * ($realtime - t_last);
    t_last = $realtime;
    period_ps = period_now();
    if (en === 1'b1) begin
      f_half = 2.0e3 / period_ps;     // half periods per ns
    end else begin
      f_half = 0.0; ph = 0.0; osc = 1'b0;
    end
    disable run;
  end
endmodule
