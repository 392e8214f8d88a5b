`timescale 1ns/1ps
// wdosc_model: the always-on watchdog oscillator (cells/wdosc.sp), a free-running clock from time 0.
//
// Its frequency is the wdosc bench's at one corner (schematic, commit 53645f4): 71.98 MHz at tt,
// 47.44 MHz at ss, 105.59 MHz at ff. The default is tt's; +wdosc_mhz= sets another (model/run_start.py
// passes the corner's). The first edge comes START_NS after time 0, unrelated to the reference.
module wdosc_model #(
  parameter real F_MHZ    = 71.98,
  parameter real START_NS = 0.37
) (
  output logic wdclk
);
  real f_mhz;
  initial begin
    f_mhz = F_MHZ;
    void'($value$plusargs("wdosc_mhz=%f", f_mhz));
    if (!(f_mhz > 0.0)) $fatal(1, "wdosc_model: frequency %f MHz", f_mhz);
    wdclk = 1'b0;
    #(START_NS);
    forever #(500.0 / f_mhz) wdclk = ~wdclk;
  end
endmodule
