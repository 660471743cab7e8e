// Self-checking testbench of dotap_ctrl (Icarus Verilog 13, -g2012).
//
// Run (from the project root):
//   mkdir -p build/rtl
//   iverilog -g2012 -o build/rtl/tb.vvp rtl/tb/tb_dotap_ctrl.sv rtl/dotap_ctrl.sv
//   vvp -n build/rtl/tb.vvp        (prints cases = C and failures = N; exits 1 if N > 0)
//
// The controller is instantiated with its parameter defaults (L_START = 16, ACQ_SETTLE = 5,
// SCAN_SETTLE = 4, LOCK_CNT = 3, LOSS_CNT = 8, HARM_CNT = 4, RETRY = 3, FAR_STEPS = 16,
// PROBE = 144, BAND_FAST = 48, BAND_LONG = 80, ACQ_STEP = 32). The localparams below repeat them; the case
// "parameters" checks them against the instance, and the case "registers" against the read-back at 0x03..0x07
// and 0x10 (docs/registers.md). The testbench drives the controller by its ports only.
//
// Issue 14 (the band code of 0..248, five band bits a cell): band is 40 bits (cell k takes
// band[5k+4:5k], its sub-band 0..31), reg_addr 5 bits, the band-code fields 8 bits and
// RETRY at 0x10. The line model's sub-band 4c is band c of the tables and the sub-bands
// between are linear in the next band's step, so code 4c' has the delay of code c' of the
// 0..56 ladder at every vctrl: every start-up path, band pick and lock edge is the one
// before with its codes times 4 (the expected values come from the tables and the
// reference chain, as before). The cases whose expected values changed with the ladder say
// so where they changed: the register case (FBAND and LSTART 8 bits clamped to 248, RETRY
// at 0x10, the reserved 0x11..0x1F), the forced walks (codes times 4, walks of 4 times the
// edges), force_tap into tracking (the steps down from the tables, not one), the far
// drift down (lf = L_START + FAR_STEPS and L_START + FAR_STEPS - 1, the walk's end from
// the tables), and the fast ramps of the far-drift cases (the ramp ends at c_far, where
// FAR_STEPS - 1 one-cell steps leave vc_lo set with D = T still within the pump's reach:
// with steps a quarter of the old ones the fixed corners lost the window first).
// Changed with FAR_STEPS = 16 (rtl/README.md, "Loss and re-acquisition"): the fast ramps
// are linear over FAR_RAMP = 60 edges (25 before) but held at most FAR_LEAD = 3 codes ahead
// of the code that tracking has reached, and the pump's reach is checked on every edge of
// the ramp at the code of that edge (before: once, at the start code with the ramp's end
// corner, which 15 steps put out of reach); track_dis: the steps that resume walk to the
// tables' code with no loss (13 steps, fewer than FAR_STEPS; a far loss before).
//
// ---------------------------------------------------------------------------------------
// Behavioural stand-in for the analog loop (updated every GRID = 23 ps, a step that
// divides none of the clk_lg periods used, so that the analog inputs change at sub-cycle
// phases that vary from event to event; every random figure comes from a seeded xorshift,
// reseeded per case from the case number).
//   - Input period T (250 to 500 ps); clk_lg = 8 T.
//   - Line: cell k in sub-band b_k = band[5k+4:5k] contributes 1/8 of the whole-line delay
//     of sub-band b_k (sub_tt: sub-band 4c the tables' band c, linear between; so D is
//     linear in the band code L within each band). Three measured tt tables (vctrl = vdd,
//     window fast end 0.70 vdd, slow end 0.40 vdd), all scaled by the case's corner factor;
//     a window factor w (1 except in one case) narrows the window: slow = fast + w (slow -
//     fast). The park (vctrl = 0.72 vdd, just above the fast end) gives 0.99 times the
//     fast-end delay of every band. D(v) is piecewise linear in the normalised control
//     voltage v through the slow end (0.40), the fast end (0.70), the park (0.72) and vdd
//     (1.0), and extrapolated below the slow end.
//   - vctrl: cp_rst = 1 drives v to the park (time constant 300 ps) with the pump off. With
//     the pump on and the main detector armed and correctly paired, v relaxes (time
//     constant 4 T) toward the value where D = T, clamped between 0.35 (below the window)
//     and vdd: a line that is faster than T even at the park locks above it (the pump can
//     reach vdd). While pd_rst = 1, or before the detector has armed, the pump gets no
//     pulses and v holds. A mispaired detector is not modelled further: it reads lag = 1
//     and the pump drives v to vdd (the case has failed by then).
//   - vc_hi = v above the fast end (set above 0.700, cleared below 0.695), vc_lo = v below
//     the slow end (set below 0.400, cleared above 0.405), each after a comparator delay of
//     800 to 1200 ps (per case) plus up to 100 ps (per event), in order. The park lies
//     above the fast end: vc_hi is 1 at the park.
//   - lag (main detector): 0 while pd_rst = 1 (within 50 ps). After pd_rst falls the
//     detector arms on the line's next p1 edge (0.2 T to T, plus D/8, later): it pairs the
//     line's edge n with the input's edge n + 1 when the line's edge of the previous input
//     edge has left the line by then, D < T + D/8 (faster or a little slower than one
//     period, as the controller's header says). While correctly paired, lag = (D > T),
//     following each change after T to 2 T (so a band step reaches lag within two input
//     periods).
//     Pairing hazard: a fall of the line's delay within one band change loses the pairing
//     when it exceeds one period minus the lead, T - (T - D) with D the delay before the
//     change (the lead of the line's edge over the input edge that it is compared with,
//     negative when the line lags): the line's edge would then pass the input edge before
//     that one. One-cell steps near lock fall by a few percent of that and never lose it;
//     the run prints the largest fall seen as a fraction of the threshold. Every loss of
//     pairing is a failure of the "pairing" monitor, as is an arming with D >= T + D/8.
//   - lag_w, lead_w, hdet (flops of the detector's pulses: they hold while the detector is
//     reset or not yet armed): with the detector paired with the input edge m_ord periods
//     later (1; 2 in a harmonic lock, which the model allows only in the frequency-step
//     cases), err = D - m_ord T; lag_w = err > TAU_W (17 ps), lead_w = err < -TAU_W
//     (mispaired: lag_w = 1), hdet = D < 1.5 T; each follows after T to 2 T. The loop then
//     relaxes toward D = m_ord T. Injected errors: force_lw holds lag_w at 1 (out of the
//     window), force_hd0 holds hdet at 0. A frequency step changes T (and clk_lg) at once
//     and sets m_ord from D / T (the pairing the detector keeps).
//   - late(sel), over(sel): the return edge through tap s lies x(s) = frac(PHI0 + s/8)
//     periods after the input edge (folded to [-1/2, 1/2)); with the decisions of issue 13
//     (dotap_skewhc and its mirror, cells/dotap.sp) at theta_lo = -T/16 and theta_hi =
//     +3T/32: late = 1 when frac(PHI0 + s/8 + 1/16) < RUN/8 (a run of RUN = 3, 4 or 5 taps
//     from the first tap later than -T/16; 4 for even taps), over = 1 when frac(PHI0 + s/8
//     - 3/32) < 1/2. PHI0 takes the 16 values i/16 + 1/32, so that no tap lies on a
//     boundary; the tracking cases move it (the tree's drift) and force the two decisions.
//     late and over follow sel and PHI0 after a transport delay of 0.3 to 0.6 clk_lg cycle
//     (random per step). The tap reference is the specification's nearer tap (Residual
//     skew: the tap whose return edge lies nearest the input edge, |x(s)| least), not the
//     controller's rule.
//
// Reference synchroniser (the header's timing): the inputs are sampled on the falling
// edge, again on the rising edge, and a window flag counts when two successive samples
// agree. The testbench keeps its own copy of that chain on the model's flags (and of the
// first real samples of vc_hi and vc_lo on both edges after the release of rst_n); it
// gives, for every rising edge, the samples and filtered flags that the logic sees there.
//
// Expected start-up path (from the tables, with settled flags): with T > D_slow(L) (vc_lo)
// the park scan the first time, then +ACQ_STEP per vc_lo; vc_hi is not acted on before lock. The
// scan has one probe: it picks a band (BAND_FAST, or BAND_LONG when the reference chain
// shows vc_lo within 1.5 cycles of the release) when D_park(PROBE) > T, PROBE otherwise.
// The park starts on the scan's entry edge E with L unchanged, PROBE is set on E + 1, its
// lag is read on E + 2, E + 3, ... from the falling-edge samples at E + 3/2, E + 5/2, ...
// (the first 4 T after the band step, 12 T after the park started, where the model's lag
// has followed both), and the pick comes on the first read that agrees with the one before.
// The case "probe boundary" puts T just below and just above D_park(PROBE). After lock,
// with T < D(0.695) the loop sits above the window (between the fast end and the park, or
// above the park beyond the corners) and drift tracking steps L down one cell per DWELL
// edges of vc_hi, BLANK edges apart, until the window holds T; the steps are checked
// against the tables' count and, edge for edge, against that rule applied to the
// reference flags.
//
// ---------------------------------------------------------------------------------------
// Lock time, counted in rising edges of clk_lg from the release of rst_n (edge 1 is the
// first rising edge after it) to the edge after which locked is 1. From the RTL:
//   - Synchronisers: a flag sampled at the falling edge n - 1/2 is in the first flop on
//     edge n, the sample at n - 3/2 in sn2, the one at n - 5/2 in sn3. A filtered vc_lo
//     (lo_f, sn2 and sn3) is acted on after a park scan; before it the scan needs lo_3
//     (three successive falling-edge samples, n - 1/2 .. n - 5/2) or, on edge 3, the early
//     rule (vc_lo in the first real falling-edge or rising-edge sample after the release).
//   - The logic leaves reset on edge 2 (edge 3 is the first that it acts on) and counts
//     ACQ_SETTLE - 2 more edges: the tap search (S_TAP) starts on edge ACQ_SETTLE (5).
//     After a restart the release edge r0 (S_RESET to S_ACQ, cnt = ACQ_SETTLE) gives S_TAP
//     on r0 + ACQ_SETTLE; r0 = restart edge + max(RST_CYCLES, the taps from sel to 0).
//   - A park scan starts on edge M, the first edge with go (M >= 3; M >= r0 + 1 after a
//     restart). On M the park starts with L unchanged; PROBE is set on M + 1; the pick on
//     s, the first read from M + 3 on that agrees with the one before (or M + 1 +
//     PROBE_READS: BAND_FAST). After PROBE the release is on s and the settle count is done
//     on max(M + SCAN_SETTLE - 1, s); after a band pick S_REL is on s (the release on s + 1)
//     and the settle count is done on max(M + SCAN_SETTLE - 1, s + 1). The tap search then
//     waits for the settled loop: it starts on the first edge from there with SRCH_IN (2)
//     successive in-window samples of the reference lock detector, SRCH_CAP (12) edges later
//     at the latest (srch_from; from a release edge, which never has them, counted from the
//     edge after it). Without a scan it does not wait.
//   - A band step up after the scan (lo_f on edge u, no sooner than s + 1 (PROBE) or s + 2
//     (a band) and BLANK + 1 edges after the previous step) sets cnt = SCAN_SETTLE: S_TAP
//     from u + SCAN_SETTLE on, with the same wait (srch_from). The step can come in S_LOCKED before locked has risen (the
//     search can end before the vc_lo).
//   - A tap search that the scan's lo_3 or a +ACQ_STEP's lo_f ends on edge x (S_TAP entered on
//     e < x) leaves sel where the search had put it on x - 1: the search moves sel on
//     e + 1 .. x - 1, the edge x does not. The next search starts from that tap (the
//     testbench steps its search reference edge for edge to find it).
//   - The tap search from s0 (rtl/README.md, "Tap search"): late of the tap set on edge n
//     is seen on n + 2 (one rising-edge flop; obs_tap = sel_d1); each tap is decided on two
//     successive samples of it that agree: s0's two samples (entry + 1, entry + 2) give the
//     direction, sel moves on after a first sample like the run (two edges a tap), holds on
//     a first sample of the change, goes back on a disagreement; locked rises on the edge
//     that puts sel on the target. tap_sim replays the rule edge for edge on the model's
//     late: with no glitch, entry + 4 to entry + 10, one more with tap_rule (TAP_MIN,
//     TAP_MAX = 11).
//   Hence (the bound, with TAP_MAX): no scan: N = ACQ_SETTLE + ts <= 5 + 11 = 16; scan:
//   N <= max(M + SCAN_SETTLE - 1, M + 3 + PROBE_READS) + SRCH_CAP + TAP_MAX = M + 30; with +ACQ_STEP
//   steps, N <= u_last + SCAN_SETTLE + SRCH_CAP + TAP_MAX = u_last + 27 (after a restart the same, counted
//   from r0); locked also waits for win_ok (LOCK_CNT in-window samples), which the
//   reference lock detector gives on every edge. The testbench computes the exact
//   expected edge from the expected path, the reference flags, the tap model and the
//   reference lock detector's win_ok, and checks N against it and against the bound.
//
// ---------------------------------------------------------------------------------------
// Reference lock detector (rtl/README.md, "Lock detector"; every edge after edge 3 of a
// release, every case): the reference synchroniser's first-flop samples of lag_w, lead_w
// and hdet, the share bucket ("Loss by share": SHARE_WT up on a bad sample, 1 down on a
// good one, full at 4 SHARE_DEPTH; in S_LOCKED, not blanked), the
// counts of successive in-window, out-of-window and in-window hdet = 0 samples (cleared
// when cp_rst or pd_rst was high before the edge or the edge before), win_ok with its
// hysteresis, with the counts that the testbench has written (shadows, clamps applied):
// locked must equal S_LOCKED and win_ok and no harmonic count and not lol on every edge;
// every loss (S_LOCKED, force_band and lol clear, LOSS_CNT out or HARM_CNT hdet = 0 or a
// far drift, no restart on that edge) must go to S_RESET, or, after RETRY acquisitions in
// a row without a lock, set lol and stay in S_LOCKED; S_LOCKED -> S_RESET without a loss
// or a restart fails. Also: locked and lol never both high, locked only in S_LOCKED.
// Far drift (rtl/README.md, "Loss and re-acquisition"): a reference of drift tracking
// (DWELL successive edges of one filtered flag, BLANK edges ignored after a step, from the
// band port and the counts and CTRL bits written) gives the edge of every due step (each
// step taken in S_LOCKED must be one, and each due step that is no loss must be taken);
// the due step that would be the FAR_STEPS-th in one direction with no filtered sample of
// neither flag (after the blanking) since the step before is a far loss, up, or down from
// L above the L_START register. The reference's count has no bound (it does not peek the
// controller's).
//
// Monitors (every rising edge after a release, every case): no X or Z on any output; sel
// moves by at most one tap a cycle (7 <-> 0 counts as one); band is a decode of a code
// (cells 0..r-1 band q+1, the others band q), the code of the same edge; cp_rst and
// locked never both high; in tracking (locked before and after) each band change touches
// one cell, and (unless forced) follows the previous one no sooner than DWELL + BLANK
// edges; before lock L moves down only with the scan's pick, a restart or a forced walk;
// S_SCAN has cp_rst = 1, pd_rst = 0; S_REL and S_RESET have both; pd_rst is 1 on every
// edge on which a forced walk moves L down and is 0 outside S_REL, S_RESET and those
// edges; the detector's pairing is never lost. Park scan (every scan in every case, from
// the reference synchroniser on the model's flags): S_SCAN is entered only on an edge with
// go (above), with L unchanged, and then runs edge for edge: L = PROBE on E + 1; S_SCAN
// with PROBE until the first read (E + 3 on) that agrees with the one before; then the
// release with PROBE (cp_rst and pd_rst 0: S_TAP, S_ACQ or S_LOCKED) on two reads of 0,
// S_REL with BAND_FAST or BAND_LONG on two of 1, S_REL with BAND_FAST on the last read
// without two agreeing (a restart ends the check). A +ACQ_STEP step comes only after a park scan,
// on an edge with a filtered vc_lo. From the definition of Locked (the flag means an error
// within the limit): in S_LOCKED, with every sample bad (a window flag set or hdet = 0,
// read from the flags themselves, not through the controller's rule) for
// ceil(4 SHARE_DEPTH / SHARE_WT) successive samples, locked is low.
//
// Cases (named; the count is printed with the failures):
//   - parameters: the localparams against the instance.
//   - start-up at T = 250, 300, 333, 400, 450, 500 ps, corners 0.75, 1.0, 1.25, and the
//     paths that matrix does not show: BAND_FAST then +ACQ_STEP (a narrow window), a lock between
//     the fast end and the park and three locks above it (beyond the slow corner) with one
//     to four tracking steps down after lock, the probe boundary (T just below and above
//     D_park(PROBE)), PROBE then band steps up, the slow limit (lol, band_lim), comparator
//     glitches of one sample (ignored), and the three-sample rule (a vc_lo pulse sampled
//     twice before lock, after the first edge and without lead_w, starts no scan; one
//     sampled three times starts it on the edge after its third sample is in, in S_ACQ and
//     in the middle of a tap search). Each
//     checks the path (scan or not, the band picked, the steps), L, the park bound (within
//     the corners the loop locks at or below the park), the tap, the lock time (exact and
//     against the bound), the registers at lock, the tracking after lock, the window
//     holding T, and a steady hold.
//   - every tap phase (16 PHI0) with RUN = 3, 4, 5 and CTRL.tap_rule = 0, 1 (k, or k-1);
//     a tap search from s0 != 0 for the 16 phases.
//   - drift after lock: slow ramps up and down (single-cell steps, DWELL + BLANK apart, in
//     the drift's direction), a fast ramp (FAR_STEPS - 1 steps at the tracking rate, then
//     a far loss), the fast limit (lol after LIMIT edges of a flag at L = 0, sticky,
//     clr_lol); track_dis (steps resume DWELL edges after it clears and walk to the
//     tables' code, no loss).
//   - far drift: a fast ramp up at 4.0 GHz (far loss on the FAR_STEPS-th step and its
//     outcome: S_RESET, loss_seen, LOSSN, no harm_seen, no lol, the re-acquisition); a walk
//     down from L = L_START + FAR_STEPS (set by force_band) whose FAR_STEPS-th step leaves
//     L_START + 1 (far loss) and one from L_START + FAR_STEPS - 1 whose FAR_STEPS-th leaves
//     L = L_START (no loss,
//     the walk goes on; so do the start-up's 14 x -1 to L = 2 and the fast limit); a slow ramp
//     up (the flag clears between steps: many steps, no loss); a restart after FAR_STEPS - 1
//     steps clears the count (the next ramp again takes FAR_STEPS - 1 steps). Run with
//     +far_only, the testbench runs the drift and far-drift cases alone (a quicker check).
//   - registers: read-back of 0x00..0x10, FBAND clamp, FTAP, read-only and reserved
//     addresses; force_band walks (after lock, with pd_rst through a walk down; at
//     start-up up and down; to 255 = 248 and back; cleared in the middle of a walk down after
//     lock, edge for edge: the walk's last step on the clearing edge, pd_rst low from the
//     next);
//     STATUS flags in forced bands; force_tap (after lock, at start-up); tap_rule after
//     lock; restart in every state (S_LOCKED, the middle of a park scan and of a tap
//     search, S_ACQ, S_REL, S_RESET); writes during the logic's reset ignored; every count
//     field written with 0..15 and read back clamped, L_START and RETRY clamps, read-only
//     addresses and the reserved 0x11..0x1F ignoring writes (0xF was reserved before LSHARE).
//   - lock detector: locked waits for LOCK_CNT in-window samples after the tap search;
//     LOSS_CNT - 1 out-of-window samples keep it, LOSS_CNT give a loss, locked falls on its
//     edge, re-acquisition with no write, LDET and LOSSN, write 1 to clear; harmonic (hdet =
//     0 in the window): HARM_CNT - 1 samples nothing, HARM_CNT a loss and re-acquisition;
//     hdet = 0 for HARM_CNT - 1 samples before the 4.0 GHz lock does not move it; frequency
//     steps after lock 2.0 -> 4.0 GHz (a harmonic lock at 2 T: harmonic loss) and 4.0 -> 2.0
//     GHz (a window loss), each re-acquired to the tables' band on the exact edge; lol after
//     RETRY acquisitions without lock, none more while lol, clr_lol, RETRY = 1, clr_lol
//     written with a restart (lol cleared, the restart runs); after a restart the counts
//     start afresh (locked waits LOCK_CNT samples from S_LOCKED); vc_hi and vc_lo together
//     (before and after lock) are ignored.
// Appended with acquisition_2g attempt 3 and issue 13 (at the end of the run, so that the
// cases before keep their seeds): vc_lo from 1.1 cycles after the release (no early scan,
// three samples, BAND_LONG); a lag glitch on the probe's first read, at a PROBE and at a
// band period (the third read decides); loss by share: the review's pattern
// (seven out of the window, three in it with hdet = 0, 2000 cycles: locked falls on the
// 11th sample), shares 1/3, 2/7 and 3/10 (a loss), 1/4, 1/5 and 1/8 in runs of two (none),
// with loss_seen, share_seen (w1c alone) and LOSSN; force_tap at start-up into a lock that
// tracking follows (the first step DWELL edges after S_LOCKED); a CTRL write with restart
// or clr_lol keeps the mode bits. The tap model's threshold is -16 ps at every period (it
// was -T/16); the register case reads and clamps LSHARE at 0xF (no reserved address).
// Changed on purpose with the lock detector (each case says so where it changed): lol
// at the fast limit now drops locked; locked reads 0 in STATUS at a forced L = 248 (56 then; out of
// the window); force_tap at start-up locks on the first edge with win_ok. With the far
// drift loss: the fast ramp cases end in a far loss on the FAR_STEPS-th step (they expected
// more steps); so did track_dis with FAR_STEPS = 4.
// Appended with issue 13 parts 3 and 4: tap tracking with forced decisions (TRK_CNT - 1
// samples of either kind: no step; TRK_CNT early: +1 on the edge that sees the last, TAP
// following; over held: -1 steps BLANK + TRK_CNT edges apart through the wrap 0 -> 7; late
// = 0 held: +1 through 7 -> 0; late = 0 with over = 1: no step, and it breaks both runs; a
// window sample breaks a run; ttrk_dis: none, then the first step TRK_CNT edges after the
// write that clears it; force_tap and tap_rule: none; TRK_CNT = 2: one sample none, two a
// step), locked high and S_LOCKED through every step; the model's tree drifting later by
// 1.36 taps, earlier by 2.88 and back (steps of one direction per leg, the return edge in
// the window after each, back on the first tap), the hysteresis (x just inside either edge
// of the window: no step; just outside: one step, none back); a late glitch on each sample
// that the tap search reads, one start-up each, for seven phases and runs of 3, 4 and 5:
// the nearer tap every time.
// A check whose precondition does not occur (no drift steps, a glitch not sampled, a state
// not reached) fails.
`timescale 1ps / 1ps

module tb_dotap_ctrl;

  // ---------------------------------------------------------------------------
  // The defaults of dotap_ctrl (not overridden).
  localparam int L_START = 16;
  localparam int ACQ_SETTLE = 5;  // release of rst_n or of a restart to the tap search
  localparam int SCAN_SETTLE = 4;  // release after a scan, or a +ACQ_STEP step, to the tap search
  localparam int RST_CYCLES = 2;
  localparam int BLANK = 4;
  localparam int DWELL = 4;
  localparam int LIMIT = 8;
  localparam int LOCK_CNT = 3;
  localparam int LOSS_CNT = 8;
  localparam int HARM_CNT = 4;
  localparam int RETRY = 3;
  localparam int FAR_STEPS = 16;  // a parameter only (no register)
  localparam int PROBE = 144, BAND_FAST = 48, BAND_LONG = 80;
  localparam int ACQ_STEP = 32;  // the acquisition's step up after a park scan (one band of every cell)
  localparam int PROBE_READS = 4;  // reads of the probe's lag at most (two agreeing pick)
  localparam int SHARE_WT = 3, SHARE_DEPTH = 8;  // loss by share: weight of a bad sample, depth / 4
  localparam int TRK_CNT = 4;  // tap tracking: successive samples of one kind that step sel (FTAP[7:4])
  // The tap search's start on a settled loop: SRCH_IN successive in-window samples after the
  // settle count, SRCH_CAP edges at most (parameters only).
  localparam int SRCH_IN = 2, SRCH_CAP = 12;
  localparam logic [7:0] FTAP_HI = 8'(16 * TRK_CNT);  // FTAP's TRK_CNT field at its reset value
  localparam logic [4:0] A_LSHARE = 5'h0F, A_RETRY = 5'h10;
  // T of the probe-boundary cases (c = 1): just above and just below D_park(PROBE) (the
  // case checks that T lies within 3 % of it).
  // D_park(144) = 0.99 (455.9 + 396.4) / 2 = 421.9 ps (every cell at sub-band 18, half way from
  // band 4 to band 5; D_park(36) of the 0..56 ladder, 0.99 (4 x 455.9 + 4 x 396.4) / 8, the same).
  localparam int PB_LO = 415, PB_HI = 434;
  localparam int L_MAX = 248;

  // State codes (STATE register [2:0]).
  localparam int ST_RESET = 0, ST_ACQ = 1, ST_SCAN = 2, ST_REL = 3, ST_TAP = 4, ST_LOCKED = 5;

  // Registers.
  localparam logic [4:0] A_CTRL = 5'h00, A_FBAND = 5'h01, A_FTAP = 5'h02, A_TSET = 5'h03;
  localparam logic [4:0] A_TTRK = 5'h04, A_TLIM = 5'h05, A_TLOCK = 5'h06, A_LSTART = 5'h07;
  localparam logic [4:0] A_STATUS = 5'h08, A_STATE = 5'h09, A_BAND = 5'h0A, A_TAP = 5'h0B;
  localparam logic [4:0] A_LATEV = 5'h0C, A_LDET = 5'h0D, A_LOSSN = 5'h0E;

  // Tap search duration (edges from S_TAP entry to locked), from the RTL (header).
  localparam int TAP_MIN = 4, TAP_MAX = 11;

  // Model constants.
  localparam int GRID = 23;  // ps
  localparam real V_FAST = 0.70, V_SLOW = 0.40, V_BELOW = 0.35;
  localparam real V_PARK = 0.72;  // where cp_rst parks vctrl
  localparam real V_TOP = 1.0;  // vdd: the highest vctrl that the pump reaches
  localparam real PARK_F = 0.99;  // D at the park / D at the fast end, every band
  localparam real V_HYST = 0.005;
  localparam real TAU_PARK = 300.0;  // ps
  localparam real PARK_SLOW = 2500.0;  // ps, the case "park settling" only
  localparam real TAU_LOOP = 4.0;  // input periods
  // The skew decisions (the specification's nearer tap; issue 13 part 3): late = 1 when the
  // return edge lies later than theta_lo = -T/16, over = 1 when later than theta_hi = +3T/32.
  localparam real TH_LO = -1.0 / 16.0, TH_HI = 3.0 / 32.0;  // periods
  localparam int NBUF = 16384;  // reference flag history (edges)
  localparam real TAU_W = 17.0;  // ps: the window of lag_w and lead_w

  // ---------------------------------------------------------------------------
  // The device.
  logic clk_lg = 1'b0, rst_n = 1'b0;
  logic lag = 1'b0, late = 1'b0, vc_hi_m = 1'b1, vc_lo_m = 1'b0;
  logic lag_x = 1'b0, late_x = 1'b0;  // injected glitches of lag (the scan) and late (the tap search)
  wire lag_in = lag ^ lag_x;
  logic over = 1'b0;  // the second skew decision (x > +3T/32), for the tap followed in lock
  logic over_x = 1'b0;  // injected glitches of over
  // Forced decisions (the tap tracking cases): late_fe / over_fe replace the model's reading
  // with late_fv / over_fv.
  logic late_fe = 1'b0, late_fv = 1'b0, over_fe = 1'b0, over_fv = 1'b0;
  wire late_in = late_fe ? late_fv : (late ^ late_x);
  wire over_in = over_fe ? over_fv : (over ^ over_x);
  logic glitch_hi = 1'b0, glitch_lo = 1'b0;  // injected comparator glitches
  wire vc_hi = vc_hi_m | glitch_hi;
  wire vc_lo = vc_lo_m | glitch_lo;
  // Lock detector inputs: the model's flags, with injected errors (force_lw: lag_w held at
  // 1, out of the window; force_hd0: hdet held at 0).
  logic lag_w_m = 1'b0, lead_w_m = 1'b0, hdet_m = 1'b1;
  logic force_lw = 1'b0, force_hd0 = 1'b0;
  logic force_ld0 = 1'b0;  // lead_w held at 0 (the first-edge case, through edge 3's sample)
  wire lag_w = lag_w_m | force_lw;
  wire lead_w = lead_w_m & ~force_lw & ~force_ld0;
  wire hdet = hdet_m & ~force_hd0;
  logic [39:0] band;
  logic [2:0] sel;
  logic cp_rst, pd_rst, locked, lol;
  logic reg_we = 1'b0;
  logic [4:0] reg_addr = 5'h00;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;

  dotap_ctrl dut (
      .clk_lg(clk_lg),
      .rst_n(rst_n),
      .lag(lag_in),
      .late(late_in),
      .over(over_in),
      .vc_hi(vc_hi),
      .vc_lo(vc_lo),
      .hdet(hdet),
      .lag_w(lag_w),
      .lead_w(lead_w),
      .band(band),
      .sel(sel),
      .cp_rst(cp_rst),
      .pd_rst(pd_rst),
      .locked(locked),
      .lol(lol),
      .reg_we(reg_we),
      .reg_addr(reg_addr),
      .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata)
  );

  int half_ps = 1000;  // half a clk_lg cycle = 4 T
  initial forever #(half_ps) clk_lg = ~clk_lg;

  // ---------------------------------------------------------------------------
  // Bookkeeping.
  int failures = 0;
  int n_cases = 0;
  int case_fail = 0;
  string case_name = "init";
  int cases_failed = 0;

  // +first_fail (tests/run_mutants.sh): stop at the first failure (a mutant is caught when
  // failures > 0; the run prints the count so far and ends).
  bit first_fail = $test$plusargs("first_fail");
  task automatic fail(input string what);
    failures++;
    case_fail++;
    $display("FAIL [%s] at %0t ps: %s", case_name, $time, what);
    if (first_fail) begin
      $display("failures = %0d (stopped at the first failure: +first_fail)", failures);
      $finish;
    end
  endtask

  // Seeded random numbers (xorshift32).
  int unsigned rng = 32'h2545F491;
  function automatic real urand();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return real'(int'(rng >> 8)) / 16777216.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Line model.
  int  t_ps = 250;  // input period T
  real corner = 1.0;  // corner factor on every delay of the line
  real winf = 1.0;  // window factor
  real phi0 = 1.0 / 32.0;  // return phase of tap 0, periods
  int  run_len = 4;  // taps with late = 1
  int  tcmp_ps = 1000;  // comparator delay (per case)
  real k_loop = 0.0;  // per-GRID relaxation factor of the loop
  real k_park = 0.0;  // per-GRID relaxation factor of the park
  real tau_park = TAU_PARK;  // the park's time constant (ps): TAU_PARK but in the case "park settling"

  // Whole-line delay (ps) at tt with every cell in band b (measured tables): which = 0 at
  // vctrl = vdd, 1 at the window's fast end (0.70 vdd), 2 at its slow end (0.40 vdd).
  function automatic real tab_tt(input int which, input int b);
    real r;
    r = 0.0;
    if (which == 0) begin
      case (b)
        0: r = 149.3;
        1: r = 195.7;
        2: r = 246.9;
        3: r = 298.6;
        4: r = 352.1;
        5: r = 404.4;
        6: r = 457.6;
        default: r = 510.2;
      endcase
    end else if (which == 1) begin
      case (b)
        0: r = 165.0;
        1: r = 218.6;
        2: r = 276.9;
        3: r = 335.5;
        4: r = 396.4;
        5: r = 455.9;
        6: r = 516.4;
        default: r = 576.2;
      endcase
    end else begin
      case (b)
        0: r = 282.6;
        1: r = 385.3;
        2: r = 493.4;
        3: r = 601.6;
        4: r = 713.8;
        5: r = 823.0;
        6: r = 934.0;
        default: r = 1043.4;
      endcase
    end
    return r;
  endfunction

  // Whole-line delay (ps) at tt with every cell in sub-band s (0..31): the interface's
  // ladder, sub-band 4c = band c of the tables, the sub-bands between linear in the next
  // band's step (one varactor unit a quarter of a capacitor step), 29..31 with band 7's step
  // from band 6. So a code 4c' has the delay of code c' of the 0..56 ladder at every vctrl.
  function automatic real sub_tt(input int which, input int s);
    int c;
    real f;
    c = s / 4;
    f = real'(s % 4) / 4.0;
    if (c < 7) return tab_tt(which, c) + f * (tab_tt(which, c + 1) - tab_tt(which, c));
    return tab_tt(which, 7) + f * (tab_tt(which, 7) - tab_tt(which, 6));
  endfunction

  // Line delays (ps) of a band word: which = 0 at vdd, 1 at the fast end, 2 at the slow
  // end, 3 at the park (PARK_F times the fast end).
  function automatic real line_d(input logic [39:0] bw, input int which);
    int  b;
    real fb, sb, acc;
    acc = 0.0;
    for (int k = 0; k < 8; k++) begin
      b = 0;
      if ((^bw[5*k+:5]) !== 1'bx) b = int'(bw[5*k+:5]);
      fb = sub_tt(1, b) * corner;
      sb = sub_tt(2, b) * corner;
      if (which == 0) acc += sub_tt(0, b) * corner / 8.0;
      else if (which == 1) acc += fb / 8.0;
      else if (which == 3) acc += PARK_F * fb / 8.0;
      else acc += (fb + winf * (sb - fb)) / 8.0;
    end
    return acc;
  endfunction

  // D(v), piecewise linear: p at vdd, k at the park, f at the fast end, s at the slow end
  // (extrapolated below it).
  function automatic real d_of_v(input real vv, input real p, input real k, input real f,
                                 input real s);
    if (vv >= V_PARK) return k + (p - k) * (vv - V_PARK) / (V_TOP - V_PARK);
    else if (vv >= V_FAST) return f + (k - f) * (vv - V_FAST) / (V_PARK - V_FAST);
    else return s + (f - s) * (vv - V_SLOW) / (V_FAST - V_SLOW);
  endfunction

  // The control voltage where D = T, clamped to [V_BELOW, V_TOP].
  function automatic real v_lock(input real tr, input real p, input real k, input real f,
                                 input real s);
    real x;
    if (tr <= p) return V_TOP;
    if (tr <= k) return V_PARK + (V_TOP - V_PARK) * (k - tr) / (k - p);
    if (tr <= f) return V_FAST + (V_PARK - V_FAST) * (f - tr) / (f - k);
    x = V_SLOW + (V_FAST - V_SLOW) * (s - tr) / (s - f);
    return (x < V_BELOW) ? V_BELOW : x;
  endfunction

  // D of a band code at the control voltage vv (for the expected paths).
  function automatic real d_at(input int l, input real vv);
    logic [39:0] bw;
    bw = decode_ref(l);
    return d_of_v(vv, line_d(bw, 0), line_d(bw, 3), line_d(bw, 1), line_d(bw, 2));
  endfunction

  function automatic logic [39:0] decode_ref(input int l);
    logic [39:0] b;
    for (int k = 0; k < 8; k++) b[5*k+:5] = 5'((l / 8) + ((k < (l % 8)) ? 1 : 0));
    return b;
  endfunction

  function automatic int code_of(input logic [39:0] bw);
    int n;
    n = 0;
    for (int k = 0; k < 8; k++) if ((^bw[5*k+:5]) !== 1'bx) n += int'(bw[5*k+:5]);
    return n;
  endfunction

  function automatic int cells_changed(input logic [39:0] a, input logic [39:0] b);
    int n;
    n = 0;
    for (int k = 0; k < 8; k++) if (a[5*k+:5] !== b[5*k+:5]) n++;
    return n;
  endfunction

  // The window of a band word holds T: D at the fast end < T < D at the slow end.
  function automatic bit window_holds(input logic [39:0] bw);
    return (line_d(bw, 1) < real'(t_ps)) && (real'(t_ps) < line_d(bw, 2));
  endfunction

  // ---------------------------------------------------------------------------
  // Analog state.
  real v = V_PARK;
  bit hi_raw = 1'b1, lo_raw = 1'b0, lag_raw = 1'b0;
  bit lw_raw = 1'b0, ld_raw = 1'b0, hd_raw = 1'b1;
  time t_w_last = 0, t_hd_last = 0;
  // The detector's pairing order: 1 (the line's edge n with the input's edge n + 1), 2 (with
  // n + 2: a harmonic lock at two periods, allowed only where allow_harm is set).
  int m_ord = 1;
  bit allow_harm = 1'b0;
  bit armed = 1'b0, arm_pend = 1'b0, pair_ok = 1'b0;
  real t_arm = 0.0;
  int l_prev = L_START;
  real d_prev = 0.0;
  time t_hi_last = 0, t_lo_last = 0, t_lag_last = 0;
  int n_pair_fail = 0;
  // Falls of delay within one band change while armed: count, and the largest as a
  // fraction of the pairing threshold T - lead (reported; 1 would lose the pairing).
  int n_falls = 0;
  real max_fall_frac = 0.0;

  task automatic sched_hi(input bit val);
    time t;
    t = $time + time'(tcmp_ps) + time'(int'(100.0 * urand()));
    if (t <= t_hi_last) t = t_hi_last + 1;
    t_hi_last = t;
    vc_hi_m <= #(t - $time) val;
  endtask
  task automatic sched_lo(input bit val);
    time t;
    t = $time + time'(tcmp_ps) + time'(int'(100.0 * urand()));
    if (t <= t_lo_last) t = t_lo_last + 1;
    t_lo_last = t;
    vc_lo_m <= #(t - $time) val;
  endtask
  task automatic sched_lag(input bit val, input real d);
    time t;
    t = $time + time'(int'(d)) + 1;
    if (t <= t_lag_last) t = t_lag_last + 1;
    t_lag_last = t;
    lag <= #(t - $time) val;
  endtask

  task automatic sched_w(input bit lw, input bit ld, input real d);
    time t;
    t = $time + time'(int'(d)) + 1;
    if (t <= t_w_last) t = t_w_last + 1;
    t_w_last = t;
    lag_w_m <= #(t - $time) lw;
    lead_w_m <= #(t - $time) ld;
  endtask
  task automatic sched_hd(input bit val, input real d);
    time t;
    t = $time + time'(int'(d)) + 1;
    if (t <= t_hd_last) t = t_hd_last + 1;
    t_hd_last = t;
    hdet_m <= #(t - $time) val;
  endtask

  // Line delays of the band word now, recomputed when the band, the corner or the window
  // factor change.
  logic [39:0] c_bw = 40'hxxxxxxxxxx;
  real c_corner = -1.0, c_winf = -1.0, c_p = 0.0, c_k = 0.0, c_f = 0.0, c_s = 0.0;
  int c_l = 0;

  task automatic analog_step();
    logic [39:0] bw;
    real tr, p, k, f, s, d, vt, fall, thr_fall, err;
    int l;
    bit lag_new, lw_new, ld_new, hd_new;
    if ((^band) === 1'bx) bw = decode_ref(L_START);
    else bw = band;
    if (bw !== c_bw || corner != c_corner || winf != c_winf) begin
      c_bw = bw;
      c_corner = corner;
      c_winf = winf;
      c_p = line_d(bw, 0);
      c_k = line_d(bw, 3);
      c_f = line_d(bw, 1);
      c_s = line_d(bw, 2);
      c_l = code_of(bw);
    end
    tr = real'(t_ps);
    p = c_p;
    k = c_k;
    f = c_f;
    s = c_s;
    d = d_of_v(v, p, k, f, s);
    l = c_l;
    // Main detector.
    if (pd_rst !== 1'b0) begin
      armed = 1'b0;
      arm_pend = 1'b0;
    end else begin
      // A fall of delay within one band change: lost when it exceeds one period minus the
      // lead (lead = T - D before the change: the line's edge then passes the input edge
      // before the one that it was paired with).
      if (armed && pair_ok && l != l_prev && d < d_prev) begin
        fall = d_prev - d;
        thr_fall = tr - (tr - d_prev);
        n_falls++;
        if (fall / thr_fall > max_fall_frac) max_fall_frac = fall / thr_fall;
        if (fall > thr_fall) begin
          pair_ok = 1'b0;
          n_pair_fail++;
          fail($sformatf(
               "pairing: L %0d -> %0d with the detector armed: D fell %0.1f ps in one step, more than T - lead = %0.1f ps (T = %0d, D before %0.1f): the detector is mispaired",
               l_prev, l, fall, thr_fall, t_ps, d_prev));
        end
      end
      if (!armed && !arm_pend) begin
        arm_pend = 1'b1;
        t_arm = $realtime + (0.2 + 0.8 * urand()) * tr + d / 8.0;
      end
      if (arm_pend && $realtime >= t_arm) begin
        // Armed on p1 (D/8 after an input edge): paired with the next input edge when the
        // line's edge of the previous input edge has left the line, D < T + D/8.
        arm_pend = 1'b0;
        armed = 1'b1;
        pair_ok = (d < tr + d / 8.0);
        m_ord = 1;
        if (!pair_ok && allow_harm && d < 2.0 * tr + d / 8.0) begin
          pair_ok = 1'b1;  // a harmonic start (allowed by the case)
          m_ord = 2;
        end
        if (!pair_ok) begin
          n_pair_fail++;
          fail($sformatf("pairing: detector armed with D = %0.1f ps >= T + D/8 (T = %0d ps)", d, t_ps));
        end
      end
    end
    l_prev = l;
    d_prev = d;
    lag_new = armed && (!pair_ok || d > real'(m_ord) * tr);
    if (lag_new != lag_raw) begin
      lag_raw = lag_new;
      sched_lag(lag_new, (pd_rst !== 1'b0) ? 50.0 : (1.0 + urand()) * tr);
    end
    // Windowed flags and the harmonic detector (flops of the detector's pulses: they hold
    // while the detector is reset). hdet = 1 while the line spans less than 1.5 periods.
    if (armed) begin
      err = pair_ok ? d - real'(m_ord) * tr : 1.0e9;
      lw_new = (err > TAU_W);
      ld_new = (err < -TAU_W);
      hd_new = !pair_ok || (d < 1.5 * tr);
      if (lw_new != lw_raw || ld_new != ld_raw) begin
        lw_raw = lw_new;
        ld_raw = ld_new;
        sched_w(lw_new, ld_new, (1.0 + urand()) * tr);
      end
      if (hd_new != hd_raw) begin
        hd_raw = hd_new;
        sched_hd(hd_new, (1.0 + urand()) * tr);
      end
    end
    // Control voltage.
    if (cp_rst !== 1'b0) v = v + (V_PARK - v) * k_park;
    else if (armed) begin
      vt = pair_ok ? v_lock(real'(m_ord) * tr, p, k, f, s) : V_TOP;
      v  = v + (vt - v) * k_loop;
    end
    // Window comparators.
    if (!hi_raw && v > V_FAST) begin
      hi_raw = 1'b1;
      sched_hi(1'b1);
    end else if (hi_raw && v < V_FAST - V_HYST) begin
      hi_raw = 1'b0;
      sched_hi(1'b0);
    end
    if (!lo_raw && v < V_SLOW) begin
      lo_raw = 1'b1;
      sched_lo(1'b1);
    end else if (lo_raw && v > V_SLOW + V_HYST) begin
      lo_raw = 1'b0;
      sched_lo(1'b0);
    end
  endtask

  initial begin
    k_loop = 1.0 - $exp(-real'(GRID) / (TAU_LOOP * real'(t_ps)));
    k_park = 1.0 - $exp(-real'(GRID) / TAU_PARK);
    forever begin
      #(GRID);
      analog_step();
    end
  end

  // Skew detector. x(s): the return edge through tap s, frac(PHI0 + s/8) periods after the
  // input edge, folded to [-1/2, 1/2). late = 1 on a run of RUN taps that starts at the first
  // tap later than -T/16 (RUN = 4 for even taps; 3 and 5 stand for uneven ones); over = 1 on
  // the half period from +3T/32 on.
  function automatic real x_at(input int s);
    real ph;
    ph = phi0 + real'(s) / 8.0;
    return ph - $floor(ph + 0.5);
  endfunction
  function automatic bit late_at(input int s);
    real ph;
    ph = phi0 + real'(s) / 8.0 - TH_LO;
    ph = ph - $floor(ph);
    return ph < real'(run_len) / 8.0;
  endfunction
  function automatic bit over_at(input int s);
    real ph;
    ph = phi0 + real'(s) / 8.0 - TH_HI;
    ph = ph - $floor(ph);
    return ph < 0.5;
  endfunction

  // late and over follow sel, and the tree's phase (phi0, moved by set_phi), after a
  // transport delay of 0.3 to 0.6 clk_lg cycle.
  int late_dly;
  int phi_n = 0;  // counts the changes of phi0
  always @(sel or phi_n) begin
    if ((^sel) !== 1'bx) begin
      late_dly = int'((0.3 + 0.3 * urand()) * 8.0 * real'(t_ps));
      late <= #(late_dly) late_at(int'(sel));
      over <= #(late_dly) over_at(int'(sel));
    end
  end
  task automatic set_phi(input real p);
    phi0 = p - $floor(p);
    phi_n++;
  endtask

  // ---------------------------------------------------------------------------
  // Reference synchroniser (the header's timing) on the model's flags.
  logic [5:0] r1, r2;
  logic [1:0] r3;
  logic [1:0] r4;  // {vc_hi, vc_lo} one sample older than r3
  always @(negedge clk_lg or negedge rst_n) begin
    if (!rst_n) r1 <= 6'b000000;
    else r1 <= {lead_w, lag_w, hdet, lag_in, vc_hi, vc_lo};
  end
  always @(posedge clk_lg or negedge rst_n) begin
    if (!rst_n) begin
      r2 <= 6'b000000;
      r3 <= 2'b00;
      r4 <= 2'b00;
    end else begin
      r2 <= r1;
      r3 <= r2[1:0];
      r4 <= r3;
    end
  end
  wire ref_hi_f = r2[1] & r3[1] & ~(r2[0] & r3[0]);
  wire ref_lo_f = r2[0] & r3[0] & ~(r2[1] & r3[1]);
  // The first samples after the release of rst_n on both edges (header): the first real
  // falling-edge and rising-edge samples (within one cycle of the release) and the third
  // real sample of the half-cycle stream (within one and a half).
  logic [1:0] e_f0 = 2'b00, e_f1 = 2'b00, e_r0 = 2'b00, e_r1 = 2'b00;
  int e_nf = 0, e_nr = 0;
  bit e_a = 1'b0;
  always @(negedge clk_lg or negedge rst_n) begin
    if (!rst_n) begin
      e_nf <= 0;
      e_f0 <= 2'b00;
      e_f1 <= 2'b00;
    end else begin
      if (e_nf == 0) e_f0 <= {vc_hi, vc_lo};
      if (e_nf == 1) e_f1 <= {vc_hi, vc_lo};
      if (e_nf < 2) e_nf <= e_nf + 1;
    end
  end
  always @(posedge clk_lg or negedge rst_n) begin
    if (!rst_n) begin
      e_nr <= 0;
      e_r0 <= 2'b00;
      e_r1 <= 2'b00;
      e_a  <= 1'b0;
    end else begin
      if (e_nr == 0) begin
        e_r0 <= {vc_hi, vc_lo};
        e_a  <= (e_nf != 0);
      end
      if (e_nr == 1) e_r1 <= {vc_hi, vc_lo};
      if (e_nr < 2) e_nr <= e_nr + 1;
    end
  end
  wire ref_early = (e_f0 == 2'b01) || (e_r0 == 2'b01);
  wire ref_long = ref_early || (e_a ? (e_f1 == 2'b01) : (e_r1 == 2'b01));
  // Three successive falling-edge samples with vc_lo and not vc_hi, the newest in the first
  // flop (r1): lo_3 on the edge after the third is taken.
  // (read just after a rising edge, where r2 and r3 have taken the samples at n - 1/2 and
  // n - 3/2 and r4 that at n - 5/2)
  wire ref_lo_3 = (r1[1:0] == 2'b01) && (r3 == 2'b01) && (r4 == 2'b01);
  // What starts a park scan on this rising edge (header): lo_3, or, on the logic's first
  // edge after rst_n, vc_lo (not vc_hi) in one of the first two real samples.
  wire ref_go_nf = ref_lo_3;
  wire ref_go_f = ref_lo_3 | ref_early;
  // Filtered flags (and lo_3, and the synchronised lag) that the logic sees on rising edge
  // n (absolute count cyc).
  bit hi_seen[NBUF];
  bit lo_seen[NBUF];
  bit lo3_seen[NBUF];
  bit go_seen[NBUF];  // the scan's start condition
  bit long_seen[NBUF];
  bit set_hist[NBUF];  // SRCH_IN successive in-window samples on edge n (the tap search may start)
  bit win_hist[NBUF];  // the reference lock detector's window condition (win_ok, no harmonic) on edge n  // vc_lo within 1.5 cycles of the release of rst_n, first acquisition
  bit rl_acq1 = 1'b1;  // no restart or loss since the release of rst_n
  bit lagraw_seen[NBUF];  // lag in the first synchroniser flop (the falling-edge sample) on edge n
  bit lag_seen[NBUF];
  bit win_seen[NBUF];  // in the window: neither lag_w nor lead_w
  bit hd_seen[NBUF];  // hdet
  int glitch_samples = 0;
  always @(negedge clk_lg) begin
    #1;
    if (glitch_lo || glitch_hi) glitch_samples++;
  end

  // The park scan's pick (header): for a scan entered on edge e, on edge e + k: -1 while
  // no two successive reads agree (reads from e + 2 on, one an edge), else the band picked
  // on that edge: PROBE on two reads of 0, BAND_FAST (BAND_LONG when lng) on two of 1, and
  // BAND_FAST on the last read (e + 1 + PROBE_READS) without two agreeing.
  function automatic int scan_pick_ref(input int e, input int k, input bit lng);
    bit a, b;
    if (k < 3) return -1;
    a = lagraw_seen[(e + k - 1) % NBUF];
    b = lagraw_seen[(e + k) % NBUF];
    if (a == b) return b ? (lng ? BAND_LONG : BAND_FAST) : PROBE;
    if (k >= 1 + PROBE_READS) return BAND_FAST;
    return -1;
  endfunction
  // The pick edge of a scan entered on e: the first k (3 .. 1 + PROBE_READS) with a pick.
  function automatic int scan_pick_edge(input int e);
    for (int k = 3; k <= 1 + PROBE_READS; k++) if (scan_pick_ref(e, k, 1'b0) >= 0) return e + k;
    return -1;
  endfunction

  // ---------------------------------------------------------------------------
  // Monitors.
  int cyc = 0;  // rising edges so far
  int base_cyc = 0;  // cyc at the release of rst_n (edge 1 = base_cyc + 1)
  bit released = 1'b0;
  logic [39:0] band_prev = 40'd0;
  logic [2:0] sel_prev = 3'd0;
  logic locked_prev = 1'b0;
  int code_prev = L_START;
  bit fb_prev = 1'b0;
  int st_prev = ST_RESET;
  // Path events (absolute edges), cleared per case.
  int n_scan_obs, n_dn_obs, n_up_obs, pick_obs, scan_edge_obs, rel_edge_obs;
  int tap_entry_obs, tap_s0_obs, n_tap_obs, lock_cyc, n_reset_obs, lkst_obs;
  // Tracking steps.
  int n_step_up, n_step_dn, last_step_cyc, min_interval, n_at_min, exp_dir, first_step_cyc;
  int n_band_changes;
  int n_pdrst_bad = 0;  // edges with pd_rst = 1 outside S_REL, S_RESET and forced walks down
  int scan_e = -1;  // entry edge of the park scan being checked (-1: none)
  int n_scan_chk = 0;  // park scans checked edge for edge to their end (whole run)

  task automatic clear_events();
    n_scan_obs = 0;
    n_dn_obs = 0;
    n_up_obs = 0;
    pick_obs = -1;
    scan_edge_obs = -1;
    rel_edge_obs = -1;
    tap_entry_obs = -1;
    tap_s0_obs = -1;
    n_tap_obs = 0;
    lock_cyc = -1;
    n_reset_obs = 0;
    lkst_obs = -1;
  endtask
  task automatic clear_steps();
    n_step_up = 0;
    n_step_dn = 0;
    last_step_cyc = -1;
    min_interval = 1 << 30;
    n_at_min = 0;
    exp_dir = 0;
    first_step_cyc = -1;
    n_band_changes = 0;
  endtask
  initial begin
    clear_events();
    clear_steps();
  end

  // ---------------------------------------------------------------------------
  // The write that each rising edge takes (captured at the edge), and shadows of the timing
  // registers (their clamps applied), for the reference lock detector and the register case.
  logic cap_we = 1'b0;
  logic [4:0] cap_addr = 5'h00;
  logic [7:0] cap_data = 8'h00;
  always @(posedge clk_lg) begin
    cap_we = reg_we;
    cap_addr = reg_addr;
    cap_data = reg_wdata;
  end
  int sh_acq, sh_scan, sh_blank, sh_dwell, sh_limit, sh_harm, sh_lock, sh_loss, sh_lstart, sh_retry;
  int sh_swt, sh_sdep;
  bit sh_fb, sh_td;  // CTRL.force_band, CTRL.track_dis as written
  bit rt_unk;  // the drift reference's dwell count is not known (see far_ref)
  function automatic int clamp_lo(input int x, input int lo);
    return (x < lo) ? lo : x;
  endfunction
  task automatic shadow_reset();
    sh_acq = ACQ_SETTLE;
    sh_scan = SCAN_SETTLE;
    sh_blank = BLANK;
    sh_dwell = DWELL;
    sh_limit = LIMIT;
    sh_harm = HARM_CNT;
    sh_lock = LOCK_CNT;
    sh_loss = LOSS_CNT;
    sh_lstart = L_START;
    sh_retry = RETRY;
    sh_swt = SHARE_WT;
    sh_sdep = SHARE_DEPTH;
    sh_fb = 1'b0;
    sh_td = 1'b0;
  endtask
  initial shadow_reset();
  // The logic takes writes from edge 3 after the release on (the registers are held in the
  // logic's reset before): a write taken on this edge changes the shadows after the checks
  // of this edge (the logic uses it from the next edge).
  function automatic bit write_live();
    return released && rst_n === 1'b1 && cap_we === 1'b1 && cyc - base_cyc >= 3;
  endfunction
  task automatic shadow_apply();
    int d;
    if (!write_live()) return;
    d = int'(cap_data);
    case (cap_addr)
      A_CTRL: begin
        // (a write with a pulse bit leaves the mode bits as they were)
        if (cap_data[7:6] == 2'b00) begin
          sh_fb = cap_data[0];
          sh_td = cap_data[3];
        end
      end
      A_LSHARE: begin
        sh_swt  = clamp_lo(d % 16, 1);
        sh_sdep = clamp_lo(d / 16, 1);
      end
      A_TSET: begin
        sh_acq  = clamp_lo(d % 16, 4);
        sh_scan = clamp_lo(d / 16, 3);
      end
      A_TTRK: begin
        rt_unk = 1'b1;  // a count loaded before the write may run on with the old value
        sh_blank = clamp_lo(d % 16, 4);
        sh_dwell = clamp_lo(d / 16, 1);
      end
      A_TLIM: begin
        sh_limit = clamp_lo(d % 16, 1);
        sh_harm  = clamp_lo(d / 16, 1);
      end
      A_TLOCK: begin
        sh_lock = clamp_lo(d % 16, 1);
        sh_loss = clamp_lo(d / 16, 1);
      end
      A_LSTART: sh_lstart = (d > L_MAX) ? L_MAX : d;
      A_RETRY: sh_retry = clamp_lo(d % 4, 1);
      default: ;
    endcase
  endtask

  // Reference lock detector (rtl/README.md, "Lock detector"), edge for edge, from the
  // reference synchroniser's samples of the model's lag_w, lead_w and hdet and the ports
  // cp_rst and pd_rst (the counts are cleared while either was high before this edge or the
  // edge before): expected locked on every edge, and every loss with its outcome (S_RESET,
  // or lol after RETRY acquisitions without lock); a re-acquisition without a loss fails.
  int rl_i = 0, rl_o = 0, rl_h = 0, rl_fails = 0;
  bit rl_win = 1'b0, rl_got = 1'b0, cpd1 = 1'b1, cpd2 = 1'b1;
  logic lol_prev = 1'b0;
  int n_loss_ref = 0, n_harm_ref = 0, n_retry_lol = 0, n_locked_chk = 0;  // per case (but the last)
  int tot_loss = 0, tot_harm = 0, tot_retry = 0;  // whole run
  int loss_edge = -1;  // the last edge with a loss (reference)
  // Reference drift tracking and far-drift rule (rtl/README.md, "Loss and re-acquisition"),
  // from the band port, the state and the reference synchroniser's filtered flags, with the
  // counts written (shadows). A drift step is due in S_LOCKED (force_band and track_dis
  // clear, no flag ignored after a step: BLANK edges after it) on the DWELL-th successive
  // edge of a filtered vc_lo (L < 56: up) or vc_hi (L > 0: down) in one direction. Far
  // drift: the step due on an edge that would be the FAR_STEPS-th successive one in one
  // direction, with no filtered sample of neither flag (after the blanking) since the step
  // before, is a loss instead of the step, going up, or going down from L above the
  // L_START register. Every observed step in S_LOCKED must be a due one and every due step
  // that is no loss must be taken. Where the dwell count is not known (S_LOCKED entered
  // from S_ACQ with force_tap, a TTRK write, DWELL = 1 with its change of direction), the
  // observed step stands for the due one until the count restarts (no flag, or a step).
  int rt_run = 0, rt_dir = 0, rt_blank = 0, rt_run_n = 0, rt_dir_n = 0, rt_cp = 0;
  bit rf_clear = 1'b1, rf_up = 1'b0, rt_due = 1'b0, rt_up = 1'b0, rf_far = 1'b0;
  bit rt_bd = 1'b1, rt_hi = 1'b0, rt_lo = 1'b0, rt_quiet = 1'b0;
  int rf_cnt = 0;  // successive due steps in one direction with no clear sample (no bound)
  int n_far_ref = 0, rf_max = 0, n_step_ref = 0;  // per case
  int tot_far = 0;  // whole run
  task automatic far_eval();
    bit cm, cl, al;
    rt_due = 1'b0;
    rf_far = 1'b0;
    rt_up = 1'b0;
    rt_quiet = 1'b0;
    rt_run_n = rt_run;
    rt_dir_n = rt_dir;
    rt_hi = hi_seen[cyc%NBUF];
    rt_lo = lo_seen[cyc%NBUF];
    rt_cp = code_of(band_prev);
    rt_bd = (rt_blank == 0);
    if (st_prev != ST_LOCKED) return;
    cm = rt_lo && rt_cp != L_MAX;
    cl = rt_hi && rt_cp != 0;
    al = (rt_lo && rt_cp == L_MAX) || (rt_hi && rt_cp == 0);
    rt_up = cm;
    if (sh_fb || sh_td || !rt_bd || !(cm || cl) || al) begin
      rt_run_n = 0;
      rt_quiet = 1'b1;
    end else begin
      rt_dir_n = cm ? 1 : -1;
      rt_run_n = (rt_dir_n != rt_dir) ? 1 : rt_run + 1;
      if (sh_dwell == 1 && rt_dir_n != rt_dir) rt_unk = 1'b1;
      rt_due = (rt_run_n >= sh_dwell);
    end
    if (rt_unk) rt_due = (int'(dut.state) == ST_LOCKED) && !sh_fb && code_of(band) != rt_cp;
    rf_far = rt_due && !rf_clear && (rf_up == rt_up) && (rf_cnt + 1 >= FAR_STEPS) &&
             (rt_up || rt_cp > sh_lstart);
  endtask
  task automatic far_commit(input int st, input bit loss_n, input bit rs);
    bit obs, was_unk;
    was_unk = rt_unk;
    if (st_prev != ST_LOCKED || loss_n || rs) begin
      rf_clear = 1'b1;
      rf_cnt = 0;
    end else if (rt_due) begin
      rf_cnt = (!rf_clear && rf_up == rt_up) ? rf_cnt + 1 : 1;
      rf_up = rt_up;
      rf_clear = 1'b0;
      if (rf_cnt > rf_max) rf_max = rf_cnt;
    end else if (rt_bd && !rt_hi && !rt_lo) rf_clear = 1'b1;
    if (rt_blank > 0) rt_blank--;
    if (st_prev == ST_LOCKED && !loss_n && !rs) begin
      rt_dir = rt_dir_n;
      if (rt_due) begin
        rt_blank = sh_blank;
        rt_run = 0;
        rt_unk = 1'b0;
        n_step_ref++;
      end else begin
        rt_run = rt_run_n;
        if (rt_quiet && rt_bd) rt_unk = 1'b0;
      end
      obs = (st == ST_LOCKED) && code_of(band) != rt_cp;
      if (st == ST_LOCKED && !sh_fb && !was_unk && obs != rt_due)
        fail($sformatf("tracking: %s on edge %0d (L %0d), the drift reference (DWELL, BLANK, flags) gives %s",
                       obs ? "a step" : "no step", cyc - base_cyc, rt_cp, rt_due ? "a step" : "none"));
    end
    if (st_prev != ST_LOCKED && st == ST_LOCKED) begin
      rt_run = 0;
      rt_blank = 0;
      // (every entry to S_LOCKED loads the dwell count, the forced tap's too: header)
      rt_unk = 1'b0;
    end
  endtask
  int rl_b = 0;  // the reference bucket (loss by share)
  int sb_run = 0, sb_max = 0;  // successive bad samples in S_LOCKED (the monitor from the definition)
  bit share_pat_on = 1'b0;
  int n_share_ref = 0, tot_share = 0;
  bit bd_prev = 1'b1;  // the controller's blank count was 0 before the last edge
  task automatic ld_reset();
    rl_b = 0;
    win_hist[cyc%NBUF] = 1'b0;
    set_hist[cyc%NBUF] = 1'b0;
    rf_clear = 1'b1;
    rf_cnt = 0;
    rt_run = 0;
    rt_blank = 0;
    rt_unk = 1'b0;
    rl_i = 0;
    rl_o = 0;
    rl_h = 0;
    rl_win = 1'b0;
    rl_got = 1'b0;
    rl_fails = 0;
  endtask
  task automatic lockdet_ref(input int st);
    bit clr, inw, hd, out_n, harm_n, exp_lk, loss_n, rs, cl, share_n;
    if (cyc - base_cyc < 3) begin
      ld_reset();
      return;
    end
    rs = write_live() && cap_addr == A_CTRL && cap_data[7];
    cl = write_live() && cap_addr == A_CTRL && cap_data[6];
    clr = cpd1 || cpd2;
    inw = win_seen[cyc%NBUF];
    hd = hd_seen[cyc%NBUF];
    if (clr) begin
      rl_i = 0;
      rl_o = 0;
      rl_h = 0;
    end else begin
      rl_i = inw ? ((rl_i < 15) ? rl_i + 1 : 15) : 0;
      rl_o = inw ? 0 : ((rl_o < 15) ? rl_o + 1 : 15);
      rl_h = (inw && !hd) ? ((rl_h < 15) ? rl_h + 1 : 15) : 0;
    end
    out_n = (rl_o >= sh_loss);
    harm_n = (rl_h >= sh_harm);
    // Loss by share (header): the bucket in S_LOCKED, on the samples not cleared or blanked.
    begin
      bit bk_on, bad;
      bk_on = (st_prev == ST_LOCKED) && !clr && bd_prev;
      bad = !(inw && hd);
      if (st_prev != ST_LOCKED) rl_b = 0;
      else if (bk_on) rl_b = bad ? ((rl_b + sh_swt > 4 * sh_sdep) ? 4 * sh_sdep : rl_b + sh_swt) :
                                   ((rl_b > 0) ? rl_b - 1 : 0);
      share_n = bk_on && (rl_b >= 4 * sh_sdep);
    end
    if (clr || out_n) rl_win = 1'b0;
    else if (rl_i >= sh_lock) rl_win = 1'b1;
    set_hist[cyc%NBUF] = (rl_i >= SRCH_IN);
    far_eval();
    loss_n = (st_prev == ST_LOCKED) && !sh_fb && lol_prev !== 1'b1 && (out_n || harm_n || rf_far || share_n) && !rs;
    far_commit(st, loss_n, rs);
    if (loss_n) begin
      n_loss_ref++;
      tot_loss++;
      loss_edge = cyc;
      if (rf_far && !out_n && !harm_n) begin
        n_far_ref++;
        tot_far++;
      end
      if (harm_n) begin
        n_harm_ref++;
        tot_harm++;
      end
      if (share_n) begin
        n_share_ref++;
        tot_share++;
      end
      if (!rl_got && rl_fails + 1 >= sh_retry) begin
        n_retry_lol++;
        tot_retry++;
        if (lol !== 1'b1 && !cl) fail($sformatf("loss on edge %0d after %0d acquisitions without lock: no lol", cyc - base_cyc, rl_fails + 1));
        if (st != ST_LOCKED) fail($sformatf("loss with lol (RETRY): state %0d, expected S_LOCKED", st));
      end else if (st != ST_RESET) begin
        string why;
        why = "out of window";
        if (harm_n) why = "harmonic";
        else if (!out_n) why = $sformatf("far drift, a step %s due from L = %0d", rt_up ? "up" : "down", rt_cp);
        fail($sformatf("loss on edge %0d (%s): state %0d, expected S_RESET (re-acquisition)", cyc - base_cyc, why, st));
      end
      rl_fails = rl_got ? 0 : rl_fails + 1;
      rl_got = 1'b0;
    end else if (st_prev == ST_LOCKED && st == ST_RESET && !rs)
      fail($sformatf("S_LOCKED -> S_RESET on edge %0d without a loss or a restart", cyc - base_cyc));
    if (rs) begin
      rl_fails = 0;
      rl_got = 1'b0;
    end
    if (cl) rl_fails = 0;
    exp_lk = (st == ST_LOCKED) && rl_win && !harm_n && lol !== 1'b1;
    win_hist[cyc%NBUF] = rl_win && !harm_n;
    n_locked_chk++;
    if (locked !== exp_lk)
      fail($sformatf("locked = %b on edge %0d, the reference lock detector gives %b (state %0d, win %b, harm %b, lol %b)",
                     locked, cyc - base_cyc, exp_lk, st, rl_win, harm_n, lol));
    if (exp_lk) rl_got = 1'b1;
  endtask

  always @(posedge clk_lg) begin
    int st, dsel, n, dirn, code_now;
    #1;
    cyc++;
    hi_seen[(cyc+1)%NBUF] = ref_hi_f;
    lo_seen[(cyc+1)%NBUF] = ref_lo_f;
    lo3_seen[cyc%NBUF] = ref_lo_3;
    go_seen[cyc%NBUF] = (released && cyc - base_cyc == 3) ? ref_go_f : ref_go_nf;
    long_seen[cyc%NBUF] = ref_long && rl_acq1;
    lagraw_seen[cyc%NBUF] = r1[2];
    lag_seen[(cyc+1)%NBUF] = r2[2];
    // The lock detector's samples: the first (falling-edge) flop, half a cycle old.
    win_seen[cyc%NBUF] = !r1[4] && !r1[5];
    hd_seen[cyc%NBUF] = r1[3];
    st = int'(dut.state);
    code_now = int'(dut.code);
    if (rst_n === 1'b1 && released) begin
      // (a reduction XOR is x when any bit is x or z; Icarus 13's $isunknown misreads
      // vectors wider than 32 bits and part-selects in functions)
      if ((^band) === 1'bx || (^sel) === 1'bx || (^cp_rst) === 1'bx || (^pd_rst) === 1'bx ||
          (^locked) === 1'bx || (^lol) === 1'bx || (^reg_rdata) === 1'bx)
        fail($sformatf("X or Z on an output: band %h sel %b cp_rst %b pd_rst %b locked %b lol %b rdata %h",
                       band, sel, cp_rst, pd_rst, locked, lol, reg_rdata));
      dsel = (int'(sel) - int'(sel_prev) + 8) % 8;
      if (dsel != 0 && dsel != 1 && dsel != 7) fail($sformatf("sel jumped %0d -> %0d", sel_prev, sel));
      if (band !== decode_ref(code_of(band))) fail($sformatf("band %h is not the decode of any code", band));
      else if (band !== decode_ref(code_now))
        fail($sformatf("band %h does not decode L = %0d (the code of the same edge)", band, code_now));
      if (cp_rst === 1'b1 && locked === 1'b1) fail("cp_rst and locked both high");
      if (band !== band_prev) n_band_changes++;
      if (locked_prev === 1'b1 && locked === 1'b1 && band !== band_prev) begin
        n = cells_changed(band, band_prev);
        if (n != 1) fail($sformatf("band step in tracking changed %0d cells (%h -> %h)", n, band_prev, band));
        dirn = code_of(band) - code_of(band_prev);
        if (!fb_prev) begin
          if (first_step_cyc < 0) first_step_cyc = cyc;
          if (dirn > 0) n_step_up++;
          else n_step_dn++;
          if (exp_dir != 0 && dirn != exp_dir)
            fail($sformatf("tracking step %+0d while the drift asks for %+0d", dirn, exp_dir));
          if (last_step_cyc >= 0) begin
            if (cyc - last_step_cyc < DWELL + BLANK)
              fail($sformatf("tracking step %0d edges after the previous one (< DWELL + BLANK = %0d)",
                             cyc - last_step_cyc, DWELL + BLANK));
            if (cyc - last_step_cyc < min_interval) begin
              min_interval = cyc - last_step_cyc;
              n_at_min = 0;
            end
            if (cyc - last_step_cyc == min_interval) n_at_min++;
          end
          last_step_cyc = cyc;
        end
      end
      if (st == ST_SCAN && !(cp_rst === 1'b1 && pd_rst === 1'b0))
        fail("S_SCAN without cp_rst = 1, pd_rst = 0");
      if ((st == ST_REL || st == ST_RESET) && !(cp_rst === 1'b1 && pd_rst === 1'b1))
        fail("S_REL / S_RESET without cp_rst = pd_rst = 1");
      // pd_rst: high in S_REL and S_RESET, and on every edge on which a forced walk moves L
      // down (released when the walk ends); low otherwise.
      if (fb_prev && code_now < code_prev && st != ST_RESET && pd_rst !== 1'b1)
        fail($sformatf("forced walk down %0d -> %0d with pd_rst = 0 (state %0d)", code_prev, code_now, st));
      if (pd_rst === 1'b1 && st != ST_REL && st != ST_RESET && !(fb_prev && code_now < code_prev)) begin
        // (reported on the first edge of a case; the count follows at the case's end)
        if (n_pdrst_bad == 0)
          fail($sformatf("pd_rst = 1 in state %0d with no forced walk down on this edge (L %0d -> %0d, force_band %b)",
                         st, code_prev, code_now, fb_prev));
        n_pdrst_bad++;
      end
      // Before lock L moves down only with the park scan's pick, a restart or a forced walk
      // (vc_hi is not acted on before lock).
      if (locked_prev !== 1'b1 && code_now < code_prev && !fb_prev && st != ST_RESET &&
          !(st == ST_REL && st_prev == ST_SCAN))
        fail($sformatf("L stepped down %0d -> %0d before lock (state %0d -> %0d)", code_prev, code_now,
                       st_prev, st));
      // Park scan, edge for edge (header): entered on an edge with go, L unchanged; PROBE on
      // entry + 1; S_REL on entry + 2 with the pick from the falling-edge lag sample.
      if (scan_e >= 0) begin
        int k, pk, r;
        string bad;
        k = cyc - scan_e;
        bad = "";
        if (st == ST_RESET) scan_e = -1;  // a restart ends the scan
        else begin
          // The reads: the falling-edge lag sample on entry + 2, + 3, ...; the pick on the
          // first read (from entry + 3) that agrees with the one before, or BAND_FAST on the
          // last read (entry + 1 + PROBE_READS) without that.
          r = scan_pick_ref(scan_e, k, long_seen[scan_e%NBUF]);
          if (k == 1 && (st != ST_SCAN || code_now != PROBE))
            bad = $sformatf("state %0d L %0d, expected S_SCAN with L = PROBE", st, code_now);
          else if (k >= 2 && r < 0 && (st != ST_SCAN || code_now != PROBE))
            bad = $sformatf("state %0d L %0d, expected S_SCAN with L = PROBE (reads %b %b: no two agree yet)", st,
                            code_now, lagraw_seen[(cyc-1)%NBUF], lagraw_seen[cyc%NBUF]);
          else if (k >= 2 && r == PROBE && !((st == ST_TAP || st == ST_ACQ || st == ST_LOCKED) && code_now == PROBE &&
                                             cp_rst === 1'b0 && pd_rst === 1'b0))
            bad = $sformatf("state %0d L %0d cp_rst %b, expected the release with L = PROBE (two reads of 0)", st,
                            code_now, cp_rst);
          else if (k >= 2 && r >= 0 && r != PROBE && (st != ST_REL || code_now != r))
            bad = $sformatf("state %0d L %0d, expected S_REL with L = %0d (reads %b %b)", st, code_now, r,
                            lagraw_seen[(cyc-1)%NBUF], lagraw_seen[cyc%NBUF]);
          if (bad != "") begin
            fail($sformatf("park scan entered on edge %0d: on entry + %0d %s", scan_e - base_cyc, k, bad));
            scan_e = -1;
          end else if (k >= 2 && r >= 0) begin
            n_scan_chk++;
            scan_e = -1;
          end
        end
      end
      if (st_prev == ST_SCAN && st != ST_SCAN && st != ST_RESET) begin
        pick_obs = code_now;
        rel_edge_obs = cyc;
      end
      if (st != st_prev) begin
        if (st == ST_SCAN) begin
          n_scan_obs++;
          scan_edge_obs = cyc;
          if (!go_seen[cyc%NBUF])
            fail($sformatf("park scan started on edge %0d without its start condition (lo_f %b, lo_3 %b)",
                           cyc - base_cyc, lo_seen[cyc%NBUF], lo3_seen[cyc%NBUF]));
          if (code_now != code_prev) fail($sformatf("park scan started with L %0d -> %0d, not unchanged", code_prev, code_now));
          scan_e = cyc;
        end
        if (st == ST_REL && st_prev != ST_SCAN) n_dn_obs++;
        if (st == ST_TAP) begin
          n_tap_obs++;
          tap_entry_obs = cyc;
          tap_s0_obs = int'(dut.s0);
        end
        if (st == ST_RESET) begin
          n_reset_obs++;
          rl_acq1 = 1'b0;
        end
        if (st == ST_LOCKED) lkst_obs = cyc;
      end
      if (st == ST_ACQ && (st_prev == ST_ACQ || st_prev == ST_TAP || st_prev == ST_LOCKED) && code_now > code_prev &&
          !dut.force_band) begin
        n_up_obs++;
        if (n_scan_obs == 0) fail($sformatf("L stepped up %0d -> %0d before any park scan", code_prev, code_now));
        if (!lo_seen[cyc%NBUF])
          fail($sformatf("L stepped up %0d -> %0d on edge %0d without a filtered vc_lo", code_prev, code_now,
                         cyc - base_cyc));
      end
      if (locked === 1'b1 && locked_prev !== 1'b1) lock_cyc = cyc;
      if (locked === 1'b1 && lol === 1'b1) fail("locked and lol both high");
      if (locked === 1'b1 && st != ST_LOCKED) fail($sformatf("locked high in state %0d", st));
      // From the definition of Locked (the flag set means the error is within the limit): in
      // S_LOCKED, with every sample bad (a window flag set, or hdet = 0) for
      // ceil(4 SHARE_DEPTH / SHARE_WT) successive samples (not blanked after a band step, no
      // park or detector reset), locked is low on the edge that acts on the last of them
      // (docs/registers.md, LSHARE).
      begin
        bit bad_now;
        bad_now = (lag_w === 1'b1) || (lead_w === 1'b1) || (hdet === 1'b0);
        if (st_prev != ST_LOCKED || !bd_prev || cpd1 || cpd2) sb_run = 0;
        else sb_run = bad_now ? sb_run + 1 : 0;
        if (sb_run > sb_max) sb_max = sb_run;
        if (locked === 1'b1 && sb_run >= (4 * sh_sdep + sh_swt - 1) / sh_swt)
          fail($sformatf("locked high on edge %0d after %0d successive bad samples in S_LOCKED (bound ceil(%0d / %0d))",
                         cyc - base_cyc, sb_run, 4 * sh_sdep, sh_swt));
      end
      lockdet_ref(st);
    end else ld_reset();
    cpd2 = cpd1;
    cpd1 = (cp_rst === 1'b1) || (pd_rst === 1'b1);
    bd_prev = (dut.blank == 8'd0);
    lol_prev = lol;
    shadow_apply();
    band_prev = band;
    sel_prev = sel;
    locked_prev = locked;
    code_prev = code_now;
    fb_prev = dut.force_band;
    st_prev = st;
  end

  // ---------------------------------------------------------------------------
  // Register access: set on a falling edge, taken on the next rising edge (returned).
  // The register bits (CTRL[3:0], FBAND, FTAP) change on the edge that takes the write and act
  // from the next edge on; the CTRL pulses (clr_lol, restart) act on that edge.
  task automatic reg_write(input logic [4:0] a, input logic [7:0] d, output int edge_taken);
    @(negedge clk_lg);
    reg_we = 1'b1;
    reg_addr = a;
    reg_wdata = d;
    edge_taken = cyc + 1;
    @(posedge clk_lg);
    #1;
    reg_we = 1'b0;
    reg_wdata = 8'h00;
  endtask
  task automatic wr(input logic [4:0] a, input logic [7:0] d);
    int e;
    reg_write(a, d, e);
  endtask
  task automatic reg_read(input logic [4:0] a, output logic [7:0] d);
    reg_addr = a;
    #1;
    d = reg_rdata;
  endtask

  // ---------------------------------------------------------------------------
  // References.
  function automatic int probe_code(input int i);
    return PROBE;
  endfunction
  // The scan's outcome i: 0 PROBE (lag = 0), 1 BAND_FAST (lag = 1), or BAND_LONG for a
  // scan entered on the logic's first edge after rst_n (exp_first: the case that puts vc_lo
  // in that edge's sample).
  bit exp_first = 1'b0;
  function automatic int band_pick(input int i);
    return (i == 1) ? (exp_first ? BAND_LONG : BAND_FAST) : PROBE;
  endfunction

  // Expected path from the tables (the header's sequence with settled flags): vc_lo when
  // T > D_slow(L) (before lock: the park scan the first time, +ACQ_STEP after it; at L = 248 the
  // limit); vc_hi is not acted on before lock. Probe i reads lag = 1 when D_park > T. After
  // lock, vc_hi (v above V_FAST - V_HYST where D = T, i.e. T < D(0.695)) steps L down one
  // cell at a time until it clears: xp_trk steps, to xp_lend.
  // The probe is set one edge after the park started and sampled half a cycle later: its
  // lag reflects the line 2 T before the sample (less two grid steps), 10 T after the park
  // started with v rising from V_BELOW (TAU_PARK): D is d_early there. T between D_park and
  // d_early makes the probe ambiguous (xp_amb); p0_lag = 1 gives the path with lag = 1.
  int xp_l, xp_scan, xp_up, xp_trk, xp_lend;
  bit xp_lim, xp_amb;
  real xp_dpk0, xp_dearly0;
  // lo_start: a vc_lo is injected at L_START (the three-sample case): the path starts with
  // the park scan whatever the tables say.
  real xp_dearly0_old;  // the same with the sample at entry + 1/2 (before scan_wait)
  task automatic exp_path(input bit p0_lag, input bit lo_start = 1'b0);
    int l;
    bit sc;
    real tr, ve;
    tr = real'(t_ps);
    l = L_START;
    sc = 1'b0;
    xp_scan = -1;
    xp_up = 0;
    xp_lim = 1'b0;
    xp_amb = 1'b0;
    xp_dpk0 = line_d(decode_ref(probe_code(0)), 3);
    // The probe's lag is sampled 12 T after the park started; it surely reflects D of 2 T
    // before the sample.
    ve = V_PARK - (V_PARK - V_BELOW) * $exp(-(10.0 * tr - 2.0 * real'(GRID)) / tau_park);
    xp_dearly0 = d_at(probe_code(0), ve);
    xp_dearly0_old = xp_dearly0;
    for (int it = 0; it < 20; it++) begin
      if (tr > line_d(decode_ref(l), 2) || (it == 0 && lo_start)) begin
        if (l == L_MAX) begin
          xp_lim = 1'b1;
          break;
        end else if (!sc) begin
          xp_amb = (xp_dpk0 <= tr && tr < xp_dearly0);
          xp_scan = (line_d(decode_ref(PROBE), 3) > tr || p0_lag) ? 1 : 0;
          l  = band_pick(xp_scan);
          sc = 1'b1;
        end else begin
          l = (l + ACQ_STEP > L_MAX) ? L_MAX : l + ACQ_STEP;
          xp_up++;
        end
      end else break;
    end
    xp_l = l;
    xp_trk = 0;
    if (!xp_lim) begin
      while (l > 0 && tr < d_at(l, V_FAST - V_HYST)) begin
        l--;
        xp_trk++;
      end
    end
    xp_lend = l;
  endtask

  function automatic string path_str(input int scan_i, input int n_up, input bit lim, input int n_trk);
    string s;
    if (scan_i < 0) s = "no scan";
    else begin
      if (scan_i == 1) s = exp_first ? "scan BAND_LONG" : "scan BAND_FAST";
      else s = "scan PROBE";
      if (n_up > 0) s = {s, $sformatf(", %0d x +%0d", n_up, ACQ_STEP)};
    end
    if (lim) s = {s, ", limit"};
    if (n_trk > 0) s = {s, $sformatf("; tracking %0d x -1", n_trk)};
    return s;
  endfunction

  // The nearer tap, from the specification's definition (Residual skew: the return edge
  // folded to the nearest input edge): the tap whose return edge lies nearest the input
  // edge, |x(s)| least; -1 when two tie (the model's phases never do).
  function automatic real rabs(input real v);
    return (v < 0.0) ? -v : v;
  endfunction
  function automatic int near_tap();
    int k;
    real b;
    bit tie;
    k = -1;
    b = 1.0;
    tie = 1'b0;
    for (int i = 0; i < 8; i++) begin
      if (rabs(x_at(i)) < b - 1.0e-9) begin
        k = i;
        b = rabs(x_at(i));
        tie = 1'b0;
      end else if (rabs(rabs(x_at(i)) - b) <= 1.0e-9) tie = 1'b1;
    end
    return tie ? -1 : k;
  endfunction

  // The tap search from s0, edge for edge (the header's rule: each tap decided on two
  // successive samples of it that agree), on the tap model's late with no glitch: sel after
  // each edge e + n of a search entered on edge e (sel on s0 for two cycles before), the
  // edge offset on which it locks (sel on the target), k, tap_none and late_vec. The sample
  // seen on edge e + n is of the tap set on e + n - 2.
  int tsim_sel[64];
  int tsim_lock, tsim_k;
  bit tsim_none;
  logic [7:0] tsim_lv;
  function automatic int step_ref(input int from, input int to);
    int d;
    d = (to - from + 8) % 8;
    return (d == 0) ? from : (d <= 4) ? (from + 1) % 8 : (from + 7) % 8;
  endfunction
  task automatic tap_sim(input int s0, input bit rule, input int nmax, input int glitch_n);
    int cur, dir, s, obs, cur_n, walk, tgt;
    bit hv, pv, dis, found, v, like;
    tsim_lv = 8'd0;
    tsim_none = 1'b0;
    tsim_k = -1;
    tsim_lock = -1;
    cur = s0;
    dir = 0;
    hv = 1'b0;
    pv = 1'b0;
    dis = 1'b0;
    found = 1'b0;
    s = s0;
    tsim_sel[0] = s0;
    for (int n = 1; n <= nmax && n < 64; n++) begin
      obs = (n >= 2) ? tsim_sel[n-2] : s0;
      v = late_at(obs) ^ (n == glitch_n);
      like = (dir == 2);
      cur_n = cur;
      if (!found && obs == cur) begin
        if (hv && v == pv) begin
          tsim_lv[cur] = v;
          hv = 1'b0;
          dis = 1'b0;
          if (dir == 0) begin
            dir = v ? 2 : 1;
            cur_n = v ? (cur + 7) % 8 : (cur + 1) % 8;
          end else if (v != like) begin
            found = 1'b1;
            tsim_k = (dir == 1) ? cur : (cur + 1) % 8;
          end else if (cur == ((dir == 1) ? (s0 + 4) % 8 : (s0 + 4) % 8)) begin
            found = 1'b1;
            tsim_none = 1'b1;
            tsim_k = (dir == 1) ? (s0 + 5) % 8 : (s0 + 4) % 8;
          end else cur_n = (dir == 1) ? (cur + 1) % 8 : (cur + 7) % 8;
        end else begin
          if (hv) dis = 1'b1;
          hv = 1'b1;
          pv = v;
        end
      end
      cur = cur_n;
      if (found) begin
        tgt = rule ? (tsim_k + 7) % 8 : tsim_k;
        s = step_ref(s, tgt);
        tsim_sel[n] = s;
        if (s == tgt) begin
          tsim_lock = n;
          break;
        end
      end else begin
        if (dis || !hv) walk = cur;
        else if (dir == 0) walk = pv ? (cur + 7) % 8 : (cur + 1) % 8;
        else if (pv == (dir == 2)) walk = (dir == 1) ? (cur + 1) % 8 : (cur + 7) % 8;
        else walk = cur;
        s = step_ref(s, walk);
        tsim_sel[n] = s;
      end
    end
  endtask

  // The tap search from s0: duration (edges from the entry to the lock), tap k, tap_none,
  // late_vec (the taps decided).
  int ts_cycles, ts_k;
  bit ts_none;
  logic [7:0] ts_lv;
  task automatic tap_search_ref(input int s0, input bit rule);
    tap_sim(s0, rule, 63, -1);
    ts_cycles = tsim_lock;
    ts_k = tsim_k;
    ts_none = tsim_none;
    ts_lv = tsim_lv;
  endtask

  // sel after edge e + i of a search entered on edge e from s0, tw_sel; tw_locked: the
  // search locked on one of those edges.
  int tw_sel;
  bit tw_locked;
  task automatic tap_walk_ref(input int s0, input bit rule, input int i);
    tap_sim(s0, rule, 63, -1);
    tw_locked = (tsim_lock >= 0 && tsim_lock <= i);
    tw_sel = tsim_sel[(tsim_lock >= 0 && tsim_lock < i) ? tsim_lock : i];
  endtask

  // First edge in [from, upto] at which the logic sees a filtered vc_lo (only edges up to
  // the next one are known).
  function automatic int first_lo(input int from, input int upto);
    for (int n = from; n <= upto && n <= cyc + 1; n++) if (lo_seen[n%NBUF]) return n;
    return -1;
  endfunction
  // The same for go (what starts the park scan).
  function automatic int first_lo3(input int from, input int upto);
    for (int n = from; n <= upto && n <= cyc; n++) if (go_seen[n%NBUF]) return n;
    return -1;
  endfunction

  // Expected lock edge (absolute), from the RTL's sequence (header): base b (the analog
  // release: base_cyc after rst_n, the S_RESET -> S_ACQ edge after a restart), first edge
  // m0 after b at which a vc_lo is acted upon (3 after rst_n, 1 after a restart). The scan
  // starts on the first edge with lo_3, a +ACQ_STEP step on the first edge with lo_f that the
  // controller takes (S_REL + 2 on, BLANK + 1 after the previous step). A search that one
  // of them ends leaves sel where it had put it (tap_walk_ref); the last search starts from
  // there: xl_s0, xl_tap (its entry edge), xl_lock = xl_tap + its duration. xl_bound: the
  // RTL's bound: the last band decision (S_REL of the slowest scan outcome, or the last
  // +ACQ_STEP) plus the settle and the longest tap search. xl_early: the expected path locks in a
  // search before the vc_lo that should end it (the path then cannot be followed).
  // The tap search's entry after a park scan or a +ACQ_STEP step (rtl/README.md, "Tap search"; from a
  // release without a scan it starts on the settle count): e is the edge on which the settle
  // count is done in S_ACQ; the search starts on the first edge n from e on with SRCH_IN
  // successive in-window samples (the reference lock detector's count, set_hist), on e +
  // SRCH_CAP at the latest. A release edge (a PROBE pick, the end of S_REL) never has them
  // (the lock detector's counts restart after the park), so from there the count in S_ACQ
  // starts on the next edge: srch_from(e + 1).
  function automatic int srch_from(input int e);
    for (int n = e; n < e + SRCH_CAP && n <= cyc; n++) if (set_hist[n%NBUF]) return n;
    return e + SRCH_CAP;
  endfunction

  int xl_lock, xl_scan, xl_rel, xl_bound, xl_ulast, xl_s0, xl_tap, xl_sl;
  bit xl_early;
  task automatic lock_ref(input int b, input int m0, input bit rule);
    int e_tap, m, s, nxt, u, cur, pb;
    bit ok;
    xl_lock = -1;
    xl_scan = -1;
    xl_rel = -1;
    xl_bound = -1;
    xl_ulast = -1;
    xl_s0 = -1;
    xl_tap = -1;
    xl_early = 1'b0;
    ok = 1'b1;
    cur = 0;  // sel at the release (rst_n or a restart's S_RESET leaves it at 0)
    e_tap = b + ACQ_SETTLE;  // no wait before a scan
    if (xp_scan < 0) xl_bound = b + ACQ_SETTLE + TAP_MAX;
    else begin
      m = first_lo3(b + m0, b + 400);
      if (m < 0) ok = 1'b0;
      else begin
        xl_scan = m;
        if (m > e_tap) begin
          tap_walk_ref(cur, rule, m - 1 - e_tap);
          if (tw_locked) xl_early = 1'b1;
          cur = tw_sel;
        end
        // The pick on s (the first of two agreeing lag reads, m + 3 at the earliest): after
        // PROBE the release on s and the tap search on max(m + SCAN_SETTLE - 1, s); after
        // BAND_FAST or BAND_LONG S_REL on s, the release on s + 1 and the tap search on
        // max(m + SCAN_SETTLE - 1, s + 1).
        s = scan_pick_edge(m);
        if (s < 0) ok = 1'b0;
        pb = (s >= 0 && scan_pick_ref(m, s - m, 1'b0) != PROBE) ? 1 : 0;  // a band pick: S_REL first
        xl_rel = s;
        e_tap = (m + sh_scan - 1 > s + pb) ? srch_from(m + sh_scan - 1) : srch_from(s + pb + 1);
        xl_bound = ((m + sh_scan - 1 > m + 3 + PROBE_READS) ? m + sh_scan - 1 : m + 3 + PROBE_READS) + SRCH_CAP + TAP_MAX;
        nxt = s + 1 + pb;
        for (int i = 0; i < xp_up && ok; i++) begin
          u = first_lo(nxt, nxt + 400);
          if (u < 0) ok = 1'b0;
          else begin
            if (u > e_tap) begin
              tap_walk_ref(cur, rule, u - 1 - e_tap);
              if (tw_locked) xl_early = 1'b1;
              cur = tw_sel;
            end
            e_tap = srch_from(u + SCAN_SETTLE);
            xl_ulast = u;
            nxt = u + BLANK + 1;
          end
        end
        if (xp_up > 0 && ok) xl_bound = xl_ulast + SCAN_SETTLE + SRCH_CAP + TAP_MAX;
      end
    end
    if (ok) begin
      xl_s0 = cur;
      xl_tap = e_tap;
      tap_search_ref(cur, rule);
      xl_lock = e_tap + ts_cycles;
      xl_sl = xl_lock;  // S_LOCKED (the tap search's end)
      // locked also waits for the window (the reference lock detector's win_ok)
      while (xl_lock <= cyc && !win_hist[xl_lock%NBUF]) xl_lock++;
    end else xl_bound = -1;
  endtask

  // ---------------------------------------------------------------------------
  // Lock-time table.
  string lt_name[300];
  string lt_path[300];
  int lt_t[300], lt_n[300], lt_exp[300], lt_bound[300], lt_m[300], lt_s0[300];
  real lt_c[300];
  int n_lt = 0;
  task automatic lt_add(input string name, input string pth, input int n, input int e, input int bnd,
                        input int m, input int s0 = 0);
    if (n_lt < 300) begin
      lt_s0[n_lt] = s0;
      lt_name[n_lt] = name;
      lt_path[n_lt] = pth;
      lt_t[n_lt] = t_ps;
      lt_c[n_lt] = corner;
      lt_n[n_lt] = n;
      lt_exp[n_lt] = e;
      lt_bound[n_lt] = bnd;
      lt_m[n_lt] = m;
      n_lt++;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Case scaffolding.
  int case_seed = 0;
  task automatic case_begin(input string name);
    n_cases++;
    case_name = name;
    case_fail = 0;
    case_seed++;
    rng = 32'h9E3779B9 * case_seed + 32'h7F4A7C15;
    if (rng == 0) rng = 1;
    n_pair_fail = 0;
    n_pdrst_bad = 0;
    n_loss_ref = 0;
    n_harm_ref = 0;
    n_retry_lol = 0;
    n_far_ref = 0;
    rf_max = 0;
    n_step_ref = 0;
    clear_events();
    clear_steps();
  endtask
  task automatic case_end();
    if (n_pdrst_bad > 1)
      $display("FAIL [%s]: pd_rst = 1 outside S_REL, S_RESET and forced walks down on %0d edges in all",
               case_name, n_pdrst_bad);
    if (case_fail != 0) cases_failed++;
    $display("%s  case %0d: %s", (case_fail == 0) ? "pass" : "FAIL", n_cases, case_name);
    exp_first = 1'b0;
    tau_park = TAU_PARK;
    k_park = 1.0 - $exp(-real'(GRID) / tau_park);
  endtask

  // Reset with the model set for this case (rst_n asserted at a random phase).
  task automatic setup_model(input int t, input real c, input real w, input int phi_i, input int run);
    released = 1'b0;  // the monitors pause until this case's release
    @(posedge clk_lg);
    #(1 + int'(urand() * real'(2 * half_ps - 2)));
    rst_n = 1'b0;
    repeat (2) @(posedge clk_lg);
    glitch_hi = 1'b0;
    glitch_lo = 1'b0;
    force_lw = 1'b0;
    force_hd0 = 1'b0;
    force_ld0 = 1'b0;
    lag_x = 1'b0;
    late_x = 1'b0;
    over_x = 1'b0;
    late_fe = 1'b0;
    over_fe = 1'b0;
    share_pat_on = 1'b0;
    allow_harm = 1'b0;
    reg_we = 1'b0;
    shadow_reset();
    t_ps = t;
    half_ps = 4 * t;
    corner = c;
    winf = w;
    set_phi(real'(phi_i) / 16.0 + 1.0 / 32.0);
    run_len = run;
    tcmp_ps = 800 + int'(400.0 * urand());
    k_loop = 1.0 - $exp(-real'(GRID) / (TAU_LOOP * real'(t)));
    k_park = 1.0 - $exp(-real'(GRID) / tau_park);
    repeat (4) @(posedge clk_lg);
    late = late_at(0);
    over = over_at(0);
    lw_raw = 1'b0;
    ld_raw = 1'b0;
    hd_raw = 1'b1;
    lag_w_m = 1'b0;
    lead_w_m = 1'b0;
    hdet_m = 1'b1;
    m_ord = 1;
    #1;
    if (!(cp_rst === 1'b1 && pd_rst === 1'b1 && band === decode_ref(L_START) && sel === 3'd0 &&
          locked === 1'b0 && lol === 1'b0))
      fail($sformatf("reset values: cp_rst %b pd_rst %b band %h sel %0d locked %b lol %b", cp_rst,
                     pd_rst, band, sel, locked, lol));
  endtask

  task automatic release_rst();
    @(posedge clk_lg);
    #(1 + int'(urand() * real'(2 * half_ps - 2)));
    rst_n = 1'b1;
    base_cyc = cyc;
    released = 1'b1;
    rl_acq1 = 1'b1;
    #1;
    if (!(cp_rst === 1'b0 && pd_rst === 1'b0)) fail("cp_rst / pd_rst do not fall with rst_n");
  endtask

  task automatic wait_edges(input int n);
    repeat (n) @(posedge clk_lg);
    #2;
  endtask

  task automatic wait_locked(input int maxc);
    int n;
    n = 0;
    while (locked !== 1'b1 && n < maxc) begin
      @(posedge clk_lg);
      #2;
      n++;
    end
  endtask

  // Checks after a lock: the expected band, the tap, the registers; then the drift
  // tracking that a lock above the window's fast end starts (n_trk one-cell steps down, to
  // l_end, on the edges that a reference of the header's rule gives from the filtered
  // flags: DWELL successive edges of vc_hi, BLANK edges ignored after each step), the
  // window holding T, and a steady hold. s0: the tap where the last search started
  // (expected). Within the corners (c <= 1.25) the loop must lock at or below the park
  // (T >= D_park(L)).
  task automatic check_lock(input int l_exp, input bit scanned_exp, input bit rule, input int s0,
                            input int n_trk, input int l_end);
    logic [7:0] st, r;
    int k, tgt, e_ok, run, n_ref, n_obs, code_b, w;
    int ref_e[16];
    int obs_e[16];
    logic [39:0] b0;
    logic [2:0] s_0;
    tap_search_ref(s0, rule);
    k = near_tap();
    if (k < 0) fail("tap model has no single 0 -> 1 change");
    if (ts_k != k) fail($sformatf("tap model: search gives %0d, the rule %0d (run outside 3..5?)", ts_k, k));
    tgt = rule ? (k + 7) % 8 : k;
    if (locked !== 1'b1) fail("no lock");
    if (int'(dut.code) != l_exp) fail($sformatf("L = %0d, expected %0d", dut.code, l_exp));
    if (corner <= 1.25 && real'(t_ps) < line_d(band, 3))
      fail($sformatf("locked at L = %0d with T = %0d below the park's delay %0.1f ps (within the corners)",
                     code_of(band), t_ps, line_d(band, 3)));
    if (n_trk == 0 && !window_holds(band))
      fail($sformatf("the window of L = %0d does not hold T = %0d: fast %0.1f, slow %0.1f ps",
                     code_of(band), t_ps, line_d(band, 1), line_d(band, 2)));
    if (n_trk > 0 && window_holds(band))
      fail($sformatf("the expected path has %0d tracking steps but the window of L = %0d holds T", n_trk,
                     code_of(band)));
    if (int'(sel) != tgt) fail($sformatf("sel = %0d, expected %0d (k = %0d, tap_rule %0d)", sel, tgt, k, rule));
    if (tap_s0_obs != s0) fail($sformatf("tap search started at %0d, expected %0d", tap_s0_obs, s0));
    reg_read(A_STATUS, st);
    if (st[0] !== 1'b1 || st[1] !== 1'b0) fail($sformatf("STATUS locked/lol = %b/%b", st[0], st[1]));
    if (st[2] !== ts_none) fail($sformatf("STATUS tap_none = %b, expected %b", st[2], ts_none));
    if (st[3] !== scanned_exp) fail($sformatf("STATUS scanned = %b, expected %b", st[3], scanned_exp));
    if (st[4] !== 1'b0) fail("STATUS band_lim set");
    reg_read(A_STATE, r);
    if (r !== {1'b0, sel, 1'b0, 3'(ST_LOCKED)}) fail($sformatf("STATE = %h", r));
    reg_read(A_BAND, r);
    if (r !== 8'(l_exp)) fail($sformatf("BAND = %0d", r));
    reg_read(A_TAP, r);
    if (r !== {1'b0, 3'((k + 7) % 8), 1'b0, 3'(k)}) fail($sformatf("TAP = %h (k = %0d)", r, k));
    reg_read(A_LATEV, r);
    if (r !== ts_lv) fail($sformatf("LATEV = %b, expected %b", r, ts_lv));
    // Tracking after lock (none expected when the window holds T at lock).
    e_ok = lock_cyc + 1;
    run = 0;
    n_ref = 0;
    n_obs = 0;
    w = (n_trk + 1) * (DWELL + BLANK) + 24;
    code_b = code_of(band);
    while (cyc < lock_cyc + w) begin
      @(posedge clk_lg);
      #2;
      if (cyc >= e_ok) begin
        if (hi_seen[cyc%NBUF] && code_b > 0 && !dut.force_band && !dut.track_dis) run++;
        else run = 0;
        if (lo_seen[cyc%NBUF]) fail("vc_lo seen after lock in a start-up case");
        if (run == DWELL) begin
          if (n_ref < 16) ref_e[n_ref] = cyc;
          n_ref++;
          run = 0;
          e_ok = cyc + BLANK + 1;
        end
      end
      if (code_of(band) != code_b) begin
        if (n_obs < 16) obs_e[n_obs] = cyc;
        n_obs++;
        if (code_of(band) != code_b - 1)
          fail($sformatf("tracking after lock moved L %0d -> %0d (expected one cell down)", code_b,
                         code_of(band)));
        code_b = code_of(band);
      end
    end
    if (n_obs != n_trk)
      fail($sformatf("%0d tracking steps after lock, expected %0d (from the tables)", n_obs, n_trk));
    if (n_ref != n_obs) fail($sformatf("%0d tracking steps after lock, the flag reference gives %0d", n_obs, n_ref));
    for (int i = 0; i < n_obs && i < n_ref && i < 16; i++)
      if (obs_e[i] != ref_e[i])
        fail($sformatf("tracking step %0d on lock + %0d, expected lock + %0d (DWELL edges of vc_hi, BLANK after a step)",
                       i + 1, obs_e[i] - lock_cyc, ref_e[i] - lock_cyc));
    if (n_trk > 0) begin
      if (int'(dut.code) != l_end) fail($sformatf("L = %0d after tracking, expected %0d", dut.code, l_end));
      if (!window_holds(band))
        fail($sformatf("after tracking: the window of L = %0d does not hold T = %0d: fast %0.1f, slow %0.1f ps",
                       code_of(band), t_ps, line_d(band, 1), line_d(band, 2)));
    end
    // Steady hold.
    b0  = band;
    s_0 = sel;
    for (int i = 0; i < 24; i++) begin
      @(posedge clk_lg);
      #2;
      if (band !== b0 || sel !== s_0 || locked !== 1'b1 || lol !== 1'b0) begin
        fail($sformatf("not steady after lock: L %0d sel %0d locked %b lol %b", code_of(band), sel,
                       locked, lol));
        break;
      end
    end
  endtask

  // Start-up case. opt: 0 plain; 1 CTRL.tap_rule = 1 written on edge 3; 2 comparator
  // glitches (a single vc_lo sample on edge 3.5, before lock; a single vc_hi sample in
  // S_LOCKED, after the steady hold); 3 a vc_lo pulse sampled at 2.5 and 3.5 (after the
  // first edge's sample and without lead_w: lo_f on edge 5, never go: no scan); 4 a vc_lo
  // pulse sampled at 2.5, 3.5 and 4.5 (lo_3 on edge 6: the scan starts there, in S_ACQ); 5
  // the probe boundary: T within 3 % of D_park(PROBE) and outside the probe's ambiguous
  // range; 6 a vc_lo pulse sampled at 4.5, 5.5 and 6.5 (lo_f on 7 and 8, lo_3 on 8: the
  // scan starts on 8 and ends the tap search begun on 5, which has moved sel two taps); 7 a
  // vc_lo pulse sampled once, at 1.5 (the sample of the logic's first edge after rst_n,
  // with lead_w held at 0 until after that sample): go on edge 3, the scan starts there and
  // picks BAND_LONG in place of BAND_FAST; 8 a slow park (time constant PARK_SLOW in place of TAU_PARK) with T between
  // D_park(PROBE) and D(PROBE) at the probe's first sample: the first sample reads lag = 1,
  // the second 0, and the scan picks PROBE on entry + 3.
  task automatic startup(input string name, input int t, input real c, input real w,
                         input int phi_i, input int run, input int opt);
    case_begin(name);
    startup_run(name, t, c, w, phi_i, run, opt);
    case_end();
  endtask

  task automatic startup_run(input string name, input int t, input real c, input real w,
                             input int phi_i, input int run, input int opt);
    int n, bnd, e, e_g, n_alt, np, pf, n_f, n_3, e_f, e_3;
    real v_at_lock;
    bit rule, alt;
    string pth;
    rule = (opt == 1);
    clear_events();
    clear_steps();
    tau_park = (opt == 8) ? PARK_SLOW : TAU_PARK;
    setup_model(t, c, w, phi_i, run);
    exp_first = (opt == 7);
    exp_path(1'b0, opt == 4 || opt == 6 || opt == 7);
    pth = path_str(xp_scan, xp_up, xp_lim, xp_trk);
    if (opt == 5) begin
      $display("  probe (L = %0d) at T = %0d: D_park %0.3f ps; D 2 T before the sample: %0.6f ps",
               PROBE, t, xp_dpk0, xp_dearly0);
      if (!(real'(t) > 0.97 * xp_dpk0 && real'(t) < 1.03 * xp_dpk0) || xp_amb)
        fail("T does not lie within 3 % of D_park(PROBE) outside the ambiguous range: the case cannot show the boundary");
    end
    // opt 7: lead_w held at 0 through the sample of edge 3 (taken at 1.5), so that only the
    // first-edge rule can start the scan on edge 3.
    if (opt == 7) force_ld0 = 1'b1;
    release_rst();
    if (opt == 1) begin
      @(posedge clk_lg);  // edge 1
      @(posedge clk_lg);  // edge 2
      reg_write(A_CTRL, 8'h04, e);
      if (e != base_cyc + 3) fail($sformatf("tap_rule write taken on edge %0d", e - base_cyc));
    end else if (opt == 2) begin
      repeat (3) @(posedge clk_lg);  // edge 3
      glitch_samples = 0;
      #(2 * half_ps / 5);
      glitch_lo = 1'b1;
      #(6 * half_ps / 5);
      glitch_lo = 1'b0;
      @(posedge clk_lg);  // edge 4
      @(posedge clk_lg);  // edge 5
      #2;
      if (glitch_samples != 1) fail($sformatf("vc_lo glitch sampled %0d times, not once", glitch_samples));
      if (lo_seen[(base_cyc+4)%NBUF] || lo_seen[(base_cyc+5)%NBUF])
        fail("the reference filter passed a glitch: the case cannot check the filter");
    end else if (opt == 3 || opt == 4 || opt == 6 || opt == 7) begin
      // A vc_lo pulse of np samples from edge pf + 1/5 to edge pf + np - 1 + 4/5: sampled at
      // pf + 1/2 .. pf + np - 1/2; lo_f from edge pf + 3 (np - 1 edges), lo_3 on pf + 4 when
      // np = 3; with np = 1 at pf = 1 (opt 7) the sample of edge 3, go there.
      np = (opt == 3) ? 2 : (opt == 7) ? 1 : 3;
      pf = (opt == 6) ? 4 : (opt == 7) ? 1 : 2;
      if (opt == 7) begin
        // From the release to 1/5 cycle after the first falling edge after it: the first
        // real falling-edge sample (and the rising one of edge 1 when it comes before),
        // both within one cycle of the release (the early rule).
        glitch_samples = 0;
        glitch_lo = 1'b1;
        @(negedge clk_lg);
        #(2 * half_ps / 5);
        glitch_lo = 1'b0;
      end else begin
        repeat (pf) @(posedge clk_lg);  // edge pf
        glitch_samples = 0;
        #(2 * half_ps / 5);
        glitch_lo = 1'b1;
        #((np - 1) * 2 * half_ps + 6 * half_ps / 5);
        glitch_lo = 1'b0;
      end
      force_ld0 = 1'b0;
      wait_edges(4);  // edge np + 4: every edge that the pulse can reach is known
      if (glitch_samples != np) fail($sformatf("vc_lo pulse sampled %0d times, not %0d", glitch_samples, np));
      n_f = 0;
      n_3 = 0;
      e_f = -1;
      e_3 = -1;
      for (int i = base_cyc + 3; i <= cyc + 1; i++) begin
        if (lo_seen[i%NBUF]) begin
          n_f++;
          if (e_f < 0) e_f = i - base_cyc;
        end
        if (go_seen[i%NBUF]) begin
          n_3++;
          if (e_3 < 0) e_3 = i - base_cyc;
        end
      end
      $display("  vc_lo pulse of %0d samples: lo_f on %0d edges (first %0d), go on %0d (first %0d)", np, n_f, e_f,
               n_3, e_3);
      if (opt == 3 && !(n_f == 1 && e_f == pf + 3 && n_3 == 0))
        fail($sformatf("the reference chain does not show lo_f on edge %0d alone and no go: the case cannot check the rule",
                       pf + 3));
      if (opt == 7 && e_3 != 3)
        fail($sformatf("the reference chain does not show go first on edge 3 (first %0d): the case cannot check the first-edge rule",
                       e_3));
      if ((opt == 4 || opt == 6) && !(n_f == 2 && e_f == pf + 3 && n_3 == 1 && e_3 == pf + 3))
        fail($sformatf("the reference chain does not show lo_f on edges %0d, %0d and go on %0d alone: the case cannot check the rule",
                       pf + 3, pf + 4, pf + 3));
    end
    if (opt == 9) begin
      // vc_lo from 1.1 cycles after the release on (the third real sample of the half-cycle
      // stream at the earliest, never the first two): no scan on edge 3 (not the early
      // rule), the three-sample rule later, and BAND_LONG (vc_lo within 1.5 cycles).
      #(2 * half_ps + 2 * half_ps / 10 - 1);
      glitch_lo = 1'b1;
      wait_edges(6);
      glitch_lo = 1'b0;
    end
    if (opt == 10 || opt == 11) begin
      // A glitch of lag on the probe's first read (the falling-edge sample at entry + 3/2):
      // the two reads disagree, the third decides (the pick on entry + 4).
      for (int i = 0; i < 40; i++) begin
        @(posedge clk_lg);
        #2;
        if (int'(dut.state) == ST_SCAN) break;
      end
      @(posedge clk_lg);  // entry + 1
      #(4 * half_ps / 5);
      lag_x = 1'b1;
      @(negedge clk_lg);
      #(half_ps / 5);
      lag_x = 1'b0;
    end
    if (xp_lim) begin
      wait_edges(150);
      begin
        logic [7:0] st;
        reg_read(A_STATUS, st);
        $display("  %s: L = %0d, lol = %b, band_lim = %b, locked = %b, state %0d", name, dut.code,
                 lol, st[4], locked, dut.state);
        if (int'(dut.code) != L_MAX || lol !== 1'b1 || st[4] !== 1'b1)
          fail("slow limit: expected L = 248 with lol and band_lim");
        if (locked === 1'b1) fail("slow limit: locked");
        if (pick_obs != band_pick(xp_scan))
          fail($sformatf("scan picked %0d, expected %0d", pick_obs, band_pick(xp_scan)));
        lt_add(name, pth, (locked === 1'b1) ? lock_cyc - base_cyc : -1, -1, -1,
               (scan_edge_obs >= 0) ? scan_edge_obs - base_cyc : -1);
      end
    end else begin
      wait_locked(200);
      n = (lock_cyc >= 0) ? lock_cyc - base_cyc : -1;
      v_at_lock = v;
      // BAND_LONG in place of BAND_FAST when the reference chain shows vc_lo within 1.5
      // cycles of the release at the first edge with go (header).
      begin
        int mg;
        mg = first_lo3(base_cyc + 3, base_cyc + 400);
        exp_first = (mg >= 0) && long_seen[mg%NBUF];
        exp_path(1'b0, opt == 4 || opt == 6 || opt == 7);
        pth = path_str(xp_scan, xp_up, xp_lim, xp_trk);
      end
      // The probe judged while the park settles: the other outcome is accepted (and the rest
      // of the path follows from it) when T lies in the ambiguous range.
      alt = 1'b0;
      if (xp_amb && xp_scan != 1 && pick_obs == BAND_FAST) begin
        alt = 1'b1;
        exp_path(1'b1);
        pth = {path_str(xp_scan, xp_up, xp_lim, xp_trk), " (probe 0 ambiguous)"};
      end
      lock_ref(base_cyc, 3, rule);
      bnd = (xl_bound >= 0) ? xl_bound - base_cyc : -1;
      $display("  %-34s T=%0d c=%0.2f w=%0.2f: %s; L = %0d sel = %0d v = %0.3f; last search from %0d; lock after %0d cycles (expected %0d, bound %0d)%s",
               name, t, c, w, pth, dut.code, sel, v_at_lock, xl_s0, n,
               (xl_lock >= 0) ? xl_lock - base_cyc : -1, bnd,
               xp_amb ? $sformatf(" [probe 0 range: D_park %0.4f, d_early %0.4f]", xp_dpk0, xp_dearly0) : "");
      lt_add(name, pth, n, (xl_lock >= 0) ? xl_lock - base_cyc : -1, bnd,
             (xl_scan >= 0) ? xl_scan - base_cyc : -1, xl_s0);
      // (xl_early: the search ended in S_LOCKED before the vc_lo; the acquisition goes on
      // from there while locked has not risen, header)
      // Path.
      if ((xp_scan >= 0) != (n_scan_obs != 0) || n_scan_obs > 1)
        fail($sformatf("%0d park scans, expected %0d", n_scan_obs, (xp_scan >= 0)));
      if (xp_scan >= 0 && pick_obs != band_pick(xp_scan))
        fail($sformatf("the park scan picked L = %0d, expected %0d (%s): BAND_FAST when D_park(PROBE) > T%s",
                       pick_obs, band_pick(xp_scan), pth, xp_amb ? " or, the probe ambiguous, BAND_FAST" : ""));
      if (xp_scan >= 0 && xl_rel >= 0 && rel_edge_obs != xl_rel)
        fail($sformatf("the scan ended on edge %0d, expected %0d (scan started on %0d, expected %0d)",
                       rel_edge_obs - base_cyc, xl_rel - base_cyc, scan_edge_obs - base_cyc,
                       xl_scan - base_cyc));
      if (n_dn_obs != 0) fail($sformatf("%0d entries to S_REL without a scan", n_dn_obs));
      if (n_up_obs != xp_up) fail($sformatf("%0d band steps up, expected %0d", n_up_obs, xp_up));
      if (xl_lock < 0) fail("no reference lock edge (the expected path has no timing reference)");
      else if (lock_cyc != xl_lock)
        fail($sformatf("lock after %0d cycles, expected %0d", n, xl_lock - base_cyc));
      if (xl_tap >= 0 && tap_entry_obs != xl_tap)
        fail($sformatf("the last tap search started on edge %0d, expected %0d", tap_entry_obs - base_cyc,
                       xl_tap - base_cyc));
      if (bnd < 0 || n < 0 || n > bnd) fail($sformatf("lock after %0d cycles, bound %0d", n, bnd));
      if (tap_entry_obs >= 0 && lock_cyc >= 0 &&
          (lock_cyc - tap_entry_obs < TAP_MIN || lock_cyc - tap_entry_obs > TAP_MAX))
        fail($sformatf("tap search took %0d edges (TAP_MIN %0d, TAP_MAX %0d)",
                       lock_cyc - tap_entry_obs, TAP_MIN, TAP_MAX));
      if (opt == 3 && n_scan_obs != 0) fail("a vc_lo pulse sampled twice started a park scan");
      if ((opt == 4 || opt == 6) && (n_scan_obs != 1 || scan_edge_obs - base_cyc != pf + 3))
        fail($sformatf("a vc_lo pulse sampled three times: %0d scans, the last on edge %0d (expected one, on %0d)",
                       n_scan_obs, (scan_edge_obs >= 0) ? scan_edge_obs - base_cyc : -1, pf + 3));
      if (opt == 6 && xl_s0 == 0) fail("the scan did not end a search that had moved sel: the case cannot run");
      if (opt == 8 && !(n_scan_obs == 1 && lagraw_seen[(scan_edge_obs + 2) % NBUF] &&
                        !lagraw_seen[(scan_edge_obs + 3) % NBUF]))
        fail($sformatf("park settling: %0d scans, lag samples %b then %b (expected one scan, 1 then 0): the case cannot show the second read",
                       n_scan_obs, lagraw_seen[(scan_edge_obs + 2) % NBUF], lagraw_seen[(scan_edge_obs + 3) % NBUF]));
      if (opt == 8 && pick_obs != PROBE) fail($sformatf("park settling: the scan picked %0d, expected PROBE", pick_obs));
      if (opt == 9 && (n_scan_obs != 1 || scan_edge_obs - base_cyc == 3 || pick_obs != BAND_LONG))
        fail($sformatf("vc_lo from 1.1 cycles after the release: %0d scans, on edge %0d, pick %0d (expected one, not on 3, BAND_LONG)",
                       n_scan_obs, (scan_edge_obs >= 0) ? scan_edge_obs - base_cyc : -1, pick_obs));
      if ((opt == 10 || opt == 11) && !(n_scan_obs == 1 && lagraw_seen[(scan_edge_obs + 2) % NBUF] !=
                                        lagraw_seen[(scan_edge_obs + 3) % NBUF] && rel_edge_obs == scan_edge_obs + 4))
        fail($sformatf("lag glitch on the first read: %0d scans, reads %b %b, pick on entry + %0d (expected reads that disagree and the pick on entry + 4)",
                       n_scan_obs, lagraw_seen[(scan_edge_obs + 2) % NBUF], lagraw_seen[(scan_edge_obs + 3) % NBUF],
                       rel_edge_obs - scan_edge_obs));
      if (opt == 10 && pick_obs != PROBE) fail($sformatf("lag glitch: the scan picked %0d, expected PROBE", pick_obs));
      if (opt == 11 && pick_obs == PROBE) fail("lag glitch: the scan picked PROBE, expected a band pick");
      if (opt == 7 && (n_scan_obs != 1 || scan_edge_obs - base_cyc != 3))
        fail($sformatf("vc_lo in the first edge's sample: %0d scans, the last on edge %0d (expected one, on 3)",
                       n_scan_obs, (scan_edge_obs >= 0) ? scan_edge_obs - base_cyc : -1));

      check_lock(xp_l, xp_scan >= 0, rule, (xl_s0 >= 0) ? xl_s0 : 0, xp_trk, xp_lend);
      if (opt == 2) begin
        // A single vc_hi sample in S_LOCKED: no step.
        n_alt = n_band_changes;
        if (vc_hi_m !== 1'b0) fail("vc_hi set in S_LOCKED: the vc_hi glitch check cannot run");
        @(posedge clk_lg);
        e_g = cyc;
        glitch_samples = 0;
        #(2 * half_ps / 5);
        glitch_hi = 1'b1;
        #(6 * half_ps / 5);
        glitch_hi = 1'b0;
        wait_edges(3 * (DWELL + BLANK));
        if (glitch_samples != 1) fail($sformatf("vc_hi glitch sampled %0d times, not once", glitch_samples));
        for (int i = e_g; i <= cyc; i++)
          if (hi_seen[i%NBUF]) fail("the reference filter passed the vc_hi glitch: the case cannot check it");
        if (n_band_changes != n_alt) fail("a single vc_hi sample in S_LOCKED moved L");
      end
    end
  endtask

  // The three-sample rule (header): at T = 252, c = 1 (no vc_lo of its own), a vc_lo pulse
  // sampled twice before lock (lo_f on edge 5) starts no scan and the lock follows as
  // without it; after a new reset, a pulse sampled three times (lo_3 on edge 6) starts the
  // scan on edge 6, whose probe (D_park(144) > T) picks BAND_FAST, and the lock follows from
  // there (exact edges, tap, registers); after a third reset the same pulse three edges
  // later (lo_3 on edge 8) starts the scan in the middle of the first tap search, and the
  // second search starts where the first had left sel.
  // T = 252, not 250 (the case before the one-probe scan): at 250 the scan's BAND_FAST (12)
  // puts T between D(12, 0.695) and D(12, 0.70), the model's vc_hi hysteresis, where the
  // case's own check of the expected path (tracking or not) cannot be judged.
  task automatic three_sample_case();
    case_begin("three-sample rule: vc_lo sampled twice starts no scan, three times starts it (T = 252)");
    startup_run("three-sample rule: vc_lo pulse of two samples", 252, 1.0, 1.0, 5, 4, 3);
    startup_run("three-sample rule: vc_lo pulse of three samples", 252, 1.0, 1.0, 5, 4, 4);
    startup_run("three-sample rule: three samples in the tap search", 252, 1.0, 1.0, 5, 4, 6);
    case_end();
  endtask

  // Loss by share (docs/registers.md, LSHARE). After a lock at T = 250, c = 1, the samples
  // follow a pattern (0 good, 1 out of the window: lag_w held at 1, 2 in the window with
  // hdet = 0) set on each rising edge for the falling-edge sample after it, for n cycles:
  //   - expect_loss: locked falls within bound samples of the pattern's start (the loss and
  //     its events: loss_seen, share_seen, LOSSN); the re-acquisitions that follow while the
  //     pattern lasts are held by the monitor of the definition (no more than
  //     ceil(4 SHARE_DEPTH / SHARE_WT) bad samples with locked high) and the reference;
  //   - else: no loss, locked high throughout.
  task automatic share_case(input string name, input string pat, input int n, input bit expect_loss,
                            input int bound);
    int e0, e_fall, len;
    logic [7:0] r;
    case_begin($sformatf("loss by share: %s", name));
    bring_up(250, 1.0, 3, 4, 100);
    len = pat.len();
    e0 = cyc + 1;
    e_fall = -1;
    sb_max = 0;
    for (int i = 0; i < n; i++) begin
      @(posedge clk_lg);
      #3;
      force_lw = (pat[i%len] == "1");
      force_hd0 = (pat[i%len] == "2");
      if (locked !== 1'b1 && e_fall < 0) e_fall = cyc;
    end
    force_lw = 1'b0;
    force_hd0 = 1'b0;
    $display("  %s: pattern %s for %0d cycles: locked fell %0d edges after its start (bound %0d); longest run of bad samples in S_LOCKED %0d",
             name, pat, n, (e_fall >= 0) ? e_fall - e0 : -1, bound, sb_max);
    if (expect_loss) begin
      if (e_fall < 0) fail("locked did not fall");
      else if (e_fall - e0 > bound) fail($sformatf("locked fell on the %0d-th sample, bound %0d", e_fall - e0, bound));
      reg_read(A_LDET, r);
      if (r[0] !== 1'b1 || r[7] !== 1'b1) fail($sformatf("LDET = %b: loss_seen and share_seen expected", r));
      wr(A_LDET, 8'h80);
      reg_read(A_LDET, r);
      if (r[7] !== 1'b0 || r[0] !== 1'b1) fail($sformatf("LDET = %b after writing 1 to bit 7: share_seen alone cleared", r));
      reg_read(A_LOSSN, r);
      if (r == 8'd0) fail("LOSSN did not count the loss");
    end else begin
      if (e_fall >= 0) fail($sformatf("locked fell %0d edges after the pattern's start (a share below the fraction)", e_fall - e0));
    end
    // clear lol (the failed re-acquisitions) and let the loop lock again
    wr(A_CTRL, 8'h40);
    wr(A_CTRL, 8'h80);
    wait_locked(200);
    check_settled("after the share pattern");
    case_end();
  endtask

  // force_tap at start-up into a lock that tracking must follow (T = 250, c = 1.31: the lock
  // between the window's fast end and the park, steps down until the window holds T: one
  // step of the 0..56 ladder, xp_trk of the 0..248 one, from the tables; changed with the
  // ladder, it expected L_START - 1): S_LOCKED is entered from S_ACQ with the dwell count
  // loaded, so the first step comes DWELL edges of vc_hi after the entry at the earliest
  // (the drift reference checks its edge).
  task automatic force_tap_track_case();
    int e_step;
    case_begin("force_tap at start-up: S_LOCKED loads the dwell count, the first step after DWELL (T = 250, c = 1.31)");
    setup_model(250, 1.31, 1.0, 9, 4);
    exp_path(1'b0);
    clear_steps();
    release_rst();
    @(posedge clk_lg);
    @(posedge clk_lg);
    wr(A_FTAP, FTAP_HI | 8'(near_tap()));  // taken on edge 3
    wr(A_CTRL, 8'h02);  // taken on edge 4
    wait_locked(60);
    wait_edges((xp_trk + 2) * (DWELL + BLANK));
    e_step = first_step_cyc;
    $display("  force_tap at start: S_LOCKED on edge %0d, first tracking step on edge %0d (%0d steps)",
             lkst_obs - base_cyc, (e_step >= 0) ? e_step - base_cyc : -1, n_step_dn + n_step_up);
    if (lkst_obs - base_cyc != ACQ_SETTLE) fail($sformatf("S_LOCKED entered on edge %0d, expected ACQ_SETTLE", lkst_obs - base_cyc));
    if (n_step_dn + n_step_up == 0 && e_step < 0) begin
      // the step may come before locked rises (tracking runs in S_LOCKED): count band changes
      if (int'(dut.code) == L_START) fail("no tracking step: the case cannot show the dwell");
    end
    if (xp_trk < 1) fail("the tables give no tracking step: the case cannot show the dwell");
    if (int'(dut.code) != xp_lend) fail($sformatf("L = %0d after tracking, expected %0d (%0d steps down)", dut.code, xp_lend, xp_trk));
    if (n_step_ref == 0) fail("the drift reference saw no step: the case cannot show the dwell");
    wr(A_CTRL, 8'h00);
    case_end();
  endtask

  // A CTRL write with a pulse bit (restart, clr_lol) leaves force_band, force_tap, tap_rule
  // and track_dis as they were (docs/registers.md, CTRL).
  task automatic ctrl_pulse_case();
    logic [7:0] r;
    case_begin("registers: a CTRL write with restart or clr_lol keeps the mode bits (T = 250)");
    bring_up(250, 1.0, 0, 4, 100);
    wr(A_CTRL, 8'h0C);  // tap_rule, track_dis
    reg_read(A_CTRL, r);
    if (r !== 8'h0C) fail($sformatf("CTRL = %h after writing 0C", r));
    wr(A_CTRL, 8'h80);  // restart
    reg_read(A_CTRL, r);
    if (r !== 8'h0C) fail($sformatf("CTRL = %h after a restart written alone, expected 0C (mode bits kept)", r));
    wr(A_CTRL, 8'h40);  // clr_lol
    reg_read(A_CTRL, r);
    if (r !== 8'h0C) fail($sformatf("CTRL = %h after clr_lol written alone, expected 0C", r));
    wr(A_CTRL, 8'hC3);  // both pulses with other mode bits: the bits are not taken
    reg_read(A_CTRL, r);
    if (r !== 8'h0C) fail($sformatf("CTRL = %h after writing C3, expected 0C", r));
    wr(A_CTRL, 8'h00);
    reg_read(A_CTRL, r);
    if (r !== 8'h00) fail("CTRL not cleared by a write without pulse bits");
    wait_locked(200);
    check_settled("after the CTRL writes");
    case_end();
  endtask

  // ---------------------------------------------------------------------------
  // Helpers for the after-lock cases.
  task automatic ramp_corner(input real c_to, input int cycles);
    real c0;
    c0 = corner;
    for (int i = 1; i <= cycles; i++) begin
      @(posedge clk_lg);
      corner = c0 + (c_to - c0) * real'(i) / real'(cycles);
    end
    #2;
  endtask

  // The corner of a fast ramp up that drift tracking cannot follow from code l0 (the far-drift
  // cases): the slow end (0.40 vdd) of code l0 + FAR_STEPS - 1 at 0.98 T, so that vc_lo stays
  // set through FAR_STEPS - 1 steps of one cell (vctrl below the slow end after each), while
  // the loop still holds D = T above V_BELOW at the code of every edge of the ramp (ramp_far
  // checks that). With the ladder of 0..248 a step of one cell is a quarter of the 0..56
  // ladder's, so the ramps of those cases end here in place of the fixed corners before
  // (0.62 at T = 250, 0.80 at T = 333), where the line left the lock window before the
  // FAR_STEPS-th step and the loss was the window's. Changed with FAR_STEPS = 16: the ramp
  // is linear over FAR_RAMP = 60 edges (25 before) but never ahead of c_code(L + FAR_LEAD),
  // L the code of that edge (the corner at which the slow end of code L + 3 lies at 0.98 T:
  // vc_lo stays set and D = T within the pump's reach), and goes on until it reaches c_far.
  // At 25 edges the corner of 15 steps ran ahead of the code at T = 333 and the loss was the
  // window's; a plain linear ramp of 60 edges lost the reach at L = 19 (run
  // /work/runs/s7/C1b/tb2.log) and one of 120 edges at L = 25 (run tb4.log). Its end at code
  // l0 alone is beyond the pump's reach, which the check before (at l0) refused.
  localparam int FAR_RAMP = 60, FAR_LEAD = 3;
  function automatic real c_code(input int l);
    return 0.98 * real'(t_ps) * corner / line_d(decode_ref((l > L_MAX) ? L_MAX : l), 2);
  endfunction
  function automatic real c_far(input int l0);
    return c_code(l0 + FAR_STEPS - 1);
  endfunction
  // The corner on edge i of a far ramp from c0 to c_to: linear over `cycles` edges, held at
  // or above c_code(L + FAR_LEAD) (the corner falls as the ramp goes on).
  function automatic real far_corner(input real c0, input real c_to, input int i, input int cycles);
    real c, c_lead;
    c = (i >= cycles) ? c_to : c0 + (c_to - c0) * real'(i) / real'(cycles);
    c_lead = c_code(int'(dut.code) + FAR_LEAD);
    if (c < c_lead) c = c_lead;
    if (c < c_to) c = c_to;
    return c;
  endfunction
  // A far ramp with the reach checked on every edge: D = T above V_BELOW at the code then.
  task automatic ramp_far(input real c_to, input int cycles);
    real c0;
    bit bad;
    c0 = corner;
    bad = 1'b0;
    for (int i = 1; i <= 400 && corner > c_to; i++) begin
      @(posedge clk_lg);
      corner = far_corner(c0, c_to, i, cycles);
      if (!bad && d_at(int'(dut.code), V_BELOW) <= real'(t_ps)) begin
        bad = 1'b1;
        fail($sformatf("the fast ramp's corner %0.3f leaves the pump's reach at L = %0d (edge %0d of %0d): the case cannot run",
                       corner, dut.code, i, cycles));
      end
    end
    #2;
  endtask

  // Start and lock without the start-up checks' table row (the case's own checks follow).
  task automatic bring_up(input int t, input real c, input int phi_i, input int run, input int maxc);
    setup_model(t, c, 1.0, phi_i, run);
    exp_path(1'b0);
    release_rst();
    wait_locked(maxc);
    if (locked !== 1'b1) fail("no lock at bring-up");
    else if (int'(dut.code) != xp_l) fail($sformatf("bring-up: L = %0d, expected %0d", dut.code, xp_l));
    else if (int'(sel) != near_tap()) fail($sformatf("bring-up: sel = %0d, expected %0d", sel, near_tap()));
    wait_edges(10);
  endtask

  task automatic check_settled(input string what);
    if (locked !== 1'b1) fail({what, ": not locked"});
    if (lol !== 1'b0) fail({what, ": lol set"});
    if (!window_holds(band))
      fail($sformatf("%s: the window of L = %0d does not hold T = %0d (fast %0.1f, slow %0.1f ps)", what,
                     code_of(band), t_ps, line_d(band, 1), line_d(band, 2)));
  endtask

  // Slow drift both ways: single-cell steps, DWELL + BLANK apart, in the drift's direction.
  task automatic drift_slow();
    logic [2:0] s_l;
    int up1, dn1;
    case_begin("drift: slow ramps, steps of one cell (T = 333, c from 1.25, L = 3)");
    bring_up(333, 1.25, 5, 4, 200);
    s_l = sel;
    clear_steps();
    n_pair_fail = 0;
    ramp_corner(1.06, 100);
    exp_dir = 1;
    ramp_corner(0.85, 1000);
    wait_edges(150);
    up1 = n_step_up;
    $display("  drift up: %0d steps up, %0d down, L = %0d, min interval %0d", n_step_up, n_step_dn,
             dut.code, min_interval);
    check_settled("after the slow drift to c = 0.85");
    exp_dir = -1;
    ramp_corner(1.45, 150);
    ramp_corner(1.75, 1200);
    wait_edges(150);
    dn1 = n_step_dn;
    $display("  drift down: %0d steps down, L = %0d, min interval %0d", dn1, dut.code, min_interval);
    check_settled("after the slow drift to c = 1.75");
    if (up1 < 3) fail($sformatf("only %0d steps up: the step checks cannot run", up1));
    if (dn1 < 3) fail($sformatf("only %0d steps down: the step checks cannot run", dn1));
    if (sel !== s_l) fail("drift moved sel");
    case_end();
  endtask

  // The far loss that the reference expects next (waits up to maxc edges for a loss): on
  // the reference's edge (the reference checks S_RESET there), no harmonic, lol clear,
  // LDET.loss_seen and LOSSN = 1 (the case's first loss), n_exp steps taken before it by
  // the drift reference; then the re-acquisition locks in the band that the tables give for
  // the model now and its tracking leaves the window holding T.
  task automatic far_loss_check(input string what, input int maxc, input int n_steps0, input int n_exp,
                                input int nl0, input int nf0);
    int e;
    logic [7:0] r;
    e = -1;
    for (int i = 0; i < maxc && n_loss_ref == nl0; i++) begin
      @(posedge clk_lg);
      #2;
    end
    if (n_loss_ref != nl0) e = loss_edge;
    $display("  %s: loss on edge %0d (far %0d), %0d steps before it (reference), L = %0d, state %0d", what,
             e, n_far_ref - nf0, n_step_ref - n_steps0, dut.code, dut.state);
    if (e < 0) fail($sformatf("%s: no loss within %0d edges", what, maxc));
    else begin
      if (n_far_ref != nf0 + 1 || n_loss_ref != nl0 + 1) fail($sformatf("%s: the loss is not a far-drift loss", what));
      if (n_step_ref - n_steps0 != n_exp)
        fail($sformatf("%s: %0d drift steps before the far loss, expected %0d", what, n_step_ref - n_steps0, n_exp));
      // (the reference checks S_RESET on the loss's edge)
      if (lol !== 1'b0 || locked !== 1'b0) fail($sformatf("%s: lol %b locked %b after the far loss", what, lol, locked));
      reg_read(A_LDET, r);
      if (r[1:0] !== 2'b01) fail($sformatf("%s: LDET = %b, expected loss_seen 1, harm_seen 0", what, r));
      reg_read(A_LOSSN, r);
      if (r !== 8'd1) fail($sformatf("%s: LOSSN = %0d, expected 1", what, r));
    end
    exp_dir = 0;
    clear_steps();
    exp_path(1'b0);
    wait_locked(300);
    if (locked !== 1'b1) fail($sformatf("%s: no lock after the re-acquisition", what));
    wait_edges(30 + xp_trk * (DWELL + BLANK));
    if (int'(dut.code) != xp_lend)
      fail($sformatf("%s: L = %0d after the re-acquisition, the tables give %0d", what, dut.code, xp_lend));
    check_settled({what, ": after the re-acquisition"});
  endtask

  // Fast drift: the flag persists, steps come at the highest rate: DWELL + BLANK apart.
  // Changed on purpose with the far-drift loss: vc_lo never clears between the steps, so the
  // FAR_STEPS-th step up (there is no guard going up) is a loss instead of the step and the
  // controller re-acquires; the tracking rate is checked over the FAR_STEPS - 1 steps taken
  // before it (the case expected more steps before).
  task automatic drift_fast();
    int ns0;
    real c_to;
    case_begin("drift: fast ramp, FAR_STEPS - 1 steps at the tracking rate, then a far loss (T = 333, c from 1.25 to c_far)");
    bring_up(333, 1.25, 9, 4, 200);
    clear_steps();
    n_pair_fail = 0;
    ns0 = n_step_ref;
    ramp_corner(1.06, 60);
    exp_dir = 1;
    c_to = c_far(int'(dut.code));
    $display("  fast ramp from L = %0d to c = %0.3f", dut.code, c_to);
    ramp_far(c_to, FAR_RAMP);
    // (the loss comes after the ramp: FAR_STEPS - 1 steps take more than FAR_RAMP edges)
    if (n_loss_ref != 0) fail("a loss during the ramp");
    for (int i = 0; i < 220 && n_loss_ref == 0; i++) wait_edges(1);
    $display("  fast drift: %0d steps up, L = %0d, min interval %0d (%0d at it)", n_step_up, dut.code,
             min_interval, n_at_min);
    if (n_step_up != FAR_STEPS - 1) fail($sformatf("%0d steps before the far loss, expected FAR_STEPS - 1", n_step_up));
    if (min_interval != DWELL + BLANK || n_at_min != FAR_STEPS - 2)
      fail($sformatf("the drift did not run at the tracking rate (min interval %0d, %0d times)", min_interval,
                     n_at_min));
    far_loss_check("fast ramp up", 10, ns0, FAR_STEPS - 1, 0, 0);
    case_end();
  endtask

  // Drift beyond the fast limit at 4 GHz: L steps to 0, lol after LIMIT cycles of a flag
  // at the limit (not before BLANK + LIMIT edges after the last step), sticky; clr_lol.
  task automatic drift_limit();
    int e0, e_lol, e_exp, e_w;
    logic [7:0] st;
    case_begin("drift: fast limit, lol after LIMIT, sticky, clr_lol (T = 250)");
    bring_up(250, 1.0, 3, 4, 100);
    clear_steps();
    exp_dir = -1;
    ramp_corner(1.33, 60);
    e0 = -1;
    e_lol = -1;
    for (int i = 0; i < 1400 && e_lol < 0; i++) begin
      @(posedge clk_lg);
      #2;
      if (corner < 1.62) corner = corner + 0.0003;
      if (e0 < 0 && code_of(band) == 0) e0 = cyc;  // the code (and the band) reached 0 on this edge
      if (lol === 1'b1) e_lol = cyc;
    end
    $display("  limit: %0d steps down, L = %0d, code 0 on edge %0d, lol on edge %0d", n_step_dn, dut.code,
             e0, e_lol);
    if (e0 < 0 || e_lol < 0) fail("L did not reach 0 with lol: the limit checks cannot run");
    else begin
      // Expected: the first edge n with the filtered vc_hi seen on edges n-LIMIT+1..n, all
      // at least BLANK + 1 edges after the step to 0.
      e_exp = -1;
      for (int n = e0 + BLANK + LIMIT; n <= e_lol && e_exp < 0; n++) begin
        bit all;
        all = 1'b1;
        for (int j = n - LIMIT + 1; j <= n; j++) if (!hi_seen[j%NBUF]) all = 1'b0;
        if (all) e_exp = n;
      end
      if (e_lol - e0 < BLANK + LIMIT)
        fail($sformatf("lol %0d edges after the step to L = 0 (< BLANK + LIMIT = %0d)", e_lol - e0,
                       BLANK + LIMIT));
      if (e_exp < 0)
        fail($sformatf("lol on edge %0d without LIMIT = %0d edges of a filtered vc_hi at L = 0 before it",
                       e_lol, LIMIT));
      else if (e_exp != e_lol)
        fail($sformatf("lol on edge %0d, expected %0d (the LIMIT-th edge of vc_hi at L = 0)", e_lol, e_exp));
    end
    if (n_step_dn != L_START) fail($sformatf("%0d steps down to the limit, expected %0d", n_step_dn, L_START));
    // Changed on purpose with the lock detector: locked is never high together with lol (it
    // stayed high at the limit before); it falls on the edge that sets lol.
    if (locked !== 1'b0) fail("locked high with lol at the limit");
    // lol is sticky once the flag has gone.
    exp_dir = 0;
    ramp_corner(1.20, 100);
    wait_edges(60);
    reg_read(A_STATUS, st);
    if (lol !== 1'b1 || st[1] !== 1'b1) fail("lol is not sticky");
    if (st[6] !== 1'b0) fail("vc_hi still set after the drift back: the clr_lol check cannot run");
    reg_write(A_CTRL, 8'h40, e_w);
    #2;
    reg_read(A_STATUS, st);
    if (lol !== 1'b0 || st[1] !== 1'b0) fail("clr_lol did not clear lol");
    if (st[4] !== 1'b0) fail("band_lim set after clr_lol");
    wait_edges(50);
    if (lol !== 1'b0) fail("lol came back without a flag at the limit");
    check_settled("after clr_lol");
    case_end();
  endtask

  // track_dis: no step while set (a vc_lo present), steps resume DWELL edges after it clears.
  task automatic track_dis_case();
    int e_w, e_first, ns0, l0, l_stop;
    logic [7:0] st;
    case_begin("track_dis stops tracking; steps resume after it clears (T = 333, c from 1.25)");
    bring_up(333, 1.25, 12, 4, 200);
    n_pair_fail = 0;
    wr(A_CTRL, 8'h08);
    clear_steps();
    ramp_corner(0.90, 100);
    wait_edges(100);
    reg_read(A_STATUS, st);
    if (st[7] !== 1'b1) fail("vc_lo not set under track_dis: the check cannot run");
    if (n_band_changes != 0) fail($sformatf("%0d band changes with track_dis = 1", n_band_changes));
    clear_steps();
    exp_dir = 1;
    ns0 = n_step_ref;
    l0 = int'(dut.code);
    l_stop = l0;
    while (l_stop < L_MAX && d_at(l_stop, V_SLOW + V_HYST) <= real'(t_ps)) l_stop++;
    reg_write(A_CTRL, 8'h00, e_w);
    // Changed with FAR_STEPS = 16: the steps that resume walk to l_stop, the first code whose
    // D at V_SLOW + V_HYST is above T (vc_lo clears; from the tables), in fewer than
    // FAR_STEPS steps (13 at c = 0.90), so no far loss (with FAR_STEPS = 4 the fourth step
    // was one and the controller re-acquired). A far loss of steps that resume after
    // track_dis would need the corner of 15 steps, beyond the pump's reach at the held code.
    wait_edges((l_stop - l0 + 2) * (DWELL + BLANK) + 20);
    e_first = first_step_cyc;
    $display("  track_dis cleared on edge %0d, first step on edge %0d (+%0d), %0d steps, L = %0d (expected %0d), %0d losses, longest far count %0d",
             e_w, e_first, e_first - e_w, n_step_up, dut.code, l_stop, n_loss_ref, rf_max);
    if (e_first < 0) fail("no step after track_dis cleared");
    else if (e_first - e_w != DWELL)
      fail($sformatf("first step %0d edges after track_dis cleared, expected DWELL = %0d (band on the code's edge)",
                     e_first - e_w, DWELL));
    if (l_stop - l0 >= FAR_STEPS) fail("the walk after track_dis reaches FAR_STEPS steps: the case needs another corner");
    if (n_loss_ref != 0) fail("a loss in the walk after track_dis");
    if (n_step_ref - ns0 != l_stop - l0 || int'(dut.code) != l_stop)
      fail($sformatf("%0d steps to L = %0d after track_dis, expected %0d to L = %0d", n_step_ref - ns0, dut.code,
                     l_stop - l0, l_stop));
    check_settled("after the walk that follows track_dis");
    case_end();
  endtask

  // Far drift up at 4.0 GHz: lock at L = L_START (c = 1.0), a ramp that brings vctrl toward the
  // window's slow end (c -> c_pre over 60 edges), then a fast one (c -> c_far over 25 edges)
  // that L cannot follow: vc_lo never clears between the steps: FAR_STEPS - 1 steps up, the
  // FAR_STEPS-th a far loss, re-acquisition.
  task automatic far_up_case(input real c_pre);
    int ns0;
    real c_to;
    case_begin($sformatf("far drift: fast ramp up from L = L_START (T = 250, c 1.0 -> %0.2f -> c_far): far loss on the FAR_STEPS-th step",
                         c_pre));
    bring_up(250, 1.0, 4, 4, 100);
    clear_steps();
    ns0 = n_step_ref;
    ramp_corner(c_pre, 60);
    exp_dir = 1;
    c_to = c_far(int'(dut.code));
    $display("  fast ramp from L = %0d to c = %0.3f", dut.code, c_to);
    ramp_far(c_to, FAR_RAMP);
    far_loss_check("fast ramp up from L = L_START", 200, ns0, FAR_STEPS - 1, 0, 0);
    case_end();
  endtask

  // Far drift down (vc_hi never clears) from a band that force_band set above L_START: lock
  // at L = L_START (T = 250, c = 1.0), force L to lf, slow the line to c = 1.33 (D = T at
  // vdd within the lock window at L = L_START + FAR_STEPS: no window loss when the force
  // clears), clear force_band. From lf = L_START + FAR_STEPS the FAR_STEPS-th step would
  // leave L = L_START + 1: a far loss after FAR_STEPS - 1 steps. From lf = L_START +
  // FAR_STEPS - 1 it leaves L = L_START: no loss, the walk goes on to l_stop, the first code
  // whose D at 0.695 vdd is below T (vc_hi clears; from the tables). (Changed with the
  // ladder of 0..248: lf = 8 and 7 and the walk to L = 3 before; the codes follow L_START,
  // and the walk's end is computed: 12 at c = 1.33.)
  task automatic far_down_case(input int lf);
    int ns0, nl0, l_stop;
    if (lf - FAR_STEPS + 1 > L_START)
      case_begin($sformatf("far drift down from L = %0d: a far loss above L_START (T = 250, c -> 1.33)", lf));
    else case_begin($sformatf("far drift down from L = %0d: no loss at or below L_START (T = 250, c -> 1.33)", lf));
    bring_up(250, 1.0, 7, 4, 100);
    wr(A_FBAND, 8'(lf));
    wr(A_CTRL, 8'h01);
    wait_edges(lf + 10);
    ramp_corner(1.33, 60);
    wait_edges(40);
    if (int'(dut.code) != lf || hi_seen[cyc%NBUF] !== 1'b1) fail($sformatf("forced L = %0d with vc_hi not reached: the case cannot run", lf));
    clear_steps();
    exp_dir = -1;
    ns0 = n_step_ref;
    nl0 = n_loss_ref;
    wr(A_CTRL, 8'h00);
    if (lf - FAR_STEPS + 1 > L_START) far_loss_check($sformatf("walk down from L = %0d", lf), 200, ns0, FAR_STEPS - 1, nl0, n_far_ref);
    else begin
      l_stop = lf;
      while (l_stop > 0 && d_at(l_stop, V_FAST - V_HYST) > real'(t_ps)) l_stop--;
      wait_edges((lf - l_stop + 2) * (DWELL + BLANK) + 20);
      $display("  walk down from L = %0d: %0d steps (reference), L = %0d, %0d losses, longest run %0d (expected the walk to %0d)", lf,
               n_step_ref - ns0, dut.code, n_loss_ref - nl0, rf_max, l_stop);
      if (n_loss_ref != nl0) fail("a loss in a walk down whose FAR_STEPS-th step starts at L_START");
      if (lf - l_stop < FAR_STEPS) fail($sformatf("the walk to %0d is shorter than FAR_STEPS: the case cannot show the guard", l_stop));
      if (n_step_ref - ns0 != lf - l_stop || int'(dut.code) != l_stop)
        fail($sformatf("%0d steps to L = %0d, expected %0d to L = %0d", n_step_ref - ns0, dut.code, lf - l_stop, l_stop));
      if (rf_max < FAR_STEPS) fail("the walk had fewer than FAR_STEPS steps without a clear: the case shows no guard");
      check_settled("after the walk down");
    end
    case_end();
  endtask

  // A flag that clears between the steps restarts the far count: a slow ramp up at 4.0 GHz
  // (c 1.0 -> 0.55 over 3000 edges) takes more than FAR_STEPS steps up with no loss: the
  // flag clears between the steps (the reference's far count stays below FAR_STEPS).
  task automatic far_clear_case();
    int ns0;
    case_begin("far drift: a slow ramp up (the flag clears between steps) takes many steps with no loss (T = 250)");
    bring_up(250, 1.0, 2, 4, 100);
    clear_steps();
    ns0 = n_step_ref;
    exp_dir = 1;
    ramp_corner(0.55, 3000);
    wait_edges(150);
    $display("  slow ramp up: %0d steps, L = %0d, %0d losses, longest far count %0d", n_step_ref - ns0, dut.code,
             n_loss_ref, rf_max);
    if (n_step_ref - ns0 <= FAR_STEPS) fail($sformatf("only %0d steps: the case cannot show the count restarting", n_step_ref - ns0));
    if (n_loss_ref != 0) fail("a loss in a slow ramp whose flag clears between the steps");
    if (rf_max >= FAR_STEPS) fail("the far count reached FAR_STEPS: the flag did not clear between the steps");
    check_settled("after the slow ramp up");
    case_end();
  endtask

  // A restart clears the far count: the ramp of far_up_case (c_pre, c_to) until FAR_STEPS
  // - 1 steps up are taken, then a restart (before the next step is due); after the
  // re-acquisition and its lock (in another band) the same two ramps, scaled to that band,
  // take FAR_STEPS - 1 steps again before their far loss.
  task automatic far_restart_case(input real c_pre);
    int ns0, nl0;
    real c0, c_to;
    case_begin("far drift: a restart clears the far count (T = 250)");
    bring_up(250, 1.0, 10, 4, 100);
    clear_steps();
    ns0 = n_step_ref;
    ramp_corner(c_pre, 60);
    c_to = c_far(int'(dut.code));
    $display("  fast ramp from L = %0d to c = %0.3f", dut.code, c_to);
    begin
      bit bad;
      bad = 1'b0;
      for (int i = 1; i <= 300 && n_step_ref - ns0 < FAR_STEPS - 1; i++) begin
        @(posedge clk_lg);
        if (corner > c_to) corner = far_corner(c_pre, c_to, i, FAR_RAMP);
        if (!bad && d_at(int'(dut.code), V_BELOW) <= real'(t_ps)) begin
          bad = 1'b1;
          fail($sformatf("the fast ramp's corner %0.3f leaves the pump's reach at L = %0d: the case cannot run", corner, dut.code));
        end
        #2;
      end
    end
    if (n_step_ref - ns0 != FAR_STEPS - 1 || n_loss_ref != 0) fail("FAR_STEPS - 1 steps with no loss not reached: the case cannot run");
    wr(A_CTRL, 8'h80);
    wait_locked(300);
    wait_edges(20 + 8 * (DWELL + BLANK));
    $display("  after the restart: L = %0d, locked %b, %0d losses, c = %0.3f", dut.code, locked, n_loss_ref, corner);
    if (locked !== 1'b1 || n_loss_ref != 0) fail("no lock after the restart, or a loss");
    clear_steps();
    ns0 = n_step_ref;
    nl0 = n_loss_ref;
    // (the same ramp relative to the corner c_e at which the slow end of this band's window
    // reaches T: c_pre is 1.07 times it at L = L_START; then to this code's c_far)
    c0 = real'(t_ps) * corner / line_d(band, 2);
    ramp_corner(c0 * 1.07, 60);
    c_to = c_far(int'(dut.code));
    $display("  fast ramp after the restart from L = %0d to c = %0.3f", dut.code, c_to);
    ramp_far(c_to, FAR_RAMP);
    far_loss_check("fast ramp up after a restart", 200, ns0, FAR_STEPS - 1, nl0, n_far_ref);
    case_end();
  endtask

  // force_band walks L one cell a cycle, up and down, in S_LOCKED.
  task automatic force_band_case();
    int e_w, l0;
    logic [7:0] r;
    case_begin("force_band walks L one cell a cycle to FBAND and back (T = 333, c = 1.25)");
    bring_up(333, 1.25, 2, 4, 200);
    n_pair_fail = 0;
    l0 = int'(dut.code);
    // The codes 32 and 20 of the 0..248 ladder (8 and 5 of the 0..56 one, the same delays:
    // changed with the ladder; the walks now take 4 times as many one-cell steps).
    wr(A_FBAND, 8'd32);
    reg_write(A_CTRL, 8'h01, e_w);
    // force_band acts from e_w + 1: the code and the band step on e_w + i. A walk up keeps
    // pd_rst low; a walk down holds it high on each step and releases it on the edge after
    // the last.
    if (l0 >= 32) fail($sformatf("L = %0d at lock: the walk up to 32 cannot run", l0));
    for (int i = 1; i <= 32 - l0 + 2; i++) begin
      @(posedge clk_lg);
      #2;
      if (code_of(band) != ((l0 + i < 32) ? l0 + i : 32))
        fail($sformatf("forced walk up: L = %0d on edge %0d after the write", code_of(band), i));
      if (pd_rst !== 1'b0) fail($sformatf("pd_rst = %b in the forced walk up (edge %0d)", pd_rst, i));
    end
    if (code_of(band) != 32 || locked !== 1'b1) fail($sformatf("forced L = %0d, expected 32", code_of(band)));
    reg_write(A_FBAND, 8'd20, e_w);
    for (int i = 1; i <= 15; i++) begin
      @(posedge clk_lg);
      #2;
      if (code_of(band) != ((32 - i > 20) ? 32 - i : 20))
        fail($sformatf("forced walk down: L = %0d on edge %0d after the write", code_of(band), i));
      if (pd_rst !== ((i <= 12) ? 1'b1 : 1'b0))
        fail($sformatf("pd_rst = %b on edge %0d of the forced walk 32 -> 20 (expected %b)", pd_rst, i,
                       (i <= 12) ? 1'b1 : 1'b0));
    end
    reg_read(A_BAND, r);
    if (r !== 8'd20) fail("BAND register");
    wr(A_CTRL, 8'h00);
    wait_edges(100);
    check_settled("after force_band released");
    if (int'(dut.code) != 20) fail($sformatf("L moved to %0d after the release", dut.code));
    case_end();
  endtask

  // force_band far: FBAND = 255 clamps to 248 (the line then lags T even parked); walking
  // back down from there must not leave the main detector mispaired. (Changed with the
  // ladder of 0..248: 63 -> 56 and back to 3 before; 12 is 3's delay, and the walks take 4
  // times the edges.)
  task automatic force_band_far_case();
    logic [7:0] r;
    case_begin("force_band to 255 (clamped 248) and back to 12: the loop recovers (T = 333, c = 1.25)");
    bring_up(333, 1.25, 2, 4, 200);
    n_pair_fail = 0;
    wr(A_FBAND, 8'd255);
    reg_read(A_FBAND, r);
    if (r !== 8'd248) fail($sformatf("FBAND = %0d after writing 255", r));
    wr(A_CTRL, 8'h01);
    wait_edges(250);
    if (code_of(band) != L_MAX) fail($sformatf("forced L = %0d, expected 248", code_of(band)));
    reg_read(A_STATUS, r);
    if (r[7:5] !== 3'b011) fail($sformatf("STATUS[7:5] = %b at L = 248 (expected vc_lo 0, vc_hi 1, lag 1)", r[7:5]));
    wr(A_FBAND, 8'd12);
    wait_edges(250);
    if (code_of(band) != 12) fail($sformatf("forced L = %0d, expected 12", code_of(band)));
    wr(A_CTRL, 8'h00);
    wait_edges(150);
    $display("  after the far walk: L = %0d, lol = %b, v = %0.3f, detector paired = %b", dut.code, lol, v,
             pair_ok);
    check_settled("150 cycles after force_band released");
    if (int'(dut.code) != 12) fail($sformatf("L = %0d after the release, expected 12", dut.code));
    case_end();
  endtask

  // STATUS bits in forced states: L = 0 at T = 500 (vc_lo, no lag), L = 248 (vc_hi, lag;
  // 56 before the ladder of 0..248, and the walks take 4 times the edges).
  task automatic status_case();
    logic [7:0] r;
    case_begin("STATUS flags in forced bands (T = 300)");
    bring_up(300, 1.0, 6, 4, 200);
    n_pair_fail = 0;
    wr(A_FBAND, 8'd0);
    wr(A_CTRL, 8'h01);
    wait_edges(180);
    reg_read(A_STATUS, r);
    if (code_of(band) != 0) fail("forced L = 0 not reached");
    if (r[7:5] !== 3'b100 || r[1:0] !== 2'b01)
      fail($sformatf("STATUS = %b at L = 0, expected vc_lo 1 vc_hi 0 lag 0, lol 0 locked 1", r));
    wr(A_FBAND, 8'd248);
    wait_edges(270);
    reg_read(A_STATUS, r);
    if (code_of(band) != 248) fail("forced L = 248 not reached");
    // Changed on purpose with the lock detector: at L = 248 the line lags T even parked, the
    // error is out of the window, so locked is 0 (it read 1 before: the sequence's end).
    if (r[7:5] !== 3'b011 || r[1:0] !== 2'b00)
      fail($sformatf("STATUS = %b at L = 248, expected vc_lo 0 vc_hi 1 lag 1, lol 0 locked 0", r));
    case_end();
  endtask

  // force_tap after lock: sel walks by single steps to FTAP and back.
  task automatic force_tap_case();
    int e_w, k, ft;
    case_begin("force_tap moves sel by single steps to FTAP and back (T = 250)");
    bring_up(250, 1.0, 7, 4, 100);
    k  = int'(sel);
    ft = (k + 3) % 8;
    wr(A_FTAP, FTAP_HI | 8'(ft));
    reg_write(A_CTRL, 8'h02, e_w);
    while (cyc < e_w + 3) @(posedge clk_lg);
    #2;
    if (int'(sel) != ft) fail($sformatf("sel = %0d three edges after force_tap, expected %0d", sel, ft));
    wait_edges(10);
    if (int'(sel) != ft || locked !== 1'b1) fail("forced tap not held");
    wr(A_FTAP, FTAP_HI | 8'(ft ^ 4));
    wait_edges(6);
    if (int'(sel) != (ft ^ 4)) fail($sformatf("sel = %0d, expected %0d (4 taps away)", sel, ft ^ 4));
    reg_write(A_CTRL, 8'h00, e_w);
    wait_edges(6);
    if (int'(sel) != k) fail($sformatf("sel = %0d after force_tap released, expected %0d", sel, k));
    check_settled("after force_tap");
    case_end();
  endtask

  // force_tap set before the search: no search, S_LOCKED on edge ACQ_SETTLE. Changed on
  // purpose with the lock detector: locked rose one edge after that entry before; it now
  // rises on the first edge from the entry on with win_ok (the reference lock detector
  // checks the edge), here within LOCK_CNT + 3 edges of the entry.
  task automatic force_tap_start_case();
    int n;
    case_begin("force_tap at start-up skips the tap search (T = 250)");
    setup_model(250, 1.0, 1.0, 4, 4);
    release_rst();
    @(posedge clk_lg);
    @(posedge clk_lg);
    wr(A_FTAP, FTAP_HI | 8'd5);  // taken on edge 3
    wr(A_CTRL, 8'h02);  // taken on edge 4
    wait_locked(50);
    n = (lock_cyc >= 0) ? lock_cyc - base_cyc : -1;
    $display("  force_tap at start: lock after %0d cycles, sel = %0d", n, sel);
    lt_add(case_name, "forced tap", n, -1, ACQ_SETTLE + LOCK_CNT + 3, -1);
    if (lkst_obs - base_cyc != ACQ_SETTLE)
      fail($sformatf("S_LOCKED entered on edge %0d, expected ACQ_SETTLE", lkst_obs - base_cyc));
    if (n < ACQ_SETTLE || n > ACQ_SETTLE + LOCK_CNT + 3)
      fail($sformatf("lock after %0d cycles, expected ACQ_SETTLE .. ACQ_SETTLE + LOCK_CNT + 3", n));
    if (n_tap_obs != 0) fail("a tap search ran");
    wait_edges(5);
    if (sel !== 3'd5) fail($sformatf("sel = %0d, expected 5", sel));
    check_settled("forced tap");
    wr(A_CTRL, 8'h00);
    case_end();
  endtask

  // force_band set at start-up: flags ignored, L walks to FBAND, tap search, lock there.
  task automatic force_band_start_case();
    case_begin("force_band at start-up: no scan, lock at FBAND (T = 333)");
    setup_model(333, 1.0, 1.0, 8, 4);
    release_rst();
    @(posedge clk_lg);
    @(posedge clk_lg);
    // FBAND = 80 (20 before the ladder of 0..248: the same delay; the walk from L_START
    // takes 64 edges in place of 16).
    wr(A_FBAND, 8'd80);
    wr(A_CTRL, 8'h01);
    wait_locked(200);
    $display("  force_band at start: L = %0d, sel = %0d, scans %0d", dut.code, sel, n_scan_obs);
    if (n_scan_obs != 0) fail("a park scan ran under force_band");
    if (int'(dut.code) != 80) fail($sformatf("L = %0d, expected 80", dut.code));
    if (int'(sel) != near_tap()) fail("tap");
    check_settled("forced band at start-up");
    wr(A_CTRL, 8'h00);
    case_end();
  endtask

  // force_band walking down at start-up (S_ACQ): pd_rst high on each step down, released on
  // the edge after the last; the settle restarts after the release; lock at FBAND.
  task automatic force_band_down_start_case();
    int e_f, e_last, e_rel, n;
    case_begin("force_band walk down at start-up holds pd_rst, then settles and locks (T = 250)");
    setup_model(250, 1.0, 1.0, 5, 4);
    release_rst();
    @(posedge clk_lg);
    @(posedge clk_lg);
    wr(A_FBAND, 8'd4);  // taken on edge 3 (1 before the ladder of 0..248: 12 steps down, 3 before)
    reg_write(A_CTRL, 8'h01, e_f);  // taken on edge 4, acts from edge 5
    e_last = -1;
    e_rel = -1;
    for (int i = 0; i < 21; i++) begin
      @(posedge clk_lg);
      #2;
      if (cyc - e_f <= L_START - 4) begin
        if (int'(dut.code) != L_START - (cyc - e_f) || pd_rst !== 1'b1)
          fail($sformatf("forced walk down, edge %0d: L = %0d pd_rst = %b (expected L = %0d, pd_rst = 1)",
                         cyc - base_cyc, dut.code, pd_rst, L_START - (cyc - e_f)));
        e_last = cyc;
      end else if (e_rel < 0) begin
        e_rel = cyc;
        if (pd_rst !== 1'b0 || int'(dut.code) != 4)
          fail($sformatf("edge after the walk: pd_rst = %b, L = %0d (expected 0, 4)", pd_rst, dut.code));
      end
    end
    wait_locked(40);
    n = (lock_cyc >= 0) ? lock_cyc - base_cyc : -1;
    tap_search_ref(0, 1'b0);
    $display("  forced walk 16 -> 4 at start-up: last step on edge %0d, pd_rst released on %0d, S_TAP on %0d, lock on %0d (expected %0d)",
             e_last - base_cyc, e_rel - base_cyc, tap_entry_obs - base_cyc, n, e_last + 1 + ACQ_SETTLE + ts_cycles - base_cyc);
    if (e_last < 0 || tap_entry_obs != e_last + 1 + ACQ_SETTLE)
      fail($sformatf("S_TAP on edge %0d, expected the last step + 1 + ACQ_SETTLE = %0d", tap_entry_obs - base_cyc,
                     e_last + 1 + ACQ_SETTLE - base_cyc));
    if (lock_cyc != e_last + 1 + ACQ_SETTLE + ts_cycles)
      fail($sformatf("lock on edge %0d, expected %0d", n, e_last + 1 + ACQ_SETTLE + ts_cycles - base_cyc));
    lt_add(case_name, "forced walk 16 -> 4", n, e_last + 1 + ACQ_SETTLE + ts_cycles - base_cyc,
           e_last + 1 + ACQ_SETTLE + TAP_MAX - base_cyc, -1);
    check_lock(4, 1'b0, 1'b0, 0, 0, 4);
    if (!armed || !pair_ok) fail("the main detector is not armed and paired after the forced walk");
    wr(A_CTRL, 8'h00);
    case_end();
  endtask

  // force_band cleared in the middle of a forced walk down after lock: the walk ends there,
  // so the main detector must be re-armed (pd_rst low) and the loop keep running.
  task automatic force_band_mid_walk_case();
    int e_c, l_stop;
    logic [7:0] r;
    case_begin("force_band cleared in the middle of a walk down after lock: pd_rst falls (T = 450)");
    bring_up(450, 1.0, 4, 4, 200);
    wr(A_FBAND, 8'd32);
    wr(A_CTRL, 8'h01);  // the walk from about 96 to 32 starts on the next edge (24 -> 8 before the ladder of 0..248)
    wait_edges(4);
    if (pd_rst !== 1'b1 || int'(dut.state) != ST_LOCKED)
      fail("pd_rst low in the forced walk down, or not in S_LOCKED: the case cannot run");
    l_stop = int'(dut.code);
    // force_band clears on e_c (the write's edge): the logic still sees it set there and
    // takes the walk's last step (pd_rst stays 1); from e_c + 1 force_band = 0: pd_rst low
    // (pd_rst_q <= force_band && FBAND < L) and L still.
    reg_write(A_CTRL, 8'h00, e_c);
    #1;
    if (int'(dut.code) != l_stop - 1 || pd_rst !== 1'b1)
      fail($sformatf("on the clearing edge: L = %0d pd_rst = %b (expected the last step to %0d with pd_rst = 1)",
                     dut.code, pd_rst, l_stop - 1));
    l_stop = int'(dut.code);
    for (int i = 1; i <= 3; i++) begin
      @(posedge clk_lg);
      #2;
      if (pd_rst !== 1'b0 || int'(dut.code) != l_stop)
        fail($sformatf("clearing edge + %0d: pd_rst = %b L = %0d (expected pd_rst = 0, L = %0d): the detector stays in reset",
                       i, pd_rst, dut.code, l_stop));
    end
    $display("  force_band cleared on edge %0d at L = %0d: pd_rst = %b, L = %0d three edges later", e_c, l_stop,
             pd_rst, dut.code);
    wait_edges(150);
    check_settled("150 edges after force_band cleared mid-walk");
    if (!armed) fail("the main detector is not armed 150 edges after force_band cleared");
    reg_read(A_STATE, r);
    if (r[2:0] !== 3'(ST_LOCKED)) fail("not in S_LOCKED");
    case_end();
  endtask

  // tap_rule after lock: sel steps to k-1 and back; TAP keeps k.
  task automatic tap_rule_after_case();
    int k;
    logic [7:0] r;
    case_begin("tap_rule after lock: sel to k-1 and back (T = 250)");
    bring_up(250, 1.0, 11, 4, 100);
    k = int'(sel);
    wr(A_CTRL, 8'h04);
    wait_edges(2);
    if (int'(sel) != (k + 7) % 8) fail($sformatf("sel = %0d, expected k-1 = %0d", sel, (k + 7) % 8));
    reg_read(A_TAP, r);
    if (r[2:0] !== 3'(k)) fail("TAP register changed");
    wr(A_CTRL, 8'h00);
    wait_edges(2);
    if (int'(sel) != k) fail("sel did not return to k");
    case_end();
  endtask

  // A tap search from s0 != 0: force_band to L + 1, written on S_TAP entry + 2 (acting on
  // + 3), sends the controller back to S_ACQ with sel two taps from 0; after ACQ_SETTLE
  // edges the new search starts there.
  task automatic tap_s0_case(input int phi_i);
    int e, e_w, s0, n;
    case_begin($sformatf("tap search from s0 != 0, PHI0 index %0d (T = 250)", phi_i));
    setup_model(250, 1.0, 1.0, phi_i, 4);
    release_rst();
    @(posedge clk_lg);
    @(posedge clk_lg);
    wr(A_FBAND, 8'(L_START + 1));
    e = -1;
    for (int i = 0; i < 20 && e < 0; i++) begin
      @(posedge clk_lg);
      #2;
      if (int'(dut.state) == ST_TAP) e = cyc;
    end
    if (e < 0) fail("S_TAP not reached: the case cannot run");
    else begin
      @(posedge clk_lg);  // e + 1
      reg_write(A_CTRL, 8'h01, e_w);
      if (e_w != e + 2) fail($sformatf("force_band taken on S_TAP + %0d, not + 2", e_w - e));
      s0 = int'(sel);
      @(posedge clk_lg);  // e_w + 1: force_band acts
      #2;
      if (int'(dut.state) != ST_ACQ) fail("force_band did not return to S_ACQ: the case cannot run");
      if (int'(sel) != s0) fail("sel moved on the edge that left S_TAP");
      wait_locked(40);
      n = (lock_cyc >= 0) ? lock_cyc - e_w - 1 : -1;
      tap_search_ref(s0, 1'b0);
      $display("  s0 = %0d: lock %0d edges after force_band acted (expected %0d), sel = %0d", s0, n,
               ACQ_SETTLE + ts_cycles, sel);
      if (s0 == 0) fail("sel at 0: the case cannot run");
      if (tap_entry_obs != e_w + 1 + ACQ_SETTLE)
        fail($sformatf("the second search started %0d edges after force_band acted", tap_entry_obs - e_w - 1));
      if (n != ACQ_SETTLE + ts_cycles)
        fail($sformatf("lock %0d edges after force_band acted, expected %0d", n, ACQ_SETTLE + ts_cycles));
      check_lock(L_START + 1, 1'b0, 1'b0, s0, 0, L_START + 1);
    end
    wr(A_CTRL, 8'h00);
    case_end();
  endtask

  // Restart (CTRL bit 7) from S_LOCKED (where = 0), the middle of a park scan (1), the
  // middle of a tap search (2): park, L = L_START, sel back to 0 by single steps, release
  // after max(RST_CYCLES, the taps to 0), then a new lock as after rst_n.
  task automatic restart_case(input int where, input int t, input real c, input int phi_i);
    int e, e_r, e_rel, sel0, ndist, st_w, bnd;
    string nm, pth;
    int st_want;
    nm = "the middle of a tap search";
    st_want = ST_TAP;
    if (where == 0) begin
      nm = "S_LOCKED";
      st_want = ST_LOCKED;
    end
    if (where == 1) begin
      nm = "the middle of a park scan";
      st_want = ST_SCAN;
    end
    if (where == 3) begin
      nm = "S_ACQ";
      st_want = ST_ACQ;
    end
    if (where == 4) begin
      nm = "S_REL";
      st_want = ST_REL;
    end
    if (where == 5) begin
      nm = "S_RESET (a restart's park)";
      st_want = ST_RESET;
    end
    case_begin($sformatf("restart from %s (T = %0d, c = %0.2f)", nm, t, c));
    setup_model(t, c, 1.0, phi_i, 4);
    exp_path(1'b0);
    pth = path_str(xp_scan, xp_up, xp_lim, xp_trk);
    release_rst();
    e = -1;
    for (int i = 0; i < 200 && e < 0; i++) begin
      @(posedge clk_lg);
      #2;
      if (where == 0 && locked === 1'b1) e = cyc;
      if (where == 1 && int'(dut.state) == ST_SCAN) e = cyc;
      if (where == 2 && int'(dut.state) == ST_TAP && cyc - tap_entry_obs >= 3) e = cyc;
      if (where == 3 && int'(dut.state) == ST_ACQ && cyc - base_cyc >= 3) e = cyc;
      if (where == 4 && int'(dut.state) == ST_REL) e = cyc;
      if (where == 5 && locked === 1'b1 && e < 0) begin
        // A first restart; the second is written while its park runs (S_RESET).
        wait_edges(5);
        wr(A_CTRL, 8'h80);
        #2;
        if (int'(dut.state) == ST_RESET) e = cyc;
      end
    end
    if (where == 0) wait_edges(10);
    if (e < 0) fail("the state to restart from was not reached: the case cannot run");
    else begin
      // The write is set on the coming falling edge and taken on the next rising edge.
      @(negedge clk_lg);
      st_w = int'(dut.state);
      sel0 = int'(sel);
      reg_we = 1'b1;
      reg_addr = A_CTRL;
      reg_wdata = 8'h80;
      e_r = cyc + 1;
      @(negedge clk_lg);
      reg_we = 1'b0;
      reg_wdata = 8'h00;
      if (st_w != st_want)
        fail($sformatf("restart taken in state %0d: the case cannot run", st_w));
      if (!(cp_rst === 1'b1 && pd_rst === 1'b1 && locked === 1'b0)) fail("restart: no park / detector reset");
      clear_events();
      ndist = (sel0 <= 4) ? sel0 : 8 - sel0;
      e_rel = -1;
      for (int i = 0; i < 20 && e_rel < 0; i++) begin
        if (cp_rst === 1'b0) e_rel = cyc;
        else begin
          if (cyc >= e_r && band !== decode_ref(L_START)) fail("band not at L_START in the restart park");
          @(posedge clk_lg);
          #2;
        end
      end
      $display("  restart on edge %0d (state %0d, sel %0d): release %0d edges later, sel %0d, L %0d", e_r,
               st_w, sel0, e_rel - e_r, sel, code_of(band));
      if (e_rel - e_r != ((ndist > RST_CYCLES) ? ndist : RST_CYCLES))
        fail($sformatf("release %0d edges after the restart, expected max(RST_CYCLES, %0d)", e_rel - e_r,
                       ndist));
      if (sel !== 3'd0) fail("sel not 0 at the release");
      if (band !== decode_ref(L_START)) fail("L not L_START at the release");
      wait_locked(200);
      lock_ref(e_rel, 1, 1'b0);
      bnd = (xl_bound >= 0) ? xl_bound - e_rel : -1;
      $display("  restart: %s; last search from %0d; lock %0d cycles after the release (expected %0d), %0d after the restart",
               pth, xl_s0, lock_cyc - e_rel, xl_lock - e_rel, lock_cyc - e_r);
      lt_add(case_name, {pth, " (from the restart's release)"}, (lock_cyc >= 0) ? lock_cyc - e_rel : -1,
             (xl_lock >= 0) ? xl_lock - e_rel : -1, bnd, (xl_scan >= 0) ? xl_scan - e_rel : -1, xl_s0);
      if (xl_tap >= 0 && tap_entry_obs != xl_tap)
        fail($sformatf("the last tap search started %0d edges after the release, expected %0d",
                       tap_entry_obs - e_rel, xl_tap - e_rel));
      if (xp_scan >= 0 && pick_obs != band_pick(xp_scan))
        fail($sformatf("the park scan picked L = %0d, expected %0d", pick_obs, band_pick(xp_scan)));
      if (xl_lock < 0 || lock_cyc != xl_lock)
        fail($sformatf("lock %0d edges after the release, expected %0d", lock_cyc - e_rel, xl_lock - e_rel));
      if (bnd < 0 || lock_cyc - e_rel > bnd)
        fail($sformatf("lock %0d edges after the release, bound %0d", lock_cyc - e_rel, bnd));
      check_lock(xp_l, xp_scan >= 0, 1'b0, (xl_s0 >= 0) ? xl_s0 : 0, xp_trk, xp_lend);
    end
    case_end();
  endtask

  // ---------------------------------------------------------------------------
  // Lock detector cases. The reference lock detector (monitor) checks locked on every edge
  // and every loss's outcome; these cases make each path happen and check what follows.

  // Wait for the controller to enter S_RESET (a loss or a restart), at most maxc edges.
  task automatic wait_reset(input int maxc, output int e);
    e = -1;
    for (int i = 0; i < maxc && e < 0; i++) begin
      @(posedge clk_lg);
      #2;
      if (int'(dut.state) == ST_RESET) e = cyc;
    end
  endtask

  // Hold an injected flag for n cycles, from just after a rising edge (n samples).
  task automatic hold_lw(input int n);
    @(posedge clk_lg);
    #3;
    force_lw = 1'b1;
    repeat (n) @(posedge clk_lg);
    #3;
    force_lw = 1'b0;
  endtask
  task automatic hold_hd0(input int n);
    @(posedge clk_lg);
    #3;
    force_hd0 = 1'b1;
    repeat (n) @(posedge clk_lg);
    #3;
    force_hd0 = 1'b0;
  endtask

  // locked rises only with win_ok: lag_w held at 1 (out of the window) from the release to
  // the edge before the sequence's lock edge (LOSS_CNT written to 15 on edge 3, so that no
  // loss comes first), so the tap search (no scan: no wait for the settled loop) ends
  // (S_LOCKED on the sequence's edge) before LOCK_CNT in-window samples are in; locked rises
  // later, on the reference's edge, with no loss.
  task automatic lock_rise_case();
    int n, e_exp;
    case_begin("lock detector: locked waits for LOCK_CNT in-window samples after the tap search (T = 250)");
    setup_model(250, 1.0, 1.0, 2, 4);
    exp_path(1'b0);
    tap_search_ref(0, 1'b0);
    e_exp = ACQ_SETTLE + ts_cycles;
    force_lw = 1'b1;
    release_rst();
    while (cyc < base_cyc + 2) @(posedge clk_lg);
    wr(A_TLOCK, 8'hF0 + 8'(LOCK_CNT));
    while (cyc < base_cyc + e_exp - 1) @(posedge clk_lg);
    #3;
    force_lw = 1'b0;
    wait_locked(60);
    lock_ref(base_cyc, 3, 1'b0);
    n = (lock_cyc >= 0) ? lock_cyc - base_cyc : -1;
    $display("  S_LOCKED on edge %0d (the sequence's edge %0d), locked on edge %0d", lkst_obs - base_cyc,
             xl_sl - base_cyc, n);
    if (lkst_obs != xl_sl) fail("S_LOCKED not entered on the sequence's edge");
    if (tap_entry_obs - base_cyc != ACQ_SETTLE)
      fail($sformatf("S_TAP on edge %0d with the window flag held and no scan, expected ACQ_SETTLE = %0d (no wait)",
                     tap_entry_obs - base_cyc, ACQ_SETTLE));
    if (!(lock_cyc > lkst_obs)) fail("locked did not rise after S_LOCKED: the case shows no wait for win_ok");
    if (lock_cyc - (base_cyc + e_exp - 1) < LOCK_CNT + 1)
      fail($sformatf("locked %0d edges after lag_w cleared (fewer than LOCK_CNT + 1)", lock_cyc - base_cyc - e_exp + 1));
    if (n_loss_ref != 0) fail("a loss in the case");
    // After a restart the counts start afresh: lag_w held at 1 from the restart to the
    // edge after S_LOCKED (fewer than the LOSS_CNT = 15 written, so win_ok is not cleared
    // by the count): locked rises only LOCK_CNT in-window samples after that.
    wait_edges(10);
    clear_events();
    @(negedge clk_lg);
    force_lw = 1'b1;
    wr(A_CTRL, 8'h80);
    for (int i = 0; i < 40 && lkst_obs < 0; i++) @(posedge clk_lg);
    #3;
    force_lw = 1'b0;
    wait_locked(40);
    $display("  after a restart: S_LOCKED on edge %0d, locked on edge %0d", lkst_obs, lock_cyc);
    if (lkst_obs < 0 || !(lock_cyc > lkst_obs + LOCK_CNT))
      fail("after a restart locked did not wait for LOCK_CNT in-window samples from S_LOCKED on");
    wr(A_TLOCK, 8'(16 * LOSS_CNT + LOCK_CNT));
    wait_edges(10);
    check_settled("after the late lock");
    case_end();
  endtask

  // Both window flags at once (a comparator fault): neither counts, before lock (no scan)
  // and after it (no drift step, no lol).
  task automatic both_flags_case();
    int nb;
    case_begin("vc_hi and vc_lo together are ignored (T = 333, c = 1.25)");
    bring_up(333, 1.25, 4, 4, 200);
    wait_edges(3 * (DWELL + BLANK));
    nb = n_band_changes;
    @(posedge clk_lg);
    #3;
    glitch_hi = 1'b1;
    glitch_lo = 1'b1;
    wait_edges(4 * (DWELL + BLANK) + LIMIT);
    glitch_hi = 1'b0;
    glitch_lo = 1'b0;
    wait_edges(3 * (DWELL + BLANK));
    if (n_band_changes != nb) fail($sformatf("%0d band changes with both flags set", n_band_changes - nb));
    if (lol !== 1'b0) fail("lol with both flags set");
    check_settled("after both flags");
    // Before lock: both flags from edge 3 to edge 9 start no park scan at T = 250.
    setup_model(250, 1.0, 1.0, 4, 4);
    release_rst();
    repeat (2) @(posedge clk_lg);
    #3;
    glitch_hi = 1'b1;
    glitch_lo = 1'b1;
    repeat (7) @(posedge clk_lg);
    #3;
    glitch_hi = 1'b0;
    glitch_lo = 1'b0;
    wait_locked(60);
    if (n_scan_obs != 0) fail("both flags before lock started a park scan");
    if (locked !== 1'b1) fail("no lock after both flags before lock");
    case_end();
  endtask

  // locked falls only after LOSS_CNT successive out-of-window samples (LOSS_CNT - 1 leave
  // it high), with a loss: S_RESET, re-acquisition with no register write, a new lock;
  // LDET.loss_seen and LOSSN record it; write 1 to clear.
  task automatic lock_fall_case();
    int e_l, e_fall, e0;
    logic [7:0] r;
    case_begin("lock detector: LOSS_CNT out-of-window samples: loss, re-acquisition, events (T = 250)");
    bring_up(250, 1.0, 5, 4, 100);
    e0 = n_loss_ref;
    hold_lw(LOSS_CNT - 1);
    wait_edges(4);
    if (locked !== 1'b1 || n_loss_ref != e0 || n_reset_obs != 0)
      fail("LOSS_CNT - 1 out-of-window samples: locked fell or a loss");
    e_fall = -1;
    @(posedge clk_lg);
    #3;
    force_lw = 1'b1;
    for (int i = 0; i < 3 * LOSS_CNT && e_fall < 0; i++) begin
      @(posedge clk_lg);
      #2;
      if (locked !== 1'b1) e_fall = cyc;
    end
    wait_reset(3, e_l);
    if (e_l < 0 && int'(dut.state) == ST_RESET) e_l = cyc;
    force_lw = 1'b0;
    $display("  locked fell on edge %0d, the loss (reference) on %0d, S_RESET seen on %0d", e_fall, loss_edge, e_l);
    if (e_fall < 0 || e_fall != loss_edge) fail("locked did not fall on the loss's edge");
    if (n_loss_ref != e0 + 1) fail($sformatf("%0d losses, expected 1", n_loss_ref - e0));
    if (int'(dut.state) != ST_RESET && e_l < 0) fail("no re-acquisition after the loss");
    wait_locked(100);
    if (locked !== 1'b1) fail("no lock after the re-acquisition");
    reg_read(A_LDET, r);
    if (r[1:0] !== 2'b01) fail($sformatf("LDET = %b: loss_seen 1, harm_seen 0 expected", r));
    reg_read(A_LOSSN, r);
    if (r !== 8'd1) fail($sformatf("LOSSN = %0d, expected 1", r));
    reg_read(A_STATUS, r);
    if (r[1] !== 1'b0) fail("lol set by a loss that re-acquired");
    wr(A_LDET, 8'h02);  // harm_seen only: loss_seen stays
    reg_read(A_LDET, r);
    if (r[0] !== 1'b1) fail("writing 1 to harm_seen cleared loss_seen");
    wr(A_LDET, 8'h01);
    reg_read(A_LDET, r);
    if (r[1:0] !== 2'b00) fail("loss_seen not cleared by writing 1");
    reg_read(A_LOSSN, r);
    if (r !== 8'd0) fail("LOSSN not cleared with loss_seen");
    wait_edges(20);
    check_settled("after the re-acquisition");
    case_end();
  endtask

  // Harmonic: hdet = 0 while in the window, HARM_CNT - 1 samples: nothing; HARM_CNT: a loss,
  // re-acquisition, harm_seen.
  task automatic harmonic_case();
    int e_l, e0;
    logic [7:0] r;
    case_begin("harmonic: HARM_CNT in-window samples of hdet = 0: loss and re-acquisition (T = 250)");
    bring_up(250, 1.0, 8, 4, 100);
    e0 = n_loss_ref;
    hold_hd0(HARM_CNT - 1);
    wait_edges(4);
    if (locked !== 1'b1 || n_loss_ref != e0) fail("HARM_CNT - 1 samples of hdet = 0: locked fell or a loss");
    @(posedge clk_lg);
    #3;
    force_hd0 = 1'b1;
    wait_reset(3 * HARM_CNT, e_l);
    force_hd0 = 1'b0;
    $display("  harmonic loss on edge %0d (reference %0d)", e_l, loss_edge);
    if (e_l < 0 || e_l != loss_edge) fail("no re-acquisition on the reference's harmonic loss");
    if (n_harm_ref != 1 || n_loss_ref != e0 + 1) fail($sformatf("%0d harmonic losses (reference), expected 1", n_harm_ref));
    wait_locked(100);
    reg_read(A_LDET, r);
    if (r[1:0] !== 2'b11) fail($sformatf("LDET = %b: loss_seen and harm_seen expected", r));
    wr(A_LDET, 8'h01);  // loss_seen only: harm_seen stays
    reg_read(A_LDET, r);
    if (r[1:0] !== 2'b10) fail($sformatf("LDET = %b after writing 1 to loss_seen: harm_seen 1 alone expected", r));
    wr(A_LDET, 8'h03);
    reg_read(A_LDET, r);
    if (r[1:0] !== 2'b00) fail("events not cleared");
    wait_edges(20);
    check_settled("after the harmonic re-acquisition");
    case_end();
  endtask

  // A wrong hdet reading at start-up (HARM_CNT - 1 samples of 0 just before the lock at
  // 4.0 GHz) does not delay the lock.
  task automatic hdet_start_case();
    int e_exp;
    case_begin("harmonic: hdet = 0 for HARM_CNT - 1 samples before the 4.0 GHz lock does not delay it");
    setup_model(250, 1.0, 1.0, 11, 4);
    exp_path(1'b0);
    tap_search_ref(0, 1'b0);
    e_exp = ACQ_SETTLE + ts_cycles;
    release_rst();
    while (cyc < base_cyc + e_exp - HARM_CNT) @(posedge clk_lg);
    hold_hd0(HARM_CNT - 1);
    wait_locked(60);
    $display("  lock after %0d cycles (expected %0d)", lock_cyc - base_cyc, e_exp);
    if (lock_cyc - base_cyc != e_exp) fail("the lock moved");
    if (n_loss_ref != 0) fail("a loss");
    check_settled("hdet glitch at start-up");
    case_end();
  endtask

  // Frequency steps after lock: 2.0 -> 4.0 GHz leaves the line at two periods (the detector
  // pairs edge n with n + 2: in the window, hdet = 0): a harmonic loss; 4.0 -> 2.0 GHz puts
  // the error far out of the window: a loss. Both re-acquire with no register write and
  // lock in the band the tables give for the new period.
  task automatic step_case(input int t0, input int t1);
    int e_l, e_rel;
    real d;
    logic [7:0] r;
    case_begin($sformatf("frequency step after lock: T = %0d -> %0d ps, re-acquisition", t0, t1));
    bring_up(t0, 1.0, 6, 4, 200);
    allow_harm = 1'b1;
    d = d_of_v(v, c_p, c_k, c_f, c_s);
    @(posedge clk_lg);
    #5;
    t_ps = t1;
    half_ps = 4 * t1;
    k_loop = 1.0 - $exp(-real'(GRID) / (TAU_LOOP * real'(t1)));
    m_ord = (d > 1.5 * real'(t1)) ? 2 : 1;
    $display("  step at D = %0.1f ps: the detector pairs edge n with n + %0d", d, m_ord);
    wait_reset(60, e_l);
    if (e_l < 0) fail("no re-acquisition after the step");
    else begin
      $display("  loss on edge %0d after the step (reference %0d), harmonic %0d", e_l, loss_edge, n_harm_ref);
      if (e_l != loss_edge) fail("re-acquisition without the reference's loss");
      if ((t1 < t0) != (n_harm_ref == 1)) fail("the loss's kind (harmonic or window) is not the expected one");
      exp_path(1'b0);
      e_rel = -1;
      for (int i = 0; i < 20 && e_rel < 0; i++) begin
        @(posedge clk_lg);
        #2;
        if (cp_rst === 1'b0) e_rel = cyc;
      end
      wait_locked(200);
      if (locked !== 1'b1) fail("no lock after the re-acquisition");
      else begin
        lock_ref(e_rel, 1, 1'b0);
        $display("  re-acquired: L = %0d (expected %0d), lock %0d edges after the release (expected %0d)", dut.code,
                 xp_l, lock_cyc - e_rel, xl_lock - e_rel);
        if (int'(dut.code) != xp_l) fail("L after the re-acquisition");
        if (lock_cyc != xl_lock) fail("lock edge after the re-acquisition");
      end
      reg_read(A_LDET, r);
      if (r[0] !== 1'b1 || r[1] !== (t1 < t0)) fail($sformatf("LDET = %b after the step", r));
      wait_edges(30 + xp_trk * (DWELL + BLANK));
      check_settled("after the step's re-acquisition");
    end
    allow_harm = 1'b0;
    case_end();
  endtask

  // lol after RETRY acquisitions in a row that end in a loss without lock (lag_w held at 1
  // from the release); no more re-acquisitions while lol is set; locked stays 0 once the
  // window is back; clr_lol clears lol and lol_retry and locked rises. Then RETRY = 1 (the
  // lock got counts: one re-acquisition, then lol), and a restart written with clr_lol:
  // lol is cleared on that edge and the restart runs.
  task automatic retry_lol_case();
    int e_lol, n_rs, e_w;
    logic [7:0] r;
    case_begin("lol after RETRY acquisitions without lock; clr_lol; clr_lol with a restart (T = 250)");
    setup_model(250, 1.0, 1.0, 7, 4);
    force_lw = 1'b1;
    release_rst();
    e_lol = -1;
    for (int i = 0; i < 400 && e_lol < 0; i++) begin
      @(posedge clk_lg);
      #2;
      if (lol === 1'b1) e_lol = cyc;
    end
    $display("  lol on edge %0d after %0d losses (reference), %0d re-acquisitions", e_lol - base_cyc, n_loss_ref,
             n_reset_obs);
    if (e_lol < 0) fail("no lol with lag_w held");
    if (n_loss_ref != RETRY || n_retry_lol != 1 || n_reset_obs != RETRY - 1)
      fail($sformatf("%0d losses and %0d re-acquisitions before lol, expected RETRY and RETRY - 1", n_loss_ref, n_reset_obs));
    if (lock_cyc >= 0) fail("locked rose with lag_w held");
    reg_read(A_LDET, r);
    if (r[2] !== 1'b1 || r[0] !== 1'b1) fail($sformatf("LDET = %b: lol_retry and loss_seen expected", r));
    reg_read(A_LOSSN, r);
    if (r !== 8'(RETRY)) fail($sformatf("LOSSN = %0d, expected RETRY", r));
    reg_read(A_STATUS, r);
    if (r[4] !== 1'b0) fail("band_lim set by RETRY");
    n_rs = n_reset_obs;
    wait_edges(60);
    if (n_reset_obs != n_rs || lol !== 1'b1) fail("a re-acquisition while lol is set, or lol not sticky");
    force_lw = 1'b0;
    wait_edges(30);
    if (locked !== 1'b0) fail("locked with lol set");
    reg_write(A_CTRL, 8'h40, e_w);
    #2;
    if (lol !== 1'b0) fail("clr_lol did not clear lol");
    reg_read(A_LDET, r);
    if (r[2] !== 1'b0) fail("lol_retry not cleared with lol");
    wait_edges(LOCK_CNT + 4);
    if (locked !== 1'b1) fail("no lock after clr_lol with the window held");
    // RETRY = 1: a loss after the lock re-acquires (the lock got counts), the next without
    // lock sets lol.
    wr(A_RETRY, 8'd1);
    n_rs = n_reset_obs;
    force_lw = 1'b1;
    e_lol = -1;
    for (int i = 0; i < 200 && e_lol < 0; i++) begin
      @(posedge clk_lg);
      #2;
      if (lol === 1'b1) e_lol = cyc;
    end
    if (e_lol < 0 || n_reset_obs != n_rs + 1) fail($sformatf("RETRY = 1: %0d re-acquisitions before lol, expected 1", n_reset_obs - n_rs));
    force_lw = 1'b0;
    wr(A_RETRY, 8'(RETRY));
    wait_edges(10);
    // clr_lol and restart in one write: lol cleared on that edge, the restart runs.
    n_rs = n_reset_obs;
    reg_write(A_CTRL, 8'hC0, e_w);
    #2;
    if (lol !== 1'b0) fail("clr_lol written with restart did not clear lol");
    if (int'(dut.state) != ST_RESET) fail("the restart written with clr_lol did not run");
    wait_locked(100);
    if (locked !== 1'b1) fail("no lock after the restart");
    wait_edges(10);
    check_settled("after clr_lol with a restart");
    case_end();
  endtask

  // Register read-back and write rules (docs/registers.md): reset values of 0x00..0x10,
  // CTRL bits, the FBAND and L_START clamps, every 4-bit count field written with 0..15 and
  // read back clamped, RETRY's clamp, read-only and reserved addresses ignoring writes, and
  // the defaults restored (the reference lock detector follows every count written).
  task automatic registers_case();
    logic [7:0] r, r2;
    int v_in, v_exp, lo, hi;
    logic [4:0] ta;
    int lo_min, hi_min, dflt;
    logic [63:0] ro_before;
    case_begin("registers: reset values 0x00..0x10, clamps of every count, read-only and reserved");
    bring_up(250, 1.0, 0, 4, 100);
    reg_read(A_CTRL, r);
    if (r !== 8'h00) fail($sformatf("CTRL = %h after reset", r));
    reg_read(A_FBAND, r);
    if (r !== 8'h00) fail($sformatf("FBAND = %h after reset", r));
    reg_read(A_FTAP, r);
    if (r !== FTAP_HI) fail($sformatf("FTAP = %h after reset (expected TRK_CNT %0d, tap 0)", r, TRK_CNT));
    reg_read(A_TSET, r);
    if (r !== 8'(16 * SCAN_SETTLE + ACQ_SETTLE)) fail($sformatf("TSET = %h, expected SCAN_SETTLE, ACQ_SETTLE", r));
    reg_read(A_TTRK, r);
    if (r !== 8'(16 * DWELL + BLANK)) fail($sformatf("TTRK = %h, expected DWELL, BLANK", r));
    reg_read(A_TLIM, r);
    if (r !== 8'(16 * HARM_CNT + LIMIT)) fail($sformatf("TLIM = %h, expected HARM_CNT, LIMIT", r));
    reg_read(A_TLOCK, r);
    if (r !== 8'(16 * LOSS_CNT + LOCK_CNT)) fail($sformatf("TLOCK = %h, expected LOSS_CNT, LOCK_CNT", r));
    reg_read(A_LSTART, r);
    if (r !== 8'(L_START)) fail($sformatf("LSTART = %h, expected L_START", r));
    reg_read(A_RETRY, r);
    if (r !== 8'(RETRY)) fail($sformatf("RETRY = %h, expected %0d", r, RETRY));
    reg_read(A_STATUS, r);
    if (r[4:0] !== 5'b00001) fail($sformatf("STATUS = %b after a plain lock", r));
    reg_read(A_STATE, r);
    if (r !== {1'b0, sel, 1'b0, 3'(ST_LOCKED)}) fail($sformatf("STATE = %h", r));
    reg_read(A_BAND, r);
    if (r !== 8'(L_START)) fail($sformatf("BAND = %0d", r));
    reg_read(A_TAP, r);
    if (r !== {1'b0, sel - 3'd1, 1'b0, sel}) fail($sformatf("TAP = %h", r));
    reg_read(A_LDET, r);
    if (r !== 8'b0001_1000) fail($sformatf("LDET = %b after a plain lock, expected win_ok 1, hdet 1, the rest 0", r));
    reg_read(A_LOSSN, r);
    if (r !== 8'h00) fail($sformatf("LOSSN = %0d after a plain lock", r));
    reg_read(A_LSHARE, r);
    if (r !== 8'(16 * SHARE_DEPTH + SHARE_WT)) fail($sformatf("LSHARE = %h, expected SHARE_DEPTH, SHARE_WT", r));
    // CTRL bits (tap_rule, track_dis and ttrk_dis; bit 5 and the pulses read 0).
    wr(A_CTRL, 8'h3C);
    reg_read(A_CTRL, r);
    if (r !== 8'h1C) fail($sformatf("CTRL = %h after writing 3C", r));
    wr(A_CTRL, 8'h00);
    reg_read(A_CTRL, r);
    if (r !== 8'h00) fail("CTRL not cleared");
    // FBAND: [7:0], clamped to 248 (changed with the band code of 0..248: [5:0] and 56 before;
    // 247, 248, 249 take the places of 55, 56, 57, and 0x40, 0x3F the bits above the old field).
    for (int i = 0; i < 12; i++) begin
      v_in = (i == 0) ? 0 : (i == 1) ? 1 : (i == 2) ? 37 : (i == 3) ? 247 : (i == 4) ? 248 : (i == 5) ? 249 :
          (i == 6) ? 63 : (i == 7) ? 255 : (i == 8) ? 8'hC5 : (i == 9) ? 8'h78 : (i == 10) ? 8'h40 : 8'h3F;
      v_exp = (v_in > 248) ? 248 : v_in;
      wr(A_FBAND, 8'(v_in));
      reg_read(A_FBAND, r);
      if (r !== 8'(v_exp)) fail($sformatf("FBAND = %0d after writing %0d, expected %0d", r, v_in, v_exp));
    end
    // FTAP: [2:0] the forced tap, [7:4] TRK_CNT clamped to >= 2, [3] reads 0.
    for (int i = 0; i < 20; i++) begin
      v_in = (i < 8) ? 16 * TRK_CNT + i : (i < 16) ? 16 * (i - 8) + 8 + (i % 8) : (i == 16) ? 8'hFD :
          (i == 17) ? 8'h0F : (i == 18) ? 8'h1A : 8'h23;
      v_exp = 16 * ((v_in / 16 < 2) ? 2 : v_in / 16) + v_in % 8;
      wr(A_FTAP, 8'(v_in));
      reg_read(A_FTAP, r);
      if (r !== 8'(v_exp)) fail($sformatf("FTAP = %h after writing %h, expected %h", r, v_in, v_exp));
    end
    wr(A_FTAP, FTAP_HI);
    // The 4-bit count fields: low nibble i, high nibble 15 - i, for i = 0..15; each read
    // back with its clamp (ACQ_SETTLE >= 4, SCAN_SETTLE >= 3, BLANK >= 4, DWELL, LIMIT,
    // HARM_CNT, LOCK_CNT, LOSS_CNT >= 1). The loop holds its lock meanwhile (the reference
    // lock detector checks locked on every edge with the counts written).
    for (int a = 0; a < 5; a++) begin
      ta = (a == 0) ? A_TSET : (a == 1) ? A_TTRK : (a == 2) ? A_TLIM : (a == 3) ? A_TLOCK : A_LSHARE;
      lo_min = (a < 2) ? 4 : 1;
      hi_min = (a == 0) ? 3 : 1;
      dflt = (a == 0) ? 16 * SCAN_SETTLE + ACQ_SETTLE : (a == 1) ? 16 * DWELL + BLANK :
          (a == 2) ? 16 * HARM_CNT + LIMIT : (a == 3) ? 16 * LOSS_CNT + LOCK_CNT : 16 * SHARE_DEPTH + SHARE_WT;
      for (int i = 0; i < 16; i++) begin
        lo = (i < lo_min) ? lo_min : i;
        hi = (15 - i < hi_min) ? hi_min : 15 - i;
        wr(ta, 8'(16 * (15 - i) + i));
        reg_read(ta, r);
        if (r !== 8'(16 * hi + lo))
          fail($sformatf("register 0x%h = %h after writing %h, expected %h (clamps)", ta, r, 8'(16 * (15 - i) + i),
                         8'(16 * hi + lo)));
      end
      wr(ta, 8'(dflt));
    end
    // LSTART: L_START [7:0] clamped to 248 (changed with the band code of 0..248: it shared
    // the register with RETRY as [5:0], clamped to 56). RETRY (0x10): [1:0] clamped to >= 1,
    // [7:2] read 0 (RETRY was LSTART[7:6]).
    for (int i = 0; i < 8; i++) begin
      v_in = (i == 0) ? 8'h00 : (i == 1) ? 8'h3F : (i == 2) ? 8'hFF : (i == 3) ? 8'hB9 : (i == 4) ? 8'h78 :
          (i == 5) ? 8'hF8 : (i == 6) ? 8'hF9 : 8'h45;
      v_exp = (v_in > 248) ? 248 : v_in;
      wr(A_LSTART, 8'(v_in));
      reg_read(A_LSTART, r);
      if (r !== 8'(v_exp)) fail($sformatf("LSTART = %h after writing %h, expected %h", r, v_in, v_exp));
    end
    wr(A_LSTART, 8'(L_START));
    for (int i = 0; i < 6; i++) begin
      v_in = (i == 0) ? 8'h00 : (i == 1) ? 8'h01 : (i == 2) ? 8'h02 : (i == 3) ? 8'h03 : (i == 4) ? 8'hFC : 8'hFE;
      v_exp = ((v_in % 4) == 0) ? 1 : v_in % 4;
      wr(A_RETRY, 8'(v_in));
      reg_read(A_RETRY, r);
      if (r !== 8'(v_exp)) fail($sformatf("RETRY = %h after writing %h, expected %h", r, v_in, v_exp));
    end
    wr(A_RETRY, 8'(RETRY));
    reg_read(A_LSTART, r);
    if (r !== 8'(L_START)) fail($sformatf("LSTART = %h after the RETRY writes, expected L_START", r));
    // The reserved addresses 0x11 .. 0x1F (the map of 32 addresses): read 0, writes ignored.
    for (int a = 17; a < 32; a++) begin
      wr(5'(a), 8'hFF);
      reg_read(5'(a), r);
      if (r !== 8'h00) fail($sformatf("reserved 0x%h reads %h after a write of FF", a, r));
    end
    // Read-only addresses and the reserved one ignore writes; LDET's w1c bits with no event
    // set change nothing.
    for (int a = 8; a < 15; a++) begin
      reg_read(5'(a), r);
      ro_before[8*(a-8)+:8] = r;
    end
    for (int a = 8; a < 15; a++) wr(5'(a), 8'hFF);
    for (int a = 8; a < 15; a++) begin
      reg_read(5'(a), r);
      if (r !== ro_before[8*(a-8)+:8])
        fail($sformatf("read-only 0x%h changed by a write: %h -> %h", a, ro_before[8*(a-8)+:8], r));
    end
    reg_read(A_LSHARE, r);
    if (r !== 8'(16 * SHARE_DEPTH + SHARE_WT)) fail("LSHARE changed by writes elsewhere");
    reg_read(A_CTRL, r);
    reg_read(A_TSET, r2);
    if (r !== 8'h00 || r2 !== 8'(16 * SCAN_SETTLE + ACQ_SETTLE)) fail("CTRL or TSET changed by writes elsewhere");
    wr(A_FBAND, 8'h00);
    wr(A_FTAP, FTAP_HI);
    wait_edges(20);
    check_settled("after the register writes");
    case_end();
  endtask

  // Writes while rst_n is low and on the two edges after its release (the logic's reset
  // synchroniser) are ignored; the first write taken is on edge 3. The start-up then runs
  // as without them.
  task automatic reg_reset_case();
    logic [7:0] r;
    int e, n;
    case_begin("registers: writes during the logic's reset are ignored (T = 250)");
    setup_model(250, 1.0, 1.0, 6, 4);
    exp_path(1'b0);
    wr(A_CTRL, 8'h8F);
    wr(A_FBAND, 8'd20);
    wr(A_TSET, 8'hFF);
    wr(A_TLOCK, 8'h11);
    wr(A_LSTART, 8'h3F);
    wr(A_RETRY, 8'h01);
    release_rst();
    // Writes on every edge after the release up to edge 2 (alternately a restart with every
    // CTRL bit and TLOCK = 0x11), then FTAP = 3 on edge 3.
    e = 0;
    while (1) begin
      @(negedge clk_lg);
      reg_we = 1'b1;
      if (cyc + 1 >= base_cyc + 3) begin
        reg_addr = A_FTAP;
        reg_wdata = FTAP_HI | 8'd3;
      end else begin
        reg_addr = (e % 2 == 0) ? A_CTRL : A_TLOCK;
        reg_wdata = (e % 2 == 0) ? 8'h8F : 8'h11;
      end
      @(posedge clk_lg);
      #1;
      reg_we = 1'b0;
      reg_wdata = 8'h00;
      if (cyc >= base_cyc + 3) break;
      e++;
    end
    if (e < 1) fail("no write on the edges before edge 3: the case cannot run");
    #2;
    reg_read(A_CTRL, r);
    if (r !== 8'h00) fail($sformatf("CTRL = %h: a write during the logic's reset was taken", r));
    reg_read(A_FBAND, r);
    if (r !== 8'h00) fail($sformatf("FBAND = %h: a write during reset was taken", r));
    reg_read(A_TSET, r);
    if (r !== 8'(16 * SCAN_SETTLE + ACQ_SETTLE)) fail($sformatf("TSET = %h: a write during reset was taken", r));
    reg_read(A_TLOCK, r);
    if (r !== 8'(16 * LOSS_CNT + LOCK_CNT)) fail($sformatf("TLOCK = %h: a write on edge 2 was taken", r));
    reg_read(A_LSTART, r);
    if (r !== 8'(L_START)) fail($sformatf("LSTART = %h: a write during reset was taken", r));
    reg_read(A_RETRY, r);
    if (r !== 8'(RETRY)) fail($sformatf("RETRY = %h: a write during reset was taken", r));
    reg_read(A_FTAP, r);
    if (r !== (FTAP_HI | 8'd3)) fail($sformatf("FTAP = %h: the write on edge 3 was not taken", r));
    if (n_reset_obs != 0) fail("a restart written during the logic's reset was taken");
    wait_locked(100);
    lock_ref(base_cyc, 3, 1'b0);
    n = (lock_cyc >= 0) ? lock_cyc - base_cyc : -1;
    $display("  lock after %0d cycles (expected %0d)", n, xl_lock - base_cyc);
    if (lock_cyc != xl_lock) fail($sformatf("lock after %0d cycles, expected %0d", n, xl_lock - base_cyc));
    wr(A_FTAP, FTAP_HI);
    check_settled("after the writes during reset");
    case_end();
  endtask

  // ---------------------------------------------------------------------------
  // Tap tracking in lock (rtl/README.md, "Tap tracking"; issue 13 part 3). A monitor records
  // every move of sel (its edge and direction) and whether locked fell or the state left
  // S_LOCKED while it runs.
  bit trk_mon = 1'b0, trk_fell = 1'b0;
  int trk_n = 0;
  int trk_e[64];
  int trk_d[64];  // +1 or -1
  logic [2:0] trk_prev = 3'd0;
  always @(posedge clk_lg) begin
    #3;
    if (trk_mon) begin
      if (sel !== trk_prev) begin
        if (trk_n < 64) begin
          trk_e[trk_n] = cyc;
          trk_d[trk_n] = (((int'(sel) - int'(trk_prev) + 8) % 8) == 1) ? 1 : (((int'(sel) - int'(trk_prev) + 8) % 8) == 7) ? -1 : 0;
        end
        trk_n++;
      end
      if (locked !== 1'b1 || int'(dut.state) != ST_LOCKED) trk_fell = 1'b1;
    end
    trk_prev = sel;
  end
  task automatic trk_start();
    trk_n = 0;
    trk_fell = 1'b0;
    trk_prev = sel;
    trk_mon = 1'b1;
  endtask
  // Forced decisions: from the next falling edge on, every rising-edge sample of late and
  // over reads (l, o) until changed.
  task automatic fset(input bit l, input bit o);
    @(negedge clk_lg);
    late_fe = 1'b1;
    late_fv = l;
    over_fe = 1'b1;
    over_fv = o;
  endtask
  // n samples of (l, o), then the window's reading (late 1, over 0) held; c_first: the edge
  // that takes the first of them (the logic sees sample i, i = 1..n, on c_first + i).
  task automatic fsamp(input bit l, input bit o, input int n, output int c_first);
    for (int i = 0; i < n; i++) begin
      @(negedge clk_lg);
      late_fe = 1'b1;
      late_fv = l;
      over_fe = 1'b1;
      over_fv = o;
      @(posedge clk_lg);
      #2;
      if (i == 0) c_first = cyc;
    end
    @(negedge clk_lg);
    late_fv = 1'b1;
    over_fv = 1'b0;
  endtask
  task automatic fclear();
    @(negedge clk_lg);
    late_fe = 1'b0;
    over_fe = 1'b0;
  endtask
  // The checks of a tracking run: n steps expected (all in direction d when d != 0).
  task automatic trk_check(input string what, input int n, input int d);
    if (trk_n != n) fail($sformatf("%s: %0d moves of sel, expected %0d", what, trk_n, n));
    for (int i = 0; i < trk_n && i < 64; i++) begin
      if (trk_d[i] == 0) fail($sformatf("%s: sel moved by more than one tap on edge %0d", what, trk_e[i] - base_cyc));
      else if (d != 0 && trk_d[i] != d)
        fail($sformatf("%s: a step of %0d on edge %0d, expected %0d", what, trk_d[i], trk_e[i] - base_cyc, d));
    end
    if (trk_fell) fail($sformatf("%s: locked fell or the state left S_LOCKED", what));
  endtask
  // The window of the tap that sel stands on (the model's x, -T/16 <= x < +3T/32).
  function automatic bit in_trk_win();
    return x_at(int'(sel)) >= TH_LO && x_at(int'(sel)) < TH_HI;
  endfunction

  // Forced samples: counts, wraps, BLANK, the both-decisions sample, TRK_CNT's register,
  // ttrk_dis, force_tap, tap_rule.
  task automatic tap_track_forced_case();
    int c1, e_w, s_0;
    logic [7:0] r;
    case_begin("tap tracking, forced decisions: TRK_CNT, +1 and -1 with the wraps, BLANK, late 0 with over 1, ttrk_dis, force_tap, tap_rule, TRK_CNT = 2 (T = 250)");
    bring_up(250, 1.0, 0, 4, 100);
    if (sel !== 3'd0) fail($sformatf("precondition: the nearer tap is %0d, not 0", sel));
    fset(1'b1, 1'b0);  // the window's reading
    wait_edges(BLANK + 2);
    trk_start();
    // TRK_CNT - 1 early samples, then TRK_CNT - 1 late ones: no step.
    fsamp(1'b0, 1'b0, TRK_CNT - 1, c1);
    wait_edges(8);
    fsamp(1'b1, 1'b1, TRK_CNT - 1, c1);
    wait_edges(8);
    trk_check("TRK_CNT - 1 samples", 0, 0);
    // TRK_CNT early samples: +1 on the edge that sees the last.
    trk_start();
    fsamp(1'b0, 1'b0, TRK_CNT, c1);
    wait_edges(BLANK + 6);
    trk_check("TRK_CNT early samples", 1, 1);
    if (trk_n >= 1 && trk_e[0] != c1 + TRK_CNT)
      fail($sformatf("the +1 step on edge %0d, expected %0d", trk_e[0] - base_cyc, c1 + TRK_CNT - base_cyc));
    if (sel !== 3'd1) fail($sformatf("sel = %0d after the +1 step from 0", sel));
    reg_read(A_TAP, r);
    if (r !== {1'b0, 3'd0, 1'b0, 3'd1}) fail($sformatf("TAP = %h after the step to 1 (k follows the step)", r));
    // over held: -1 steps, BLANK + TRK_CNT edges apart, through the wrap 0 -> 7.
    trk_start();
    fsamp(1'b1, 1'b1, 2 * (BLANK + TRK_CNT) + TRK_CNT, c1);
    wait_edges(BLANK + 6);
    trk_check("over held", 3, -1);
    if (trk_n >= 1 && trk_e[0] != c1 + TRK_CNT)
      fail($sformatf("the first -1 step on edge %0d, expected %0d", trk_e[0] - base_cyc, c1 + TRK_CNT - base_cyc));
    for (int i = 1; i < trk_n && i < 3; i++)
      if (trk_e[i] != trk_e[i-1] + BLANK + TRK_CNT)
        fail($sformatf("step %0d on edge %0d, expected BLANK + TRK_CNT = %0d edges after the one before (%0d)", i,
                       trk_e[i] - base_cyc, BLANK + TRK_CNT, trk_e[i-1] - base_cyc));
    if (sel !== 3'd6) fail($sformatf("sel = %0d after three -1 steps from 1 (1, 0, 7, 6)", sel));
    // late = 0 held: +1 steps through the wrap 7 -> 0.
    trk_start();
    fsamp(1'b0, 1'b0, 2 * (BLANK + TRK_CNT) + TRK_CNT, c1);
    wait_edges(BLANK + 6);
    trk_check("late = 0 held", 3, 1);
    for (int i = 1; i < trk_n && i < 3; i++)
      if (trk_e[i] != trk_e[i-1] + BLANK + TRK_CNT)
        fail($sformatf("step %0d on edge %0d, expected %0d edges after the one before", i, trk_e[i] - base_cyc,
                       BLANK + TRK_CNT));
    if (sel !== 3'd1) fail($sformatf("sel = %0d after three +1 steps from 6 (7, 0, 1)", sel));
    // late = 0 with over = 1 (not a physical reading): no step, and it clears both counts.
    trk_start();
    fsamp(1'b0, 1'b1, 3 * TRK_CNT, c1);
    fsamp(1'b0, 1'b0, TRK_CNT - 1, c1);
    fsamp(1'b0, 1'b1, 1, c1);
    fsamp(1'b0, 1'b0, TRK_CNT - 1, c1);
    fsamp(1'b0, 1'b1, 1, c1);
    fsamp(1'b1, 1'b1, TRK_CNT - 1, c1);
    fsamp(1'b0, 1'b1, 1, c1);
    fsamp(1'b1, 1'b1, TRK_CNT - 1, c1);
    wait_edges(8);
    trk_check("late = 0 with over = 1", 0, 0);
    // A window sample breaks a run too.
    trk_start();
    fsamp(1'b0, 1'b0, TRK_CNT - 1, c1);
    fsamp(1'b1, 1'b0, 1, c1);
    fsamp(1'b0, 1'b0, TRK_CNT - 1, c1);
    wait_edges(8);
    trk_check("a window sample between two runs of TRK_CNT - 1", 0, 0);
    // ttrk_dis: no step while set; the first step TRK_CNT edges after the write clears it.
    wr(A_CTRL, 8'h10);
    trk_start();
    fset(1'b0, 1'b0);
    wait_edges(4 * TRK_CNT + BLANK);
    trk_check("ttrk_dis set", 0, 0);
    reg_write(A_CTRL, 8'h00, e_w);
    wait_edges(TRK_CNT + 4);
    fset(1'b1, 1'b0);
    trk_check("ttrk_dis cleared", 1, 1);
    if (trk_n >= 1 && trk_e[0] != e_w + TRK_CNT)
      fail($sformatf("the step after ttrk_dis cleared on edge %0d, expected %0d (the write's + TRK_CNT)",
                     trk_e[0] - base_cyc, e_w + TRK_CNT - base_cyc));
    wait_edges(BLANK + 4);
    // force_tap on the tap where sel stands: no tracking.
    s_0 = int'(sel);
    wr(A_FTAP, FTAP_HI | 8'(s_0));
    wr(A_CTRL, 8'h02);
    trk_start();
    fset(1'b0, 1'b0);
    wait_edges(4 * TRK_CNT + BLANK);
    fset(1'b1, 1'b1);
    wait_edges(4 * TRK_CNT + BLANK);
    fset(1'b1, 1'b0);
    trk_check("force_tap", 0, 0);
    wr(A_CTRL, 8'h00);
    wait_edges(BLANK + 4);
    // tap_rule: sel on k - 1, no tracking; cleared, sel back on k.
    trk_start();
    wr(A_CTRL, 8'h04);
    fset(1'b0, 1'b0);
    wait_edges(4 * TRK_CNT + BLANK);
    fset(1'b1, 1'b0);
    wr(A_CTRL, 8'h00);
    wait_edges(BLANK + 4);
    trk_check("tap_rule", 2, 0);
    if (int'(sel) != s_0) fail($sformatf("sel = %0d after tap_rule cleared, expected %0d", sel, s_0));
    // TRK_CNT = 2 (the clamp's least): two early samples step, one does not.
    wr(A_FTAP, 8'h10);
    reg_read(A_FTAP, r);
    if (r[7:4] !== 4'd2) fail($sformatf("FTAP = %h after writing 10: TRK_CNT clamps to 2", r));
    trk_start();
    fsamp(1'b0, 1'b0, 1, c1);
    wait_edges(6);
    trk_check("one sample with TRK_CNT = 2", 0, 0);
    trk_start();
    fsamp(1'b0, 1'b0, 2, c1);
    wait_edges(BLANK + 4);
    trk_check("two samples with TRK_CNT = 2", 1, 1);
    if (trk_n >= 1 && trk_e[0] != c1 + 2) fail($sformatf("the step with TRK_CNT = 2 on edge %0d, expected %0d",
                                                        trk_e[0] - base_cyc, c1 + 2 - base_cyc));
    wr(A_FTAP, FTAP_HI);
    trk_mon = 1'b0;
    fclear();
    case_end();
  endtask

  // The model's tree drifting: later by 1.5 taps, earlier by 3, back by 1.5 (slowly, a
  // fraction of the tracking rate), through the wraps; and the hysteresis at the window's
  // edges (just inside: no step; just outside: one step, none back).
  task automatic tap_track_drift_case();
    real p0, p;
    int s_a, n_leg;
    case_begin("tap tracking, the tree drifting later (1.36 taps), earlier (2.88) and back, the wraps, the hysteresis (T = 250)");
    bring_up(250, 1.0, 0, 4, 100);
    p0 = phi0;
    if (sel !== 3'd0) fail($sformatf("precondition: the nearer tap is %0d, not 0", sel));
    // later by 0.17 of a period (1.36 taps) over 300 edges: -1 steps only (0 -> 7 -> 6 ...)
    trk_start();
    for (int i = 1; i <= 300; i++) begin
      set_phi(p0 + 0.17 * real'(i) / 300.0);
      @(posedge clk_lg);
    end
    wait_edges(3 * (BLANK + TRK_CNT));
    n_leg = trk_n;
    $display("  later by 1.36 taps: %0d steps, sel %0d", trk_n, sel);
    trk_check("the tree later by 1.36 taps", n_leg, -1);
    if (n_leg < 1) fail("the tree later by 1.36 taps: no step");
    if (!in_trk_win()) fail($sformatf("after the tree later: x(sel) = %0.4f T outside the window", x_at(int'(sel))));
    // earlier by 0.36 of a period (2.88 taps) over 600 edges: +1 steps only
    p0 = phi0;
    trk_start();
    for (int i = 1; i <= 600; i++) begin
      set_phi(p0 - 0.36 * real'(i) / 600.0);
      @(posedge clk_lg);
    end
    wait_edges(3 * (BLANK + TRK_CNT));
    n_leg = trk_n;
    $display("  earlier by 2.88 taps: %0d steps, sel %0d", trk_n, sel);
    trk_check("the tree earlier by 2.88 taps", n_leg, 1);
    if (n_leg < 2) fail("the tree earlier by 2.88 taps: fewer than two steps");
    if (!in_trk_win()) fail($sformatf("after the tree earlier: x(sel) = %0.4f T outside the window", x_at(int'(sel))));
    // back by 0.19 of a period, to where it started
    p0 = phi0;
    trk_start();
    for (int i = 1; i <= 300; i++) begin
      set_phi(p0 + 0.19 * real'(i) / 300.0);
      @(posedge clk_lg);
    end
    wait_edges(3 * (BLANK + TRK_CNT));
    trk_check("the tree back", trk_n, -1);
    if (!in_trk_win()) fail($sformatf("after the tree back: x(sel) = %0.4f T outside the window", x_at(int'(sel))));
    if (sel !== 3'd0) fail($sformatf("the tree back where it was: sel = %0d, expected 0", sel));
    // Hysteresis: x(sel) just inside either edge of the window: no step for 100 edges.
    s_a = int'(sel);
    trk_start();
    set_phi(TH_LO + 0.004 - real'(s_a) / 8.0);
    wait_edges(100);
    set_phi(TH_HI - 0.004 - real'(s_a) / 8.0);
    wait_edges(100);
    trk_check("x just inside the window's edges", 0, 0);
    // Just below -T/16: one +1 step, onto a tap just below +T/16 (inside), none back.
    trk_start();
    set_phi(TH_LO - 0.004 - real'(s_a) / 8.0);
    wait_edges(150);
    trk_check("x just below -T/16", 1, 1);
    if (!in_trk_win()) fail("after the step from below -T/16: outside the window");
    // Just above +3T/32 (of the new tap): one -1 step, none back.
    trk_start();
    set_phi(TH_HI + 0.004 - real'(s_a + 1) / 8.0);
    wait_edges(150);
    trk_check("x just above +3T/32", 1, -1);
    if (!in_trk_win()) fail("after the step from above +3T/32: outside the window");
    trk_mon = 1'b0;
    case_end();
  endtask

  // A glitch of one sample on late during the tap search (issue 13 part 4) never moves the
  // chosen tap: for each phase given, one start-up per sample that the search reads, that
  // sample flipped; the tap is the nearer one (the specification's) in every run.
  task automatic tap_glitch_case(input int phi_i, input int run);
    int e_tap, nmax, n_bad, g_at;
    case_begin($sformatf("tap search: one late glitch on each sample it reads (T = 250, PHI0 index %0d, RUN %0d)", phi_i, run));
    setup_model(250, 1.0, 1.0, phi_i, run);
    tap_search_ref(0, 1'b0);
    nmax = ts_cycles;
    n_bad = 0;
    for (int g = -1; g < nmax + 2; g++) begin
      if (g > -1) setup_model(250, 1.0, 1.0, phi_i, run);
      exp_path(1'b0);
      release_rst();
      e_tap = base_cyc + ACQ_SETTLE;  // no scan at T = 250: S_TAP on edge ACQ_SETTLE
      g_at = e_tap + g;  // the edge that takes the flipped sample (seen on g_at + 1)
      while (cyc < g_at - 1) begin
        @(posedge clk_lg);
        #2;
      end
      @(negedge clk_lg);
      late_x = 1'b1;
      @(negedge clk_lg);
      late_x = 1'b0;
      wait_locked(60);
      wait_edges(2);
      if (tap_entry_obs != e_tap) fail($sformatf("precondition: S_TAP on edge %0d, expected %0d", tap_entry_obs - base_cyc, ACQ_SETTLE));
      if (locked !== 1'b1) fail($sformatf("glitch on the sample of entry %+0d: no lock", g));
      else if (int'(sel) != near_tap()) begin
        n_bad++;
        fail($sformatf("glitch on the sample of entry %+0d: tap %0d, the nearer tap %0d", g, sel, near_tap()));
      end
    end
    $display("  %0d glitch runs, %0d with another tap (search without a glitch: %0d edges, tap %0d)", nmax + 3, n_bad,
             nmax, near_tap());
    case_end();
  endtask

  // The acquisition goes on in S_LOCKED before locked has risen (rtl/README.md, "Park
  // scan"): a PROBE pick (T = 450), LOCK_CNT = 15 written on edge 3 so that locked waits
  // after the tap search, then a vc_lo of three samples in S_LOCKED with locked low: a +ACQ_STEP
  // step (PROBE + ACQ_STEP) and S_ACQ, not a drift step. (With the search on two agreeing samples
  // the start-up cases' +ACQ_STEP vc_lo comes before the search ends, so none reaches this path.)
  // The tap search starts on SRCH_IN in-window samples, so the in-window run is already
  // that long plus the search when S_LOCKED is reached: lag_w is forced for one sample
  // there, so that LOCK_CNT = 15 in-window samples are again needed before locked.
  task automatic acq_in_locked_case();
    int n, e_l;
    case_begin("acquisition in S_LOCKED before locked rose: a vc_lo after a PROBE pick steps +ACQ_STEP (T = 450, LOCK_CNT = 15)");
    setup_model(450, 1.0, 1.0, 5, 4);
    exp_path(1'b0);
    release_rst();
    while (cyc < base_cyc + 2) begin
      @(posedge clk_lg);
      #2;
    end
    wr(A_TLOCK, 8'(16 * LOSS_CNT + 15));  // taken on edge 3
    n = 0;
    while (int'(dut.state) != ST_LOCKED && n < 80) begin
      @(posedge clk_lg);
      #2;
      n++;
    end
    e_l = cyc;
    if (int'(dut.state) != ST_LOCKED) fail("precondition: S_LOCKED not reached");
    if (locked !== 1'b0) fail("precondition: locked already high in S_LOCKED (LOCK_CNT = 15)");
    if (int'(dut.code) != PROBE || dut.scanned !== 1'b1) fail($sformatf("precondition: L = %0d after the scan, expected PROBE", dut.code));
    force_lw = 1'b1;
    @(posedge clk_lg);
    #3;
    force_lw = 1'b0;
    if (locked === 1'b1) fail("precondition: locked rose in S_LOCKED before the window sample was forced");
    wait_edges(1);
    @(posedge clk_lg);
    glitch_lo = 1'b1;
    repeat (3) @(posedge clk_lg);
    glitch_lo = 1'b0;
    n = 0;
    while (int'(dut.code) == PROBE && n < 8) begin
      @(posedge clk_lg);
      #2;
      if (locked === 1'b1) fail("locked rose before the +ACQ_STEP");
      n++;
    end
    $display("  S_LOCKED on edge %0d with locked low; L = %0d, state %0d, %0d edges after the vc_lo", e_l - base_cyc,
             dut.code, dut.state, n);
    if (int'(dut.code) != PROBE + ACQ_STEP)
      fail($sformatf("L = %0d after the vc_lo in S_LOCKED before lock, expected PROBE + ACQ_STEP = %0d", dut.code,
                     PROBE + ACQ_STEP));
    else if (int'(dut.state) != ST_ACQ) fail($sformatf("state %0d after the +ACQ_STEP, expected S_ACQ", dut.state));
    wr(A_TLOCK, 8'(16 * LOSS_CNT + LOCK_CNT));
    case_end();
  endtask

  // The tap search's wait for the settled loop after a park scan, and its cap: a PROBE pick
  // (T = 450, as above) with lag_w held at 1 from the release of rst_n to the tap search's
  // entry (LOSS_CNT written to 15 on edge 3): no two in-window samples, so the search starts
  // SRCH_CAP edges after the settle count, which is done in S_ACQ on the edge after the
  // pick's release (rtl/README.md, "Tap search"); with lag_w released there, the search ends
  // and locked rises with win_ok. Then the same start-up with no flag held: the search
  // starts on the first edge after the release with SRCH_IN in-window samples (the
  // reference's count), not on the release.
  task automatic srch_cap_case();
    int n, e_rel, e_exp;
    case_begin("tap search after a scan: waits for SRCH_IN in-window samples, SRCH_CAP at most (T = 450)");
    setup_model(450, 1.0, 1.0, 5, 4);
    exp_path(1'b0);
    force_lw = 1'b1;
    release_rst();
    while (cyc < base_cyc + 2) begin
      @(posedge clk_lg);
      #2;
    end
    wr(A_TLOCK, 8'hF0 + 8'(LOCK_CNT));  // taken on edge 3
    n = 0;
    while (int'(dut.state) != ST_TAP && n < 80) begin
      @(posedge clk_lg);
      #2;
      n++;
    end
    #1;
    force_lw = 1'b0;
    e_rel = rel_edge_obs;
    $display("  lag_w held: the pick's release on edge %0d, S_TAP on edge %0d (expected %0d)", e_rel - base_cyc,
             tap_entry_obs - base_cyc, e_rel + 1 + SRCH_CAP - base_cyc);
    if (pick_obs != PROBE) fail($sformatf("precondition: the scan picked %0d, expected PROBE", pick_obs));
    if (tap_entry_obs != e_rel + 1 + SRCH_CAP)
      fail($sformatf("S_TAP on edge %0d with lag_w held, expected the release + 1 + SRCH_CAP = %0d", tap_entry_obs - base_cyc,
                     e_rel + 1 + SRCH_CAP - base_cyc));
    wait_locked(60);
    if (locked !== 1'b1) fail("no lock after the capped wait");
    wr(A_TLOCK, 8'(16 * LOSS_CNT + LOCK_CNT));
    // the same start-up, no flag held
    setup_model(450, 1.0, 1.0, 5, 4);
    exp_path(1'b0);
    release_rst();
    wait_locked(80);
    e_rel = rel_edge_obs;
    e_exp = srch_from(e_rel + 1);
    $display("  no flag held: the release on edge %0d, S_TAP on edge %0d (expected %0d)", e_rel - base_cyc,
             tap_entry_obs - base_cyc, e_exp - base_cyc);
    if (tap_entry_obs != e_exp) fail("S_TAP not on the first edge with SRCH_IN in-window samples after the release");
    if (tap_entry_obs < e_rel + 3) fail("S_TAP sooner than three edges after the release (the counts restart there)");
    // SCAN_SETTLE = 12 written on edge 3, before the scan: the loop has settled long before the
    // settle count is done, so the count sets the entry, SCAN_SETTLE - 1 edges after the
    // scan's entry E.
    setup_model(450, 1.0, 1.0, 5, 4);
    exp_path(1'b0);
    release_rst();
    while (cyc < base_cyc + 2) begin
      @(posedge clk_lg);
      #2;
    end
    wr(A_TSET, 8'hC0 + 8'(ACQ_SETTLE));
    wait_locked(80);
    e_exp = srch_from(scan_edge_obs + 12 - 1);
    $display("  SCAN_SETTLE = 12: the scan on edge %0d, S_TAP on edge %0d (expected %0d, E + 11)", scan_edge_obs - base_cyc,
             tap_entry_obs - base_cyc, e_exp - base_cyc);
    if (scan_edge_obs < base_cyc + 4) fail("precondition: the scan started before the TSET write acted");
    if (tap_entry_obs != e_exp || e_exp != scan_edge_obs + 11)
      fail("S_TAP not SCAN_SETTLE - 1 = 11 edges after the scan's entry on a settled loop");
    wr(A_TSET, 8'(16 * SCAN_SETTLE + ACQ_SETTLE));
    case_end();
  endtask

  task automatic parameters_case();
    case_begin("parameters: testbench localparams = instance defaults");
    if (dut.L_START != L_START || dut.ACQ_SETTLE != ACQ_SETTLE || dut.SCAN_SETTLE != SCAN_SETTLE ||
        dut.RST_CYCLES != RST_CYCLES ||
        dut.BLANK != BLANK || dut.DWELL != DWELL || dut.LIMIT != LIMIT || dut.LOCK_CNT != LOCK_CNT ||
        dut.LOSS_CNT != LOSS_CNT || dut.HARM_CNT != HARM_CNT || dut.RETRY != RETRY ||
        dut.FAR_STEPS != FAR_STEPS || dut.TRK_CNT != TRK_CNT || dut.SRCH_IN != SRCH_IN ||
        dut.SRCH_CAP != SRCH_CAP)
      fail("timing parameters differ from the instance");
    if (dut.PROBE != PROBE || dut.BAND_FAST != BAND_FAST || dut.BAND_LONG != BAND_LONG ||
        dut.PROBE_READS != PROBE_READS || dut.ACQ_STEP != ACQ_STEP)
      fail("scan parameters differ from the instance");
    case_end();
  endtask

  // ---------------------------------------------------------------------------
  initial begin
    int ts[6];
    real cs[3];
    string nm;
    ts = '{250, 300, 333, 400, 450, 500};
    cs = '{0.75, 1.0, 1.25};
    $display("dotap_ctrl testbench");
    repeat (3) @(posedge clk_lg);

    parameters_case();
    if ($test$plusargs("far_only")) begin
      // (development: the drift and far-drift cases alone)
      drift_fast();
      track_dis_case();
      far_up_case(0.80);
      far_down_case(L_START + FAR_STEPS);
      far_down_case(L_START + FAR_STEPS - 1);
      far_restart_case(0.80);
      $display("cases = %0d (failed %0d)", n_cases, cases_failed);
      $display("failures = %0d", failures);
      $finish;
    end

    // Start-up over the input range and three corners.
    for (int ic = 0; ic < 3; ic++) begin
      for (int it = 0; it < 6; it++) begin
        startup($sformatf("start-up T=%0d c=%0.2f", ts[it], cs[ic]), ts[it], cs[ic], 1.0,
                (5 * (6 * ic + it)) % 16, 4, 0);
      end
    end
    // Paths that the matrix does not show.
    startup("start-up BAND_FAST (narrow window w = 0.7)", 310, 1.0, 0.7, 3, 4, 0);
    startup("start-up lock between fast end and park, 2 x -1 (c = 1.31)", 250, 1.31, 1.0, 9, 4, 0);
    startup("start-up lock above the park, 7 x -1 (c = 1.36)", 250, 1.36, 1.0, 9, 4, 0);
    startup("start-up lock above the park, 10 x -1 (c = 1.42)", 252, 1.42, 1.0, 10, 4, 0);
    startup("start-up lock at vdd, 14 x -1 to L = 2 (c = 1.46)", 250, 1.46, 1.0, 13, 4, 0);
    startup("start-up at the probe boundary, T below D_park(PROBE): BAND_FAST", PB_LO, 1.0, 1.0, 7, 4, 5);
    startup("start-up at the probe boundary, T above D_park(PROBE): PROBE", PB_HI, 1.0, 1.0, 7, 4, 5);
    startup("start-up PROBE then +32 (c = 0.51)", 500, 0.51, 1.0, 14, 4, 0);
    startup("start-up slow limit: lol (c = 0.45)", 500, 0.45, 1.0, 1, 4, 0);
    startup("start-up comparator glitches ignored", 250, 1.0, 1.0, 6, 4, 2);
    three_sample_case();
    // The first-edge rule: T = 500 at c = 1.25 (D_park(PROBE) = 527 ps > T), vc_lo in the sample
    // of edge 3: the scan starts there, its probe reads lag = 1 twice and picks BAND_LONG; at
    // c = 1.0 (D_park(PROBE) = 422 ps < T) it picks PROBE.
    startup("start-up first-edge rule: vc_lo in edge 3's sample, BAND_LONG (T = 500, c = 1.25)", 500, 1.25,
            1.0, 11, 4, 7);
    startup("start-up first-edge rule: vc_lo in edge 3's sample, PROBE, the tap search on the release (T = 500, c = 1.0)",
            500, 1.0, 1.0, 11, 4, 7);
    // T = 440 (c = 1: D_park(PROBE) = 422 ps) with the park's time constant PARK_SLOW: the probe's
    // first sample (12 T after the park started) sees the line at about 470 ps, the second
    // (20 T) at the park: lag 1 then 0, PROBE picked on entry + 3.
    startup("start-up park settling: T within the park's settling of D_park(PROBE), lag 1 then 0, PROBE (T = 440)", 440,
            1.0, 1.0, 5, 4, 8);

    // Every tap phase, run 3..5, tap_rule 0 and 1.
    for (int run = 3; run <= 5; run++) begin
      for (int rule = 0; rule < 2; rule++) begin
        for (int i = 0; i < 16; i++) begin
          startup($sformatf("tap PHI0 index %0d run %0d tap_rule %0d", i, run, rule), 250, 1.0, 1.0, i, run,
                  rule);
        end
      end
    end
    for (int i = 0; i < 16; i++) tap_s0_case(i);

    drift_slow();
    drift_fast();
    drift_limit();
    track_dis_case();
    far_up_case(0.80);
    far_down_case(L_START + FAR_STEPS);
    far_down_case(L_START + FAR_STEPS - 1);
    far_clear_case();
    far_restart_case(0.80);
    registers_case();
    reg_reset_case();
    force_band_case();
    force_band_start_case();
    force_band_down_start_case();
    force_band_mid_walk_case();
    status_case();
    force_band_far_case();
    force_tap_case();
    force_tap_start_case();
    tap_rule_after_case();
    restart_case(0, 450, 1.0, 8);
    restart_case(1, 450, 1.0, 5);
    restart_case(2, 250, 1.0, 0);
    restart_case(2, 300, 1.0, 12);
    restart_case(3, 250, 1.0, 3);
    restart_case(4, 400, 1.0, 9);  // a BAND_FAST pick (S_REL follows only a band pick)
    restart_case(5, 250, 1.0, 10);

    // Lock detector, loss and re-acquisition, harmonic, lol.
    lock_rise_case();
    lock_fall_case();
    harmonic_case();
    hdet_start_case();
    step_case(500, 250);
    step_case(250, 500);
    retry_lol_case();
    both_flags_case();
    // Acquisition attempt 3 (appended, so that the cases before keep their seeds).
    startup("start-up vc_lo from 1.1 cycles after the release: no early scan, three samples, BAND_LONG (T = 500, c = 1.25)",
            500, 1.25, 1.0, 5, 4, 9);
    startup("start-up lag glitch on the probe's first read: reads disagree, PROBE from the third (T = 450, c = 1.0)",
            450, 1.0, 1.0, 5, 4, 10);
    startup("start-up lag glitch on the probe's first read: reads disagree, a band from the third (T = 500, c = 1.25)",
            500, 1.25, 1.0, 5, 4, 11);
    // Loss by share (appended): the review's pattern, every sample bad (seven out of the
    // window, three in it with hdet = 0) for 2000 cycles; shares above 1 / (SHARE_WT + 1) =
    // 1/4 (1/3, 2/7, 3/10 of mixed kinds) and at or below it (1/4, 1/5, 1/8).
    share_case("the review's pattern (7 out, 3 in with hdet = 0)", "1111111222", 2000, 1'b1,
               (4 * SHARE_DEPTH + SHARE_WT - 1) / SHARE_WT);
    share_case("share 1/3 (out)", "100", 600, 1'b1, 200);
    share_case("share 2/7 (out, hdet = 0)", "1002000", 600, 1'b1, 400);
    share_case("share 3/10 (hdet = 0)", "2002002000", 800, 1'b1, 500);
    share_case("share 1/4 (at the fraction)", "1000", 2000, 1'b0, 0);
    share_case("share 1/5 (below)", "20000", 2000, 1'b0, 0);
    share_case("share 1/8 (below, in runs of two)", "1100000000000000", 2000, 1'b0, 0);
    // The smaller findings (appended).
    force_tap_track_case();
    ctrl_pulse_case();
    // Issue 13 parts 3 and 4 (appended): tap tracking in lock, the tap search's glitches.
    tap_track_forced_case();
    tap_track_drift_case();
    for (int i = 0; i < 16; i += 3) tap_glitch_case(i, 4);
    tap_glitch_case(5, 3);
    tap_glitch_case(8, 5);
    acq_in_locked_case();
    srch_cap_case();

    // Lock-time table.
    $display("");
    $display("Lock time (rising edges of clk_lg from the release of rst_n, or of a restart, to locked;");
    $display("M: first edge with go (the scan's start condition), which starts the park scan; s0: the tap where");
    $display("the last search started; bound (header): no scan ACQ_SETTLE + TAP_MAX = 12; scan M + 2 + 1 +");
    $display("TAP_MAX = M + 10; after +ACQ_STEP steps u_last + SCAN_SETTLE + TAP_MAX");
    $display("= u_last + 11; forced rows: their own)");
    $display("  %-62s %5s %5s  %-52s %3s %2s %5s %5s %5s", "case", "T/ps", "c", "path", "M", "s0", "N", "exp",
             "bound");
    for (int i = 0; i < n_lt; i++)
      $display("  %-62s %5d %5.2f  %-52s %3d %2d %5d %5d %5d", lt_name[i], lt_t[i], lt_c[i], lt_path[i], lt_m[i],
               lt_s0[i], lt_n[i], lt_exp[i], lt_bound[i]);
    $display("");
    $display("park scans checked edge for edge to their end: %0d", n_scan_chk);
    if (n_scan_chk == 0) fail("no park scan was checked edge for edge: the scan monitor did not run");
    $display("pairing: %0d falls of delay within one band change with the detector armed; the largest is %0.3f of T - lead",
             n_falls, max_fall_frac);
    $display("reference lock detector: locked checked on %0d edges; %0d losses (%0d harmonic, %0d far drift), %0d lol by RETRY",
             n_locked_chk, tot_loss, tot_harm, tot_far, tot_retry);
    if (tot_far == 0) fail("the far-drift reference saw no far loss");
    if (n_locked_chk == 0 || tot_loss == 0) fail("the reference lock detector did not run or saw no loss");
    $display("cases = %0d (failed %0d)", n_cases, cases_failed);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "dotap_ctrl testbench failed");
    $finish;
  end

  // Watchdog: a hang fails.
  initial begin
    #(200_000_000);
    $display("watchdog: simulation did not end");
    $display("failures = %0d (+1 watchdog)", failures + 1);
    $fatal(1, "dotap_ctrl testbench hung");
  end

endmodule
