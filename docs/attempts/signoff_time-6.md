# signoff_time, attempt 6: hand-written cells for the IP's kit cells; the final loop deck

**What was tried.** The IP used one extracted kit flop (DFFLQNx1, the main detector's
enable flop) and five extracted kit inverters (INVx1, the decision outputs lag, late,
lag_w, lead_w, hdet): 34 transistors that brought 577 of the loop deck's 1045 nodes
(issue 12). They are now hand-written leaf cells: cells/inv.sp (a static inverter with the
kit cell's 3 + 3 rvt fins) and cells/dffn.sp (a static transmission-gate master-slave flop
that samples at the clock's falling edge and drives !d, as DFFLQNx1 does; 24 transistors
with {cnet} on each internal net). Both are in [library] cells and in the `cell` lists of
the model and agreement benches (signoff/dotap.toml).

**The enable's timing.** The flop retimes !pd_rst on p1's rising edge (p1b's falling
edge), so that the detector leaves reset after a p0 edge and before the p8 edge of that
same input edge (cells/dotap.sp). benches/loop_post.py now prints, over every rise of the
enable en_m after the release, the least time from the last p0 rise to it (en_p0_ps) and
from it to the next p8 rise (en_p8_ps). A first cut of dffn (20 transistors, its output
inverter straight on the slave) was 10 ps faster from clock to qn than the kit cell and
moved the enable 12.9 ps towards p0; two 1-fin inverters before its output inverter give
the kit cell's delay (qn rising 52.7 ps against 51.2 ps at tt, cells/dffn.sp's header):

| run (tt, 4.0 GHz, tree 200)               | en_p0_ps | en_p8_ps |
|-------------------------------------------|----------|----------|
| ABk4: kit DFFLQNx1 and INVx1              | 87.282   | 115.997  |
| N4_tt_flop20: dffn without o1, o2         | 74.401   | 129.052  |
| N4_tt: dffn as committed                  | 86.867   | 116.525  |

At the other corners with the committed cells (final deck, below): en_p0 / en_p8 = 121.1 /
161.1 ps (ss_hot), 113.0 / 138.8 (ss_cold), 65.6 / 91.8 (ff_cold); the kit cells' own
figures there were not run.

**Figure** (the loop bench at tt, 4.0 GHz, tree_ps = 200, this machine; both with the
levers of attempts 4 and 5; `signoff sim signoff/dotap.toml loop --corner tt --at
fin_ghz=4.0 --at tree_ps=200 -j 1`):

| run (folder /work/runs/loop/...) | cpu_s | tlock_ns | delay_periods | spe (signed), ps | skew (signed), ps | band, sel |
|----------------------------------|-------|----------|---------------|------------------|-------------------|-----------|
| ABk4: kit cells                  | 665.6 | 22.5238  | 1.00697       | +1.7437          | +1.4429           | 4, 6      |
| N4_tt_flop20: first dffn         | 575.0 | 22.5237  | 1.00697       | +1.7430          | +1.4625           | 4, 6      |
| N4_tt: inv and dffn, committed   | 619.1 | 22.5249  | 1.00695       | +1.7364          | +1.4521           | 4, 6      |

Saving: 7.0 % of ABk4's CPU with the committed cells (13.6 % with the first dffn; the
four transistors more cannot account for 44 s: the CPU time of one run moves by several
per cent with the machine's load, here 8 to 10 simulations of five helpers on 8 cores).
The earlier measurement on another machine: 13 %. Figures moved by at most 0.01 ps
(skew), the lock time by 1.1 ps.

**The three levers together** (attempts 4, 5 and this one), the same point:

| run                                | cpu_s | ratio to base4 |
|------------------------------------|-------|----------------|
| base4: today's deck (67fbd39)      | 913.1 | 1              |
| A4: tree12                         | 766.5 | 0.839          |
| ABk4: + start state, trel = 2 ns   | 665.6 | 0.729          |
| N4_tt: + inv and dffn              | 619.1 | 0.678          |

**The final deck at the other corners** (4.0 GHz, tree 200 ps; runs /work/runs/loop/N4_C;
figures from their post.log and run.log; "start" is the number of input edges before the
release that reached p8 and vctrl's largest rise in the 3 ns after the release):

| corner  | cpu_s | tlock_ns | delay_periods | spe, ps | skew, ps | band, sel | clk duty %, least pulse ps (window / run) | start        |
|---------|-------|----------|---------------|---------|----------|-----------|-------------------------------------------|--------------|
| tt      | 619.1 | 22.5249  | 1.00695       | +1.7364 | +1.4521  | 4, 6      | 53.07, 117.2 / 52.45, 87.8                 | 7/7, 7.8 mV  |
| ss_hot  | 696.6 | 20.5265  | 1.00052       | +0.1288 | +11.9989 | 3, 2      | 51.97, 119.8 / 51.86, 93.6                 | 5/7, 22.8 mV |
| ss_cold | 490.8 | 20.5280  | 1.01124       | +2.8111 | -18.0232 | 4, 2      | 52.58, 118.4 / 52.35, 89.6                 | 5/7, 7.3 mV  |
| ff_hot  | 824.6 | 20.5218  | 0.99983       | -0.0415 | -11.4254 | 4, 0      | 50.68, 123.2 / 51.07, 88.8                 | 7/7, 11.7 mV |
| ff_cold | 676.9 | 19.5217  | 1.00654       | +1.6348 | +6.4514  | 4, 1      | 51.02, 122.4 / 50.88, 84.5                 | 7/7, 10.1 mV |

Every loop row of these runs is met (signoff's verdicts in /work/runs/loop/N4_C.log). The
old deck's worst figures at these corners over all four trees (the fresh-clone run of
f2f154b, the README's table of the rows by corner): skew 14.43 (ss_hot), 17.35 (ss_cold), 21.12 (ff_hot), 19.63 ps (ff_cold);
CPU 672.8 to 1513.6 s at 4.0 GHz on that machine. Enable timing at ff_hot: 71.9 / 107.5 ps.

At 2.0 GHz, tt, tree 200 ps (the old deck's run on this machine: /work/runs/ctrl/old_l2_tt,
another helper's run of the deck of 67fbd39, the same netlist as base4 but for fin_ghz):

| run                          | cpu_s  | tlock_ns | delay_periods | spe, ps | skew (no limit), ps | band, sel | clk duty %, least pulse ps (window / run) | en_p0 / en_p8, ps |
|------------------------------|--------|----------|---------------|---------|---------------------|-----------|-------------------------------------------|-------------------|
| ctrl/old_l2_tt: today's deck | 1927.8 | 87.0244  | 1.00123       | +0.6151 | +19.8025            | 32, 3     | (not saved)                               | (not saved)       |
| loop/N2_tt: the final deck   | 1754.7 | 87.0249  | 1.00120       | +0.6008 | +18.9406            | 32, 3     | 50.69, 246.4 / 50.61, 179.2               | 84.0 / 104.7      |

A ratio of 0.910: at 2.0 GHz the release still waits 4 ns and the run (119 ns) is mostly
the park scan, so only the tree and the cells save.

At ss_hot and ss_cold 5 of the 7 edges before the release reached p8 by then: every edge
passes (the first input edge reaches p8 0.67 ns later at ss_cold, all taps in order), but
the line is still slow then, since the bias settles from the .ic's vbn and vbp for about
3 ns: p0 to p8 is 594 ps for the first edge at ss_cold, 252 ps at the release and 229 ps
from 3.5 ns on (tt: 344, 203, 194 ps; in today's deck at tt, released at 4 ns, 191 ps).
The early-release failure (vctrl driven up by 11 % of vdd) did not come back at any corner
run.

At ss_hot the controller steps the band (4 to 3, drift tracking) 8 ns after lock, inside
the old measuring window; the post's new rule found no still window in a run that stopped
55 cycles after lock (N4_ss_hot_t55), so the bench's timer now counts from the last change
of locked, band code or sel (benches/loop.sp), and the window starts 4 cycles after the
step (31.53 ns; the run ends at 44.42 ns instead of 36.29 ns, 696.6 CPU s instead of
464.7). The tt, ss_cold and ff_cold runs above ran with the timer before that change; none
of them had a change after lock, so the new timer stops them about 0.1 ns later with the
same window.

**The other trees** (the final deck, 4.0 GHz; runs /work/runs/loop/T<tree>_<corner>; every
locked loop row and tt row of each run met, one stretch row missed (below); signoff's
verdicts in the run's .log; the old deck's figures on
this machine were not run at these points; its fresh-clone run of f2f154b gave at tt a
skew of 12.25 ps at tree 100 and 1019.7 to 1215.3 CPU s, and at ss_hot 2.9 ps at tree
400):

| run | cpu_s | tlock_ns | delay_periods | spe (signed), ps | skew (signed), ps | band, sel | clk duty %, least pulse ps (window / run) | en_p0 / en_p8, ps | loop rows |
|-----|-------|----------|---------------|------------------|-------------------|-----------|-------------------------------------------|-------------------|-----------|
| T100_tt | 734.2 | 18.5247 | 1.00716 | 1.7892 | -12.0635 | 4, 1 | 51.459, 121.303 / 51.330, 94.988 | 86.912 / 116.707 | met |
| T100_ss_hot | 822.3 | 22.5285 | 1.00068 | 0.1690 | -26.2174 | 3, 6 | 51.947, 119.579 / 51.864, 97.264 | 121.273 / 161.085 | skew_4g met (limit 30); the stretch row skew_4g_stretch missed (26.2 against 22) |
| T300_tt | 854.1 | 20.5244 | 1.00521 | 1.3028 | 9.4685 | 4, 3 | 51.837, 120.295 / 51.523, 80.814 | 87.148 / 116.373 | met |
| T300_ss_hot | 834.2 | 22.528 | 0.99792 | -0.5212 | -16.7064 | 3, 4 | 52.160, 119.300 / 51.985, 97.326 | 121.178 / 161.320 | met |
| T400_ss_hot | 669.5 | 20.529 | 0.99787 | -0.5334 | 2.1069 | 3, 0 | 52.270, 119.051 / 52.027, 97.544 | 121.640 / 161.022 | met |
| T400_tt | 815.9 | 20.5247 | 1.00455 | 1.1371 | 7.4317 | 4, 0 | 51.305, 121.639 / 51.761, 88.084 | 87.125 / 116.548 | met |
At ss_hot, tree 100 ps, the residual skew is 26.2 ps: the locked row skew_4g (30 ps) holds,
but the stretch row skew_4g_stretch (22 ps), met at every point by the old deck (worst
21.12 ps, ff_hot, tree 400, the fresh-clone run of f2f154b), is missed there. The 8-stage
chain for 100 ps is 154.3 ps at ss_hot where the 20-stage chain was 142.2 ps (attempt 4),
so the return edge lands elsewhere on the tap grid; the old deck's skew at this point on
this machine was not run. Not mended here: a longer chain for 100 ps (12 stages give
about 150 ps at ss_hot, only 20 give 142 ps) would take back most of the tree lever at
100 ps, and each choice needs the loop run again.

**Where it stands.** Taken. At this point the loop run costs 0.678 of today's deck, not
the 0.6 asked: the tree lever saves less at 300 ps and nothing at 400 ps, and the 2.0 GHz
runs (a third of the bench's CPU, their length set by the park scan) keep their 4 ns wait.
The other trees and the 2.0 GHz runs: the table below.
