# signoff_time, attempt 7: a 2.0 GHz acquisition of 50 ns from the release (the park scan)

**Not taken.** The controller in main is the one before this attempt: at ss_hot the new
scan locked later than before (87.0 ns against 79.0), two of its deliberate test bugs went
uncaught by the testbench (m03_probe_pipe, m42), and its 4.0 GHz path (LOCK_CNT 3) and
three of the five corners at 2.0 GHz were not run on transistors. The controller, its
testbench and its deliberate test bugs as tried are not in the repository (a work branch
that did not land, commit 66839be); what follows is what was tried and measured there.

**What was tried.** The first lever of issue 12, part 1: the 2.0 GHz acquisition shortened
at its root, in the controller only (rtl/dotap_ctrl.sv; rtl/README.md, "Park scan" and
"Timing"). Before, the scan started on three successive vc_lo samples (edge 5 or 6 at
2.0 GHz: the loop first slewed vctrl below the window in band 4), its first probe stood
three cycles and up to three probes followed (24, 40, 56), the release waited one cycle of
detector reset and SCAN_SETTLE = 4 more edges before the tap search: lock on edge 21 to
23. Now:

- the scan starts on vc_lo (without vc_hi) in the sample of the logic's first edge after
  rst_n (edge 3), or in a sample with lead_w, or in three samples as before;
- one probe: on the entry edge the park starts with L unchanged, on the next L = PROBE
  (36), on the one after the probe's lag, read from the first synchroniser flop (the
  falling-edge sample half a cycle earlier), picks PROBE (lag = 0) or BAND_FAST (12, lag
  = 1); then S_REL (one cycle of detector reset, as before) and the release;
- a lag = 1 is read again a cycle later before BAND_FAST is picked (at 4.0 GHz the first
  read comes 3 ns after the park started, before the bias has followed: the logic bench's
  start_4g_scan_edge and start_4g_s0.55 picked 12 where the parked delays give 36);
- the tap search starts SCAN_SETTLE (4) edges after the scan's entry and one edge after
  the release at the earliest (SCAN_SETTLE now counts from the scan's entry; after a +8
  step as before). With the search on the release itself the logic bench's harmonic_3g
  chose a tap one off (its first sample, of tap 0, came from S_REL's edge, before the
  band picked was on the line), and timing_scan_settle saw no effect of SCAN_SETTLE;
- LOCK_CNT 4 -> 3 (the lock detector's in-window count, which otherwise set the lock edge
  after the release at 2.0 GHz).

With a scan started on edge M the lock comes on M + 9 to M + 12 (M = 3 at 2.0 GHz when the
first edge's sample has vc_lo). The 4.0 GHz path (no scan) is unchanged but for LOCK_CNT.

**Design runs (the model, tests/cases/analog_tt.json, `python3 -m model.loop --scenario
start`, seeds 1 to 6).** Lock after the release at 2.0 GHz, ns, by line scale (0.8 ff_cold,
0.89 ff_hot, 1.0 tt, 1.2 ss_cold, 1.32 ss_hot, from the line bench's delays at L = 4):
before 82 to 89 at every scale. With the tap search on the release and no second read
(the first transistor run below): 45 to 52 for five seeds of six, 57 to 61 for the sixth
(whose first-edge sample misses vc_lo, so the scan waits for three samples). As committed
(second read, tap search one edge after the release), the logic bench's start_2g cases
(run /work/runs/ctrl/logic4, their own release phases and temperatures): 48.6 ns at 0.70,
49.6 at 0.85, 54.6 at 1.00, 60.9 at 1.15 (PROBE), 54.8 at 1.30 and 59.6 at 1.45
(BAND_FAST), 100.3 at 0.55 (PROBE, then two +8 steps). Variants measured on the way: a pipelined descending scan with no detector reset
(46 to 62 ns, and the model's monitor requires the reset after a scan); the probe set on
the scan's entry edge (at 4.0 GHz, 0.7 times the tt line, the band step from the low
vctrl put the line beyond two periods and the scan read lag = 0 for a band too slow: no
lock); the probe read at entry + 1/2 (the park not settled: 78 to 92 ns at 0.8); LOCK_CNT
4 (4 ns more at most scales); BAND_FAST 20 (4 ns less at 1.32, but the testbench's
three-sample case at 4.0 GHz, a spurious scan, then picks a band slower than one period at
the park and never locks). 4.0 GHz (0.8 to 1.32): 22.9 to 24.0 ns before and after. 3.0
and 3.5 GHz, scales 0.55 to 1.45: every start locks.

**Transistor runs (the loop bench, `signoff sim signoff/dotap.toml loop --corner C --at
fin_ghz=F --at tree_ps=200 -j 1`, CPU as the ngspice process's rusage).**

| run (folder under /work/runs/ctrl) | controller | corner, GHz | tlock_ns | cpu_s | delay_periods | spe_ps | skew_ps | band_code | sel |
|---|---|---|---|---|---|---|---|---|---|
| old_l2_tt | 67fbd39 (before) | tt, 2.0 | 87.024 | 1927.8 | 1.0012 | 0.6151 | 19.802 | 32 | 3 |
| l2_tt | one probe, BAND_FAST 20, tap search on the release, no second read (not committed) | tt, 2.0 | 47.025 | 1190.5 | 1.0027 | 1.364 | 36.391 | 36 | 3 |
| l2_tt_b | 9a58035 (as committed) | tt, 2.0 | 51.025 | 1638.8 | 1.0027 | 1.366 | 36.396 | 36 | 3 |
| l2_ss_hot | 9a58035 (as committed) | ss_hot, 2.0 | 87.029 | 1824.5 | 1.0009 | 0.4336 | 32.748 | 20 | 1 |

Before, at ss_hot, 2.0 GHz: 79.0 ns, 1957.3 CPU s (the README's results, fresh-clone run of f2f154b on the slower machine; not rerun here).

Every loop row of the limits (lock_2g 0.95 to 1.05 periods, phase_error_2g at most 8 ps) is
met in these runs; skew_2g has no limit (a tap is 62.5 ps at 2.0 GHz): 36.4 ps against 19.8,
because band code 36 splits the cells 4 + 4 between bands 5 and 4 (uneven taps) where code
32 had every cell in band 4. CPU: the machine ran at a load of about 9.5 on 8 cores during
all three runs, so the CPU seconds carry contention; l2_tt_b took 448 s more than l2_tt for
4 ns more of lock time and of run (the run stops 55 cycles after lock), which is more than
the simulated time accounts for (about 18 CPU s a ns between old_l2_tt and l2_tt).

**Checks.** `make tb` (rtl/tb/tb_dotap_ctrl.sv, run /work/runs/ctrl/tb4.log): 177 cases, 0 failures. `make mutants` (`bash tests/run_mutants.sh 1`, 9a58035, log /work/runs/ctrl/mutants2.log): every patch applies; 43 of 45 caught; not caught: m03_probe_pipe (the pick from the sample of entry + 1/2, one stage late: in the testbench's model the park has settled by then, so both samples agree) and m42_first_edge_rule_removed (in the testbench's model vc_lo comes late enough that lead_w or three samples start the scan on the same edge). The testbench needs a case for each (a period within the park's settling of D_park(PROBE); a vc_lo in the first edge's sample without lead_w). Logic bench (`python3
tests/logic/run.py --jobs 2`): 128 cases, 1 failing (start_4g_s1.45, as before), run /work/runs/ctrl/logic4 with `--jobs 1 --no-mutants` on 9a58035; its mutant part was run only on an earlier version (m01 to m05 caught) for want of a free core. Verilator lint (`-Wall`, both tops) and Yosys
(`synth; check -assert`, no latch: 1585 cells, 1614 before): clean.

**Where it stands.** Not reached: 51.0 ns at tt (goal 50), and 87.0 ns at ss_hot, slower than before (79.0): there the probe read
lag = 1 and BAND_FAST (12) put the period beyond the band's slow end on the transistors, so
a +8 step to 20 followed (band_code 20 in l2_ss_hot). The scaled tt tables of the model and
of the testbench placed ss_hot's period inside band 12's window (1.5 to 1.6 times its
parked delay); the hot line's window is narrower than that scaling says. BAND_FAST 20 is
where ss_hot ends, but at 4.0 GHz a spurious scan (the testbench's three-sample case) then
picks a band slower than one period at the park; a BAND_FAST that holds both needs the
corner tables (the line bench at ss_hot) and a rule for a pick slower than the period
(vc_hi before lock after a scan); the other corners
at 2.0 GHz (ss_cold, ff_hot, ff_cold) and the 4.0 GHz runs (tt, ss_hot) were not run for
want of time (two runs at once on a shared machine). The edge that separates 47 from 51 ns
at tt is the tap search's start: on the release (47.0 ns, run l2_tt) its first sample
comes from S_REL's edge, which is right when the band does not change there (the PROBE
outcome: the band has been PROBE since E + 1) and wrong when it does (BAND_FAST:
harmonic_3g). The next step is therefore the tap search on the release after a PROBE pick
and one edge after it after a BAND_FAST pick (in the logic bench that combination passed
every case but harmonic_3g's BAND_FAST path, which the later start fixes), with
SCAN_SETTLE's count moved by one so that timing_scan_settle still sees its 11 edges; then
the testbench, the deliberate test bugs, the logic bench and the loop bench at every
corner again. At ss_hot the BAND_FAST path costs two edges more (the second read and the
later tap search); a probe read at a fixed time after the park (not a fixed number of
logic cycles) would save the second read at 2.0 GHz.
