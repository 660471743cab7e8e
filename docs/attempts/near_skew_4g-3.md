# near_skew_4g, attempt 3: the lock at a code with every cell in one band (an experiment with the band forced)

**Row.** near_skew_4g (signoff/dotap.toml, issue 13 part 3): the residual skew at 4.0 GHz, trees
100 to 400 ps, at most T/16 plus the skew decision's stated error, 15.625 + 2.25 = 17.875 ps, at
every corner. Missed at ff_hot, tree 400 ps: 21.41 ps at code 4 (the fresh-clone run of
f0d3f7d).

**What was tried.** An experiment on a copy of the loop deck with the band forced, not a change
of the product and not the product's controller as it runs: the row stays missed. The question:
would the row be met if the loop locked at a code with every cell in one band (L = 8q) instead
of code 4 (cells 0 to 3 in band 1, cells 4 to 7 in band 0, adjacent taps about +-13 % off T/8)?
The deck is benches/loop.sp (the whole transistor IP with the controller RTL in d_cosim) as
`signoff sim signoff/dotap.toml loop` writes it (worktree at 51ecbf7), copied into the run
folder and changed in the controller's build only: rtl/dotap_ctrl.sv unchanged, built with
L_START = L (and the park scan's codes PROBE = L + 1, BAND_FAST = BAND_LONG = L, which act only
in a scan that starts before the band is forced), inside a copy of the co-simulation wrapper
that acts as a host on the register port: FBAND = L, then CTRL.force_band = 1, each written
until it reads back (on clk_lg's edges 3 and 4 after the release of rst_n; "Dotap controller
registers", CTRL and FBAND; at code 0 FBAND read its reset value 0 before any write was taken,
so only CTRL was written). With force_band the band code stays at L: drift tracking is off, the
window flags do not start a scan, and losses are not acted on; the tap search (two agreeing
samples) and tap tracking in lock run as in the product. The wrapper, the builds and the deck
generator are in /work/runs/G (ctrl/dotap_ctrl_cosim_forced.sv, make_run.sh, go.sh);
benches/loop_post.py read each loop.dat as the sign-off runs it; the tap spacings are the mean
of each adjacent pair p(k) -> p(k+1) over the post's 50-cycle window (/work/runs/G/spacing.py,
with benches/waves.py). The codes that hold one period inside the control window, by the model
bench's line tables (the fresh-clone run of f0d3f7d, /work/runs/G/tables.py: eight cells at band
q, the vctrl at which they span 250 ps, as a fraction of [v_lo, v_hi]): code 0 at tt (0.15),
ss_hot (0.52), ss_cold (0.45); code 8 at tt (0.63), ff_hot (0.29), ff_cold (0.26); code 16 at
ff_hot (0.74) and ff_cold (0.59). No one code holds one period inside the window at every
corner. Run: code 8 at ff_hot (nearer the middle than 16) and at tt (nearer than 0), code 0 at
ss_cold, and code 8 at ff_cold (16 lies nearer the middle there; not run).

**Figure.** 4.0 GHz, code L forced, against the same point at code 4 in the fresh-clone run of
f0d3f7d (/work/main/build/signoff/dotap/spec/loop/C_fin_ghz_4.0_tree_ps_N). Skew signed (+:
return edge late); late and over shares in the window; spacings the least and greatest departure
of an adjacent tap pair from T/8 = 31.25 ps.

| corner, tree | code | sel | skew (ps) | late / over | spacings off T/8 | tlock (ns) | CPU s | run |
|---|---|---|---|---|---|---|---|---|
| ff_hot, 400 | 8 | 4 | +0.93 | 1.000 / 0.000 | -2.4 .. +2.4 % | 28.52 | 448.6 | /work/runs/G/ff_hot_4g400_c8 |
| ff_hot, 400 | 4 | 4 | +21.41 | 1.000 / 0.020 | -15.5 .. +15.6 % | 28.52 | 845.7 | fresh clone |
| tt, 400 | 8 | 0 | +1.07 | 1.000 / 0.000 | -1.7 .. +2.1 % | 16.52 | 302.3 | /work/runs/G/tt_4g400_c8 |
| tt, 400 | 4 | 0 | +6.29 | 1.000 / 0.000 | -15.5 .. +16.4 % | 16.52 | 503.7 | fresh clone |
| ss_cold, 200 | 0 | 3 | -2.59 | 1.000 / 0.000 | -1.7 .. +2.2 % | 24.53 | 315.3 | /work/runs/G/ss_cold_4g200_c0 |
| ss_cold, 200 | 4 | 2 | -17.73 | 1.000 / 0.000 | -13.5 .. +15.9 % | 20.53 | 521.8 | fresh clone |
| ss_cold, 400 | 0 | 2 | +9.31 | 1.000 / 0.000 | -1.7 .. +2.0 % | 20.53 | 292.3 | /work/runs/G/ss_cold_4g400_c0 |
| ss_cold, 400 | 4 | 1 | -16.97 | 1.000 / 0.000 | -14.5 .. +15.9 % | 16.53 | 473.4 | fresh clone |
| ff_hot, 200 | 8 | 1 | +10.59 | 1.000 / 0.000 | -1.8 .. +1.4 % | 16.52 | 326.1 | /work/runs/G/ff_hot_4g200_c8 |
| ff_hot, 200 | 4 | 0 | -12.15 | 1.000 / 0.000 | -15.6 .. +15.5 % | 16.52 | 552.9 | fresh clone |
| ff_hot, 100 | 8 | 3 | +10.93 | 1.000 / 0.000 | -3.1 .. +2.6 % | 24.52 | 484.4 | /work/runs/G/ff_hot_4g100_c8 |
| ff_hot, 100 | 4 | 2 | -4.99 | 1.000 / 0.000 | -16.2 .. +15.3 % | 20.52 | 803.5 | fresh clone |
| ff_cold, 100 | 8 | 3 | +2.54 | 1.000 / 0.000 | -2.9 .. +3.6 % | 25.52 | 533.8 | /work/runs/G/ff_cold_4g100_c8 |
| ff_cold, 100 | 4 | 2 | -13.09 | 1.000 / 0.000 | -15.8 .. +16.4 % | 21.52 | 905.1 | fresh clone |

The CPU times of the two kinds of rows come from different machines (the fresh-clone run's and
this one) and are not compared. At ff_hot, tree 400, code 8 the search walked sel 0 -> 7 -> ...
-> 3 and chose 4, the return edge at +0.9 ps, one equal step past tap 3 (about -30 ps by the
spacing p3 -> p4, late = 0); vctrl locked at 0.356 V (0.29 of the window, as the table put it).
At code 4 the same tap 4 sat at +21.4 ps behind the 37.8 ps step from tap 3 (near_skew_4g,
attempt 1).

**Why it met at these points, and what the product would need.** With every cell in one band the
taps lie within 3.6 % of T/8 at every point run (against +10 to +16 % and -10 to -16 % at code
4), so the first tap past theta_lo lies at most about one T/8 past it, and the residual skew at
ff_hot, tree 400 ps falls from 21.41 to 0.93 ps: the lever is equal taps at the lock code; the
same decision and tap search chose the same tap in both runs. Every point run lies within the
row (at most 10.93 ps), the near misses at code 4 included (ss_cold, trees 200 and 400: 17.73
and 16.97 ps at code 4, 2.59 and 9.31 ps at code 0). The lock time is the same or longer: the
tap search starts at sel 0 and moves one tap each two edges of clk_lg (4 ns at 4.0 GHz), so
where the equal taps put the chosen tap further from sel 0 the lock came 4 ns later (ss_cold,
tree 200; ss_cold, tree 400; ff_hot, tree 100; ff_cold, tree 100: 20.53 to 25.52 ns against
16.53 to 21.52).

What this does not show: the band was held, so drift tracking never stepped (in the product,
ss_hot at 4.0 GHz steps to code 3 after lock at trees 300 and 400 ps); no mismatch was applied
(tap_spacing, issue 14 part 1); ss_hot and the corner and tree points not in the table were not
run at an even code; and one run a point is one landing of the tap ladder against theta_lo. The
margin that equal taps leave is small: the first tap past theta_lo lies less than one spacing s
past it, up to -15.625 + 1.12 + 1.036 x 31.25 = 17.87 ps with the decision's upper error (+1.12
ps) and the largest spacing error measured here (3.6 %, the line's taps; the mux path's share is
not in it), against 17.875 (arithmetic, not run). The product would need (issue 14, part 2): a
start and a lock at a code with every cell in one band at every corner and frequency; at 4.0 GHz
that needs a band search as well (today none runs at 4.0 GHz: L_START = 4 holds one period
inside the window at every corner, rtl/dotap_ctrl.sv's header, and no code 8q does), with its
cost in lock time; and drift tracking, which steps the code one cell at a time (L = 8q +- 1),
makes one cell's step a band ratio (about 1.32) longer or shorter again, a tap step about 27 %
off T/8 (issue 14's review), until finer band steps exist that make one cell's step small
against T/8.
