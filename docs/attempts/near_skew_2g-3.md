# near_skew_2g, attempt 3: the lock at a code with every cell in one band (an experiment with the band forced)

**Row.** near_skew_2g (signoff/dotap.toml, issue 13 part 3): the residual skew at 2.0 GHz at
most T/16 plus the skew decision's stated error, 31.25 + 2.25 = 33.5 ps, at every corner. Missed
at ss_hot (39.13 ps, code 20) and ff_hot (36.94 ps, code 36) in the fresh-clone run of f0d3f7d,
tree 200 ps.

**What was tried.** An experiment on a copy of the loop deck with the band forced, not a change
of the product and not the product's controller as it runs: the row stays missed. As in
"near_skew_4g, attempt 3" (the same deck copy, controller build and host on the register port,
run folder /work/runs/G): rtl/dotap_ctrl.sv unchanged, built with L_START = L (PROBE = L + 1,
BAND_FAST = BAND_LONG = L for a scan that starts before the band is forced), FBAND = L and
CTRL.force_band = 1 written on clk_lg's edges 3 and 4 after the release of rst_n ("Dotap
controller registers", CTRL and FBAND), so that the band code stays at L = 8q (every cell in one
band) with the tap search and tap tracking as in the product and drift tracking off. Every lock
code of the fresh-clone run at 2.0 GHz is 8q + 4 (code 20 at ss_hot and ss_cold, 36 at tt,
ff_hot and ff_cold): four cells one band slower than the other four. The even codes that hold
500 ps inside the control window, by the model bench's line tables (the fresh-clone run of
f0d3f7d, /work/runs/G/tables.py; the one-period vctrl as a fraction of [v_lo, v_hi]): 16 (0.30)
and 24 (0.72) at ss_hot, 16 (0.31) and 24 (0.61) at ss_cold, 24 (0.22), 32 (0.47) and 40 (0.74)
at tt, 32 (0.01), 40 (0.22), 48 (0.42) and 56 (0.66) at ff_hot, 32 (0.08), 40 (0.25), 48 (0.40)
and 56 (0.58) at ff_cold. Both ss_hot codes and ff_hot codes 40 and 48 were run, and code 32 at
tt and 24 at ss_cold (nearest the window's middle) and 48 at ff_cold (56, at 0.58, lies a little
nearer, but it is the top code L_MAX, with no drift step up).

**Figure.** 2.0 GHz, tree 200 ps, code L forced, against the same point in the fresh-clone run
of f0d3f7d (/work/main/build/signoff/dotap/spec/loop/C_fin_ghz_2.0). Skew signed (+: return edge
late); late and over shares in the window; spacings the least and greatest departure of an
adjacent tap pair from T/8 = 62.5 ps over the post's 50-cycle window (/work/runs/G/spacing.py).

| corner | code | sel | skew (ps) | late / over | spacings off T/8 | tlock (ns) | CPU s | run |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 16 | 0 | -28.49 | 1.000 / 0.000 | -2.0 .. +1.6 % | 35.03 | 331.0 | /work/runs/G/ss_hot_2g_c16 |
| ss_hot | 24 | 0 | -29.59 | 1.000 / 0.000 | -1.3 .. +1.3 % | 35.03 | 340.1 | /work/runs/G/ss_hot_2g_c24 |
| ss_hot | 20 | 1 | +39.13 | 1.000 / 0.000 | -10.8 .. +10.3 % | 55.03 | 797.1 | fresh clone |
| ff_hot | 40 | 4 | +16.60 | 1.000 / 0.000 | -2.6 .. +2.4 % | 89.02 | 865.0 | /work/runs/G/ff_hot_2g_c40 |
| ff_hot | 48 | 4 | +16.39 | 1.000 / 0.000 | -2.2 .. +2.1 % | 57.02 | 652.9 | /work/runs/G/ff_hot_2g_c48 |
| ff_hot | 36 | 4 | +36.94 | 1.000 / 0.000 | -9.8 .. +9.0 % | 61.02 | 1188.8 | fresh clone |
| tt | 32 | 3 | +18.96 | 1.000 / 0.000 | -2.6 .. +2.4 % | 51.02 | 567.9 | /work/runs/G/tt_2g_c32 |
| tt | 36 | 2 | -27.66 | 1.000 / 0.000 | -8.6 .. +8.8 % | 47.02 | 956.7 | fresh clone |
| ss_cold | 24 | 1 | -0.13 | 1.000 / 0.000 | -1.9 .. +1.8 % | 33.03 | 382.7 | /work/runs/G/ss_cold_2g_c24 |
| ss_cold | 20 | 1 | +13.31 | 1.000 / 0.000 | -11.8 .. +11.2 % | 57.03 | 891.2 | fresh clone |
| ff_cold | 48 | 4 | +3.48 | 1.000 / 0.000 | -3.1 .. +2.8 % | 56.02 | 703.1 | /work/runs/G/ff_cold_2g_c48 |
| ff_cold | 36 | 4 | +24.31 | 1.000 / 0.000 | -10.9 .. +9.7 % | 72.02 | 1481.8 | fresh clone |

The CPU times of the fresh-clone runs come from another machine and are not compared.

**Why it met at these points, and what the product would need.** With every cell in one band the
taps lie within 3.1 % of T/8 at every point run (against 4 to 12 % either way at codes 20 and
36), and the first tap past theta_lo lands one equal step past the last early one: at ss_hot tap
7 read about -97 ps (late = 0) and tap 0 -28.5 ps; at ff_hot the taps read -234, -177, -110, -47
and +16 ps for sel 0 to 4, so the search stopped at +16.4 to +16.6 ps. Every corner's point lies
within the row here (at most 29.59 ps from the input edge, against 33.5).

At ss_hot the start at code 16 or 24 also removes the cause that attempt 1 found: no park scan
runs, vctrl settles within about 13 ns of the release (0.318 V at code 16, within 4 mV from 17
ns on) and the tap search starts at 23 ns on a still line, where at code 20 it ran while vctrl
slewed from 0.478 to 0.337 V after the scan's band pick; the lock time falls from 55.03 to 35.03
ns. At ff_hot, code 40, the start itself undershot: vctrl fell to 0.247 V at 7.15 ns, below v_lo
(0.292 V), vc_lo rose, and the early rule started a park scan on edge 3 (13.0 ns), before
force_band (written on edge 4, acting from edge 5; the scan's own state does not look at it)
could prevent it; the probe at code 41 was picked on edge 6, and the forced walk back to 40 and
a new settle followed (89.02 ns to lock). At code 48 (0.42 of the window) the undershoot stayed
above v_lo (least vctrl 0.317 V at 7.65 ns, vc_lo never rose), no scan ran and the loop locked
in 57.02 ns. The least vctrl after the release was 0.289 V at ss_hot, code 16 and 0.384 V at
code 24 (v_lo 0.264 V), and 0.288 V at ff_cold, code 48 (6.65 ns), about at v_lo (0.291 V),
where vc_lo did not rise. The lock time is not always shorter than at the product's codes: the
tap search starts at sel 0 and walks up two edges of clk_lg (8 ns) a tap, so where the chosen
tap is 3 or 4 the lock took 51.02 (tt), 56.02 (ff_cold) and 57.02 ns (ff_hot, code 48), over the
50 ns that acquisition_2g asks (as the product's own 47.0 to 72.0 ns are).

What this does not show: the band was held (no drift tracking), no mismatch was applied, and one
run a corner is one landing of the tap ladder against theta_lo. With equal taps the row's late
side has no margin for their spacing error at 2.0 GHz: the first tap past theta_lo lies less
than one spacing s past it, up to -31.25 + 1.12 + 1.031 x 62.5 = 34.3 ps with the decision's
upper error (+1.12 ps) and the largest spacing error measured here (3.1 %, the line's taps; the
mux path's share is not in it), over 33.5 ps (arithmetic, not run; the runs' late side reached
+18.96 ps). The product would need (issue 14, part 2): a start and a lock at a code with every
cell in one band at every corner and frequency; at 2.0 GHz a start code (or a scan's bands)
whose start-up undershoot stays above v_lo (code 40 at ff_hot does not) and a lock time within
acquisition_2g's; a band search at 4.0 GHz as well; and drift tracking one cell a step, which
makes one cell's tap step about 27 % off T/8 again (a band ratio of about 1.32) until finer band
steps exist.
