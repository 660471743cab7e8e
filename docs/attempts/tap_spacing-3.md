# tap_spacing, attempt 3: each seed judged at the band code the loop locks at

**Row.** tap_spacing (the limits file): the worst adjacent tap spacing against T/8 at 4.0 GHz
over the 30 fixed seeds, at most 20 %, every corner. Its figure is mismatch.tap_err_pct
(bench mismatch, benches/mismatch/run.py).

**What changed in the bench.** Attempts 1 and 2 judged every seed at L_START and at one code
either way, whatever that seed's lock point. Now each seed (seed 0 as well) walks from its
lock point at L_START as drift tracking does (rtl/README.md). The code steps down while the
one-period vctrl lies above 0.70 vdd and up while it lies below 0.40 vdd. The walk ends at
the first code inside the window or at a band limit. The seed is judged at that lock code
and one code either way. A code beyond 0 or 248 is not judged: the bench counts it in
beyond_limit. The window's ends are the thresholds, and the comparators' hysteresis is not
modelled. Each code of the walk is judged by one read of the line at the window end. The
bench's header has the rule. The line, the bias, the law and the interpolation are those of
attempt 2, on the line of main at b71a351 (five band bits a cell, L_START 16).

**Figures.** Runs /work/runs/s7/M2/r_C, `DOTAP_JOBS=1 signoff sim mm_dev.toml mismatch
--corner C --at fin_ghz=4.0`. tt, ss_cold and ff_cold ran on the bench of 1f8d95b; ff_hot and
ss_hot ran on 15c6572, which adds the band-limit rule. The first run of ss_hot, on 1f8d95b, is
r_ss_hot_v1: its figures are the same, but tap_err_pct had no value there. Each code column gives
no mismatch / worst over the 30 seeds / mean / sigma of the seeds' worst spacings, in %,
about each seed's own lock code. The "lock codes" column gives the range over the seeds,
the seeds not at 16, and the seeds stopped at a band limit outside the window. The vctrl
column gives vctrl / vdd at the lock code (mean +- sigma, seeds outside the window), and at
L_START the seeds outside the window or with no lock point there. cpu_s is the bench's
rusage.

| corner | seed 0's lock code | lock code | lock code - 1 | lock code + 1 | tap_err_pct | lock codes | vctrl at lock; at L_START | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 0.91 / 16.85 / 8.37 / 2.75 | 4.26 / 17.77 / 8.77 / 3.13 | 4.93 / 15.97 / 9.18 / 2.83 | 17.77 (met) | 16..19; 1 walked (up 3); none at a limit | 0.519 +- 0.065, 0 outside; at L_START 1 outside | 741.0 |
| ss_hot | 12 | 2.82 / 15.66 / 8.18 / 2.55 | 3.16 / 16.56 / 8.83 / 2.84 | 2.60 / 14.88 / 8.72 / 2.57 | 16.56 (met) | 0..16; 19 walked down (up to 16); at 0: seeds 12, 22, 25, 29, of which 12 (0.763 vdd) and 29 (0.703 vdd) outside | 0.677 +- 0.040, 2 outside; at L_START 19 outside (seed 12 has no lock point there) | 843.2 |
| ss_cold | 16 | 0.74 / 14.39 / 8.26 / 2.45 | 3.48 / 15.14 / 8.41 / 2.76 (comment) | 4.42 / 13.63 / 8.94 / 2.56 | no value (15.14 as a comment; see below) | 0..16; 4 walked down; at 0: seed 12 (0.719 vdd, outside) | 0.624 +- 0.065, 1 outside; at L_START 4 outside | 736.5 |
| ff_hot | 16 | 0.64 / 17.32 / 8.51 / 3.02 | 5.35 / 18.43 / 9.15 / 3.02 | 5.37 / 16.33 / 9.28 / 3.01 | 18.43 (met) | 16..36; 8 walked up (up to 20); none at a limit | 0.450 +- 0.046, 0 outside; at L_START 8 outside | 761.6 |
| ff_cold | 16 | 0.90 / 19.34 / 9.66 / 3.52 | 5.32 / 20.52 / 10.09 / 3.63 | 5.55 / 18.33 / 10.25 / 3.22 | 20.52 (missed) | 16..46; 8 walked up (up to 30); none at a limit | 0.451 +- 0.049, 0 outside; at L_START 8 outside | 790.2 |

**What it shows.**
- The worst seed is seed 27 at every corner but ss_hot, and it does not walk. It locks inside
  the window at L_START, and its worst spacing is at L_START - 1: 17.77 % (tt), 18.43 %
  (ff_hot), 20.52 % (ff_cold), 15.14 % (ss_cold). The walk therefore leaves the figure where
  attempt 2 had it (tt 17.80 there). The 0.03 points at tt are the interpolation's spread
  between reads that start at other vctrl values (at most 0.063 points in the bench's
  comparison runs). ff_cold still misses by 0.52 points. That miss is the line's mismatch,
  not a held code.
- At ss_hot the row now has a value, 16.56 % (met). Seed 0 walks from 16 to 12 (0.732 ->
  0.697 vdd), as rtl/README.md predicts, and 19 of the 30 seeds walk down. The worst is
  again seed 27, at code 7 - 1 = 6, with 16.56 %.
- The band range below L_START runs out at the slow corners. At code 0 (every cell in
  sub-band 0) the ss_hot seeds 12 and 29 still lock above the window's fast end (0.763 and
  0.703 vdd), and so does seed 12 at ss_cold (0.719 vdd). The loop would rest there with
  vc_hi set. The bench judges them at code 0 and code 1, names them AT A BAND LIMIT, and
  lock_at_limit counts them (2 at ss_hot, 1 at ss_cold).
- The lock vctrl moves less per code than the brief assumed (0.01 to 0.02 vdd). With no
  mismatch, about L_START, it moves 0.0032 vdd a code at ff_cold, 0.0037 at tt, 0.0041 at
  ff_hot, 0.0044 at ss_cold and 0.0107 at ss_hot (seed 0's lines in the logs). So at the
  fast corners a seed at 0.31 vdd walks up 30 codes to reach 0.40 vdd. The reads at the
  window end with the secant in the code take 2 to 5 reads for such a walk.
- ss_cold has no value, for two reasons. First, it ran on the bench before the band-limit
  rule, so seed 12's code -1 counted as unreached; r_ss_hot_v1 failed the same way and
  r_ss_hot is its rerun. Second, signoff voids the run: seed 26's read at code 16 and 0.397 V
  had no operating point ("Timestep too small"). The bench read it again 1 mV away, as
  its rule says, but signoff takes any ngspice error that the command prints as a void
  run. M's main_ss_cold was void the same way. The cause in the cells is open
  (docs/failures: "The mismatch bench's read with no operating point").
