# near_skew_4g, attempt 2: equal paths through the tap multiplexer

**Row.** near_skew_4g (signoff/dotap.toml, issue 13 part 3): the residual skew at 4.0 GHz,
trees 100 to 400 ps, at most T/16 plus the skew decision's stated error, 15.625 + 2.25 =
17.875 ps, at every corner.

**What was tried.** At ff_hot, 4.0 GHz, tree 400 ps, the tap step beside the chosen tap was
37.8 ps: cell 3's 34.5 ps (band code 4, cells 0 to 3 one band slower) plus about 3.3 ps of
mux8's tap-to-tap path spread ("near_skew_4g, attempt 1"). That spread came from the clock
tree, which hung on the selected a<k> 0 (taps 1 3 5 7), 1 (taps 2 6) or 2 (taps 0 4) more
nodes. cells/mux8.sp now puts an inverter on each a<k> (b<k> = not a<k>, rvt 2 + 2 fins) that
feeds the clock tree alone, so every a<k> carries the same load whichever tap is selected; the
taps' own load is unchanged (one 2 + 2 fin rvt input inverter on each p<k>). The buffer
inverts, so the clock path was rebuilt with the same clocking edge (the falling edge of
p<k+1>): clock-tree gates 2 fins, ck one inverter after the tree's output and ckb after ck,
the flops' master inverter and slave gate 2 + 2 and their q, qb inverters 3 + 3 (138
transistors, 122 before). Seven variants were run at ss_hot by a copy of the mux8 bench that
also prints the clock path's stage times (runs /work/runs/F/probe/a1_ss_hot to a7_ss_hot,
netlists /work/runs/F/cells_a1 to cells_a7); the sizes and their reasons are in the header of
cells/mux8.sp. The first ones (a1, a3, a4) met the flops' sampling window on some +1 steps
(docs/failures: "A faster mux8 clock met the keeper-less master's sampling window").

**Figures of the multiplexer.** benches/blocks/mux8.sp (it now also prints the +1 step's slack
to the old tap's edge and cpu_s), dev config /work/runs/F/dev_final.toml, runs
/work/runs/F/final_<corner> at 4.0 GHz and final_tt_2g:

| corner | GHz | spread rise / fall (ps) | retime +1 (ps), before | slack (ps) | edges | least pulse (ps) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 4.0 | 0.145 / 0.200 | 64.98 (77.6) | 41.50 | 63/65 | 92.07 | 109.2 |
| tt | 2.0 | 0.160 / 0.180 | 65.14 (not printed) | 135.27 | 63/65 | 186.14 | 174.4 |
| ss_hot | 4.0 | 0.137 / 0.200 | 87.93 (107.1) | 24.53 | 63/65 | 91.38 | 94.4 |
| ss_cold | 4.0 | 0.133 / 0.142 | 83.61 (102.1) | 27.21 | 63/65 | 91.18 | 96.5 |
| ff_hot | 4.0 | 0.151 / 0.250 | 54.00 (62.8) | 50.00 | 63/65 | 92.55 | 98.9 |
| ff_cold | 4.0 | 0.139 / 0.202 | 50.58 (59.0) | 52.57 | 63/65 | 92.50 | 101.4 |

Every run crossed 20 % and 80 % 128 times at clk_out and at mux8's output (no runt). The
spread before was 3.26 to 5.34 ps rising and up to 6.61 ps falling (the header before; ss_hot
rerun as /work/runs/F/base/ss_hot: 5.343 and 6.606 ps, retime +1 107.06 ps; 81.7 CPU s in the
probe copy's rerun /work/runs/F/probe/base_ss_hot).

**Figures of the loop** (`signoff sim signoff/dotap.toml loop`, transistors, 4.0 GHz):

| corner, tree | skew (ps) | before (ps) | sel | band code | tlock (ns) | clk_out duty, least pulse in the window / over the run | CPU s | run |
|---|---|---|---|---|---|---|---|---|
| ff_hot, 400 ps | 19.25 (late) | 21.41 | 4 | 4 | 28.52 | 51.23 %, 121.78 / 87.35 ps | 462.0 | /work/runs/F/loop_ff_hot_4g400 |
| tt, 200 ps | 0.75 | 1.92 | 6 | 4 | 24.52 | 52.90 %, 117.55 / 89.28 ps | 389.8 | /work/runs/F/loop_tt_4g200 |
| ss_hot, 200 ps | 7.70 | 8.86 | 2 | 4 | 20.53 | 51.86 %, 120.30 / 117.46 ps | 279.0 | /work/runs/F/loop_ss_hot_4g200 |
| ss_cold, 200 ps | 18.95 (late) | 17.73 | 2 | 4 | 20.53 | 52.41 %, 118.89 / 115.90 ps | 331.7 | /work/runs/F/loop_ss_cold_4g200 |

"Before": ff_hot and tt from the fresh-clone run of f0d3f7d (runs
/work/runs/A/trk3_ff_hot_4g400, 882.1 CPU s, and /work/runs/A/trk3_tt_4g, 686.9 CPU s, give
the same figures); ss_hot and ss_cold, tree 200, from the sign-off values in
/work/main/build/signoff/dotap/spec/values.csv, whose tt and ff_hot figures are those of that
run. ss_cold, tree 200 ps was not asked for: it was run because it stood 0.15 ps inside the
row, and it is now over it. At ff_hot the tap search now starts at a tap where late reads 1
and steps down (0 -> 7 -> 6 -> 5 -> 4 -> 3, late 0 at tap 3, back to 4 at 30.53 ns), where
before it stepped up from 0 to 4; it chooses the same tap. The least pulse over that run,
87.35 ps, is the -1 step 4 -> 3 (3T/8 less the duty error); at ss_hot, the retiming's tight
corner, the search stepped up 0 -> 1 -> 2 and no pulse over the run was narrower than 117.46
ps.

**Why it stays over.** The new mux is kept: its spread and retiming hold at every corner. The
mux's part of the tap step is gone (0.16 ps of spread at most), and the skew at ff_hot, tree
400 ps fell by 2.16 ps; what is left is the cells' inequality at code 4. The line's mean
spacings in the lock window of these runs (loop.dat, 20 edges of p0 that end 5 before the
run's last, each followed through the line; script /work/runs/F/gen/taps.py): ff_hot 34.72
36.12 36.02 34.57 | 27.03 27.71 27.87 26.33 ps (cells 0 to 3 | 4 to 7), ss_cold 35.48 36.14
36.00 35.48 | 27.77 27.60 27.44 27.01 ps, ss_hot 35.42 35.95 35.84 35.69 | 27.71 27.70 27.03
27.04 ps. The first tap past theta_lo can leave the return edge up to theta_lo plus the step
below it late: ff_hot -14.5 + 34.57 (cell 3) = 20.1 ps, measured 19.25; ss_cold -17.5 + 36.14
(cell 1) = 18.6 ps, measured 18.95 (theta_lo as benches/blocks/skewdet.sp reads it on a 1 ps
grid, runs /work/runs/A/sk3_ff_hot and sk3_ss_cold). Where a point lands inside that bound
follows the path's whole delay, which the buffers moved (each tap's by -3.2 to +2.2 ps at
ss_hot): ss_cold, tree 200 ps went from 17.73 to 18.95 ps, ff_hot, tree 400 ps from 21.41 to
19.25 ps. The bound itself fell at every point by the mux's share of the step (up to 5.3 ps
before), but a point whose chosen tap sits above cell 1 or 2 can still reach theta_lo + 36.1
ps, 21.6 ps at ff_hot; with equal cells it would be -14.5 + 31.25 + 0.16 = 16.9 ps at ff_hot
and 13.9 ps at ss_cold, inside 17.875. Equal taps at the lock code are issue 14's (part 2, the
line and the controller), not the multiplexer's.

**Seven more points of the row** (not asked; run to see whether the row's other points moved;
`loop` as above, signed skew, "before" from the sign-off values named above):

| corner, tree | skew (ps), signed | before (ps) | sel | band code | tlock (ns) | least pulse over the run (ps) | CPU s | run |
|---|---|---|---|---|---|---|---|---|
| ff_hot, 200 ps | +21.28 | 12.15 | 1 | 4 | 16.52 | 121.74 | 303.2 | /work/runs/F/loop_ff_hot_4g200 |
| ss_hot, 300 ps | -19.10 | 16.22 | 4 | 3 | 28.53 | 87.13 | 369.3 | /work/runs/F/loop_ss_hot_4g300 |
| ss_cold, 400 ps | +14.80 | 16.97 | 1 | 4 | 16.53 | 116.34 | 259.4 | /work/runs/F/loop_ss_cold_4g400 |
| tt, 100 ps | -10.34 | 12.25 | 1 | 4 | 16.52 | 119.47 | 394.1 | /work/runs/F/loop_tt_4g100 |
| ff_cold, 100 ps | -13.87 | 13.09 | 2 | 4 | 21.52 | 121.18 | 518.2 | /work/runs/F/loop_ff_cold_4g100 |
| ss_cold, 100 ps | +2.48 | 6.37 | 0 | 4 | 16.53 | 96.62 | 307.0 | /work/runs/F/loop_ss_cold_4g100 |
| ss_hot, 100 ps | -8.24 | 11.01 | 7 | 4 | 20.53 | 92.66 | 302.2 | /work/runs/F/loop_ss_hot_4g100 |

So of the eleven points run, four miss the row now (ff_hot 400 and 200, ss_hot 300, ss_cold
200: 18.95 to 21.28 ps) where one of the same eleven missed before (ff_hot 400, 21.41 ps); the
worst is 0.13 ps lower, 0.72 ps inside the stretch row skew_4g_stretch (22 ps). Two of the new
misses are not the tap step alone. At ff_hot, tree 200 ps the search stepped once, 0 -> 1 at
12.53 ns (late 0 at tap 0, whose edge sits at 21.28 - 34.76 = -13.5 ps in the window, above
the block bench's theta_lo of -14.5 ps), before the loop settled (tlock 16.52 ns), and the
edge ends 1.0 ps above that point's bound (-14.5 + 34.76 = 20.3 ps), on over's block-bench
threshold (+20.5 ps) with over read 0 throughout: the decisions in the loop sit about 1 ps
from their block bench's figures, or the line moved after the search (not traced). At ss_hot,
tree 300 ps a drift step after lock (code 4 -> 3: cells 0 to 2 at 37.0 to 37.5 ps, cell 3 at
28.1 ps) moved the chosen tap's edge about 2 ps earlier, to -19.10 ps, with late still 1 on 72
% of the reads: below -T/16 less the stated error. The points' figures changed by 0.8 to 9.1
ps in size. The multiplexer's change does not bring the row closer; it takes the mux's share
out of the bound, and the points' places inside the bound follow the cells, the decisions and
the line's settling.

**Parameter sets.** tests/cases/analog_tt.json and analog_ff_cold.json regenerated by
scripts/gen_analog_params.sh with this mux and one ngspice process (runs /work/runs/F/gen_tt
and gen_ff_cold): path.t_mux_obuf_ps (select 0, the slowest tap before) moves from 63.51 to
61.34 ps at tt and from 50.09 to 48.42 ps at ff_cold, the tree fixture's delay by 0.14 and
0.11 ps, the divider's by under 0.001 ps; nothing else but the CPU fields. CPU: the model
bench that gives the header and netlist 545.1 (tt) and 453.8 s (ff_cold), the measurement
538.9 and 425.1 s.

**At twice the wire load** (not asked; issue 14 part 3 asks for it): ss_hot, 4.0 GHz, `--at
cnet=0.30e-15` (run /work/runs/F/final_ss_hot_cnet2, 92.0 CPU s): spread 0.096 / 0.162 ps, the
+1 steps' gates 102.7 to 115.6 ps after the clocking edge but step 7 at 209.5 ps (the flops'
sampling window), slack -92.9 ps, edges 63/65 and no runt, but the least pulse 54.93 ps: a
pulse is cut there. At step 8 the gate crosses 50 % at 115.6 ps against the old tap's edge at
116.5 ps, and its complement at 127.0 ps (probe run /work/runs/F/probe/a7_ss_hot_cnet2): no
margin left. The draft before at the same point (/work/runs/F/base_ss_hot_cnet2, 88.1 CPU s):
spread 6.70 / 9.36 ps, gates of the +1 steps 138.4 to 218.7 ps (step 3's figure, 5.6 ps, not
traced), slack -103.6 ps, least pulse 69.01 ps. Neither meets issue 14's retiming row.

**Not run.** The other 9 points of near_skew_4g (of its four trees at five corners, eleven
were run here) and the rest of the sign-off; mux8 at twice the wire load at the other corners;
the logic bench on the new parameter sets.
