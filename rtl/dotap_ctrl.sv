// dotap_ctrl: controller logic of the Dotap DLL clock deskew buffer (first cut).
//
// Clocked by clk_lg (the input clock divided by 8: 250 to 500 MHz). Asynchronous
// active-low reset rst_n, asserted at once and released through a two-flop reset
// synchroniser. The analog decisions lag, late, vc_hi and vc_lo each pass a
// two-flop synchroniser before use.
//
// Sequence (see rtl/README.md, "Timing", for the cycle counts; from the release of rst_n
// to locked: 2 + RST_CYCLES + BAND_SETTLE + BAND_HOLD + (band steps) * (BAND_SETTLE + 1)
// + 7 + TAP_SETTLE + 1 + (0 to 4 select steps) + 1 cycles):
//   S_RESET      cp_rst = 1 (pump off, vctrl parked at the fast end), band code L = 0,
//                sel stepped back to 0, for RST_CYCLES cycles.
//   S_BAND_WAIT  cp_rst = 0; wait BAND_SETTLE cycles.
//   S_BAND_EVAL  vc_lo: L += 8 (all cells one band up, capped at 56), back to S_BAND_WAIT;
//                vc_hi: L -= 1, back to S_BAND_WAIT; neither for BAND_HOLD cycles: band
//                found.
//                A flag that persists at a limit (vc_hi at L = 0, vc_lo at L = 56) for
//                LIMIT cycles also ends the search, with band_lim and lol set.
//   S_TAP_SCAN   pipelined: sel steps +1 every cycle, 0 on the entry edge E0 (it has been
//                0 since S_RESET) and j on edge E0 + j, then stays 7. late for tap j
//                is recorded on edge E0 + j + TAP_SETTLE, TAP_SETTLE cycles after the
//                edge where sel became j (for tap 0 the entry edge counts). The scan
//                leaves on edge E0 + 7 + TAP_SETTLE, after tap 7 (8 * TAP_SETTLE before).
//                As sel moves on every edge, TAP_SETTLE is an exact latency, not a
//                margin: late captured TAP_SETTLE - 2 edges after a step must be that
//                tap's (3 for a detector that settles within one edge).
//   S_TAP_CHOOSE the best tap k is where late goes from 0 to 1 as sel rises (cyclic):
//                the return edge lies 0 to T/8 after the input edge there. k and k-1
//                are recorded; CTRL.tap_rule picks k (0) or k-1 (1). No 0 -> 1
//                transition: tap 0 and status tap_none.
//   S_TAP_MOVE   sel walks to the chosen tap by +-1 steps, one step a cycle.
//   S_LOCKED     locked = 1. Drift tracking: vc_lo (vc_hi) for DWELL cycles steps
//                L by +1 (-1), one cell a step. A flag that persists at a limit for
//                LIMIT cycles sets the sticky lol.
//
// Band code L (0..56) to band[]: q = L / 8, r = L % 8; cells 0..r-1 take band q+1,
// the others band q. Cell k takes band[3k+2:3k]. L = 0 is the fastest line.
//
// The outputs band, sel, cp_rst, locked and lol come straight from flops.
// The timescale only serves simulators (Icarus in d_cosim); the design has no delays.
`timescale 1ps / 1ps

module dotap_ctrl #(
    // Timing, in cycles of clk_lg (1 to 255; a 0 acts as 1).
    parameter int RST_CYCLES  = 2,  // cp_rst held after the reset synchroniser lets go
    parameter int BAND_SETTLE = 4,  // wait after each band step before the flags count
    parameter int BAND_HOLD   = 4,  // cycles with neither flag that end the band search
    parameter int TAP_SETTLE  = 3,  // select step to late sample, exact (README: why 3)
    parameter int DWELL       = 4,  // a flag held this long steps L by one in tracking
    parameter int LIMIT       = 8   // a flag held this long at a band limit sets lol
) (
    input  logic        clk_lg,
    input  logic        rst_n,
    input  logic        lag,
    input  logic        late,
    input  logic        vc_hi,
    input  logic        vc_lo,
    output logic [23:0] band,
    output logic [ 2:0] sel,
    output logic        cp_rst,
    output logic        locked,
    output logic        lol,
    input  logic        reg_we,
    input  logic [ 3:0] reg_addr,
    input  logic [ 7:0] reg_wdata,
    output logic [ 7:0] reg_rdata
);

  // ---------------------------------------------------------------------------
  // Register map (8-bit registers; reads are combinational from reg_addr).
  localparam logic [3:0] A_CTRL = 4'h0;  // rw [0] force_band [1] force_tap [2] tap_rule
                                         //    [3] track_dis; w1 pulses: [6] clr_lol [7] restart
  localparam logic [3:0] A_FBAND = 4'h1;  // rw [5:0] forced band code (clamped to 56)
  localparam logic [3:0] A_FTAP = 4'h2;  // rw [2:0] forced tap
  // The timing settings are parameters in this first cut; they read back here and
  // are to become writable later.
  localparam logic [3:0] A_TBSET = 4'h3;  // ro band settle cycles (BAND_SETTLE)
  localparam logic [3:0] A_TBHOLD = 4'h4;  // ro band hold cycles (BAND_HOLD)
  localparam logic [3:0] A_TTSET = 4'h5;  // ro tap settle cycles (TAP_SETTLE)
  localparam logic [3:0] A_TDWELL = 4'h6;  // ro drift dwell cycles (DWELL)
  localparam logic [3:0] A_TLIMIT = 4'h7;  // ro cycles at a band limit before lol (LIMIT)
  localparam logic [3:0] A_STATUS = 4'h8;  // ro [0] locked [1] lol [2] tap_none [3] tap_multi
                                           //    [4] band_lim [5] lag [6] vc_hi [7] vc_lo
  localparam logic [3:0] A_STATE = 4'h9;  // ro [2:0] state [6:4] sel
  localparam logic [3:0] A_BAND = 4'hA;  // ro [5:0] band code L
  localparam logic [3:0] A_TAP = 4'hB;  // ro [2:0] tap k [6:4] tap k-1
  localparam logic [3:0] A_LATEV = 4'hC;  // ro late sampled at each tap (bit i = tap i)

  localparam logic [5:0] L_MAX = 6'd56;

  // Timing settings (cycles of clk_lg, 1 to 255; read back at A_TBSET..A_TLIMIT).
  localparam logic [7:0] T_BSET = 8'(BAND_SETTLE);
  localparam logic [7:0] T_BHOLD = 8'(BAND_HOLD);
  localparam logic [7:0] T_TSET = 8'(TAP_SETTLE);
  localparam logic [7:0] T_DWELL = 8'(DWELL);
  localparam logic [7:0] T_LIMIT = 8'(LIMIT);

  // Counter width: enough for the largest setting.
  function automatic int max2(input int a, input int b);
    return (a > b) ? a : b;
  endfunction
  localparam int TMAX = max2(max2(max2(RST_CYCLES, BAND_SETTLE), max2(BAND_HOLD, TAP_SETTLE)),
                             max2(DWELL, LIMIT));
  localparam int CW = (TMAX < 4) ? 2 : $clog2(TMAX + 1);
  localparam logic [CW-1:0] C_BSET = CW'(BAND_SETTLE);
  localparam logic [CW-1:0] C_BHOLD = CW'(BAND_HOLD);
  localparam logic [CW-1:0] C_TSET = CW'(TAP_SETTLE);
  localparam logic [CW-1:0] C_DWELL = CW'(DWELL);
  localparam logic [CW-1:0] C_LIMIT = CW'(LIMIT);
  localparam logic [CW-1:0] C_RST = CW'(RST_CYCLES);

  typedef enum logic [2:0] {
    S_RESET      = 3'd0,
    S_BAND_WAIT  = 3'd1,
    S_BAND_EVAL  = 3'd2,
    S_TAP_SCAN   = 3'd3,
    S_TAP_CHOOSE = 3'd4,
    S_TAP_MOVE   = 3'd5,
    S_LOCKED     = 3'd6
  } state_t;

  // ---------------------------------------------------------------------------
  // Reset: asserted asynchronously, released on a clock edge.
  logic [1:0] rst_sync;
  always_ff @(posedge clk_lg or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  logic rst_i_n;
  assign rst_i_n = rst_sync[1];

  // ---------------------------------------------------------------------------
  // Two-flop synchronisers for the analog decisions.
  logic [3:0] sync1, sync2;
  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) begin
      sync1 <= 4'b0000;
      sync2 <= 4'b0000;
    end else begin
      sync1 <= {lag, late, vc_hi, vc_lo};
      sync2 <= sync1;
    end
  end
  logic lag_s, late_s, vc_hi_s, vc_lo_s;
  assign {lag_s, late_s, vc_hi_s, vc_lo_s} = sync2;

  // Requests from the window monitor; both flags at once is taken as neither.
  logic want_more, want_less;
  assign want_more = vc_lo_s & ~vc_hi_s;  // line wants more delay
  assign want_less = vc_hi_s & ~vc_lo_s;  // line wants less delay

  // ---------------------------------------------------------------------------
  // Register block.
  logic       force_band, force_tap, tap_rule, track_dis;
  logic [5:0] fband;
  logic [2:0] ftap;
  logic       wr_ctrl, restart, clr_lol;
  assign wr_ctrl = reg_we && (reg_addr == A_CTRL);
  assign restart = wr_ctrl && reg_wdata[7];
  assign clr_lol = wr_ctrl && reg_wdata[6];

  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) begin
      {track_dis, tap_rule, force_tap, force_band} <= 4'b0000;
      fband   <= 6'd0;
      ftap    <= 3'd0;
    end else if (reg_we) begin
      case (reg_addr)
        A_CTRL:   {track_dis, tap_rule, force_tap, force_band} <= reg_wdata[3:0];
        A_FBAND:  fband <= (reg_wdata[5:0] > L_MAX) ? L_MAX : reg_wdata[5:0];
        A_FTAP:   ftap <= reg_wdata[2:0];
        default:  ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Main state machine. The counters count down: a phase of n cycles loads n and
  // ends on the cycle where the counter is 0 or 1 (so a setting of 0 acts as 1).
  state_t     state;
  logic [CW-1:0] cnt;  // settle / hold / dwell counter
  logic [CW-1:0] lim_cnt;  // cycles left with a flag at a band limit
  logic [5:0] code;  // band code L
  logic [2:0] sel_q;
  logic [7:0] late_vec;
  logic [2:0] rec_tap;  // tap whose late the scan records next
  logic [2:0] tap_k, tap_sel;  // k, and the tap chosen (k, k-1 or 0)
  logic tap_none, tap_multi, band_lim;
  logic cp_rst_q, locked_q, lol_q;
  logic dwell_up;  // direction of the request that cnt is timing in S_LOCKED

  logic cnt_done, lim_done;
  assign cnt_done = (cnt[CW-1:1] == '0);
  assign lim_done = (lim_cnt[CW-1:1] == '0);

  // One +-1 step of the select toward a target, the shorter way round.
  function automatic logic [2:0] step_to(input logic [2:0] from, input logic [2:0] to);
    logic [2:0] d;
    d = to - from;
    if (d == 3'd0) return from;
    else if (d <= 3'd4) return from + 3'd1;
    else return from - 3'd1;
  endfunction

  // One step of the band code toward a target (one cell a step).
  function automatic logic [5:0] code_to(input logic [5:0] from, input logic [5:0] to);
    if (from < to) return from + 6'd1;
    else if (from > to) return from - 6'd1;
    else return from;
  endfunction

  // Tap choice from the late samples: the first i (from 0) with late[i-1] = 0 and
  // late[i] = 1, cyclically.
  function automatic logic [2:0] first_one(input logic [7:0] v);
    logic [2:0] f;
    f = 3'd0;
    for (int i = 7; i >= 0; i--) if (v[i]) f = 3'(i);
    return f;
  endfunction

  logic [7:0] rise;
  logic [2:0] rise_first;
  logic       rise_any, rise_many;
  assign rise       = late_vec & ~{late_vec[6:0], late_vec[7]};
  assign rise_first = first_one(rise);
  assign rise_any   = |rise;
  assign rise_many  = (rise & (rise - 8'd1)) != 8'd0;

  logic [2:0] tap_target;
  assign tap_target = force_tap ? ftap : tap_sel;

  // Drift tracking requests that the band can follow, and those at a limit.
  logic can_more, can_less, at_limit;
  assign can_more = want_more && (code != L_MAX);
  assign can_less = want_less && (code != 6'd0);
  assign at_limit = (want_more && code == L_MAX) || (want_less && code == 6'd0);

  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) begin
      state     <= S_RESET;
      cnt       <= C_RST;
      lim_cnt   <= C_LIMIT;
      code      <= 6'd0;
      sel_q     <= 3'd0;
      late_vec  <= 8'd0;
      rec_tap   <= 3'd0;
      tap_k     <= 3'd0;
      tap_sel   <= 3'd0;
      tap_none  <= 1'b0;
      tap_multi <= 1'b0;
      band_lim  <= 1'b0;
      cp_rst_q  <= 1'b1;
      locked_q  <= 1'b0;
      lol_q     <= 1'b0;
      dwell_up  <= 1'b0;
    end else if (restart) begin
      state    <= S_RESET;
      cnt      <= C_RST;
      code     <= 6'd0;
      cp_rst_q <= 1'b1;
      locked_q <= 1'b0;
      sel_q    <= step_to(sel_q, 3'd0);
    end else begin
      if (clr_lol) begin
        lol_q    <= 1'b0;
        band_lim <= 1'b0;
      end
      case (state)
        S_RESET: begin
          cp_rst_q <= 1'b1;
          code     <= 6'd0;
          sel_q    <= step_to(sel_q, 3'd0);
          rec_tap  <= 3'd0;
          if (!cnt_done) cnt <= cnt - 1'b1;
          else if (sel_q == 3'd0) begin
            state    <= S_BAND_WAIT;
            cp_rst_q <= 1'b0;
            cnt      <= C_BSET;
          end
        end

        S_BAND_WAIT: begin
          if (force_band && code != fband) begin
            // Forced band: walk to it one cell a cycle, then settle as usual.
            code <= code_to(code, fband);
            cnt  <= C_BSET;
          end else if (!cnt_done) cnt <= cnt - 1'b1;
          else begin
            state   <= S_BAND_EVAL;
            cnt     <= C_BHOLD;
            lim_cnt <= C_LIMIT;
          end
        end

        S_BAND_EVAL: begin
          if (force_band && code != fband) begin
            state <= S_BAND_WAIT;
            cnt   <= C_BSET;
          end else if (!force_band && can_more) begin
            code  <= (code > L_MAX - 6'd8) ? L_MAX : code + 6'd8;
            state <= S_BAND_WAIT;
            cnt   <= C_BSET;
          end else if (!force_band && can_less) begin
            code  <= code - 6'd1;
            state <= S_BAND_WAIT;
            cnt   <= C_BSET;
          end else if (!force_band && at_limit) begin
            // At a limit the band cannot follow: end the search after C_LIMIT cycles.
            cnt <= C_BHOLD;
            if (!lim_done) lim_cnt <= lim_cnt - 1'b1;
            else begin
              band_lim <= 1'b1;
              lol_q    <= 1'b1;
              state    <= S_TAP_SCAN;
              cnt      <= C_TSET;
            end
          end else begin
            lim_cnt <= C_LIMIT;
            if (!cnt_done) cnt <= cnt - 1'b1;
            else begin
              state <= S_TAP_SCAN;
              cnt   <= C_TSET;
            end
          end
        end

        S_TAP_SCAN: begin
          // sel is 0 on entry (edge E0): S_RESET left it there, and the band search
          // keeps it. sel steps +1 on every edge from E0 + 1 (sel = j from E0 + j);
          // cnt, loaded with C_TSET on E0, times the first TAP_SETTLE cycles, and from
          // edge E0 + TAP_SETTLE on one tap is recorded a cycle (tap j on edge
          // E0 + j + TAP_SETTLE), so every tap has TAP_SETTLE cycles from its step.
          if (force_tap) state <= S_TAP_MOVE;
          else begin
            if (sel_q != 3'd7) sel_q <= sel_q + 3'd1;
            if (!cnt_done) cnt <= cnt - 1'b1;
            else begin
              late_vec[rec_tap] <= late_s;
              rec_tap           <= rec_tap + 3'd1;
              if (rec_tap == 3'd7) state <= S_TAP_CHOOSE;
            end
          end
        end

        S_TAP_CHOOSE: begin
          tap_k     <= rise_first;
          tap_none  <= ~rise_any;
          tap_multi <= rise_many;
          if (!rise_any) tap_sel <= 3'd0;
          else if (tap_rule) tap_sel <= rise_first - 3'd1;
          else tap_sel <= rise_first;
          state <= S_TAP_MOVE;
        end

        S_TAP_MOVE: begin
          if (sel_q == tap_target) begin
            state    <= S_LOCKED;
            locked_q <= 1'b1;
            cnt      <= C_DWELL;
            lim_cnt  <= C_LIMIT;
          end else sel_q <= step_to(sel_q, tap_target);
        end

        S_LOCKED: begin
          locked_q <= 1'b1;
          sel_q    <= step_to(sel_q, tap_target);
          if (force_band) begin
            code    <= code_to(code, fband);
            cnt     <= C_DWELL;
            lim_cnt <= C_LIMIT;
          end else if (track_dis || !(can_more || can_less || at_limit)) begin
            cnt     <= C_DWELL;
            lim_cnt <= C_LIMIT;
          end else if (at_limit) begin
            // At a limit drift tracking cannot follow: lol after C_LIMIT cycles.
            cnt <= C_DWELL;
            if (!lim_done) lim_cnt <= lim_cnt - 1'b1;
            else begin
              lol_q   <= 1'b1;
              lim_cnt <= C_LIMIT;
            end
          end else begin
            lim_cnt  <= C_LIMIT;
            dwell_up <= can_more;
            if (dwell_up != can_more) cnt <= C_DWELL - 1'b1;  // new direction: count afresh
            else if (!cnt_done) cnt <= cnt - 1'b1;
            else begin
              cnt  <= C_DWELL;
              code <= can_more ? code + 6'd1 : code - 6'd1;
            end
          end
        end

        default: state <= S_RESET;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Band decode, registered so that the band lines change once per code step.
  function automatic logic [23:0] decode(input logic [5:0] l);
    logic [2:0] q;
    logic [2:0] r;
    logic [23:0] b;
    q = l[5:3];
    r = l[2:0];
    for (int k = 0; k < 8; k++) b[3*k+:3] = (3'(k) < r) ? q + 3'd1 : q;
    return b;
  endfunction

  logic [23:0] band_q;
  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) band_q <= 24'd0;
    else band_q <= decode(code);
  end

  assign band   = band_q;
  assign sel    = sel_q;
  assign cp_rst = cp_rst_q;
  assign locked = locked_q;
  assign lol    = lol_q;

  // ---------------------------------------------------------------------------
  // Register read.
  always_comb begin
    case (reg_addr)
      A_CTRL:   reg_rdata = {4'b0000, track_dis, tap_rule, force_tap, force_band};
      A_FBAND:  reg_rdata = {2'b00, fband};
      A_FTAP:   reg_rdata = {5'b00000, ftap};
      A_TBSET:  reg_rdata = T_BSET;
      A_TBHOLD: reg_rdata = T_BHOLD;
      A_TTSET:  reg_rdata = T_TSET;
      A_TDWELL: reg_rdata = T_DWELL;
      A_TLIMIT: reg_rdata = T_LIMIT;
      A_STATUS:
      reg_rdata = {vc_lo_s, vc_hi_s, lag_s, band_lim, tap_multi, tap_none, lol_q, locked_q};
      A_STATE:  reg_rdata = {1'b0, sel_q, 1'b0, state};
      A_BAND:   reg_rdata = {2'b00, code};
      A_TAP:    reg_rdata = {1'b0, tap_k - 3'd1, 1'b0, tap_k};
      A_LATEV:  reg_rdata = late_vec;
      default:  reg_rdata = 8'h00;
    endcase
  end

endmodule
