`timescale 1ns/1ps
// Register block of ridpll: N, the post-divide and status, on a write port synchronous to refclk.
module regs #(
  parameter int M = ridpll_pkg::M       // coarse bits (band readback)
) (
  input  logic         clk,             // refclk
  input  logic         rst_n,           // reference-domain reset
  input  logic         we,              // a write happens on the rising edge of we
  input  logic [1:0]   addr,
  input  logic [7:0]   wdata,
  output logic [7:0]   rdata,           // registered: the register addressed at the last edge
  input  logic         lock,            // status sources, all reference-domain registers
  input  logic         lol,
  input  logic         cal_fail,
  input  logic [2:0]   mode,
  input  logic [M-1:0] band,
  output logic [5:0]   n,               // feedback divide, 16..32
  output logic [2:0]   pdiv,            // post-divide asked for, one-hot: 001 = /1, 010 = /2, 100 = /4
  output logic         n_write,         // one cycle: N was written (the sequence restarts at BAND)
  output logic         pdiv_write,      // one cycle: the post-divide was written
  output logic         clear            // one cycle: an accepted write, which clears lol
);
  localparam logic [1:0] A_N = 2'd0, A_PDIV = 2'd1, A_STATUS = 2'd2;   // 3: band, read-only

  // WRITE STROBE
  // One write per rising edge of we, however long it is held. we_q resets high, so a strobe already
  // high when reset releases writes nothing.
  logic we_q, write;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) we_q <= 1'b1;
    else        we_q <= we;
  end
  assign write = we && !we_q;

  // DECODE
  // Post-divide data is the divide ratio, 1, 2 or 4, which is also its one-hot code.
  logic n_ok, pdiv_ok, accept;
  assign n_ok    = (wdata >= 8'd16) && (wdata <= 8'd32);
  assign pdiv_ok = (wdata == 8'd1) || (wdata == 8'd2) || (wdata == 8'd4);
  always_comb begin
    case (addr)
      A_N:      accept = n_ok;
      A_PDIV:   accept = pdiv_ok;
      A_STATUS: accept = 1'b1;
      default:  accept = 1'b0;          // band is read-only
    endcase
  end

  // REGISTERS
  logic [5:0] n_q;
  logic [2:0] pdiv_q;
  logic       refused_q, n_write_q, pdiv_write_q, clear_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_q          <= 6'd32;
      pdiv_q       <= 3'b100;
      refused_q    <= 1'b0;
      n_write_q    <= 1'b0;
      pdiv_write_q <= 1'b0;
      clear_q      <= 1'b0;
    end else begin
      n_write_q    <= write && accept && (addr == A_N);
      pdiv_write_q <= write && accept && (addr == A_PDIV);
      clear_q      <= write && accept;
      if (write) refused_q <= !accept;
      if (write && accept && addr == A_N)    n_q    <= wdata[5:0];
      if (write && accept && addr == A_PDIV) pdiv_q <= wdata[2:0];
    end
  end

  // READ
  logic [7:0] rdata_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata_q <= '0;
    else begin
      case (addr)
        A_N:      rdata_q <= 8'(n_q);
        A_PDIV:   rdata_q <= 8'(pdiv_q);
        A_STATUS: rdata_q <= {1'b0, mode, refused_q, cal_fail, lol, lock};
        default:  rdata_q <= 8'(band);
      endcase
    end
  end

  assign rdata      = rdata_q;
  assign n          = n_q;
  assign pdiv       = pdiv_q;
  assign n_write    = n_write_q;
  assign pdiv_write = pdiv_write_q;
  assign clear      = clear_q;
endmodule
