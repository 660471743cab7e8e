# tap_spacing, attempt 2: the line of one sub-band at every cell (branch w-L) under the mismatch bench

**Row.** tap_spacing (the limits file): the worst adjacent tap spacing against T/8 at 4.0 GHz
over the 30 fixed seeds, at most 20 %, every corner; figure mismatch.tap_err_pct (bench
mismatch, benches/mismatch/run.py), judged at L_START and one drift step either way.

**What was judged.** The line of branch w-L at 555b162, merged into w-M (478f8c7): cells/dly_cell.sp
with five band bits (b0, b1 pmos varactors of 28 and 56 nm on mid and out, b2 to b4 the
capacitor bits of before), cells/vcdl.sp with band0..band39, and the controller of w-C1 with
L_START = 16 (every cell at sub-band 2), read from rtl/dotap_ctrl.sv by the bench; so the
codes 15, 16 and 17 (at 15 and 17 one cell is one sub-band step off the others). The bench as
in attempt 1; the detector and pump unchanged.

**Figures** (per code: no mismatch / worst over the 30 seeds / mean / sigma of the seeds'
worst spacings, %; vctrl at L_START as a share of vdd; spe_mm_ps of the same runs, ps).
Runs /work/runs/s7/M/wl_C (`signoff sim mm_dev.toml mismatch --corner C --at fin_ghz=4.0`):

| corner | code 16 (L_START) | code 15 | code 17 | tap_err_pct | vctrl at L_START | seeds with no T at a code | spe_mm_ps | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 0.91 / 16.85 / 8.43 / 2.71 | 4.26 / 17.80 / 8.86 / 3.05 | 4.93 / 15.96 / 9.29 / 2.74 | 17.80 | 0.519 +- 0.065, 1 outside | 0 | 7.6774 | 730.0 |
| ff_cold | 0.90 / 19.34 / 9.21 / 3.33 | 5.32 / 20.51 / 10.02 / 3.62 | 5.55 / 18.34 / 10.23 / 3.27 | 20.51 | 0.438 +- 0.067, 8 outside | 0 | 5.7901 | 728.1 |
| ss_hot | 0.93 / 13.62 / 7.83 / 2.31 (29 seeds) | 3.40 / 14.38 / 8.21 / 2.57 | 4.41 / 12.88 / 8.23 / 2.58 (29 seeds) | no value (14.38 over 29 seeds, a comment) | 0.726 +- 0.088 (29 seeds), 18 outside | 2 (seed 12 at codes 16 and 17) | 87.18 | 772.8 |
At ss_hot seed 12's line is 250.63 ps at code 16 and 252.46 ps at code 17 with vctrl at vdd,
so it has no lock point there: the bench prints those codes' figures as comments and the row
has no value at ss_hot (the nominal line at L_START already locks at 0.732 vdd there, above
the window; cells/vcdl.sp's header on w-L says the loop steps down from 16 at ss_hot). Its
detector deck then holds vctrl at vdd, where the pump has no headroom: spe_mm_ps 87.18 ps
(seed 25, locked at 0.93 vdd, +34.6 ps; the worst seed inside the window, 20, -10.9 ps).
The other corners (ss_cold, ff_hot) were not run on this line.

**What it shows.** With every cell in one sub-band the taps with no mismatch lie within
0.91 % (tt) and 0.90 % (ff_cold) of T/8 at L_START, and one drift step leaves the odd cell
4.3 to 5.5 % off (attempt 1: 13.8 to 19.6 %). The mismatch then sets the figure: the seeds'
worst at L_START has a mean of 8.4 % (tt) and 9.2 % (ff_cold) and a sigma of 2.7 and 3.3 %;
the worst of the 30 seeds is seed 27 at both corners, 16.85 and 19.34 % at L_START, 17.80
and 20.51 % at L_START - 1 (cell 7 at sub-band 1, the others at 2; which of that seed's
spacings is the worst is not printed). tt meets the row (17.80 %); ff_cold misses it by 0.51 points at L_START - 1 and meets
it at L_START and L_START + 1.

**Not tried.** Starving devices with more fins or more length (their sigma, 5.4 mV, and the
inverters' 18.8 mV set the cells' spread; the dly_cell header notes a probe of 12-fin
starving devices on scratch cells), a smaller sub-band step (the odd cell's 5 %).
