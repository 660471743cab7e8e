# tap_spacing, attempt 1: the line of main at 0570d0c under the mismatch bench

**Row.** tap_spacing (the limits file; limit 4 of the specification, "Tap spacing error"): the
worst adjacent tap spacing against T/8 at 4.0 GHz over the 30 fixed seeds, at most 20 %, at
every corner. Its figure is mismatch.tap_err_pct, the bench mismatch (benches/mismatch/run.py;
its header has the law, the reads and the figures), judged at the lock code at 4.0 GHz and
one drift step either way.

**What was judged.** The line and the bias of main at 0570d0c (cells/vcdl.sp, cells/dly_cell.sp
with three band bits a cell, cells/bias.sp), L_START = 4 read from rtl/dotap_ctrl.sv (cells 0
to 3 in band 1, cells 4 to 7 in band 0), so the codes 3, 4 and 5. Each transistor of the line
and the bias drew its own delvtrand (sigma = avt / sqrt(nfin 70.5 nm L)); the line was held at
p8 - p0 = 250 ps by the bench's two-read interpolation (within 0.1 point of a full servo:
the bench's header, runs /work/runs/s7/M/cmp_tt, cmp_ff_cold).

**Figures** (per code: no mismatch / worst over the 30 seeds / mean / sigma of the seeds'
worst spacings, %; vctrl at L_START over the seeds, mean +- sigma as a share of vdd, and
the seeds outside the control window 0.40 .. 0.70 vdd; cpu_s the bench's CPU at that corner).
Runs /work/runs/s7/M/main_C (`signoff sim mm_dev.toml mismatch --corner C --at fin_ghz=4.0`,
a development configuration that includes signoff/dotap.toml and the bench block that
signoff/dotap.toml now holds):

| corner | code 4 (L_START) | code 3 | code 5 | tap_err_pct | vctrl at L_START | seeds with no T at a code | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 14.92 / 27.83 / 21.66 / 3.17 | 19.44 / 31.69 / 23.79 / 4.04 | 17.51 / 26.34 / 21.21 / 2.79 | 31.69 | 0.504 +- 0.066, 3 outside | 0 | 669.7 |
| ss_hot | 14.97 / 26.61 / 21.38 / 3.12 | 19.56 / 31.35 / 23.71 / 3.90 | 17.68 / 26.52 / 20.76 / 2.97 | 31.35 (comment: over the seeds that reached T) | 0.727 +- 0.099, 18 outside | 3 | 723.3 |
| ss_cold | 14.96 / 27.92 / 21.79 / 3.45 | 19.61 / 32.67 / 24.02 / 4.31 | 17.80 / 26.33 / 21.33 / 2.90 | 32.67 | 0.625 +- 0.073, 4 outside | 0 | 667.3 |
| ff_hot | 13.83 / 26.22 / 20.11 / 2.83 | 17.93 / 29.23 / 22.06 / 3.70 | 16.23 / 24.78 / 20.02 / 2.61 | 29.23 | 0.412 +- 0.062, 12 outside | 0 | 629.1 |
| ff_cold | 14.13 / 29.17 / 21.51 / 3.30 | 18.32 / 31.91 / 23.12 / 4.33 | 16.52 / 27.05 / 21.12 / 3.00 | 31.91 | 0.415 +- 0.069, 11 outside | 0 | 669.5 |

ss_hot: at code 5 the seeds 12, 22 and 25 reach no 250 ps with vctrl anywhere in 0.05 .. 1.00
vdd (their line is 252 to 259 ps at vctrl = vdd), so the bench prints that code's figures and
tap_err_pct as comments (the figures over the other 27 seeds, in the table above) and the row
has no value there. The first run of ss_hot (main_ss_hot_exit1, the bench before that code's
figures became comments: it exited with 1) gave the same figures to the last digit.

**Why it misses.** With no mismatch the taps at code 4 are already 13.8 to 15.0 % off T/8
(cells 0 to 3 one band slower than cells 4 to 7); at code 3 (three slow cells, five fast)
17.9 to 19.6 %, at code 5 16.2 to 17.7 %. The mismatch adds 8.5 to 15 points to the worst of
the 240 spacings at each code (the seeds' worst at code 4: mean 20.1 to 21.8 %, sigma 2.8 to
3.5). The review's arithmetic gave 22 to 30 %; the bench gives 29.2 to 32.7 % (at L_START - 1 at every corner).
The line of one sub-band at every cell (branch w-L) removes the systematic part; it is judged
in the report of issue 14 part 1 on that branch.

**Seen beside it.** The lock point at L_START moves with the seed by a sigma of 0.062 to
0.099 vdd (the bias's one-fin devices NB1 to NB4, 13.3 mV each, set the line's current:
NB1's draw is a shift of vctrl itself): 3 to 18 of the 30 seeds lock outside the control
window at L_START, where the loop would step the band (not judged here: the bench holds the
code).
