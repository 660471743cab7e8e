// dotap_ctrl: controller logic of the Dotap DLL clock deskew buffer.
//
// Clocked by clk_lg (the input clock divided by 8: 250 to 500 MHz). Asynchronous
// active-low reset rst_n. rst_n releases the analog loop at once (cp_rst and pd_rst
// fall with rst_n, combinationally, so that the loop acquires while the logic's own
// reset synchroniser counts its two cycles); the logic leaves reset through a two-flop
// synchroniser. Sequence and cycle counts: rtl/README.md ("Sequence", "Timing").
//
//   reset        band code L = L_START, sel = 0. While rst_n is low the pump is parked
//                (vctrl at the fast end of the control window, cp's rst) and the main
//                detector is held in reset. When rst_n rises both are released: the
//                detector arms on the line's next p1 edge, between that input edge's p0
//                and p8 edges, so that it pairs the line's edge n with the input's edge
//                n+1 whether the line is then faster or slower than one period.
//                L_START = 16 (every cell in sub-band 2) holds one period of 4.0 GHz in the
//                window (ss_hot: 2 % above its fast end), so that at 4.0 GHz no band search
//                is needed, and starts the line with every cell in one sub-band (equal taps).
//   S_ACQ        the loop acquires in band L. vc_lo (the line is too fast at the slow end
//                of the window: the period is beyond band L) starts the park scan (S_SCAN)
//                the first time: on the logic's first edge after rst_n when one of the
//                first two real samples after the release (the first falling-edge and the
//                first rising-edge sample, both within one cycle of it) had vc_lo (the
//                early rule), or in three successive falling-edge samples (two cycles, the
//                newest half a cycle old); neither can start a scan at 4.0 GHz, where the
//                fast corners' undershoot gives vc_lo 1.47 cycles after the release at the
//                earliest and for at most 1.4 cycles. After a scan a filtered vc_lo steps L
//                up by ACQ_STEP (+32: one band). vc_hi is not acted on before lock: the loop then sits
//                at or above the fast end, locked, and drift tracking steps L down after
//                lock. After ACQ_SETTLE edges from the release the tap search starts (S_TAP).
//                After a park scan (SCAN_SETTLE - 1 edges from its entry, or SCAN_SETTLE
//                after a +ACQ_STEP step) it starts on the first edge on which the lock detector's
//                last SRCH_IN (2) samples were all in the window (neither lag_w nor lead_w):
//                the loop released from the park in a new band has settled, so that the
//                taps' return edges no longer move with the line's delay while the search
//                decides them; SRCH_CAP (12) edges after the settle count it starts anyway,
//                so that no start-up hangs on a window flag (rtl/README.md, "Tap search").
//   S_SCAN       park scan, one probe: cp_rst parks vctrl and holds the pump off, the main
//                detector stays armed. On the entry edge L is kept (the park first, so that
//                the probe never meets the slow line of a low vctrl), on the next L = PROBE;
//                from the edge after that, one read a cycle of the probe's `lag` (1: the
//                line's delay at the park exceeds the period) from the falling-edge sample
//                before it, and the pick on the first read that agrees with the one before
//                (entry + 3 at the earliest): PROBE on two reads of 0, released on that
//                edge (then S_ACQ, which waits for the settled loop); BAND_FAST on two
//                reads of 1, BAND_LONG in its place when vc_lo came
//                within 1.5 cycles of the release of rst_n (the first acquisition only); with
//                no two agreeing in PROBE_READS reads, BAND_FAST (rtl/README.md, "Park scan").
//   S_REL        after a band pick: L = the band picked, the main detector reset and vctrl
//                parked for one cycle; on the next edge both are released and S_ACQ counts
//                the rest of SCAN_SETTLE - 1 edges from the scan's entry and waits for the
//                settled loop (the lock detector's counts restart after the park, so the
//                release edge itself never has SRCH_IN in-window samples).
//   S_TAP        tap search for the first tap k at which `late` (x > -T/16) turns from 0
//                to 1 as sel rises: the nearer tap. Every tap's late is decided on two
//                successive samples of that tap that agree (issue 13 part 4), so that a
//                glitch of one sample never moves the chosen tap: late(s0) (sel has stood
//                still for two cycles) gives the direction, up when 0 (looking for the
//                first 1) and down when 1 (looking for the first 0, at k - 1); sel moves on
//                after a first sample like the run (two edges a tap), holds on a first
//                sample of the change, and goes back to a tap whose two samples disagreed.
//                The search assumes that late = 1 on a run of 3 to 5 adjacent taps (half a
//                period, one tap of slack each way), at most four taps from s0; it then
//                ends within 4 to 10 cycles for every tap and run (0 to 4 more than the
//                single-sample search from s0 = 0: rtl/README.md, "Tap search"). A
//                filtered vc_lo ends the search as in S_ACQ.
//   S_LOCKED     the tap is chosen (sel on k, or k-1 with CTRL.tap_rule). locked = 1
//                while win_ok (below) and no lol, from the edge that puts sel on the
//                chosen tap when win_ok is already there. Until locked has risen, a vc_lo
//                that asks for the scan or a +ACQ_STEP (as in S_ACQ) continues the acquisition.
//                Drift tracking: a filtered vc_lo (vc_hi) held for DWELL cycles steps L by
//                +1 (-1), one cell a step, then the flags are ignored for BLANK cycles while
//                the loop and the flag path settle. A flag that persists at a limit (vc_hi
//                at L = 0, vc_lo at L = 248) for LIMIT cycles sets the sticky lol. Tap
//                tracking (locked high): TRK_CNT successive late = 0 step sel by +1, TRK_CNT
//                successive over = 1 (x > +3T/32) by -1, mod 8; BLANK cycles after any move
//                (below, "Tap tracking in lock").
//   S_RESET      a restart (CTRL.restart) or a loss of lock: the park and the detector
//                reset for RST_CYCLES cycles with L = L_START (its register) while sel
//                steps back to 0, then the same release as after rst_n.
//
// Lock detector (rtl/README.md, "Lock detector"). lag_w and lead_w (the main detector's
// error beyond +-tau_w, either way) and hdet (1: the line spans one period, 0: two) are
// taken from the falling-edge synchroniser flop (the sample half a cycle before the edge).
// in_win = neither window flag. win_ok rises after LOCK_CNT successive in-window samples
// and falls after LOSS_CNT successive out-of-window ones; the counts run from the release
// and are cleared while the park or the detector reset is on and one edge after. A loss:
// in S_LOCKED, LOSS_CNT successive out-of-window samples, HARM_CNT successive in-window
// samples with hdet = 0 (a harmonic lock), or the share bucket full (loss by share: a bad
// sample adds SHARE_WT, a good one takes 1, full at 4 * SHARE_DEPTH). locked falls, the
// sticky loss_seen (harm_seen, share_seen) and the saturating loss count record it, and
// the controller re-acquires by itself through S_RESET. RETRY acquisitions in a row (the
// first after rst_n or a restart included) that end in a loss before locked has risen set
// lol (lol_retry) and stop the re-acquisitions. lol is sticky and cleared only by
// CTRL.clr_lol, which wins over any event of the same edge, a restart included; while lol
// is set locked is 0 and losses are not acted on; nor are they while CTRL.force_band is
// set (the band is the user's).
//
// Synchronisers. vc_hi, vc_lo, lag, lag_w, lead_w and hdet: first flop on the falling edge
// of clk_lg, second on the rising edge. The park scan's lag reads, the three-sample rule
// and the lock detector use the first flop (half a cycle to resolve: the levels are static
// by then; lag_w, lead_w and hdet are flops of the input clock's domain); the filtered
// flags of tracking and the +ACQ_STEP step use two successive second-flop samples. vc_hi and
// vc_lo are also taken once each on the first falling and the first two rising edges
// (and the second falling one) after the release of rst_n, for the early rule and
// BAND_LONG. late and over: one rising-edge flop each (a full cycle to resolve; after a
// select step the mux retimes within an input period and the tree takes up to about half a
// nanosecond, which can exceed half a logic cycle at 4 GHz, not a whole one).
//
// Band code L (0..248) to band[]: s = L / 8, r = L % 8; cells 0..r-1 take sub-band s+1,
// the others sub-band s (0..31, 0 fastest). Cell k takes band[5k+4:5k] (band[5k] = its b0,
// the varactor unit; b2..b4 the capacitor bits): the sum of the eight cells' sub-bands is
// L, and drift tracking's one code a step moves one cell by one sub-band. L = 0 is the
// fastest line, L = 248 (every cell at 31) the slowest, the band limit.
//
// The outputs band, sel, locked and lol come straight from flops; cp_rst and pd_rst are
// a flop ORed with !rst_n. The timescale only serves simulators (Icarus in d_cosim); the
// design has no delays.
`timescale 1ps / 1ps

module dotap_ctrl #(
    // Timing, in cycles of clk_lg.
    // Each but RST_CYCLES is also a register (its reset value; docs/registers.md).
    parameter int L_START    = 16,  // band code at reset and restart (README: why 16)
    parameter int ACQ_SETTLE = 5,  // edges from the release of rst_n to the tap search (>= 4)
    parameter int SCAN_SETTLE = 4,  // edges from a scan's entry (or a +ACQ_STEP) to the tap search
    parameter int RST_CYCLES = 2,  // park on a restart, before the release (>= 1)
    parameter int BLANK      = 4,  // flags ignored after a drift step (>= 4)
    parameter int DWELL      = 4,  // a flag held this long steps L by one in tracking
    parameter int LIMIT      = 8,  // a flag held this long at a band limit sets lol
    // Lock detector, in synchronised samples of lag_w, lead_w and hdet (one a cycle).
    parameter int LOCK_CNT   = 3,  // successive in-window samples: win_ok
    parameter int LOSS_CNT   = 8,  // successive out-of-window samples: win_ok falls; a loss
    parameter int HARM_CNT   = 4,  // successive in-window hdet = 0 samples: a loss (harmonic)
    parameter int RETRY      = 3,  // acquisitions in a row ending in a loss without lock: lol
    // Loss by share (rtl/README.md, "Loss by share"): in S_LOCKED a bucket counts up by
    // SHARE_WT on each bad sample (out of the window, or in it with hdet = 0) and down by 1 on
    // each good one, within 0 .. 4 * SHARE_DEPTH; when it reaches 4 * SHARE_DEPTH it is a loss.
    parameter int SHARE_WT    = 3,
    parameter int SHARE_DEPTH = 8,
    // Drift tracking that cannot follow: the FAR_STEPS-th successive drift step in one
    // direction, with the flag that asks for it never clear since the step before, is a loss
    // (the period moved beyond what tracking follows: re-acquire and choose the tap again),
    // going up, or going down from above L_START. 16 on the ladder of 0..248: more than the
    // steps whose flag stays set through the window comparators' hysteresis at every
    // measured corner's tables (at most 10), and four bands of one cell as the 4 of the 0..56
    // ladder were (rtl/README.md, "Loss and re-acquisition"); a 5-bit count.
    parameter int FAR_STEPS  = 16,
    // Park scan: the probe (code), which is also the band chosen when its parked delay is
    // below the period (lag = 0), and the band (code) chosen when it is above (lag = 1).
    // The codes are those of the band-code ladder of 0..248 (one sub-band a cell a code;
    // code 4c has about the mean delay of code c of the 0..56 ladder before it, so the
    // first values are 4 x 36, 4 x 12, 4 x 20: "rtl: the Dotap controller", sections Start
    // band and harmonic lock, and Park scan).
    parameter int PROBE      = 144,
    parameter int BAND_FAST  = 48,
    // The band (code) chosen in place of BAND_FAST after a scan entered on the logic's first
    // edge after rst_n (a long period: the slow corners at 2.0 GHz).
    parameter int BAND_LONG  = 80,
    // The acquisition's step up after a park scan on a filtered vc_lo: one band of every
    // cell (four sub-bands a cell, 32 codes; the +8 of the 0..56 ladder).
    parameter int ACQ_STEP   = 32,
    // Reads of the probe's lag at most (one a cycle from the scan's entry + 2): the pick
    // needs two successive reads that agree; with none by the last, BAND_FAST.
    parameter int PROBE_READS = 4,
    // Tap tracking in lock (rtl/README.md, "Tap tracking"): TRK_CNT successive samples with
    // late = 0 (the return edge earlier than -T/16) step sel by +1, TRK_CNT with over = 1
    // (later than +3T/32) by -1. Also a register (FTAP[7:4]), at least 2.
    parameter int TRK_CNT    = 4,
    // The tap search's start on a settled loop (rtl/README.md, "Tap search"): once the settle
    // count is done, the search starts when SRCH_IN successive lock-detector samples have
    // shown the error inside the lock window (neither lag_w nor lead_w), or SRCH_CAP edges
    // after the settle count at the latest (so that no start-up hangs on a flag). Parameters
    // only (no register holds them).
    parameter int SRCH_IN    = 2,
    parameter int SRCH_CAP   = 12
) (
    input  logic        clk_lg,
    input  logic        rst_n,
    input  logic        lag,
    input  logic        late,
    input  logic        over,
    input  logic        vc_hi,
    input  logic        vc_lo,
    input  logic        hdet,
    input  logic        lag_w,
    input  logic        lead_w,
    output logic [39:0] band,
    output logic [ 2:0] sel,
    output logic        cp_rst,
    output logic        pd_rst,
    output logic        locked,
    output logic        lol,
    input  logic        reg_we,
    input  logic [ 4:0] reg_addr,
    input  logic [ 7:0] reg_wdata,
    output logic [ 7:0] reg_rdata
);

  // ---------------------------------------------------------------------------
  // Elaboration checks: counts that the sequence relies on.
  if (L_START < 0 || L_START > 248) begin : g_chk_lstart
    $error("L_START must lie in 0..248");
  end
  if (ACQ_SETTLE < 4 || ACQ_SETTLE > 15) begin : g_chk_acq
    $error("ACQ_SETTLE must lie in 4..15 (its register field)");
  end
  if (SCAN_SETTLE < 3 || SCAN_SETTLE > 15) begin : g_chk_scanset
    $error("SCAN_SETTLE must lie in 3..15 (its register field)");
  end
  if (RST_CYCLES < 1 || RST_CYCLES > 255) begin : g_chk_rst
    $error("RST_CYCLES must lie in 1..255");
  end
  if (BLANK < 4 || BLANK > 15) begin : g_chk_blank
    $error("BLANK must lie in 4..15 (the flag path's latency; its register field)");
  end
  if (DWELL < 1 || DWELL > 15) begin : g_chk_dwell
    $error("DWELL must lie in 1..15 (its register field)");
  end
  if (LIMIT < 1 || LIMIT > 15) begin : g_chk_limit
    $error("LIMIT must lie in 1..15 (its register field)");
  end
  if (LOCK_CNT < 1 || LOCK_CNT > 15) begin : g_chk_lockcnt
    $error("LOCK_CNT must lie in 1..15 (its register field)");
  end
  if (LOSS_CNT < 1 || LOSS_CNT > 15) begin : g_chk_losscnt
    $error("LOSS_CNT must lie in 1..15 (its register field)");
  end
  if (HARM_CNT < 1 || HARM_CNT > 15) begin : g_chk_harmcnt
    $error("HARM_CNT must lie in 1..15 (its register field)");
  end
  if (RETRY < 1 || RETRY > 3) begin : g_chk_retry
    $error("RETRY must lie in 1..3 (its register field)");
  end
  if (SHARE_WT < 1 || SHARE_WT > 15) begin : g_chk_swt
    $error("SHARE_WT must lie in 1..15 (its register field)");
  end
  if (SHARE_DEPTH < 1 || SHARE_DEPTH > 15) begin : g_chk_sdep
    $error("SHARE_DEPTH must lie in 1..15 (its register field)");
  end
  if (FAR_STEPS < 2 || FAR_STEPS > 31) begin : g_chk_far
    $error("FAR_STEPS must lie in 2..31 (one step must stay free for the flag's hysteresis; a 5-bit count)");
  end
  if (TRK_CNT < 2 || TRK_CNT > 15) begin : g_chk_trk
    $error("TRK_CNT must lie in 2..15 (no tap step on one sample; its register field)");
  end
  if (SRCH_IN < 1 || SRCH_IN > 15) begin : g_chk_srchin
    $error("SRCH_IN must lie in 1..15 (the lock detector's 4-bit in-window count)");
  end
  if (SRCH_CAP < 0 || SRCH_CAP > 15) begin : g_chk_srchcap
    $error("SRCH_CAP must lie in 0..15 (its 4-bit count)");
  end
  if (PROBE_READS < 2 || PROBE_READS > 7) begin : g_chk_preads
    $error("PROBE_READS must lie in 2..7 (two agreeing reads; its 3-bit count)");
  end
  if (!(0 <= BAND_FAST && BAND_FAST <= BAND_LONG && BAND_LONG < PROBE && PROBE <= 248 && L_START < PROBE))
  begin : g_chk_probe
    $error("the park scan's codes must be ordered 0 <= BAND_FAST <= BAND_LONG < PROBE <= 248, PROBE above L_START (a rise in delay)");
  end
  if (ACQ_STEP < 1 || ACQ_STEP > 248) begin : g_chk_acqstep
    $error("ACQ_STEP must lie in 1..248 (a rise in delay within the band limit)");
  end

  // ---------------------------------------------------------------------------
  // Register map (8-bit registers; reads are combinational from reg_addr). Map, reset
  // values and clamps: docs/registers.md.
  localparam logic [4:0] A_CTRL = 5'h00;  // rw [0] force_band [1] force_tap [2] tap_rule
                                          //    [3] track_dis [4] ttrk_dis;
                                          //    w1 pulses: [6] clr_lol [7] restart
  localparam logic [4:0] A_FBAND = 5'h01;  // rw [7:0] forced band code (clamped to 248)
  localparam logic [4:0] A_FTAP = 5'h02;  // rw [2:0] forced tap [7:4] TRK_CNT (>= 2)
  localparam logic [4:0] A_TSET = 5'h03;  // rw [3:0] ACQ_SETTLE (>= 4) [7:4] SCAN_SETTLE (>= 3)
  localparam logic [4:0] A_TTRK = 5'h04;  // rw [3:0] BLANK (>= 4) [7:4] DWELL (>= 1)
  localparam logic [4:0] A_TLIM = 5'h05;  // rw [3:0] LIMIT (>= 1) [7:4] HARM_CNT (>= 1)
  localparam logic [4:0] A_TLOCK = 5'h06;  // rw [3:0] LOCK_CNT (>= 1) [7:4] LOSS_CNT (>= 1)
  localparam logic [4:0] A_LSTART = 5'h07;  // rw [7:0] L_START (<= 248)
  localparam logic [4:0] A_STATUS = 5'h08;  // ro [0] locked [1] lol [2] tap_none [3] scanned
                                            //    [4] band_lim [5] lag [6] vc_hi [7] vc_lo
  localparam logic [4:0] A_STATE = 5'h09;  // ro [2:0] state [6:4] sel
  localparam logic [4:0] A_BAND = 5'h0A;  // ro [7:0] band code L
  localparam logic [4:0] A_TAP = 5'h0B;  // ro [2:0] tap k [6:4] k-1
  localparam logic [4:0] A_LATEV = 5'h0C;  // ro late seen at each tap in the last search
  localparam logic [4:0] A_LDET = 5'h0D;  // [0] loss_seen [1] harm_seen (w1c); ro [2] lol_retry
                                          //    [3] win_ok [4] hdet [5] lag_w [6] lead_w;
                                          //    [7] share_seen (w1c)
  localparam logic [4:0] A_LOSSN = 5'h0E;  // ro losses counted (saturating at 255)
  localparam logic [4:0] A_LSHARE = 5'h0F;  // rw [3:0] SHARE_WT (>= 1) [7:4] SHARE_DEPTH (>= 1)
  localparam logic [4:0] A_RETRY = 5'h10;  // rw [1:0] RETRY (>= 1); 0x11 .. 0x1F reserved

  // The band-code ladder: L = 0 .. 248, eight cells of 32 sub-bands (0..31) each.
  localparam logic [7:0] L_MAX = 8'd248;

  localparam logic [7:0] C_LSTART = 8'(L_START);
  localparam logic [8:0] C_ACQ_STEP = 9'(ACQ_STEP);
  localparam logic [7:0] C_ACQ_RST = 8'(ACQ_SETTLE - 2);  // after rst_n: 2 sync cycles
  localparam logic [7:0] C_RST = 8'(RST_CYCLES);
  localparam logic [3:0] C_SRCH_IN = 4'(SRCH_IN);
  localparam logic [3:0] C_SRCH_CAP = 4'(SRCH_CAP);

  typedef enum logic [2:0] {
    S_RESET  = 3'd0,
    S_ACQ    = 3'd1,
    S_SCAN   = 3'd2,
    S_REL    = 3'd3,
    S_TAP    = 3'd4,
    S_LOCKED = 3'd5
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
  // Synchronisers (reset by rst_n itself, so that they sample from the release on).
  logic [5:0] sn1;  // {lead_w, lag_w, hdet, lag, vc_hi, vc_lo}, falling edge
  logic [5:0] sn2;  // rising edge: the synchronised samples
  logic [1:0] sn3;  // {vc_hi, vc_lo} one cycle older, for the filter
  always_ff @(negedge clk_lg or negedge rst_n) begin
    if (!rst_n) sn1 <= 6'b000000;
    else sn1 <= {lead_w, lag_w, hdet, lag, vc_hi, vc_lo};
  end
  always_ff @(posedge clk_lg or negedge rst_n) begin
    if (!rst_n) begin
      sn2 <= 6'b000000;
      sn3 <= 2'b00;
    end else begin
      sn2 <= sn1;
      sn3 <= sn2[1:0];
    end
  end
  // late and over (the skew decisions at theta_lo = -T/16 and theta_hi = +3T/32), each one
  // rising-edge flop (a full cycle to resolve): the sample seen on edge n was taken at n - 1
  // and belongs to the tap set at n - 2.
  logic sl, so;
  always_ff @(posedge clk_lg or negedge rst_n) begin
    if (!rst_n) begin
      sl <= 1'b0;
      so <= 1'b0;
    end else begin
      sl <= late;
      so <= over;
    end
  end
  logic lag_s, late_s, over_s, hdet_s, lag_w_s, lead_w_s;
  assign lag_s    = sn2[2];
  assign late_s   = sl;
  assign over_s   = so;
  assign hdet_s   = sn2[3];
  assign lag_w_s  = sn2[4];
  assign lead_w_s = sn2[5];
  logic vc_hi_s, vc_lo_s;
  assign vc_hi_s = sn2[1];
  assign vc_lo_s = sn2[0];
  // Filtered window flags: two successive synchronised samples agree.
  logic hi_f, lo_f;
  assign hi_f = sn2[1] & sn3[1] & ~(sn2[0] & sn3[0]);
  assign lo_f = sn2[0] & sn3[0] & ~(sn2[1] & sn3[1]);
  // The park scan starts on vc_lo (rtl/README.md, "Park scan"), by a rule that no vc_lo of
  // a 4.0 GHz start-up meets (the loop bench: the fast corners' undershoot has vc_lo from
  // 2.94 ns, 1.47 cycles, after the release, for at most 2.75 ns, 1.4 cycles; tt and the
  // slow corners have none): on the logic's first edge after rst_n, vc_lo in one of the
  // first two real samples (within one cycle of the release; at 2.0 GHz vctrl crosses the
  // slow end 0.33 to 0.62 cycle after it at tt and the fast corners); or in three
  // successive falling-edge samples (two cycles: below 4.0 GHz the loop then holds vctrl
  // below the slow end for good).
  logic first;  // the logic's first edge after the release of rst_n
  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) first <= 1'b1;
    else first <= 1'b0;
  end
  // The first real samples after the release of rst_n, on both edges of clk_lg: {vc_hi, vc_lo}
  // at the first and second falling edge (es_f0, es_f1) and at the first and second rising
  // edge (es_r0, es_r1) after it; ea: the first falling-edge sample came before the first
  // rising-edge one. The first two samples (es_f0 and es_r0) lie within one cycle of the
  // release; the third (es_f1 when ea, es_r1 otherwise) within one and a half.
  logic [1:0] es_f0, es_f1, es_r0, es_r1;
  logic [1:0] es_nf, es_nr;  // samples taken so far on each edge (saturating at 2)
  logic       ea;
  always_ff @(negedge clk_lg or negedge rst_n) begin
    if (!rst_n) begin
      es_f0 <= 2'b00;
      es_f1 <= 2'b00;
      es_nf <= 2'd0;
    end else begin
      if (es_nf == 2'd0) es_f0 <= {vc_hi, vc_lo};
      if (es_nf == 2'd1) es_f1 <= {vc_hi, vc_lo};
      if (es_nf != 2'd2) es_nf <= es_nf + 2'd1;
    end
  end
  always_ff @(posedge clk_lg or negedge rst_n) begin
    if (!rst_n) begin
      es_r0 <= 2'b00;
      es_r1 <= 2'b00;
      es_nr <= 2'd0;
      ea    <= 1'b0;
    end else begin
      if (es_nr == 2'd0) begin
        es_r0 <= {vc_hi, vc_lo};
        ea    <= (es_nf != 2'd0);
      end
      if (es_nr == 2'd1) es_r1 <= {vc_hi, vc_lo};
      if (es_nr != 2'd2) es_nr <= es_nr + 2'd1;
    end
  end
  // vc_lo (and not vc_hi) within one cycle of the release (early: at 2.0 GHz vctrl crosses
  // the window's slow end within about 0.4 to 0.7 cycle of the release at tt and the fast
  // corners, while at 4.0 GHz the undershoot's vc_lo comes 1.47 cycles or more after it), and
  // within one and a half (long: the band choice of a scan, BAND_LONG).
  logic early_lo, long_lo;
  assign early_lo = (es_f0[0] & ~es_f0[1]) | (es_r0[0] & ~es_r0[1]);
  assign long_lo  = early_lo | (ea ? (es_f1[0] & ~es_f1[1]) : (es_r1[0] & ~es_r1[1]));
  // Three successive falling-edge samples (sn1, sn2, sn3: the newest half a cycle old) with
  // vc_lo and not vc_hi: they span two cycles, longer than the undershoot at 4.0 GHz (at most
  // 1.4 cycles at the fast corners).
  logic lo_3, scan_go;
  assign lo_3 = sn1[0] & ~sn1[1] & sn2[0] & ~sn2[1] & sn3[0] & ~sn3[1];
  assign scan_go = lo_3 | (first & early_lo);

  // ---------------------------------------------------------------------------
  // Register block. Writes are taken from the logic's first active edge on (edge 3 after
  // the release of rst_n): the registers are reset by the logic's own reset.
  logic       force_band, force_tap, tap_rule, track_dis, ttrk_dis;
  logic [7:0] fband;
  logic [2:0] ftap;
  logic [3:0] t_acq, t_scan, t_blank, t_dwell, t_limit, t_harm, t_lock, t_loss;
  logic [7:0] t_lstart;
  logic [1:0] t_retry;
  logic [3:0] t_swt, t_sdep, t_trk;
  logic       wr_ctrl, restart, clr_lol, wr_ldet;
  assign wr_ctrl = reg_we && (reg_addr == A_CTRL);
  assign restart = wr_ctrl && reg_wdata[7];
  assign clr_lol = wr_ctrl && reg_wdata[6];
  assign wr_ldet = reg_we && (reg_addr == A_LDET);

  // A 4-bit count written below its least value takes the least value.
  function automatic logic [3:0] clamp_lo(input logic [3:0] v, input logic [3:0] lo);
    return (v < lo) ? lo : v;
  endfunction

  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) begin
      {ttrk_dis, track_dis, tap_rule, force_tap, force_band} <= 5'b00000;
      fband    <= 8'd0;
      ftap     <= 3'd0;
      t_acq    <= 4'(ACQ_SETTLE);
      t_scan   <= 4'(SCAN_SETTLE);
      t_blank  <= 4'(BLANK);
      t_dwell  <= 4'(DWELL);
      t_limit  <= 4'(LIMIT);
      t_harm   <= 4'(HARM_CNT);
      t_lock   <= 4'(LOCK_CNT);
      t_loss   <= 4'(LOSS_CNT);
      t_lstart <= C_LSTART;
      t_retry  <= 2'(RETRY);
      t_swt    <= 4'(SHARE_WT);
      t_sdep   <= 4'(SHARE_DEPTH);
      t_trk    <= 4'(TRK_CNT);
    end else if (reg_we) begin
      case (reg_addr)
        // A write with a pulse bit (clr_lol, restart) leaves the mode bits as they were.
        A_CTRL: if (reg_wdata[7:6] == 2'b00) {ttrk_dis, track_dis, tap_rule, force_tap, force_band} <= reg_wdata[4:0];
        A_FBAND: fband <= (reg_wdata > L_MAX) ? L_MAX : reg_wdata;
        A_FTAP: begin
          ftap  <= reg_wdata[2:0];
          t_trk <= clamp_lo(reg_wdata[7:4], 4'd2);
        end
        A_TSET: begin
          t_acq  <= clamp_lo(reg_wdata[3:0], 4'd4);
          t_scan <= clamp_lo(reg_wdata[7:4], 4'd3);
        end
        A_TTRK: begin
          t_blank <= clamp_lo(reg_wdata[3:0], 4'd4);
          t_dwell <= clamp_lo(reg_wdata[7:4], 4'd1);
        end
        A_TLIM: begin
          t_limit <= clamp_lo(reg_wdata[3:0], 4'd1);
          t_harm  <= clamp_lo(reg_wdata[7:4], 4'd1);
        end
        A_TLOCK: begin
          t_lock <= clamp_lo(reg_wdata[3:0], 4'd1);
          t_loss <= clamp_lo(reg_wdata[7:4], 4'd1);
        end
        A_LSTART: t_lstart <= (reg_wdata > L_MAX) ? L_MAX : reg_wdata;
        A_RETRY: t_retry <= (reg_wdata[1:0] == 2'd0) ? 2'd1 : reg_wdata[1:0];
        A_LSHARE: begin
          t_swt  <= clamp_lo(reg_wdata[3:0], 4'd1);
          t_sdep <= clamp_lo(reg_wdata[7:4], 4'd1);
        end
        default: ;
      endcase
    end
  end

  // The counts as the sequence uses them.
  logic [7:0] c_acq, c_scanset, c_blank, c_dwell, c_limit;
  assign c_acq     = {4'd0, t_acq};
  assign c_scanset = {4'd0, t_scan};
  assign c_blank   = {4'd0, t_blank};
  assign c_dwell   = {4'd0, t_dwell};
  assign c_limit   = {4'd0, t_limit};

  // ---------------------------------------------------------------------------
  // Helpers.
  // One +-1 step of the select toward a target, the shorter way round.
  function automatic logic [2:0] step_to(input logic [2:0] from, input logic [2:0] to);
    logic [2:0] d;
    d = to - from;
    if (d == 3'd0) return from;
    else if (d <= 3'd4) return from + 3'd1;
    else return from - 3'd1;
  endfunction

  // One step of the band code toward a target (one cell a step).
  function automatic logic [7:0] code_to(input logic [7:0] from, input logic [7:0] to);
    if (from < to) return from + 8'd1;
    else if (from > to) return from - 8'd1;
    else return from;
  endfunction

  // The acquisition's step up (ACQ_STEP codes), clamped to the band limit.
  function automatic logic [7:0] band_up(input logic [7:0] l);
    return ({1'b0, l} + C_ACQ_STEP > {1'b0, L_MAX}) ? L_MAX : 8'({1'b0, l} + C_ACQ_STEP);
  endfunction

  // ---------------------------------------------------------------------------
  // Band decode. band_q is registered from the next code in the main process, so that the
  // band lines change on the same edge as the code, once per code step; at reset it holds
  // L_START's decode, so that the line starts in that band.
  // L = 8 s + r: cells 0 .. r - 1 take sub-band s + 1, the others s (s + 1 <= 31, since
  // r > 0 only below L = 248); cell k takes band[5k+4:5k].
  function automatic logic [39:0] decode(input logic [7:0] l);
    logic [4:0] q;
    logic [2:0] r;
    logic [39:0] b;
    q = l[7:3];
    r = l[2:0];
    for (int k = 0; k < 8; k++) b[5*k+:5] = (3'(k) < r) ? q + 5'd1 : q;
    return b;
  endfunction

  localparam logic [39:0] BAND_START = decode(C_LSTART);
  logic [39:0] band_q;

  // ---------------------------------------------------------------------------
  // Main state machine.
  state_t        state;
  logic   [ 7:0] cnt;  // settle / park / dwell counter (counts down to 1)
  logic   [ 7:0] blank;  // cycles left in which the window flags are ignored
  logic   [ 7:0] lim_cnt;  // cycles left with a flag at a band limit
  logic   [ 3:0] wcnt;  // edges left, after the settle count, before the tap search starts anyway
  logic   [ 7:0] code;  // band code L (0 .. 248)
  logic   [ 2:0] sel_q;
  logic          cp_rst_q, pd_rst_q, locked_q, lol_q;
  logic          scanned;  // a park scan chose the band since the last (re)start
  logic          band_lim;  // a search ended with a flag at a band limit
  logic          dwell_up;  // direction of the request that cnt is timing in S_LOCKED
  // park scan
  logic          probe_on;  // the probe is on L (from the edge after the scan's entry)
  logic   [ 2:0] probe_n;  // reads of the probe's lag so far
  logic          probe_last;  // the last read
  logic          probe_long;  // vc_lo came within 1.5 cycles of the release: BAND_LONG
  logic          acq1;  // the first acquisition after rst_n (no restart or loss since)
  // tap search
  logic   [ 2:0] sel_d1;  // sel set one edge before the last
  logic   [ 2:0] s0;  // the tap where the search started
  logic   [ 1:0] dir;  // 0: direction not known, 1: up, 2: down
  logic   [ 2:0] cur;  // the tap being decided (on two successive samples of it that agree)
  logic          hv;  // a sample of cur has been seen (pv)
  logic          pv;  // the last sample of cur
  logic          dis;  // two samples of cur disagreed: sel goes back to cur and stands
  logic          found;  // the change has been seen: tap_k is the answer
  logic   [ 2:0] tap_k;  // the first tap with late = 1 after a 0 (going up)
  logic          tap_none;  // no change within four taps either way
  logic   [ 7:0] late_vec;  // late seen at each tap in this search

  logic cnt_done, lim_done, blank_done;
  assign cnt_done   = (cnt[7:1] == 7'd0);
  assign lim_done   = (lim_cnt[7:1] == 7'd0);
  assign blank_done = (blank == 8'd0);

  // The tap that the late sample seen now belongs to: sel set at edge n-2 is sampled
  // (after the mux, the tree and the decision) by the synchroniser flop at n-1 and seen by
  // this logic at edge n.
  logic [2:0] obs_tap;
  assign obs_tap = sel_d1;

  logic [2:0] tap_target;
  assign tap_target = force_tap ? ftap : (tap_rule ? tap_k - 3'd1 : tap_k);

  // Drift tracking requests that the band can follow, and those at a limit.
  logic can_more, can_less, at_limit;
  assign can_more = lo_f && (code != L_MAX);
  assign can_less = hi_f && (code != 8'd0);
  assign at_limit = (lo_f && code == L_MAX) || (hi_f && code == 8'd0);

  // The tap search's step, from what is known after this cycle's sample (issue 13 part 4:
  // each tap's late decided on two successive samples of that tap that agree). cur is the
  // tap being decided; a sample of another tap (sel has moved on, or is coming back) is not
  // used. On cur's first sample sel moves on to the next tap when the sample is like the
  // run being walked (late(s0) going away from s0; before the direction is known, in the
  // first sample's direction), so that the next tap's samples follow at once: two edges a
  // tap. A first sample unlike the run (the change) holds sel on cur for its second one.
  // Two samples that disagree (a glitch, or the loop still moving) send sel back to cur,
  // which is decided by the next sample that agrees with the one before. The direction
  // from s0's two samples; the change k from the first tap decided unlike the run, whose
  // neighbour toward s0 was decided like it (every tap from s0 on is decided in turn).
  //   dir_n, found_n, k_n: the state after the sample; the move follows from them.
  logic [1:0] dir_n;
  logic       found_n;
  logic [2:0] k_n;
  logic       none_n;
  logic       conf;  // cur is decided on this edge (two successive samples agree)
  logic [2:0] cur_n, walk_n;  // the tap being decided after this edge; sel's goal
  logic       hv_n, pv_n, dis_n;
  logic       like;  // the value of the run being walked (late(s0))
  always_comb begin
    dir_n   = dir;
    found_n = found;
    k_n     = tap_k;
    none_n  = tap_none;
    cur_n   = cur;
    hv_n    = hv;
    pv_n    = pv;
    dis_n   = dis;
    conf    = 1'b0;
    like    = (dir == 2'd2);
    if (!found && obs_tap == cur) begin
      if (hv && late_s == pv) begin
        conf = 1'b1;
        hv_n = 1'b0;
        dis_n = 1'b0;
        if (dir == 2'd0) begin
          // s0 decided: the direction. late(s0) = 0: up for the first 1; 1: down for the first 0.
          dir_n = late_s ? 2'd2 : 2'd1;
          cur_n = late_s ? cur - 3'd1 : cur + 3'd1;
        end else if (late_s != like) begin
          found_n = 1'b1;  // the change, decided: k is cur going up, the tap above it going down
          k_n     = (dir == 2'd1) ? cur : cur + 3'd1;
        end else if (cur == ((dir == 2'd1) ? s0 + 3'd4 : s0 - 3'd4)) begin
          // Four taps decided in one direction, all like s0: the run of that value is five
          // long (the most the search allows), so k lies one further.
          found_n = 1'b1;
          k_n     = (dir == 2'd1) ? s0 + 3'd5 : s0 + 3'd4;
          none_n  = 1'b1;
        end else cur_n = (dir == 2'd1) ? cur + 3'd1 : cur - 3'd1;
      end else begin
        if (hv) dis_n = 1'b1;  // disagrees with the sample before: decide on the next one
        hv_n = 1'b1;
        pv_n = late_s;
      end
    end
    // Where sel goes (one tap at most a cycle; step_to below).
    if (dis_n || !hv_n) walk_n = cur_n;
    else if (dir_n == 2'd0) walk_n = pv_n ? cur_n - 3'd1 : cur_n + 3'd1;
    else if (pv_n == (dir_n == 2'd2)) walk_n = (dir_n == 2'd1) ? cur_n + 3'd1 : cur_n - 3'd1;
    else walk_n = cur_n;
  end
  logic [2:0] pick_n, sel_next;  // the tap chosen from k_n, and sel's step toward it
  assign pick_n   = tap_rule ? k_n - 3'd1 : k_n;
  assign sel_next = step_to(sel_q, pick_n);

  // ---------------------------------------------------------------------------
  // Lock detector. One synchronised sample of lag_w, lead_w and hdet a cycle: in_win when
  // neither window flag is set (the phase error within +-tau_w). Counts of successive
  // samples: in-window (icnt), out-of-window (ocnt), in-window with hdet = 0 (hcnt). win_ok
  // rises when icnt reaches LOCK_CNT and falls when ocnt reaches LOSS_CNT. The counts run
  // from the logic's first edge in every state; they are cleared while the park or the
  // detector reset is on and for one edge after (the flags seen then were sampled before
  // the release).
  logic       in_win, hd_d;
  assign in_win = ~sn1[4] & ~sn1[5];  // the falling-edge samples, half a cycle old
  assign hd_d   = sn1[3];
  logic [3:0] icnt, ocnt, hcnt;
  logic [3:0] icnt_n, ocnt_n, hcnt_n;
  logic       win_ok, win_ok_n, out_n, harm_n;
  logic       det_rp;  // the park or the detector reset was on before the last edge
  logic       det_clr;
  assign det_clr = cp_rst_q | pd_rst_q | det_rp;

  function automatic logic [3:0] sat_inc(input logic [3:0] v);
    return (v == 4'hF) ? v : v + 4'd1;
  endfunction

  always_comb begin
    if (det_clr) begin
      icnt_n = 4'd0;
      ocnt_n = 4'd0;
      hcnt_n = 4'd0;
    end else begin
      icnt_n = in_win ? sat_inc(icnt) : 4'd0;
      ocnt_n = in_win ? 4'd0 : sat_inc(ocnt);
      hcnt_n = (in_win && !hd_d) ? sat_inc(hcnt) : 4'd0;
    end
    out_n  = (ocnt_n >= t_loss);
    harm_n = (hcnt_n >= t_harm);
    if (det_clr || out_n) win_ok_n = 1'b0;
    else if (icnt_n >= t_lock) win_ok_n = 1'b1;
    else win_ok_n = win_ok;
  end

  // The loop settled enough for the tap search (rtl/README.md, "Tap search"): SRCH_IN
  // successive in-window samples, this edge's included. The return edge x of a tap moves
  // with the line's delay while the loop settles (at ss_hot, 2.0 GHz, tap 0 at -38.4 ps
  // with the line at 0.81 T, run /work/runs/A/trk_ss_hot_2g, and at -22.7 ps at T, run
  // /work/runs/E/w1_ss_hot_2g), so a search
  // on a loop still out of the window can decide a tap's late on an edge that then moves
  // across theta_lo.
  logic settled;
  assign settled = (icnt_n >= C_SRCH_IN);

  // Loss by share: a bucket b in 0 .. B = 4 * SHARE_DEPTH, in S_LOCKED only (0 on entering
  // it), on each sample that the lock detector uses and is not cleared or blanked (the
  // window flags ignored after a band step): a bad sample (out of the window, or in it with
  // hdet = 0) adds SHARE_WT (saturating at B), a good one takes 1 (floor 0). b reaching B is
  // a loss (share_n): a bad share above 1 / (SHARE_WT + 1) gets there, whatever the mix, and
  // with every sample bad within ceil(B / SHARE_WT) samples.
  logic [5:0] bkt, bkt_n, c_bfull;
  logic       share_n, bkt_on, bad_s;
  assign c_bfull = {t_sdep, 2'b00};
  assign bad_s   = !(in_win && hd_d);
  assign bkt_on  = (state == S_LOCKED) && !det_clr && blank_done;
  always_comb begin
    if (state != S_LOCKED) bkt_n = 6'd0;
    else if (!bkt_on) bkt_n = bkt;
    else if (bad_s) bkt_n = ({1'b0, bkt} + {3'b000, t_swt} >= {1'b0, c_bfull}) ? c_bfull : bkt + {2'b00, t_swt};
    else bkt_n = (bkt == 6'd0) ? 6'd0 : bkt - 6'd1;
    share_n = bkt_on && (bkt_n >= c_bfull);
  end
  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) bkt <= 6'd0;
    else bkt <= bkt_n;
  end

  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) begin
      icnt   <= 4'd0;
      ocnt   <= 4'd0;
      hcnt   <= 4'd0;
      win_ok <= 1'b0;
      det_rp <= 1'b0;
    end else begin
      icnt   <= icnt_n;
      ocnt   <= ocnt_n;
      hcnt   <= hcnt_n;
      win_ok <= win_ok_n;
      det_rp <= cp_rst_q | pd_rst_q;
    end
  end

  // A loss: in S_LOCKED, LOSS_CNT successive out-of-window samples or HARM_CNT successive
  // in-window samples with hdet = 0 (the line spans two periods). Acted on unless the band
  // is forced (the user owns it) or lol is set (the controller has given up).
  // A restart written on the same edge wins: it is then not a loss.
  logic det_on, loss;
  assign det_on = !force_band && !lol_q;
  // Far drift: the drift step due on this edge (the same condition as S_LOCKED's step
  // branch below) would be the FAR_STEPS-th in a row in one direction with the flag never
  // clear since the last one. After a 4.0 to 2.0 GHz step, for example, the loop can hold
  // D = T in the old band below the window's slow end: the lock window is then met, vc_lo
  // stays set and tracking would walk a band or more with the old tap.
  localparam logic [4:0] C_FAR = 5'(FAR_STEPS);
  logic       far_clear;  // a filtered sample with neither flag since the last drift step
  logic       far_up;  // direction of the last drift step
  logic [4:0] far_cnt;  // successive drift steps in one direction with no clear sample
  logic       step_due, far_n;
  // In S_LOCKED before locked has risen, a vc_lo that asks for a scan or a +ACQ_STEP (as in
  // S_ACQ; not at L = 248, where the limit rule acts) continues the acquisition instead of a step.
  logic acq_lo;
  logic got_lock;  // locked has risen since the acquisition began
  assign acq_lo = (state == S_LOCKED) && !got_lock && !force_band && blank_done &&
                  (scanned ? lo_f : scan_go) && (code != L_MAX);
  assign step_due = (state == S_LOCKED) && !acq_lo && !force_band && !track_dis && blank_done &&
                    (can_more || can_less) && !at_limit && (dwell_up == can_more) && cnt_done;
  // Only where a re-acquisition starts nearer: up (the period is longer than this band
  // holds), or down from above the start band (shorter). A walk down at or below L_START
  // is the start-up's own tracking of a slow line (the lock above the window's fast end at
  // 4.0 GHz), which a restart would only repeat.
  assign far_n = step_due && !far_clear && (far_up == can_more) && ({1'b0, far_cnt} + 6'd1 >= {1'b0, C_FAR}) &&
                 (can_more || code > t_lstart);
  assign loss   = (state == S_LOCKED) && det_on && (out_n || harm_n || far_n || share_n) && !restart;
  logic [1:0] fails;  // acquisitions in a row that ended in a loss without lock
  logic       lol_retry;  // lol was set by RETRY such acquisitions

  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) begin
      far_clear <= 1'b1;
      far_up    <= 1'b0;
      far_cnt   <= 5'd0;
    end else if (state != S_LOCKED || loss || restart) begin
      far_clear <= 1'b1;
      far_cnt   <= 5'd0;
    end else if (step_due) begin
      far_cnt   <= (!far_clear && far_up == can_more) ? ((far_cnt == 5'h1F) ? far_cnt : far_cnt + 5'd1) : 5'd1;  // saturates
      far_up    <= can_more;
      far_clear <= 1'b0;
    end else if (blank_done && !hi_f && !lo_f) far_clear <= 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Tap tracking in lock (rtl/README.md, "Tap tracking"). The tree's delay moves with the
  // tile's supply and temperature while the input stays: with locked high, the controller
  // keeps reading late (x > theta_lo = -T/16) and over (x > theta_hi = +3T/32) of the tap
  // it stands on, x = t(fb_in) - t(clk_in). late = 0 (x < -T/16, the return edge early) on
  // TRK_CNT successive samples steps sel by +1 (mod 8), over = 1 (x > +3T/32) on TRK_CNT
  // successive samples by -1; the window [-T/16, +3T/32) is 1.25 taps wide, so a step of one
  // tap lands inside it and no step undoes the last (the hysteresis). A sample with late = 0
  // and over = 1 together (not a physical reading) clears both counts. The samples count
  // only while sel and the band code have stood still: a move of either (a tap step, a
  // band step, the forced walks) and the entry to S_LOCKED start the counts again after
  // BLANK cycles (the samples seen on the BLANK edges after the move are ignored: the
  // first one counted belongs to the new tap). Off while CTRL.ttrk_dis, CTRL.force_tap (sel
  // is the user's) or CTRL.tap_rule (sel on k - 1, whose window the two decisions do not
  // see) is set, while locked is low (the loop not locked, or lol) and while sel walks to
  // its target. A step moves the chosen tap (TAP reads it) and sel with it; locked stays.
  logic [7:0] code_d1;  // the band code one edge before
  logic [3:0] tblank;  // edges left in which late and over are ignored after a move
  logic [3:0] ecnt, ocnt_t;  // successive samples early (late = 0) and beyond (over = 1)
  logic [3:0] ecnt_n, ocnt_t_n;
  logic       trk_on, trk_mv, trk_up, trk_dn;
  assign trk_mv = (sel_q != sel_d1) || (code != code_d1) || (state != S_LOCKED);
  assign trk_on = (state == S_LOCKED) && locked_q && !ttrk_dis && !force_tap && !tap_rule &&
                  !trk_mv && (tblank == 4'd0) && (sel_q == tap_target);
  always_comb begin
    if (!trk_on || (!late_s && over_s)) begin
      ecnt_n   = 4'd0;
      ocnt_t_n = 4'd0;
    end else begin
      ecnt_n   = !late_s ? sat_inc(ecnt) : 4'd0;
      ocnt_t_n = over_s ? sat_inc(ocnt_t) : 4'd0;
    end
    trk_up = (ecnt_n >= t_trk);
    trk_dn = (ocnt_t_n >= t_trk);
  end
  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) begin
      code_d1 <= C_LSTART;
      tblank  <= 4'd0;
      ecnt    <= 4'd0;
      ocnt_t  <= 4'd0;
    end else begin
      code_d1 <= code;
      if (trk_mv) tblank <= t_blank - 4'd1;
      else if (tblank != 4'd0) tblank <= tblank - 4'd1;
      ecnt   <= (trk_up || trk_dn) ? 4'd0 : ecnt_n;
      ocnt_t <= (trk_up || trk_dn) ? 4'd0 : ocnt_t_n;
    end
  end

  always_ff @(posedge clk_lg or negedge rst_i_n) begin : main
    logic [7:0] nc;  // the band code after this edge: code and band_q take it together
    state_t     ns;  // the state after this edge
    logic       nl;  // lol after this edge
    if (!rst_i_n) begin
      // The analog loop was released with rst_n: the logic starts in acquisition.
      state    <= S_ACQ;
      cnt      <= C_ACQ_RST;
      blank    <= 8'd0;
      lim_cnt  <= 8'(LIMIT);
      wcnt     <= C_SRCH_CAP;
      nc       = C_LSTART;
      code     <= C_LSTART;
      band_q   <= BAND_START;
      sel_q    <= 3'd0;
      cp_rst_q <= 1'b0;
      pd_rst_q <= 1'b0;
      locked_q <= 1'b0;
      lol_q    <= 1'b0;
      ns       = S_ACQ;
      nl       = 1'b0;
      got_lock <= 1'b0;
      fails    <= 2'd0;
      lol_retry <= 1'b0;
      scanned  <= 1'b0;
      band_lim <= 1'b0;
      dwell_up <= 1'b0;
      probe_on <= 1'b0;
      probe_n  <= 3'd0;
      probe_last <= 1'b0;
      probe_long <= 1'b0;
      acq1     <= 1'b1;
      sel_d1   <= 3'd0;
      s0       <= 3'd0;
      cur      <= 3'd0;
      hv       <= 1'b0;
      pv       <= 1'b0;
      dis      <= 1'b0;
      dir      <= 2'd0;
      found    <= 1'b0;
      tap_k    <= 3'd0;
      tap_none <= 1'b0;
      late_vec <= 8'd0;
    end else begin
      nc = code;
      ns = state;
      nl = lol_q;
      // Pipelines that every state keeps.
      sel_d1 <= sel_q;
      // The tap search's cap counts only in S_ACQ once the settle count is done.
      if (!(state == S_ACQ && cnt_done)) wcnt <= C_SRCH_CAP;
      if (blank != 8'd0) blank <= blank - 8'd1;

      if (restart) begin
        ns       = S_RESET;
        acq1     <= 1'b0;
        cnt      <= C_RST;
        nc       = t_lstart;
        cp_rst_q <= 1'b1;
        pd_rst_q <= 1'b1;
        scanned  <= 1'b0;
        sel_q    <= step_to(sel_q, 3'd0);
        got_lock <= 1'b0;
        fails    <= 2'd0;
      end else if (loss) begin
        // Re-acquisition through the restart sequence, with no register write; after RETRY
        // acquisitions in a row that ended so without lock, lol instead (and no more tries
        // until clr_lol).
        if (!got_lock && ({1'b0, fails} + 3'd1 >= {1'b0, t_retry})) begin
          nl = 1'b1;
          lol_retry <= 1'b1;
        end else begin
          ns       = S_RESET;
          acq1     <= 1'b0;
          cnt      <= C_RST;
          nc       = t_lstart;
          cp_rst_q <= 1'b1;
          pd_rst_q <= 1'b1;
          scanned  <= 1'b0;
          sel_q    <= step_to(sel_q, 3'd0);
        end
        fails    <= got_lock ? 2'd0 : (fails == 2'd3) ? fails : fails + 2'd1;
        got_lock <= 1'b0;
      end else begin
        case (state)
          S_RESET: begin
            cp_rst_q <= 1'b1;
            pd_rst_q <= 1'b1;
            nc       = t_lstart;
            sel_q    <= step_to(sel_q, 3'd0);
            if (!cnt_done) cnt <= cnt - 8'd1;
            else if (sel_q == 3'd0) begin
              ns       = S_ACQ;
              cp_rst_q <= 1'b0;
              pd_rst_q <= 1'b0;
              cnt      <= c_acq;
            end
          end

          S_ACQ, S_TAP: begin
            if (force_band && code != fband) begin
              // Forced band: walk to it one cell a cycle, then settle again. While L walks
              // down the main detector is held in reset (a fall in delay from a line slower
              // than one period could leave it paired with the wrong input edge) and it
              // re-arms when the walk ends.
              nc       = code_to(code, fband);
              pd_rst_q <= (fband < code);
              ns       = S_ACQ;
              cnt      <= c_acq;
              blank    <= c_blank;
            end else if (pd_rst_q) begin
              pd_rst_q <= 1'b0;  // the forced walk down has ended: re-arm the detector
            end else if (!force_band && blank_done && (scanned ? lo_f : scan_go)) begin
              // Too fast at the slow end: the period is beyond this band.
              if (code == L_MAX) begin
                band_lim <= 1'b1;
                nl       = 1'b1;
              end else if (!scanned) begin
                ns       = S_SCAN;
                cp_rst_q <= 1'b1;  // the park first; L unchanged on this edge
                probe_on <= 1'b0;
                probe_n  <= 3'd0;
                probe_long <= acq1 & long_lo;  // vc_lo early after rst_n: a long period
                // SCAN_SETTLE - 1 edges from this one to the tap search at the earliest
                cnt      <= c_scanset - 8'd1;
              end else begin
                ns = S_ACQ;
                nc    = band_up(code);
                cnt   <= c_scanset;
                blank <= c_blank;
              end
            end else if (state == S_ACQ) begin
              if (!cnt_done) cnt <= cnt - 8'd1;
              else if (force_tap) begin
                // The forced tap: S_LOCKED with its counts loaded, as from the tap search.
                ns      = S_LOCKED;
                cnt     <= c_dwell;
                lim_cnt <= c_limit;
                blank   <= 8'd0;
              end else if (scanned && !settled && wcnt != 4'd0) begin
                // The settle count after a park scan (or a +ACQ_STEP after it) is done: the
                // search waits for SRCH_IN successive in-window samples, SRCH_CAP edges at
                // most. From a release without a scan (the start band, 4.0 GHz) it does not
                // wait: the loop then starts near its lock point and is within a few ps of it
                // by ACQ_SETTLE.
                wcnt <= wcnt - 4'd1;
              end else begin
                ns       = S_TAP;
                s0       <= sel_q;
                cur      <= sel_q;
                hv       <= 1'b0;
                dis      <= 1'b0;
                dir      <= 2'd0;
                found    <= 1'b0;
                tap_none <= 1'b0;
                late_vec <= 8'd0;
              end
            end else begin
              // S_TAP: one sample a cycle; sel moves at most one tap a cycle.
              if (conf) late_vec[cur] <= late_s;
              cur      <= cur_n;
              hv       <= hv_n;
              pv       <= pv_n;
              dis      <= dis_n;
              dir      <= dir_n;
              found    <= found_n;
              tap_k    <= k_n;
              tap_none <= none_n;
              if (force_tap) begin
                ns      = S_LOCKED;
                cnt     <= c_dwell;
                lim_cnt <= c_limit;
                blank   <= 8'd0;
              end else if (found_n) begin
                // Walk to the chosen tap; locked rises on the edge that puts sel there.
                sel_q <= sel_next;
                if (sel_next == pick_n) begin
                  ns       = S_LOCKED;
                  cnt      <= c_dwell;
                  lim_cnt  <= c_limit;
                  blank    <= 8'd0;
                end
              end else sel_q <= step_to(sel_q, walk_n);
            end
          end

          S_SCAN: begin
            // Entry edge E: the park starts with L unchanged (the loop left vctrl low, where
            // a slower band could put the line beyond two periods and the detector on the
            // wrong pair of edges). E + 1: L = PROBE, with vctrl parked (cp.sp: about a
            // nanosecond) and the bias following. From E + 2 on, one read a cycle of the
            // probe's lag, sampled by the first synchroniser flop on the falling edge before
            // (the first at E + 3/2, half a cycle after L changed); the pick waits for two
            // successive reads that agree (E + 3 at the earliest): 0 picks PROBE, and the
            // loop is released on that edge (the detector kept its pairing: the probe is a
            // rise in delay and the line at the park is faster than T); 1 picks BAND_FAST, or
            // BAND_LONG when vc_lo came within one and a half cycles of the release of rst_n
            // (long_lo, the first acquisition only), and the loop is released after one cycle
            // of detector reset (S_REL). PROBE_READS reads without two agreeing pick
            // BAND_FAST (the band that holds any period a scan can meet).
            if (!cnt_done) cnt <= cnt - 8'd1;
            if (!probe_on) begin
              nc       = 8'(PROBE);
              probe_on <= 1'b1;
            end else if (probe_n == 3'd0 || (sn1[2] != probe_last && probe_n != 3'(PROBE_READS - 1))) begin
              probe_last <= sn1[2];
              probe_n    <= probe_n + 3'd1;
            end else begin
              scanned <= 1'b1;
              if (sn1[2] == probe_last && !sn1[2]) begin
                // PROBE: released on this edge.
                cp_rst_q <= 1'b0;
                if (cnt_done && force_tap) begin
                  ns      = S_LOCKED;
                  cnt     <= c_dwell;
                  lim_cnt <= c_limit;
                  blank   <= 8'd0;
                end else if (cnt_done && settled) begin
                  ns       = S_TAP;
                  s0       <= sel_q;
                  cur      <= sel_q;
                  hv       <= 1'b0;
                  dis      <= 1'b0;
                  dir      <= 2'd0;
                  found    <= 1'b0;
                  tap_none <= 1'b0;
                  late_vec <= 8'd0;
                end else begin
                  // S_ACQ counts the rest and waits for the settled loop (the lock detector's
                  // counts restart after the park, so the release edge never has it).
                  ns = S_ACQ;
                  if (!cnt_done) cnt <= cnt - 8'd1;
                end
              end else begin
                ns       = S_REL;
                nc       = (sn1[2] == probe_last && probe_long) ? 8'(BAND_LONG) : 8'(BAND_FAST);
                pd_rst_q <= 1'b1;
              end
            end
          end

          S_REL: begin
            // The detector was reset for one cycle with vctrl parked and the band picked
            // (BAND_FAST or BAND_LONG): release both. The tap search would start on this edge
            // when SCAN_SETTLE - 1 edges from the scan's entry have passed and the loop had
            // settled (SRCH_IN in-window samples), which the release edge never has (the
            // lock detector's counts restart after the park): S_ACQ counts and waits.
            cp_rst_q <= 1'b0;
            pd_rst_q <= 1'b0;
            if (cnt_done && force_tap) begin
              ns      = S_LOCKED;
              cnt     <= c_dwell;
              lim_cnt <= c_limit;
              blank   <= 8'd0;
            end else if (cnt_done && settled) begin
              ns       = S_TAP;
              s0       <= sel_q;
              cur      <= sel_q;
              hv       <= 1'b0;
              dis      <= 1'b0;
              dir      <= 2'd0;
              found    <= 1'b0;
              tap_none <= 1'b0;
              late_vec <= 8'd0;
            end else begin
              ns = S_ACQ;
              if (!cnt_done) cnt <= cnt - 8'd1;
            end
          end

          S_LOCKED: begin
            sel_q    <= step_to(sel_q, tap_target);
            // Tap tracking: one tap toward the return edge's window (the wrap 7 <-> 0 included).
            if (trk_up) begin
              sel_q <= sel_q + 3'd1;
              tap_k <= tap_k + 3'd1;
            end else if (trk_dn) begin
              sel_q <= sel_q - 3'd1;
              tap_k <= tap_k - 3'd1;
            end
            // As in S_ACQ: the detector is held in reset while a forced walk moves L down and
            // re-arms when the walk ends, also when it ends because force_band is cleared.
            pd_rst_q <= force_band && (fband < code);
            if (acq_lo) begin
              // The tap search ended before locked rose and vc_lo says that the period is
              // beyond this band: the acquisition goes on as in S_ACQ (the park scan the
              // first time, then +ACQ_STEP), since the search can end before the vc_lo of a band
              // too fast comes (a PROBE pick's release).
              pd_rst_q <= 1'b0;
              if (!scanned) begin
                ns       = S_SCAN;
                cp_rst_q <= 1'b1;
                probe_on <= 1'b0;
                probe_n  <= 3'd0;
                probe_long <= acq1 & long_lo;
                cnt      <= c_scanset - 8'd1;
              end else begin
                ns = S_ACQ;
                nc    = band_up(code);
                cnt   <= c_scanset;
                blank <= c_blank;
              end
            end else if (force_band) begin
              nc       = code_to(code, fband);
              cnt      <= c_dwell;
              lim_cnt  <= c_limit;
            end else if (track_dis || !blank_done || !(can_more || can_less || at_limit)) begin
              cnt     <= c_dwell;
              lim_cnt <= c_limit;
            end else if (at_limit) begin
              // At a limit drift tracking cannot follow: lol after LIMIT cycles.
              cnt <= c_dwell;
              if (!lim_done) lim_cnt <= lim_cnt - 8'd1;
              else begin
                nl      = 1'b1;
                lim_cnt <= c_limit;
              end
            end else begin
              lim_cnt  <= c_limit;
              dwell_up <= can_more;
              if (dwell_up != can_more) cnt <= c_dwell - 8'd1;  // new direction: afresh
              else if (!cnt_done) cnt <= cnt - 8'd1;
              else begin
                cnt   <= c_dwell;
                blank <= c_blank;
                nc    = can_more ? code + 8'd1 : code - 8'd1;
              end
            end
          end

          default: ns = S_RESET;
        endcase
      end
      // clr_lol wins over every event of the same edge, a restart included.
      if (clr_lol) begin
        nl = 1'b0;
        band_lim  <= 1'b0;
        lol_retry <= 1'b0;
        fails     <= 2'd0;
      end
      state  <= ns;
      lol_q  <= nl;
      // locked: the tap chosen (S_LOCKED), the window held (win_ok), no harmonic seen and
      // no lol; it rises on the edge that puts sel on the chosen tap when win_ok is already
      // there (the usual case: the count runs from the release).
      locked_q <= (ns == S_LOCKED) && win_ok_n && !harm_n && !nl;
      if ((ns == S_LOCKED) && win_ok_n && !harm_n && !nl) got_lock <= 1'b1;
      code   <= nc;
      band_q <= decode(nc);
    end
  end

  assign band   = band_q;
  assign sel    = sel_q;
  assign cp_rst = cp_rst_q | ~rst_n;
  assign pd_rst = pd_rst_q | ~rst_n;
  assign locked = locked_q;
  assign lol    = lol_q;

  // ---------------------------------------------------------------------------
  // Events: sticky loss_seen and harm_seen (write 1 to clear; an event on the edge of the
  // clearing write wins) and the saturating count of losses (cleared with loss_seen).
  logic       loss_seen, harm_seen, share_seen;
  logic [7:0] lossn;
  always_ff @(posedge clk_lg or negedge rst_i_n) begin
    if (!rst_i_n) begin
      loss_seen <= 1'b0;
      harm_seen <= 1'b0;
      share_seen <= 1'b0;
      lossn     <= 8'd0;
    end else begin
      if (loss) begin
        loss_seen <= 1'b1;
        if (lossn != 8'hFF) lossn <= lossn + 8'd1;
      end else if (wr_ldet && reg_wdata[0]) begin
        loss_seen <= 1'b0;
        lossn     <= 8'd0;
      end
      if (loss && harm_n) harm_seen <= 1'b1;
      else if (wr_ldet && reg_wdata[1]) harm_seen <= 1'b0;
      if (loss && share_n) share_seen <= 1'b1;
      else if (wr_ldet && reg_wdata[7]) share_seen <= 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Register read.
  always_comb begin
    case (reg_addr)
      A_CTRL:   reg_rdata = {3'b000, ttrk_dis, track_dis, tap_rule, force_tap, force_band};
      A_FBAND:  reg_rdata = fband;
      A_FTAP:   reg_rdata = {t_trk, 1'b0, ftap};
      A_TSET:   reg_rdata = {t_scan, t_acq};
      A_TTRK:   reg_rdata = {t_dwell, t_blank};
      A_TLIM:   reg_rdata = {t_harm, t_limit};
      A_TLOCK:  reg_rdata = {t_loss, t_lock};
      A_LSTART: reg_rdata = t_lstart;
      A_STATUS:
      reg_rdata = {vc_lo_s, vc_hi_s, lag_s, band_lim, scanned, tap_none, lol_q, locked_q};
      A_STATE:  reg_rdata = {1'b0, sel_q, 1'b0, state};
      A_BAND:   reg_rdata = code;
      A_TAP:    reg_rdata = {1'b0, tap_k - 3'd1, 1'b0, tap_k};
      A_LATEV:  reg_rdata = late_vec;
      A_LDET:
      reg_rdata = {share_seen, lead_w_s, lag_w_s, hdet_s, win_ok, lol_retry, harm_seen, loss_seen};
      A_LOSSN:  reg_rdata = lossn;
      A_LSHARE: reg_rdata = {t_sdep, t_swt};
      A_RETRY:  reg_rdata = {6'b000000, t_retry};
      default:  reg_rdata = 8'h00;
    endcase
  end

endmodule
