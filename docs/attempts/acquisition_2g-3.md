# acquisition_2g, attempt 3: a start rule that no 4.0 GHz start-up meets, decisions on two agreeing samples, a shorter path to lock

This is the third attempt at the pending row acquisition_2g (issue 12, part 1's first
lever: a 2.0 GHz acquisition of at most 50 ns from the release at every corner). Attempt 1
is the record "signoff_time, attempt 7" (docs/attempts/signoff_time-7.md) and attempt 2 is
"acquisition_2g, attempt 2" (docs/attempts/acquisition_2g-2.md). This attempt combines the
lever with issue 13's part 4 (the scan's `lag` and the tap search's `late` decided on two
agreeing samples) and with a start rule for the park scan that cannot start a scan at
4.0 GHz; the controller also carries issue 13's parts 1 (loss by share) and 5 (the smaller
findings), recorded in rtl/README.md and docs/registers.md.

**Outcome.** Goal not reached at every corner. The committed controller (the start rule,
the scan's two agreeing lag reads, `late` and the lock detector one synchroniser flop
sooner, the acquisition going on in S_LOCKED until locked rises; with the loss by share and
the smaller findings of issue 13) locks at 2.0 GHz, tree 200 ps, in 49.0 ns at ss_cold (main
65.0), 51.0 ns at ss_hot (main 51.0) and 49.0 ns at ff_hot (main 53.0), runs a3_2g_C of
its acquisition logic, 43.0 ns at tt (main 47.0, run v_2g_tt), and at 4.0 GHz in 20.5 ns at tt
(main 22.5) and 16.5 ns at ss_hot (main 20.5), every 4.0 GHz row met on the same taps (runs
v_4g_tt, v_4g_ss_hot); ff_cold was not run at either frequency. No corner run is slower than main's; ss_hot stays at
51.0 ns, 1 ns over the goal. The start rule cannot start a scan at 4.0 GHz (margins below).
Issue 13's part 4 for `late` (the tap search's decisions on two agreeing samples) was built,
run and not taken: 57.0 ns at ff_hot (run f_2g_ff_hot), 4 ns over main. Its half-cycle
S_REL was not taken either (59.0 ns at ss_hot, 53.0 at ss_cold, runs f_2g_C).

## What stood in the way (attempt 2, runs /work/runs/ctrl2/l2_C)

- ss_cold (65.0 ns): vc_lo came 1.8 ns after edge 3's sample and lead_w fell before the
  next, so the scan waited for three samples (edge 6) and picked code 12.
- ss_hot (51.0 ns): two reads of lag = 1 and the tap search one edge after the release.
- ff_hot (53.0 ns): locked waited for LOCK_CNT in-window samples while the loop rang after
  the park's release.
- The first-edge rule (vc_lo in the sample of edge 3, taken 0.5 to 1.5 cycles after the
  release) and the lead_w rule (vc_lo with lead_w in one sample) are frequency-blind: at
  4.0 GHz the fast corners' undershoot has vc_lo from 2.94 ns (ff_cold) and 3.08 ns (ff_hot)
  after the release (1.47 and 1.54 cycles of clk_lg), and vc_lo with lead_w from 3.08 to
  3.34 ns at ff_hot (runs /work/runs/loop/N4_ff_cold, N4_ff_hot; tt, ss_hot and ss_cold have
  no vc_lo at 4.0 GHz, runs N4_tt, N4_ss_hot, N4_ss_cold).

## What was tried (rtl/dotap_ctrl.sv; rtl/README.md, "Park scan", "Tap search", "Lock detector", "Timing")

1. **Start rule.** The scan starts on the logic's first edge when vc_lo (and not vc_hi) is
   in one of the first two real samples after the release (the first falling-edge and the
   first rising-edge sample, both within one cycle: at most 2 ns at 4.0 GHz, 0.94 ns before
   the earliest undershoot), or on three successive falling-edge samples (two cycles, 4 ns
   at 4.0 GHz against an undershoot of at most 2.75 ns), the newest taken half a cycle
   before the edge (one edge sooner than the second flop's). The first-edge and lead_w
   rules are gone. BAND_LONG follows vc_lo within 1.5 cycles of the release (the first three
   real samples) in the first acquisition.
   Found on the way: in the first two cycles no rule on the logic's own clock separates
   ss_cold at 2.0 GHz (vc_lo at 1.2 cycles, lead_w until 1.66) from the fast corners at
   4.0 GHz (vc_lo at 1.47 and 1.54, lead_w until 1.42 and 1.67): the loop's start scales
   with the period. hdet, which reads 0 at the park at 2.0 GHz and 1 at 4.0 GHz, was looked
   at as a frequency sign and dropped: at 4.0 GHz and the fast corners p4's falling edge
   sits within 4 to 16 ps of clk_in's rise at the park and in the first nanosecond after
   the release (runs N4_ff_cold, N4_ff_hot, read with /work/runs/ctrl3/hdm.py), so it can
   read either way there. ss_hot and ss_cold therefore start their scan by three samples,
   on edge 4 or 5.
2. **The scan's lag on two agreeing reads** (issue 13, part 4): one read a cycle from
   E + 2, the pick on the first read that agrees with the one before (E + 3 at the
   earliest), BAND_FAST after PROBE_READS (4) reads without agreement. A PROBE pick now
   releases the loop on its own edge with no detector reset (the detector ran paired
   through the park; the probe is a rise in delay), so the PROBE path keeps its edge count
   (S_REL on E + 2 and the release on E + 3 before; the release on E + 3 now).
3. **`late` through one synchroniser flop** (a full cycle to resolve; the sample at n - 1
   reflects the select set at n - 2, one edge fresher), and the tap search's decisions on
   two agreeing samples: the direction on s0's two samples (the second one comes for free,
   taken while sel still stood on s0), the change on the next tap's sample (the runs of
   late are three taps long at least); a disagreement starts the search again from where
   sel stands. The search takes 4 to 7 edges (5 to 7 before).
4. **The lock detector on the first synchroniser flop** (the sample half a cycle old, one
   edge sooner than the second flop's): locked comes an edge sooner where win_ok waits for
   the loop's ringing (ff_hot, ff_cold).
5. Until locked has risen, a vc_lo in S_LOCKED continues the acquisition as in S_ACQ (the
   search can now end before the vc_lo of a PROBE band too fast comes: failure note
   "The tap search ended before the vc_lo that asks for a +8 step").
6. Tried and dropped: S_REL of half a cycle at the outputs (the park and the detector
   released on the falling edge after a band pick, by a falling-edge flop masking cp_rst
   and pd_rst). At ss_cold and ss_hot it moved the loop's ringing 2 ns earlier against the
   fixed sampling grid: at ss_cold a lag_w excursion (38.66 to 40.20 ns) then covered the
   39.02 ns sample (53.0 ns, one sample more for win_ok), and at ss_hot late for tap 0 rose
   10 ps before the 35.02 ns sample, so s0's two samples disagreed, the search started
   again and locked on tap 0 at 59.0 ns (runs /work/runs/ctrl3/f_2g_ss_cold, f_2g_ss_hot).
   It also needed a flop of its own so that a restart on the edge that ends S_REL parks at
   once (the testbench's "restart from S_REL" failed without it).

## Transistor runs

`make rtl`, then `signoff sim signoff/dotap.toml loop --corner C --at fin_ghz=F --at
tree_ps=200 -j 1 --out /work/runs/ctrl3/NAME`, three at a time, on a machine at a load of 9
to 12.6 on 8 cores (other sessions' runs and this session's mutation run): CPU is the
ngspice process's rusage (benches/cpu.sh) and moves with that load; the "before" figures
are attempt 2's runs (main's controller, /work/runs/ctrl2/l2_C and l4_C, at a load of 7 to
9): not side by side. Every loop row met in every run below (lock_2g 0.95 to 1.05 periods,
phase_error_2g at most 8 ps; at 4.0 GHz lock_4g, phase_error_4g, skew_4g at most 30 ps and
its stretch 22 ps); the skew_4g rows that signoff prints for the 2.0 GHz runs do not apply
there (skew_2g has no limit).

| run (under /work/runs/ctrl3) | controller | corner, GHz | tlock_ns (main) | cpu_s (main) | delay_periods | spe_ps | skew_ps | band_code | sel |
|---|---|---|---|---|---|---|---|---|---|
| a3_2g_ss_cold | a3 | ss_cold, 2.0 | 49.028 (65.028) | 1083.7 (905.7) | 1.0054 | 2.695 | 14.18 | 20 | 1 |
| a3_2g_ss_hot | a3 | ss_hot, 2.0 | 51.028 (51.026) | 1035.0 (739.5) | 1.0009 | 0.436 | 39.59 | 20 | 1 |
| a3_2g_ff_hot | a3 | ff_hot, 2.0 | 49.022 (53.022) | 1456.9 (1267.2) | 1.0001 | 0.050 | 37.05 | 36 | 4 |
| f_2g_ss_cold | f | ss_cold, 2.0 | 53.028 | 1080.4 | 1.0051 | 2.546 | 14.14 | 20 | 1 |
| f_2g_ss_hot | f | ss_hot, 2.0 | 59.026 | 1072.0 | 0.9997 | 0.150 | -22.17 | 20 | 0 |
| f_2g_ff_hot | f | ff_hot, 2.0 | 57.022 | 1523.3 | 1.0001 | 0.062 | 37.07 | 36 | 4 |
| r2_2g_ss_cold | r2 | ss_cold, 2.0 | 49.028 | 929.9 | 1.0054 | 2.695 | 14.18 | 20 | 1 |
| r2_2g_ss_hot | r2 | ss_hot, 2.0 | 51.028 | 903.0 | 1.0009 | 0.436 | 39.59 | 20 | 1 |
| v_2g_tt | v | tt, 2.0 | 43.024 (47.024) | 807.8 (914.1) | 1.0028 | 1.400 | 35.77 | 36 | 3 |
| v_4g_tt | v | tt, 4.0 | 20.525 (22.525) | 614.5 (777.7) | 1.0069 | 1.724 | 1.44 | 4 | 6 |
| v_4g_ss_hot | v | ss_hot, 4.0 | 16.526 (20.526) | 515.1 (729.9) | 1.0005 | 0.126 | 12.00 | 3 | 2 |

Main's figures are attempt 2's runs (/work/runs/ctrl2/l2_C; at 4.0 GHz l4_tt 22.525 ns,
777.7 CPU s, and l4_ss_hot 20.526 ns, 729.9 CPU s). CPU is not compared side by side: the
runs here shared the machine with a heavier load (each run got about half a core), and a
run stops 55 periods after locked, so an earlier lock shortens it; the side-by-side pair
(the deck of main 3a81730 built in /work/runs/ctrl3/old) was not run by the deadline.

Controllers: a3, items 1, 2, 3 (without the tap search's two agreeing samples), 4 and 5:
the committed controller's acquisition, before the loss by share and the smaller findings
were added (they act in S_LOCKED and in the register block only; the f and r2 runs, which
carry them, held their lock through the measuring window at every corner run); f, a3 with
the tap search's two agreeing samples, the loss by share, the smaller findings and the
half-cycle S_REL (item 6); r2, f without the half-cycle S_REL; v, the committed
controller.

Where the lock time goes (loop.dat of each run, read with /work/runs/ctrl3/evt.py; times
from the release):

- a3_2g_ss_cold (49.0 ns): vc_lo at 4.79 ns (1.2 cycles), not in the first two samples
  (1.02 and 3.02 ns); three falling-edge samples (7.02, 11.02, 15.02) start the scan on
  edge 5 (17.02 ns; edge 6 before); vc_lo in the third real sample (5.02 ns) gives
  BAND_LONG (code 20, vctrl 0.343 * vdd at lock... 0.54 vdd in the line tables): two reads
  of 1, S_REL on 29.03, the release and the tap search on 33.02, sel 1, 2, 1 by 45.02;
  win_ok (the loop out of the window to 42.66 ns) on 49.03.
- a3_2g_ss_hot (51.0 ns): vc_lo at 4.18 ns (1.05 cycles); three samples start the scan on
  edge 4 (15.02 ns, edge 3 before); BAND_LONG on 27.02, the release and the tap search on
  31.03, sel on its tap by 43.03; win_ok waits for the ringing after the park's release
  (lead_w to 37.15 ns): the samples at 41.02, 45.02 and 49.02 put locked on 51.03. The
  start rule costs this corner the edge that the faster search and lock detector give back.
- a3_2g_ff_hot (49.0 ns): vc_lo at 1.31 ns, in the first real sample after the release:
  the scan on edge 3 (9.02 ns), two reads of 0, PROBE released on 21.02 with the tap search;
  sel on 4 by 37.02; win_ok after the ringing (lag_w to 35.12 ns): the samples at 39.02,
  43.02 and 47.02, read half a cycle old, put locked on 49.02 (53.02 with the second flop).
- f_2g_ff_hot (57.0 ns): late for tap 0 was 1 on the release edge (21.02 ns, the park) and
  0 on the next sample (25.02 ns: the loop moving, late 0 from 22.32 to 27.77 ns): s0's
  two samples disagreed and the search started again from tap 7, locking on 4 at 57.02.
- f_2g_ss_hot (59.0 ns): with the half-cycle S_REL the release came 2 ns earlier, late for
  tap 0 rose at 35.01 ns, 10 ps before the 35.02 ns sample: s0's samples disagreed, the
  search started again and locked on tap 0 (skew -22.2 ps, the nearer tap) at 59.03.

The start rule's margins at 4.0 GHz (runs /work/runs/loop/N4_C, tree 200 ps): the early
rule's samples lie within 2.0 ns of the release, the fast corners' vc_lo starts at 2.94 ns
(ff_cold) and 3.08 ns (ff_hot); the three-sample rule spans 4 ns, the undershoot's vc_lo
lasts 2.12 ns (ff_cold) and 2.75 ns (ff_hot); tt, ss_hot and ss_cold have no vc_lo.

## Checks

- `make tb` on the committed controller: 192 cases, 0 failures (log /work/runs/ctrl3/tb16.log;
  with the tap search's two agreeing samples, 194 cases with its two glitch cases, log
  tb15.log: those two cases and their deliberate bugs, m51_tap_direction_single and
  m52_tap_change_unconfirmed, went with the rule).
- rtl/tb/elab_checks.sh: the defaults build; 14 out-of-range or unordered sets are rejected.
- `bash tests/run_mutants.sh 2` (60 patches, every one applies and builds; run from the
  copy /work/runs/ctrl3/snap4 of the committed rtl/ and tests/): 58 of 60 caught (log /work/runs/ctrl3/mutants4.log); not caught m42_first_edge_rule_removed
  (the early rule: in the early-rule cases the model's own vc_lo starts the same scan by
  three samples; a case with vc_lo in the first sample alone is to be written); m44 did not
  build on that run (it named the removed confirmation flags), was regenerated and caught
  (/work/runs/ctrl3/mq/m44_tap_search_on_pick/tb.log). No deliberate bug for the count of
  failed acquisitions: it reaches 3 only with lol set, where no loss is acted on, and clr_lol
  clears it, so its wrap (now compared in three bits and saturating) cannot be reached.
- Verilator `--lint-only -Wall` (dotap_ctrl; dotap_ctrl_cosim with it): clean. Yosys
  (`read_slang; synth -top dotap_ctrl; check -assert; stat`): 0 problems, no latch
  (1956 cells; 1620 in attempt 2; log /work/runs/ctrl3/yosys2.log).
- Logic bench: not run by the deadline (its two jobs would have shared the machine with the last
  three transistor runs); tests/logic's expectations (the scan's start rules, BAND_LONG's
  condition, the tap search's and the lock detector's edges) follow the old controller and
  are lbench's to move.

## Where it stands

- Reached at ss_cold (49.0 ns, 16 ns faster) and ff_hot (49.0 ns, 4 ns faster); ss_hot
  stays at 51.0 ns: the frequency-safe start rule starts its scan on edge 4, one edge after
  attempt 2's first-edge rule, and the faster search and lock detector give that edge back
  but no more, since win_ok waits for the ringing after the park's release. tt reached
  (43.0 ns). Not run: ff_cold at 2.0 and 4.0 GHz (the PROBE path at 2.0 GHz, as ff_hot and
  tt), the 4.0 GHz trees other than 200 ps.
- What would take ss_hot under 50 ns: a sign of the period that the logic can read in the
  first cycle (hdet has no margin at the fast corners at 4.0 GHz near the park), a faster
  vc_lo comparator at the slow corners, or less ringing after the park's release.
- Issue 13, part 4 for `late` is not in the product: two agreeing samples per decision are
  met by a loop that still settles from the park while the search runs, and cost 8 ns at
  ff_hot; a search that waits for a settled loop, or a check of late at the chosen tap after
  lock (which the controller could do without delaying locked), are the next candidates.
- signoff/pending's acquisition_2g entry and the README's tables (not this branch's files)
  would take the figures above.

## On the merged tree (this controller with the pattern harmonic detector and the 9 to 14 ps lock window)

Design runs of the merged tree (commit 12d6153's circuits and controller; `signoff sim
signoff/dotap.toml loop --corner C --at fin_ghz=F --at tree_ps=T -j 1`, three at once, runs
/work/runs/coord/il_C_F_T; CPU the ngspice process's rusage):

| run | corner, GHz, tree | tlock_ns | cpu_s | delay_periods | spe_ps | skew_ps |
|---|---|---|---|---|---|---|
| il_ss_cold_2.0_200 | ss_cold, 2.0, 200 | 57.028 | 1137.6 | 1.00573 | 2.863 | 14.30 (skew_2g, no limit) |
| il_ff_cold_2.0_200 | ff_cold, 2.0, 200 | 44.022 | 1378.9 | 1.00277 | 1.384 | 25.09 (skew_2g, no limit) |
| il_ff_hot_4.0_400 | ff_hot, 4.0, 400 | 20.522 | 903 | 1.00058 | 0.144 | 21.52 (stretch 22 held) |

At ss_cold the merged tree locks 8 ns later than this controller on the old circuits (49.0
ns, run a3_2g_ss_cold): the lock window there is 12 ps in place of 24, so the lock
detector's in-window samples come later while the loop settles. The fresh-clone run's
figures at every corner are in signoff/pending (acquisition_2g) and README.md.
