# near_skew_2g, attempt 2: the tap search on a settled loop

**Row.** near_skew_2g (signoff/dotap.toml, issue 13 part 3): the residual skew at 2.0 GHz at
most T/16 plus the skew decision's stated error, 31.25 + 2.25 = 33.5 ps, at every corner.
Before (the fresh-clone run of f0d3f7d, tree 200 ps): tt 27.66, ss_hot 39.13, ss_cold 13.31,
ff_hot 36.94, ff_cold 24.31 ps; lock 47.0, 55.0, 57.0, 61.0 and 72.0 ns.

**What was tried.** The tap search starts only on a settled loop (rtl/dotap_ctrl.sv;
rtl/README.md, "Tap search"). After a park scan, once the settle count is done (SCAN_SETTLE
- 1 edges from the scan's entry, SCAN_SETTLE after a +8 step), the search starts on the first
edge whose last SRCH_IN = 2 samples of the lock detector (the first synchroniser flop's
lag_w and lead_w, one a cycle) were all inside the lock window, SRCH_CAP = 12 edges later
at the latest. The lock detector's counts restart after the park, so the search starts three
edges after a pick's release at the earliest. SRCH_IN and SRCH_CAP are parameters (no
register field is free; docs/registers.md). Two versions were run:

- v1, the wait after every settle count, the start band's (ACQ_SETTLE, 4.0 GHz) included
  (controller of commit 781611d; copy /work/runs/E/rtl_v1);
- v2, the wait only after a park scan (commit 48865c3; copy /work/runs/E/rtl_v2), the
  committed rule. Without a scan v2 runs cycle for cycle as the controller before (the
  wait is gated by `scanned`), and at 2.0 GHz, where every start-up scans, the two differ
  only if the settle count ACQ_SETTLE ends before the scan starts: at tt and ff_hot the
  scan starts on edge 3 (the early rule), at ss_hot on edge 4 (three samples) in the runs
  below, so v1's 2.0 GHz runs there stand for v2; w2_ss_hot_2g repeats w1_ss_hot_2g to
  the last digit.

**Figures** (`signoff sim signoff/dotap.toml loop --corner C --at fin_ghz=F --at tree_ps=T
-j 1 --out /work/runs/E/NAME`; CPU the ngspice process's rusage, benches/cpu.sh; the machine
at a load of 6 to 14 on 8 cores; every run met lock_2g or lock_4g, 0.95 to 1.05 periods, and
the phase error rows, at most 8 ps):

| run (under /work/runs/E) | rule | corner, GHz, tree ps | skew_ps (signed) | before | sel, band | tlock_ns | before | delay_periods | spe_ps | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| w1_ss_hot_2g | v1 | ss_hot, 2.0, 200 | 22.81 (-22.81) | 39.13 | 0, 20 | 67.03 | 55.0 | 1.0007 | 0.37 | 515.6 |
| w1_ff_hot_2g | v1 | ff_hot, 2.0, 200 | 36.93 (+36.93) | 36.94 | 4, 36 | 85.02 | 61.0 | 1.0014 | 0.70 | 841.9 |
| w1_tt_2g | v1 | tt, 2.0, 200 | 27.66 (-27.66) | 27.66 | 2, 36 | 63.02 | 47.0 | 1.0045 | 2.25 | 638.0 |
| w1_ff_hot_4g400 | v1 | ff_hot, 4.0, 400 | 21.43 | 21.41 | 4, 4 | 34.52 | 28.52 (w2) | 1.0013 | 0.34 | 515.1 |
| w1_tt_4g200 | v1 | tt, 4.0, 200 | 1.92 | 1.92 | 6, 4 | 28.53 | 24.53 (w2) | 1.0083 | 2.08 | 419.9 |
| w2_ff_hot_4g400 | v2 | ff_hot, 4.0, 400 | 21.41 | 21.41 | 4, 4 | 28.52 | | 1.0013 | 0.33 | 470.2 |
| w2_tt_4g200 | v2 | tt, 4.0, 200 | 1.92 | 1.92 | 6, 4 | 24.53 | | 1.0084 | 2.09 | 390.1 |
| w2_ss_hot_2g | v2 | ss_hot, 2.0, 200 | 22.81 (-22.81) | 39.13 | 0, 20 | 67.03 | 55.0 | 1.0007 | 0.37 | 516.5 |
| w2_ss_cold_2g | v2 | ss_cold, 2.0, 200 | 13.31 (+13.31) | 13.31 | 1, 20 | 69.03 | 57.0 | 1.0064 | 3.22 | 573.6 |
| w2_ff_cold_2g | v2 | ff_cold, 2.0, 200 | 24.30 (+24.30) | 24.31 | 4, 36 | 84.02 | 72.0 | 1.0037 | 1.88 | 931.6 |

The "before" skews at 4.0 GHz are the design runs /work/runs/A/trk3_ff_hot_4g400 and
trk3_tt_4g (the controller before this attempt, the same circuits); the v2 runs at 4.0 GHz
give the controller before's own figures, since without a scan the two run alike. The
commands of w1_ss_hot_2g and w1_ff_hot_2g named no tree_ps and no -j: signoff also started
the 4.0 GHz rows' four tree points at fin_ghz = 2.0 in each (eight ngspice processes more);
they were ended by SIGTERM about two minutes after their start (their folders hold no
result) and no figure here is theirs.

**Where the skew comes from** (each run's loop.dat: the return edge x = t(fb_in) - t(clk_in)
with sel on each tap the search visited, read with /work/runs/E/ana/evt.py; the taps' own
edges p0..p8 with /work/runs/E/ana/cells.py):

- ss_hot, 2.0 GHz, code 20 (8q + 4: cells 0 to 3 in band 3, 4 to 7 in band 2). Before:
  the search ran from the band pick's release (31 ns after the release of rst_n) while
  vctrl slewed from the park, 0.478 to 0.337 V, and read late(0) = 0 at x = -38.5 and -37.2
  ps (theta_lo -32.5 ps at ss_hot, 2.0 GHz: run /work/runs/A/sk3_ss_hot), so it chose tap 1,
  +39.2 ps once settled (run /work/runs/A/trk_ss_hot_2g). Settled, tap 0 lies at -22.7 ps and
  tap 1 at +39.2 ps: the step between them is 61.9 ps, 0.99 T/8 (cell 0's own delay is
  67.8 ps; the mux paths of taps 0 and 1 take back most of its excess). So the 7.9 ps over
  T/16 of before were all the slew (the farther tap chosen), none the unequal step. With
  v1 the search started at about 51 ns (lead_w to 37 ns, lag_w 41 to 43 ns: the in-window
  samples of 45 and 49 ns), read late(0) = 1, late(7) = 0 and chose tap 0: 22.81 ps.
- ff_hot, 2.0 GHz, code 36 (cells 0 to 3 in band 5, 4 to 7 in band 4). The search, settled
  or not, chooses tap 4: tap 3 lies at -32.4 ps, below theta_lo = -30.5 ps (run
  /work/runs/A/sk3_ff_hot), so late(3) = 0, and tap 4 at +36.9 ps. The step from tap 3 to
  tap 4 is 69.3 ps, 1.11 T/8 (cell 3 in the slower band): of the 5.7 ps over T/16, none is
  the slew (the same tap and skew before, 36.94 ps) and the unequal step gives 6.8 ps
  (69.3 - 62.5); with equal taps tap 4 would lie at +30.1 ps. Tap 3, 32.4 ps early, would
  meet the row (inside 33.5), but the rule "the first tap with late = 1" cannot choose it:
  it lies 1.9 ps beyond the decision's threshold.
- tt, 2.0 GHz, code 36: tap 2 at -27.7 ps (tap 1 at -98.7 ps: a step of 71.0 ps, 1.14 T/8,
  cell 1 in the slower band), before and after: the same tap and skew, met.
- 4.0 GHz, no scan: the same taps and skews with and without the wait (v1 and v2).

**Cost in lock time.** The search's 4 to 10 edges now follow the loop's settling after the
park's release in place of overlapping it: at 2.0 GHz +12 ns at ss_hot (67.03 against 55.0),
ss_cold (69.03 against 57.0) and ff_cold (84.02 against 72.0), +16 ns at tt (63.02 against
47.0) and +24 ns at ff_hot (85.02 against 61.0), where the loop rings until 37 ns (lag_w and
lead_w) and the search then walks from tap 0 up to tap 4, two edges a tap. v1's wait at 4.0 GHz cost 6 ns at ff_hot, tree 400 ps, and 4 ns at tt with no
change of tap; v2 leaves 4.0 GHz as it was. acquisition_2g (50 ns at every corner, pending)
moves further off.

**Checks** (v2, commit 48865c3 and its documentation commit): `make tb` 204 cases, 0 failures
(log /work/runs/E/tb8.log; new: srch_cap_case, the testbench's reference of the search's
entry srch_from from its reference lock detector's in-window count); rtl/tb/elab_checks.sh
rejects SRCH_IN 0 and 16, SRCH_CAP -1 and 16; the deliberate test bugs m73_srch_no_wait,
m74_srch_no_cap, m75_srch_one_sample and m76_srch_wait_without_scan are each caught by the
testbench (logs /work/runs/E/m7*.log), and `bash tests/run_mutants.sh 2` catches all 73
(log /work/runs/E/mutants2.log, 10.6 min on two cores; m47, whose bug is now the rule,
retired; m57 rewritten on the new branch; m48 caught by srch_cap_case's SCAN_SETTLE = 12
part); Verilator --lint-only -Wall clean (the
controller and the cosim wrapper); Yosys read_slang, synth, check -assert: 0 problems, 2260
cells (log /work/runs/E/yosys2.log). The logic bench (its expectations of the search's
entry follow the rule: tests/logic/test_logic.py, tap_dues; timing_scan_settle expects the
due entries' shift), `python3 tests/logic/run.py --jobs 2` (run /work/runs/E/lb7, 850.2 CPU
s): 226 cases, 5 failures, the four of before (start_4g_s1.45, noise_acq_4g,
start_2g_s0.55_ff_cold, start_2g_s0.70_ff_cold) and noise_acq_2g (the harness's lock-count
monitor: locked rose on cycle 17 without 3 in-window samples before it; win_ok holds
through one glitched sample, the rule that noise_acq_4g shows, and the later search moved
the S_LOCKED entry onto such a sample; not traced sample by sample); 70 of 73 deliberate
test bugs caught, 0 errors; not caught there m01_tap_last_change (its catching case,
noise_acq_2g, now fails on the product and leaves the bench's mutant list),
m22_scan_settle_ignored (the +8 step's count, which the settled wait covers at the default
SCAN_SETTLE) and m76_srch_wait_without_scan (the model's 4.0 GHz loop is in the window by
ACQ_SETTLE, so the wait moves no edge there); the testbench catches all three.

**Where it stands.** Met at ss_hot (22.81 ps, from 39.13), and still at tt (27.66), ss_cold
(13.31) and ff_cold (24.30), each with the skew it had before (the same tap); ff_hot stays over (36.93 ps),
so the row stays missed at one corner: its excess is the
unequal tap step at code 36 (issue 14's equal taps), which a settled search does not
change, or a decision that picks the nearer of the two taps around theta_lo (tap 3 at
-32.4 ps). The lock time at 2.0 GHz grows by 12 to 24 ns at the corners run. Cheaper
variants not built: the search as before (overlapping the settling) followed, once settled,
by a short check from the tap it chose (the taps next to it, about 5 to 7 edges in place
of the walk from tap 0: at ff_hot about 65 ns, at ss_hot about 79 ns by the same edge
counts), or a search that starts from a tap predicted from the band and the tree.

**With the equal-path mux.** Merged with the tap multiplexer whose every tap has the same
path (cells/mux8.sp, the clock tree on a buffer of its own: "near_skew_4g, attempt 2"), which
moves every return edge by the change of the mux's path delay (61.34 against 63.51 ps at tt),
the row is met at every corner (design runs /work/runs/coord/s6/m1/l2_C, tree 200 ps, `-j 1`,
the machine at a load of about 4 to 9 on 8 cores):

| corner | skew ps | sel | band code | tlock ns | CPU s |
|---|---|---|---|---|---|
| tt | 28.78 | 2 | 36 | 63.02 | 627.1 |
| ss_hot | 27.15 | 0 | 20 | 67.03 | 491.6 |
| ss_cold | 15.72 | 1 | 20 | 69.03 | 575.0 |
| ff_hot | 29.92 | 3 | 36 | 77.02 | 812.8 |
| ff_cold | 21.84 | 4 | 36 | 84.02 | 925.1 |

At ff_hot the search now takes tap 3 (tap 4 before): the mux's change moved tap 3's return
edge inside theta_lo. The taps are still unequal at code 36 (cells 0 to 3 one band slower),
so a point whose return edge lands just past theta_lo before the longer step can still leave
up to theta_lo plus that step; the margins here are 3.6 ps (ff_hot) and 4.7 ps (tt). The row's
judgement at every corner is the fresh-clone run's.
