# mux_cpu, attempt 1: mux8's two-step switch at a loop CPU the sign-off can afford

The cell of this attempt is not in the product: it is cells/mux8.sp at commit c29256e of the
work branch w-X (where "cells/mux8.sp's header" below is that commit's); the product keeps
session 6's mux8 for the CI budget (docs/attempts: "clk_out_pulse, attempt 2").

Issue 14, part 3, second pass: mux8 with the two-step switch (flops A and B one period
apart, static flops, Gray select, the rising clocking edge of p<k+1>, the same tap load) at
most 1.15 times the loop's CPU with session 6's mux8 on the same line (loop at tt, 4.0 GHz,
tree 200 ps: 417.0 CPU s, run /work/runs/s7/L/loop2_tt_4g200, so at most about 480 CPU s),
and the block bench benches/blocks/mux8.sp at most about 250 CPU s a corner for both passes,
with the rows mux8_margin and mux8_margin_2x (at least 20 %) and clk_out_pulse (at least
0.40 of the period) held.

**What was tried.** The main-path delay of helper X's variant (eight inverters of 2 + 2
fins on every tap, 128 transistors and 64 switching nodes) was replaced by two inverters
onto ideal capacitors, e<k> (1 + 1 fins, {0.7f*cscale}) and z<k> (2 + 2 fins,
{1.4f*cscale}), and the clock path sized up (its gates 3 fins, its buffers 3 + 3, ck and ckb
4 + 4: fins, not devices, so no CPU) to win back the margin at twice the wire load, which the
capacitors do not follow. mux8 went from 384 to 288 transistors (cells/mux8.sp's header: the
variants d1 to d4 and their runs).

**Figures.** The rows hold (cells/mux8.sp's header, runs /work/runs/s7/X2/d4_<corner>): the
margin at ss_hot 37.10 % (1x) and 26.93 % (2x), the least early side 16.95 ps (ss_hot, 1x).
The loop at tt, 4.0 GHz, tree 200 ps: 574.6 CPU s, clk_out's least pulse 0.4504 of the
period, skew 6.61 ps, lock 1.00274 periods (run /work/runs/s7/X2/loop_tt_4g200). The block
bench: 339.9 CPU s (ss_hot) and 347.7 CPU s (ff_cold) for both passes.

**Where it stands.** Not met: the loop took 1.38 times the 417.0 CPU s of session 6's mux8
on the same line (the target 1.15), and the block bench about 1.4 times the 250 CPU s asked.
574.6 CPU s is the least loop CPU seen with the rows met. The loop's CPU follows mux8's
device count at roughly 1.05 CPU s a transistor (an estimate across two lines) (session 6, 138 transistors: 389.8 CPU s;
helper X's 384: 647.7 CPU s, both on the line before main's five band bits, runs
/work/runs/F/loop_tt_4g200 and /work/runs/s7/X/loop_tt_4g200; this 288: 574.6 CPU s on
main's line), so 480 CPU s needs about 200 transistors. What remains over session 6's 138:
the second flop set (60), the main tree's second gate on every branch (28), the clock-tree
buffers (16), the two delay stages (32), the Gray code (14, against the session's xor-free
select). Levers not tried here, each to be measured against the rows: a Gray-coded select
from the logic (rtl/, not mux8's files: removes the 14 Gray-code transistors and the xor
pulse that a skew between select bits can make); one delay stage a tap with the output
inverter's sense moved (16 transistors fewer, the capacitor's edge at the tree then slower);
flops with a single-rail slave (2 fewer each, 12 in all, the dual-rail reason in
cells/mux8.sp's header to be met another way).
