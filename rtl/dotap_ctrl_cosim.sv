// dotap_ctrl_cosim: thin wrapper of dotap_ctrl for ngspice's d_cosim.
//
// d_cosim connects the top module's ports bit by bit, and vlnggen (Verilator)
// reorders ports, so the wrapper has exactly one input vector and one output vector.
// In the XSPICE instance line each vector is listed from its left (most significant)
// bit down: the first node of the input list is din[22] = clk_lg.
//
//   din[22]    clk_lg          dout[30:7]  band[23:0]  (dout[30] = band[23])
//   din[21]    rst_n           dout[6:4]   sel[2:0]
//   din[20]    lag             dout[3]     cp_rst
//   din[19]    late            dout[2]     pd_rst
//   din[18]    over            dout[1]     locked
//   din[17]    vc_hi           dout[0]     lol
//   din[16]    vc_lo
//   din[15]    hdet
//   din[14]    lag_w
//   din[13]    lead_w
//   din[12]    reg_we
//   din[11:8]  reg_addr[3:0]
//   din[7:0]   reg_wdata[7:0]
//
// over (the skew decision at +3T/32, for the tap followed in lock) came in at din[18] with
// issue 13; everything at and below din[17] kept its place, and dout is unchanged.
//
// reg_rdata is not in dout: ngspice 45's Icarus shim (ivlng) hangs, spinning at the
// time of the change, when an output vector wider than 32 bits drives a 1 on any of
// its bits N-32 .. 31 (measured here with a 38-bit vector: bits 6 to 31 hang, bits 0
// to 5 and 32 to 37 work; 30- and 32-bit vectors work on every bit). With reg_rdata
// the vector would be 39 bits; band, sel, cp_rst, pd_rst, locked and lol make 31.
//
// Build (from the project root):
//   iverilog -g2012 -s dotap_ctrl_cosim -o build/rtl/dotap_ctrl.vvp \
//     rtl/dotap_ctrl_cosim.sv rtl/dotap_ctrl.sv
// Icarus needs the timescale below; the controller has no delays of its own.
`timescale 1ps / 1ps

module dotap_ctrl_cosim (
    input  logic [22:0] din,
    output logic [30:0] dout
);

  logic [23:0] band;
  logic [ 2:0] sel;
  logic cp_rst, pd_rst, locked, lol;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] reg_rdata;  // not brought out (see above)
  /* verilator lint_on UNUSEDSIGNAL */

  // The controller with its own parameter defaults (the product's settings).
  dotap_ctrl u_ctrl (
      .clk_lg   (din[22]),
      .rst_n    (din[21]),
      .lag      (din[20]),
      .late     (din[19]),
      .over     (din[18]),
      .vc_hi    (din[17]),
      .vc_lo    (din[16]),
      .hdet     (din[15]),
      .lag_w    (din[14]),
      .lead_w   (din[13]),
      .band     (band),
      .sel      (sel),
      .cp_rst   (cp_rst),
      .pd_rst   (pd_rst),
      .locked   (locked),
      .lol      (lol),
      .reg_we   (din[12]),
      .reg_addr (din[11:8]),
      .reg_wdata(din[7:0]),
      .reg_rdata(reg_rdata)
  );

  assign dout = {band, sel, cp_rst, pd_rst, locked, lol};

endmodule
