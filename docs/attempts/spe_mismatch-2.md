# spe_mismatch, attempt 2: the detector and pump at each seed's lock vctrl at its lock code

**Row.** spe_mismatch (signoff/dotap.toml, a project row of issue 14 part 1): the static
phase error of the main detector and pump under the limits file's threshold mismatch, the
worst over the 30 fixed seeds, at most 8 ps, no trim, every corner, fin_ghz 4.0. Its figure
is mismatch.spe_mm_ps (benches/mismatch/run.py).

**What changed.** The circuit is that of attempt 1: cells/pfd.sp into cells/cp.sp (m = 8)
with cells/bias.sp, on main at b71a351. The deck is unchanged. The only change is its
vctrl. It is now each seed's interpolated lock vctrl at the band code the loop locks at
(drift tracking walked from L_START, as in "tap_spacing, attempt 3"), so it lies inside
the control window 0.40 to 0.70 vdd. The exceptions are seeds stopped at a band limit
outside the window: seed 12 at ss_cold (code 0, 0.719 vdd) and the ss_hot seeds 12 (0.763 vdd) and
29 (0.703 vdd) at code 0. Attempts 1 and 2 held vctrl at L_START's point, up to 0.995 vdd at ss_hot.

**Figures.** Runs /work/runs/s7/M2/r_C. Each row gives the worst |e|, the mean e, the sigma
of e and e with no mismatch, in ps, then the worst seeds:

| corner | spe_mm_ps | mean | sigma | no mismatch | worst seeds (e, vctrl at the lock code) |
|---|---|---|---|---|---|
| tt | 7.68 (met) | +0.17 | 3.17 | +1.07 | seed 20 -7.68 (code 16, 0.462 vdd), seed 1 +6.85 |
| ss_hot | 10.91 (missed) | -0.06 | 4.41 | +1.57 (code 12) | seed 20 -10.91 (code 16, 0.638 vdd), seed 27 +9.21 (code 7, 0.696 vdd) |
| ss_cold | 10.83 (missed; the run void in signoff, "tap_spacing, attempt 3") | +0.33 | 4.53 | +1.83 | seed 20 -10.84 (code 16, 0.567 vdd), seed 1 +9.38 |
| ff_hot | 6.22 (met) | -0.61 | 2.25 | -0.05 | seed 20 -6.22 (code 20, 0.401 vdd) |
| ff_cold | 5.79 (met) | +0.61 | 2.37 | +1.16 | seed 1 +5.79, seed 20 -5.19 (code 22, 0.401 vdd) |

**Why it misses.** The two slow corners miss, and there the worst seed is seed 20 at code 16
inside the window: -10.91 ps at ss_hot (0.638 vdd) and -10.84 ps at ss_cold (0.567 vdd).
Seed 20 was also the worst at ss_cold in attempt 1, at -10.87 ps. So the error there comes
from the detector's and the pump's own mismatch (sigma 4.4 to 4.5 ps over the seeds at the
slow corners, 2.4 to 3.2 ps at the others), not from a vctrl without headroom. Moving the
deck into the window took ss_hot from 87.18 ps (attempt 2's runs) down to the level of
ss_cold. Not tried: a larger pump input pair or longer switches (cells/cp.sp), a trim.
