# clk_out_pulse, attempt 1: mux8 with a two-step switch (384 transistors)

**Rows.** clk_out_pulse_4g, _3g, _2g (signoff/dotap.toml, issue 14 part 3): clk_out's least
high or low pulse over a whole loop run from the release of rst_n, at least 0.40 of the
period, every corner and loop point; with them the retiming rows mux8_margin and
mux8_margin_2x (the select's move at least 20 % of its window ahead at the corner's and at
twice the wire load), which come with the same cell.

**Why the product's mux8 cannot meet them.** cells/mux8.sp switches the tree in one step: a
-1 tap step narrows one pulse of clk_out by the tap step, to 3T/8 = 0.375 T with equal taps,
under 0.40 T by construction. The figure of benches/loop_post.py on the waveforms of the loop
run /work/runs/F/loop_tt_4g200 (session 6's mux8): 89.28 ps, 0.357 T, during the tap search.

**What was tried.** A mux8 with a two-step switch, built on a copy of the cell (branch w-X,
commits 665ce59 to b0807cd): each Gray-coded select bit retimed twice on the rising edge of
p<k+1>, by flop set A at the clocking edge and by flop set B one period later; each tree
branch two gates in parallel, one on each set's lines, so that a step first passes a blend
of the old and new tap (edges about midway) and one period later the new tap alone: each
step moves clk_out by two halves of about T/16. Static flops (clocked master feedback), eight
inverters on each tap's main path to move the +1 step's deadline later. 384 transistors
(138 in the product).

**Figures.** Block bench (its own deck, eight +1 and eight -1 steps at 16 phases, a second
pass with {cnet} doubled; runs /work/runs/s7/X/final_C and v7_ss_hot): retiming margin 28.8
(ss_hot) to 51.8 % (ff_cold) at 1x and 21.2 (tt) to 46.1 % at 2x; least pulse 106.2 to 109.1
ps; 427.5 to 496.2 CPU s a corner. Loop at 4.0 GHz, tree 200 ps: clk_out's least pulse
0.4623 T at tt (run /work/runs/s7/X/loop_tt_4g200, 647.7 CPU s) and 0.458 T at ss_hot (run
loop_ss_hot_4g200, 419.2 CPU s); the same runs with the product's mux8 took 389.8 and 279.0
CPU s: 1.52 to 1.66 times.

**Outcome.** The rows are met where they were run (2 of 25 loop points), but at that CPU the
sign-off's 30 loop runs and the agreement and power-up decks would take the fresh-clone
.ci/run past the 90 minutes the developers' guide allows; not in the product. Attempt 2 is
the same function with fewer transistors.
