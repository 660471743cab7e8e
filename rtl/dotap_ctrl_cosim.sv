// dotap_ctrl_cosim: thin wrapper of dotap_ctrl for ngspice's d_cosim.
//
// d_cosim connects the top module's ports bit by bit, in the order the ports are declared:
// the XSPICE instance has one input list and one output list, and the output list holds
// the output ports one after the other. The wrapper has one input vector and two output
// vectors (below: why two); each is listed from its left (most significant) bit down: the
// first node of the input list is din[23] = clk_lg, the first of the output list dhi[23] =
// band[39], the 25th dlo[22] = band[15].
//
//   din[23]    clk_lg          dhi[23:0]   band[39:16]  (dhi[23] = band[39])
//   din[22]    rst_n           dlo[22:7]   band[15:0]   (dlo[22] = band[15])
//   din[21]    lag             dlo[6:4]    sel[2:0]
//   din[20]    late            dlo[3]      cp_rst
//   din[19]    over            dlo[2]      pd_rst
//   din[18]    vc_hi           dlo[1]      locked
//   din[17]    vc_lo           dlo[0]      lol
//   din[16]    hdet
//   din[15]    lag_w
//   din[14]    lead_w
//   din[13]    reg_we
//   din[12:8]  reg_addr[4:0]
//   din[7:0]   reg_wdata[7:0]
//
// Issue 14 (the band code of 0..248): band grew from 24 to 40 bits (cell k takes
// band[5k+4:5k]) and reg_addr from 4 to 5 bits (docs/registers.md); the inputs above
// reg_addr each moved up by one place.
//
// Two output vectors: ngspice 45's Icarus shim (ivlng) hangs, spinning at the time of the
// change, when one output vector wider than 32 bits drives a 1 on any of its bits N-32 .. 31
// (measured with a 38-bit vector: bits 6 to 31 hang, bits 0 to 5 and 32 to 37 work; 30- and
// 32-bit vectors work on every bit). The 47 output bits are therefore two ports of 24 and
// 23 bits in one output list: a test module of that shape (every bit changing) read back
// every bit equal to Icarus's own run at 19 sample times (run /work/runs/s7/C1/vec).
// reg_rdata is not brought out (it would be a third vector; the decks do not read it).
//
// Build (from the project root):
//   iverilog -g2012 -s dotap_ctrl_cosim -o build/rtl/dotap_ctrl.vvp \
//     rtl/dotap_ctrl_cosim.sv rtl/dotap_ctrl.sv
// Icarus needs the timescale below; the controller has no delays of its own.
`timescale 1ps / 1ps

module dotap_ctrl_cosim (
    input  logic [23:0] din,
    output logic [23:0] dhi,
    output logic [22:0] dlo
);

  logic [39:0] band;
  logic [ 2:0] sel;
  logic cp_rst, pd_rst, locked, lol;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] reg_rdata;  // not brought out (see above)
  /* verilator lint_on UNUSEDSIGNAL */

  // The controller with its own parameter defaults (the product's settings).
  dotap_ctrl u_ctrl (
      .clk_lg   (din[23]),
      .rst_n    (din[22]),
      .lag      (din[21]),
      .late     (din[20]),
      .over     (din[19]),
      .vc_hi    (din[18]),
      .vc_lo    (din[17]),
      .hdet     (din[16]),
      .lag_w    (din[15]),
      .lead_w   (din[14]),
      .band     (band),
      .sel      (sel),
      .cp_rst   (cp_rst),
      .pd_rst   (pd_rst),
      .locked   (locked),
      .lol      (lol),
      .reg_we   (din[13]),
      .reg_addr (din[12:8]),
      .reg_wdata(din[7:0]),
      .reg_rdata(reg_rdata)
  );

  assign dhi = band[39:16];
  assign dlo = {band[15:0], sel, cp_rst, pd_rst, locked, lol};

endmodule
