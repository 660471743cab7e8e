# logic_bench, attempt 2: monitors, issue 13's cases, a second parameter set

**What was tried.** Issue 13 ("Dotap is locked when it says so"), part 7: the logic bench
(`python3 tests/logic/run.py`, signoff bench `logic`) written to the specification and to
the register interface of the controller's loss by share (LSHARE at 0xF: [3:0] SHARE_WT,
reset 3; [7:4] SHARE_DEPTH, reset 8, bucket depth B = 4 * SHARE_DEPTH; LDET[7] share_seen;
a CTRL write with clr_lol or restart keeps CTRL[3:0]), not to the controller of main
(3a81730), which has neither: the cases that need the new controller fail on main's and
stay in.

1. Monitors on every case (tests/logic/test_logic.py, BenchSession), from the release on:
   - window: `locked` with every input edge of a cycle beyond the lock window (the model's
     D - T against win.tau_w_lag_ps and tau_w_lead_ps, the window as the flags see it, 0.5
     ps of slack) for more than ceil(B / SHARE_WT) cycles plus 3 of latency (and BLANK
     for each band step in the run; LOSS_CNT or HARM_CNT, the larger, while force_band is
     set) is a breach: a false lock is caught where it happens, not by a time-out;
   - state: `locked` implies STATE = S_LOCKED (the STATE register, read each cycle), and sel
     still while `locked` stays high (unless CTRL.force_tap, tap_rule or FTAP asks for
     another tap);
   - lol: `lol` falls only on the edge that takes a CTRL write with clr_lol, or with rst_n.
   Each breach fails its case with its cycle and time.
2. Cases (tests/logic/cases.py; 192 cases and the coverage check, 127 and the check before):
   - loss by share: locked at 4.0 GHz, then n falling-edge samples of the window flags
     forced to a repeated pattern (out of the window; in it with hdet = 0; good): the
     review's pattern (seven out, three in with hdet = 0), 7 out and 1 good, 1 in 3, 6 out
     and 15 good, 2 in 7 mixed (shares above 1/(SHARE_WT + 1)), 1 in 4 (at it), 1 in 5 and
     6 out and 25 good (below), and with LSHARE written (SHARE_WT 1, B 8: 2 in 3 and 1 in 2;
     SHARE_WT 15, B 60: 1 in 14; LSHARE = 0, clamped to SHARE_WT 1 and B 4; LOSS_CNT 15
     with the reset LSHARE, where the share fires first). Each checks that `locked` falls
     on the sample that the specification's rules make a loss (a reference of the rules in
     the bench, loss_ref: the bucket and the two run rules), within 2 cycles of latency,
     or holds, and LDET's loss_seen, share_seen (set by a loss by share only; cleared by a
     write of 1), harm_seen and LOSSN, then the relock;
   - loss and harmonic latency at LOSS_CNT's and HARM_CNT's least and greatest values (1
     and 15; the bucket made slow by LSHARE = 0xF1): every sample out of the window, or in
     it with hdet = 0;
   - lol after RETRY (1 and 3) failed acquisitions (every sample out of the window): RETRY
     re-acquisitions, then lol and LDET.lol_retry; lol holds 400 ns once the samples are
     clean with no re-acquisition; clr_lol clears it and lol_retry, and locked comes back;
   - drift ramps that step the band up (the lock point at the window's slow end, the line
     faster at the ramp's end: drift_lo_up_4g, 0 to 100 C in 20 us, and drift_lo_up_2g, in
     10 us, the edge reached at 80 % of the ramp);
   - far drift (the comparator's flags forced, never clear): up from code 4 and down from
     code 12 the FAR_STEPS-th step is a loss (three steps, then loss_seen, not harm_seen);
     down from L_START no loss (the walk ends at code 0 and lol at the limit); with two
     clear samples after each step's blanking, six tracking steps and no loss;
   - single-sample glitches: on lag at each of the park scan's samples E + 3/2, 5/2, 7/2 (2.0
     GHz, the probe faster and slower than the period), and on late at each rising-edge
     sample of a tap search (4.0 and 2.0 GHz): the pick must equal that of the run without
     the glitch, same seeds;
   - noise in lock: the loss rules' reference over the samples that the glitches make says
     whether locked must fall or hold (at a glitch rate of 0.15 a flag a third or more of the
     samples are bad, a loss by share); two cases at a rate of 0.05, where it holds;
   - CTRL[3:0] kept by writes with clr_lol or restart (ctrl_keep_low_bits);
   - the registers: LSHARE's reset value, read-back and clamps in cases of their own
     (reg_lshare_reset, reg_lshare_read_write; 0xF is no longer reserved), so that the other
     registers' cases still pass, and catch, on a controller without it.
3. A second parameter set, tests/cases/analog_ff_cold.json, written by model/measure.py
   (scope full) inside the ff_cold command bench environment by scripts/gen_analog_params.sh
   (the header and cells netlist of `signoff sim signoff/dotap.toml model --corner ff_cold`);
   the start-up and step cases (31) run on it too (names ending in _ff_cold).
4. A deliberate test bug whose patch does not apply, whose RTL does not build, or whose run
   crashes the bench is an error of the bench (a FAIL line, `mutant_errors = N`, exit 1),
   never a catch.
5. tests/logic/regmap.py and cases.py read the scan's codes from rtl/dotap_ctrl.sv's
   parameters through model/measure.py's scan_codes (no literals).

**Figures.** Measured on main's controller (3a81730, which has no loss by share, no LSHARE, one
sample a decision and CTRL[3:0] cleared by a restart), tt and ff_cold parameter sets:

- Side by side, started together, each `--jobs 1` (two cores in all): the bench of main
  (a copy of 3a81730's tree) 128 cases, logic.failures = 1 (start_4g_s1.45), 39 of 48
  deliberate test bugs caught, cpu_s = 1565.8, wall_s = 1805.0 (run
  /work/runs/lbench/sbs_old); this bench at 4bf195a 191 cases, logic.failures = 22, 38 of
  48 caught, mutant_errors = 0, cpu_s = 1729.7, wall_s = 1987.2 (run
  /work/runs/lbench/sbs_new): 163.9 CPU s more (10.5 %), within the toml's 60 minutes
  (twice 1729.7 s is 58 minutes). The product's cases alone (the sum of the cases' own
  process times): 105.9 s against 68.7 s, of which the 63 new cases 36.1 s (the two
  ramps that step up 22.4 s, the 31 ff_cold cases 4.2 s); the rest is the deliberate test
  bugs' runs. The three bugs no longer caught there (m14_fband_no_clamp,
  m32_acq_settle_clamp_removed, m33_retry_clamp_removed) were caught by reg_read_write,
  which failed on main's controller for LSHARE and so left the bugs' case list; LSHARE has
  its own cases since (1847e8f), and reg_read_write passes on main's
  controller again (run /work/runs/lbench/t1, out6.log). m40_far_guard_removed and
  m41_far_clear_ignored, not caught before, are caught now (far_down_at_lstart,
  far_clear_tracking).
- The ff_cold parameter set: scripts/gen_analog_params.sh ff_cold, run
  /work/runs/lbench/params_ff_cold (its measurement 996.5 CPU s; the lock window there is
  -9 to +11 ps, tau_w_lead_ps and tau_w_lag_ps, against -15 to +17 ps at tt).
- `python3 tests/logic/run.py --jobs 2` at 1847e8f (run /work/runs/lbench/final_j2, alone):
  193 cases (192 and the coverage check), logic.failures = 22, 41 of 48 deliberate test
  bugs caught (not caught: m22, m42, m43, m44, m46, m47, m48), mutant_errors = 0, cpu_s =
  1566.8, wall_s = 881.5 (the CPU of a run alone is not comparable with the side-by-side
  pair: the machine's load moves it by up to 1.6 times); at aa09d46 (the noise cases'
  reference as it stands), `--jobs 2 --no-mutants`: the same 22 failing cases, cpu_s =
  97.3 (run /work/runs/lbench/head_nomut).

- A slow corner, as a check outside the bench: the 31 start-up and step cases at tt's
  names on an ss_hot parameter set written the same way (scripts/gen_analog_params.sh
  ss_hot, run /work/runs/lbench/params_ss_hot, 928.4 CPU s; the file is kept in that run
  folder, not in tests/cases): 2 failing, start_4g_s1.30 and start_4g_s1.45 (lol at code
  0, no lock: a line 1.30 and 1.45 times the slowest corner's table at 4.0 GHz, the class
  of start_4g_s1.45 at tt), no monitor breach; the lock window there is -23 to +25 ps,
  wider than the model rows' +-15 ps (issue 13's finding) (run
  /work/runs/lbench/ss_hot_startstep, 6.6 CPU s).

Failing cases on main's controller (run /work/runs/lbench/sbs_new), by cause:

- need the controller of issue 13 (loss by share, LSHARE, share_seen, two agreeing samples,
  CTRL[3:0] kept): reg_reset_values and reg_read_write (LSHARE; since then
  reg_lshare_reset and reg_lshare_read_write), the nine share cases whose pattern is a
  loss by share (share_review_7out_3harm: locked still high 206 samples after the loss
  due on sample 11; share_clamp0_b4 and share_first_loss_cnt15 fell by LOSS_CNT on sample
  9 and 16 where the share is due on 4 and 11), noise_locked_4g and noise_locked_2g (a
  glitch rate of 0.15 a flag makes 40.4 and 35.5 % of the samples bad: a loss by share due
  on the 48th and 72nd sample; main's controller holds), glitch_lag_scan_2g_slow (a
  glitch at E + 3/2 or E + 5/2 picks code 36 for 20), glitch_late_tap_4g and
  glitch_late_tap_2g (four of seven and four of eight single glitches of late move the
  tap), ctrl_keep_low_bits;
- step_2_to_4_ph0.00_ff_cold: the window monitor: after the 2.0 to 4.0 GHz step at ff_cold
  the line wanders between 441 and 574 ps (1.8 to 2.3 periods) with lag_w, lead_w and
  in-window samples with hdet = 0 in turn, so that no run rule fires, and locked stays
  high for 15 cycles and more (at most 14: ceil(32 / 3) and 3 of latency) from 184.4 ns:
  the review's finding at ff_cold, which loss by share ends;
- start_2g_s0.55_ff_cold and start_2g_s0.70_ff_cold (lol at code 56, no lock): the case's
  line 0.55 and 0.70 times the ff_cold table at 100 C; band 56 at the window's slow end
  is 397.4 and 505.7 ps there, below and 1 % above the 500 ps period, a line faster than
  any corner's (the scales were chosen about tt's line); lol with locked = 0 is the right
  outcome, and the cases ask for a lock;
- start_2g_s1.15_ff_cold: the skew after the tap search, 60.9 ps, lies beyond the tap
  rule's interval (theta -13 ps plus the widest cell, 67.1 ps, plus 3 ps: at most 57.1 ps):
  the tap is one too late at 2.0 GHz on the ff_cold set (the tap chosen once, below 4.0
  GHz with the fixed threshold: issue 13, part 3); not traced further here;
- start_4g_s1.45 as before (attempt 1).

**A first look at the controller with loss by share.** The bench at b52abce on a copy of
the working tree of branch w-ctrl3's rtl/ (uncommitted, as it stood at 08:53 UTC on
2026-12-21, rtl/dotap_ctrl.sv md5 860b78c4; runs /work/runs/lbench/x_ctrl3, out4.log and out5.log, `--no-mutants`): the 17
share and latency cases, retry_lol_1 and _3, the four far-drift cases, ctrl_keep_low_bits,
reg_lshare_reset, reg_lshare_read_write and the other register cases pass, and the loss
rules' reference of the noise cases agrees with that controller's bucket (noise_locked_4g:
due on sample 48, locked fell on 48). That controller reads the lock detector's samples
from the first synchroniser flop (the falling edge's, half a cycle old): a loss acts one
edge earlier than on main's (loss_latency_cnt1: the fall on the first sample's edge, on
the second on main's), which the cases allow. What failed there: the Session monitor
"release after a scan without a detector reset" in most cases with a park scan,
glitch_lag_scan_2g_slow (picks 20 where the scan checks expect 12 for its entry edge: the
first-edge rule of regmap.FIRST_EDGE may need that controller's own edge), and
glitch_late_tap_4g (a glitch at the search's edges +3 and +4 still moves the tap). The
whole bench (192 cases and the deliberate test bugs) was not run there.

**Where it stands.** The bench is written to the interface of the controller that issue 13 builds
(its other branch): with that controller the cases of the first kind should pass and
step_2_to_4_ph0.00_ff_cold with them; the coordinator merges both and reruns. New
deliberate test bugs for the new rules belong in tests/mutants (not this attempt's files):
a bad sample adding 1 in place of SHARE_WT, B = SHARE_DEPTH in place of 4 * SHARE_DEPTH, a
good sample not taking 1, in-window hdet = 0 samples not counted bad, the bucket counting
while blanked or not cleared on entering S_LOCKED, share_seen not set or not cleared by a
write of 1, LSHARE's clamps removed, the scan's and the tap search's second sample
ignored, a restart clearing CTRL[3:0]: the share, glitch, register and ctrl_keep cases
are aimed at them. The ff_cold start-ups at 0.55 and 0.70 and the 2.0 GHz skew at 1.15
remain failing cases.
