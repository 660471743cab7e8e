# spe_mismatch, attempt 1: the main detector and pump of main at 0570d0c under mismatch

**Row.** spe_mismatch (signoff/dotap.toml, a project row of issue 14 part 1): the static
phase error of the main detector and pump under the limits file's threshold mismatch, the
worst over the 30 fixed seeds, at most 8 ps (the limit of phase_error_4g), no trim, every
corner, fin_ghz 4.0. Its figure is mismatch.spe_mm_ps (benches/mismatch/run.py).

**What was judged.** cells/pfd.sp into cells/cp.sp (m = 8) with its bias, cells/bias.sp, as
cells/dotap.sp wires them, of main at 0570d0c; each transistor drawn with the seed's
delvtrand (the bias the same draws as the line's); vctrl held at each seed's 4.0 GHz lock
point at L_START (the line part's interpolated vctrl); ideal 4.0 GHz inputs; the error is the
offset fb - ref at which the net charge a cycle is zero, from the charges at 0 and +2 ps.

**Figures** (worst |e| / mean e / sigma e / no mismatch, ps), runs /work/runs/s7/M/main_C:

| corner | spe_mm_ps | mean | sigma | no mismatch | worst seed, vctrl there |
|---|---|---|---|---|---|
| tt | 7.76 (met) | +0.13 | 3.19 | +1.02 | seed 20, -7.76 ps, 0.447 vdd |
| ss_hot | 77.49 (missed) | +5.04 | 15.70 | +2.25 | seed 12, +77.49 ps, 0.995 vdd (seed 25, +30.36 ps, 0.925 vdd) |
| ss_cold | 10.87 (missed) | +0.40 | 4.51 | +1.82 | seed 20, -10.87 ps, 0.557 vdd |
| ff_hot | 6.52 (met) | -0.84 | 2.32 | -0.21 | seed 20, -6.52 ps, 0.360 vdd |
| ff_cold | 5.78 (met) | +0.48 | 2.44 | +1.07 | seed 1, +5.78 ps, 0.361 vdd |

**Why it misses.** At ss_cold the worst seed (20, -10.87 ps) locks at 0.557 vdd, inside the
window: the detector's and pump's own mismatch (sigma 4.5 ps over the seeds there, 2.3 to
3.2 ps at the other corners but ss_hot) passes 8 ps in the tail of 30 seeds. At ss_hot the
two worst seeds lock at 0.995 vdd (seed 12, +77.5 ps) and 0.925 vdd (seed 25, +30.4 ps),
far above the window's fast end, where the pump's up source has no headroom; the loop would
not lock there at L_START (it steps the band), so those two are the line's mismatch more than
the pump's. Not tried: a larger pump input pair or longer switches (cells/cp.sp), a trim.
