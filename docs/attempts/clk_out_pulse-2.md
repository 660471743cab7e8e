# clk_out_pulse, attempt 2: the two-step mux8 with fewer transistors (288)

**Rows.** As attempt 1 (clk_out_pulse_4g, _3g, _2g; with them mux8_margin and
mux8_margin_2x).

**What was tried.** Attempt 1's cell (branch w-X, commit b412f75) with its eight delay
inverters a tap replaced by two inverters onto ideal capacitors ({0.7f, 1.4f} x cscale), and
the clock path sized up in fins only (gates 3 fins, buffers 3 + 3, ck and ckb 4 + 4): 288
transistors. Target of the brief: the loop at tt, 4.0 GHz, tree 200 ps at most 1.15 times
the same run with the product's mux8 on the same line (417.0 CPU s, run
/work/runs/s7/L/loop2_tt_4g200), about 480 CPU s.

**Figures.** Block bench at every corner (runs /work/runs/s7/X2/d4_C): margin 31.51 (ss_cold)
to 54.15 % (ff_cold) at 1x and 26.93 (ss_hot) to 47.88 % at 2x; early side 16.91 ps or more;
tap-to-clk_out spread 0.202 to 0.263 ps; least pulse 104.52 to 109.36 ps; 330.9 to 347.7 CPU
s a corner. Loop at 4.0 GHz, tree 200 ps: least pulse 0.4504 T at tt (run
/work/runs/s7/X2/loop_tt_4g200, skew 6.61 ps, 574.6 CPU s) and 0.4398 T at ss_hot (run
loop_ss_hot_4g200, skew 9.46 ps, 362.5 CPU s). Not run: 2.0 and 3.0 GHz, the other corners
and trees.

**Outcome.** 574.6 CPU s is 1.38 times 417.0 (about 1.05 CPU s a mux8 transistor a 4.0 GHz
run). With the mismatch bench (about 3900 CPU s) and the finer bands' model tables that this
issue adds, the sign-off would take about 38600 CPU s, about 90 minutes of 8 cores at the
packing of the fresh-clone run of 654b73f (7.1 cores on average): the budget's limit. Not in
the product; the rows stand in signoff/pending with these figures. The levers not tried (a
Gray-coded select from the logic, 14 transistors; fewer flop devices) and the estimate of
about 200 transistors for 480 CPU s are in docs/attempts/mux_cpu-1.md.
