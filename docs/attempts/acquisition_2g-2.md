# acquisition_2g, attempt 2: the tap search on the release after a PROBE pick, BAND_LONG after a first-edge scan

This is the second attempt at the pending row acquisition_2g (issue 12, part 1's first
lever: a 2.0 GHz acquisition of at most 50 ns from the release at every corner). The
first is the record "signoff_time, attempt 7" (docs/attempts), whose controller (a work
branch, commit 66839be) was not merged; this attempt starts from that controller, brought
over file for file (rtl/, tests/mutants/, tests/logic/, tests/run_mutants.sh,
docs/registers.md: none of them changed on main since its base).

**Outcome.** Goal not reached at every corner: lock at 2.0 GHz, tree 200 ps, 47.0 ns at tt, 48.0 at
ff_cold, 51.0 at ss_hot, 53.0 at ff_hot and 65.0 at ss_cold (main: 79 to 89 ns), with every
loop row met; at 4.0 GHz 22.5 ns (tt) and 20.5 ns (ss_hot), inside main's 18.5 to 23.5.
The controller is committed since it is faster than main at every corner run and its
testbenches pass (below).

## What was tried

Starting point (attempt 7, as committed there): the one-probe park scan (the scan starts
on vc_lo in the sample of the logic's first edge after rst_n, in a sample with lead_w,
or in three samples; the park with L unchanged on the entry edge E, L = PROBE (36) on
E + 1, the probe's lag read on E + 2 and, when 1, again on E + 3; BAND_FAST (12) on
lag = 1; S_REL, then the release), the tap search SCAN_SETTLE edges after E and one edge
after the release at the earliest, LOCK_CNT 3 (4 on main).

Changes of this attempt (rtl/dotap_ctrl.sv; rtl/README.md, "Sequence", "Park scan",
"Timing"; docs/registers.md, TSET):

1. After a PROBE pick the tap search starts on the release edge itself (S_REL goes to
   S_TAP): the band has been PROBE since E + 1, so the search's first sample is of the
   band the loop runs in. After a BAND_FAST or BAND_LONG pick it starts one edge after
   the release, as before (its first sample must come after the band change: the logic
   bench's harmonic_3g in attempt 7). SCAN_SETTLE's count from the entry moved by one
   (the tap search waits SCAN_SETTLE - 1 edges from E at the earliest), so that the
   logic bench's timing_scan_settle still sees its 11 edges with SCAN_SETTLE = 15.
2. BAND_LONG = 20: a scan entered on the logic's first edge after rst_n picks code 20 in
   place of BAND_FAST (12) on lag = 1. From the line bench (`signoff sim
   signoff/dotap.toml line --corner C`, runs /work/runs/ctrl2/line_ss_hot, line_ss_cold,
   line_tt; 85 CPU s at ss_hot): D_park(36) is 422 ps at tt (PROBE at 2.0 GHz), 558 ps at
   ss_cold and 603 ps at ss_hot (lag = 1). Code 12 holds 500 ps at 0.45 vdd at ss_cold and
   0.42 vdd at ss_hot, next to the window's slow end (0.40 vdd; at ss_hot in attempt 7 a
   +8 step followed); code 16 at 0.50 and 0.49 vdd; code 20 at 0.54 and 0.55 vdd, the
   middle of the window. Code 20 cannot be BAND_FAST itself: after a spurious vc_lo at
   4.0 GHz (the testbench's three-sample case, T = 252 ps, entered on edge 6) it is slower
   than the period even at vdd in the tt tables (272.8 ps), and code 16 locks there above
   the park (274.1 ps at the park: the testbench's park bound failed, then a far-drift
   loss). A first-edge entry needs vctrl below the window's slow end within about 1.5
   cycles of the release, which the loop makes at 2.0 GHz, not at 4.0 GHz at the corners
   (rtl/README.md, "Park scan").
3. Tried and dropped: the probe read once after a first-edge entry (the pick on E + 2,
   one edge less on the BAND_LONG path). In the logic bench (`python3 tests/logic/run.py
   --jobs 1 --no-mutants`, run /work/runs/ctrl2/logic1.log) start_4g_s0.55 (4.0 GHz, 0.55
   times the tt line) entered on the first edge and its single read, 3 ns after the park
   started, picked 20 where the parked delays give 36 (it locked, in 25.8 ns, but the
   pick check failed); the two transistor runs started with it (ss_hot, ss_cold) were
   stopped after a few minutes and are not reported.

Testbench (rtl/tb/tb_dotap_ctrl.sv): BAND_LONG in its reference (the scan monitor and
the expected pick after an entry on edge 3), the tap search's start after PROBE on the
release and SCAN_SETTLE - 1 from the entry, the reference's S_REL edge from the probe's
first lag sample; three new start-up cases: vc_lo in edge 3's sample without lead_w (a
pulse sampled once at 1.5) at T = 500, c = 1.25 (BAND_LONG) and c = 1.0 (PROBE, the tap
search on the release), and the park settling: T = 440 ps at c = 1.0 with the park's time
constant 2.5 ns in place of 300 ps, so that the probe's first sample (12 T after the park
started) sees about 470 ps and the second (20 T) the park, 422 ps: lag 1 then 0, PROBE on
E + 3. These are the cases that attempt 7 lacked for m42_first_edge_rule_removed and
m03_probe_pipe (a period within the park's settling of D_park(PROBE); a vc_lo in the first
edge's sample without lead_w).

## Transistor runs

`make rtl` (controller 86cbbc0; the later commits change its comments only), then `signoff
sim signoff/dotap.toml loop --corner C --at fin_ghz=F --at tree_ps=200 -j 1 --out
/work/runs/ctrl2/NAME`, three at a time (2.0 GHz: tt, ss_hot, ss_cold together, then
ff_hot and ff_cold; 4.0 GHz: tt and ss_hot), on a machine at a load of 7 to 9 on 8 cores
(other sessions' runs). CPU is the ngspice process's rusage (benches/cpu.sh). Before:
README.md's tables (main, the fresh-clone run of a44f9ff on the slower machine).

| run (folder under /work/runs/ctrl2) | corner, GHz | tlock_ns (before) | cpu_s (before) | delay_periods | spe_ps | skew_ps | band_code | sel |
|---|---|---|---|---|---|---|---|---|
| l2_tt | tt, 2.0 | 47.024 (87.0) | 914.1 (1726.6) | 1.00277 | 1.388 | 35.758 | 36 | 3 |
| l2_ss_hot | ss_hot, 2.0 | 51.027 (79.0) | 739.5 (1152.9) | 1.00081 | 0.406 | 39.582 | 20 | 1 |
| l2_ss_cold | ss_cold, 2.0 | 65.028 (81.0) | 905.7 (1314.5) | 1.00558 | 2.788 | 20.604 | 12 | 1 |
| l2_ff_hot | ff_hot, 2.0 | 53.022 (89.0) | 1267.2 (1890.2) | 1.00012 | 0.060 | 37.071 | 36 | 4 |
| l2_ff_cold | ff_cold, 2.0 | 48.022 (88.0) | 1343.1 (2014.3) | 1.00254 | 1.270 | 24.893 | 36 | 4 |
| l4_tt | tt, 4.0 | 22.525 (18.5 to 22.5) | 777.7 (669.3 to 898.3) | 1.00700 | 1.749 | 1.456 | 4 | 6 |
| l4_ss_hot | ss_hot, 4.0 | 20.527 (20.5 to 22.5) | 729.9 (632.4 to 890.6) | 1.00052 | 0.129 | 11.999 | 3 | 2 |

The "before" figures are README.md's (main; at 4.0 GHz the range over the four trees, this
run at tree 200 ps only), measured on another machine and load: they are not a side-by-side
comparison. Side by side at tt, 2.0 GHz, tree 200 ps (started together, 5 s apart, on the
same loaded machine; main's controller built from b3bf83a's rtl/ into the same deck): main
(run /work/runs/ctrl2/sbs_old_tt) 87.025 ns, 1643.6 CPU s, band 32, sel 3, skew 18.94 ps,
spe 0.601 ps (README.md's tt figures to the last digit); this controller (sbs_new_tt)
47.024 ns, 1113.2 CPU s, every figure equal to l2_tt's: 0.68 of main's CPU. l2_tt's 914.1
CPU s against sbs_new_tt's 1113.2 for one and the same run is the machine's load.

Every loop row is met in these runs (lock_2g 0.95 to 1.05 periods, phase_error_2g at most
8 ps; 4.0 GHz: lock_4g, phase_error_4g, skew_4g at most 30 ps); skew_2g has no limit (a
tap is 62.5 ps at 2.0 GHz).

Where the lock time goes (from each run's loop.dat: rst_n, vc_lo, lead_w, pd_rst, the band
bits, sel and locked):

- tt (47.0 ns): vc_lo 2.5 ns after the release, in edge 3's sample (taken at 5.0 ns); scan
  on edge 3 (11.0 ns), PROBE, S_REL on edge 5, the release and the tap search on edge 6
  (23.0 ns), sel 1, 2, 3, 4, 3, locked on edge 12 (47.0 ns).
- ss_hot (51.0 ns): vc_lo at 4.2 ns, in edge 3's sample (taken at 5.0 ns): scan on edge 3,
  lag 1 twice, BAND_LONG (20) on edge 6 (23.0 ns), the release on 7, the tap search on 8,
  locked on edge 13. The two reads and the later tap search of the BAND_LONG path cost
  the 4 ns over 50.
- ss_cold (65.0 ns): the divider's phase puts edge 3's sample at 3.0 ns and vc_lo comes at
  4.8 ns; lead_w (from the release on) fell at 6.65 ns, before the next sample (7.0 ns):
  neither the first-edge nor the lead_w rule fires, and the three-sample rule starts the
  scan on edge 6 (21.0 ns). Lag 1 twice: BAND_FAST (12) on edge 9 (33.0 ns), 500 ps at
  0.43 vdd (vctrl 0.287 V), no +8 step; locked on edge 17.
- ff_hot (53.0 ns): scan on edge 3, PROBE, the tap search on the release (edge 6, 21.0
  ns), sel 7, 6, 5, 4 by 37.0 ns; locked waits for win_ok: the loop rings after the
  release from the park (vctrl 0.318 V at 24 ns, 0.483 at 28, 0.410 at 32) and lag_w is
  last set until 35.1 ns; LOCK_CNT = 3 samples then put the lock on edge 14. A vc_lo pulse
  of 3.6 ns (23.4 to 27.0 ns) in that undershoot was not sampled twice (no +8 step).
- ff_cold (48.0 ns): as ff_hot (the release on edge 6, 20.0 ns; the divider's phase puts
  its edges 1 ns earlier), locked on edge 13.

## Checks

- `make tb` (rtl/tb/tb_dotap_ctrl.sv): 180 cases, 0 failures (log /work/runs/ctrl2/tb7.log).
- `bash tests/run_mutants.sh 1` (48 patches, every one applies; nine of them regenerated or
  new on this controller with their bugs kept: m02, m03, m18, m20, m44, m45 regenerated,
  m46 to m48 new): 47 of 48 caught on the testbench of 350fd73 (log
  /work/runs/ctrl2/mutants1.log), m42 not: its first-edge case had lead_w in edge 3's
  sample, so the lead_w rule started the same scan. The testbench now holds lead_w at 0
  through that sample; on it m42 (11 failures), m43 (56) and m03_probe_pipe (2, in the
  park-settling case) were run again and caught. The other 45 were not rerun on the last
  testbench (its change touches the first-edge case only).
- Logic bench (`python3 tests/logic/run.py --jobs 1 --no-mutants`, log
  /work/runs/ctrl2/logic2.log): 128 cases, 1 failing (start_4g_s1.45, as on main); every
  start-up of the frequency cases locks. Its 2.0 GHz start-ups (the model, their own
  release phases and temperatures): 48.6 ns at scale 0.70, 45.6 at 0.85, 50.6 at 1.00,
  56.9 at 1.15 (PROBE), 54.8 at 1.30 and 59.6 at 1.45 (BAND_LONG), 104.3 at 0.55 (PROBE,
  then two +8 steps); attempt 7 had 48.6, 49.6, 54.6, 60.9, 54.8, 59.6, 100.3. The whole bench
  with its mutant part (`python3 tests/logic/run.py --jobs 2`, log
  /work/runs/ctrl2/logic4.log, 1604.0 CPU s): the same 128 cases and 1 failure; 39 of 48
  deliberate test bugs caught (main: 39 of 41). Not caught there: m40 and m41 (as on
  main), m22_scan_settle_ignored (since attempt 7 its patch changes the +8 step's count,
  which no logic case times: timing_scan_settle has no +8 step), and the seven timing
  and start-rule bugs m42 to m44 and m46 to m48, which change a lock by an edge or a band
  pick without a failing figure in the closed-loop model; the testbench catches all nine.
- Verilator `--lint-only -Wall` (dotap_ctrl; dotap_ctrl_cosim with it): clean. Yosys
  (`read_slang; synth -top dotap_ctrl; check -assert; stat`): 0 problems, 1620 cells
  (1585 in attempt 7), no latch.

## Where it stands

- Reached: tt (47.0 ns) and ff_cold (48.0 ns). Not reached: ss_hot (51.0 ns: the two
  reads of a lag = 1 and the tap search one edge after the release cost two edges over
  the PROBE path; a single read failed the logic bench at 4.0 GHz, above), ff_hot (53.0 ns:
  locked waits for win_ok while the loop rings after the release from the park; an
  analog matter, or a LOCK_CNT of 2, which moves the 4.0 GHz path), ss_cold (65.0 ns: the
  scan waits for three samples because vc_lo comes after edge 3's sample and lead_w has
  fallen before the next: a start rule that catches it without starting spurious scans at
  4.0 GHz, or a faster comparator at cold, would give about 50 ns there).
- At ff_hot the PROBE band holds 500 ps at 0.43 vdd and a vc_lo pulse of 3.6 ns came in the
  undershoot after the release (sampled once, no +8 step): little margin against a +8 step.
- The README's loop tables (main's figures) and signoff/pending's acquisition_2g entry are
  not this branch's files; they would take the figures above.
