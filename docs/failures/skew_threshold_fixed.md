# The tap search left the return edge up to T/8 - 16 ps late below 4.0 GHz

**What failed.** The controller's tap search takes the first tap at which the skew
decision `late` turns 0 -> 1, so the return edge lands in [theta, theta + T/8) after the
input edge. The decision (dotap_skewdec in cells/dotap.sp) has a fixed threshold theta of
about -16 ps, half a tap only at 4.0 GHz: at 2.0 GHz the edge may land up to
62.5 - 16 = 46.5 ps late where the nearer tap would leave it within 31.25 ps (issue 13,
part 3; the logic bench's 2.0 GHz start-ups gave 31.9 to 40.7 ps, README's 2.0 GHz skew
20.6 to 39.6 ps). Measured on the decision alone at the three frequencies
(benches/blocks/skewdet.sp, theta_old_f<K>_ps): the table in dotap_skewhc's header.

**Cause.** The threshold is set by the delay of two inverters, a constant of the corner,
while the threshold that centres the chosen tap is -T/16, which follows the input period.

**Fix.** dotap_skewhc (cells/dotap.sp): the return edge is delayed by half a cell of the
line on the line's own bias (one starved stage of dly_cell at twice its width, loaded by
cell 1's and cell 5's band banks, so that it is half the line's mean cell at r = 4), and
the fixed parts (inverters, the flop's sampling point) are matched by a chain on the
input side. At lock a cell is T/8, so theta follows -T/16 at every frequency: measured
at 2.0, 3.0 and 4.0 GHz at every corner (runs /work/runs/skd/sk_C, the table in the
subcircuit's header). Instanced in dotap as Xskd with issue 13 (dotap_skewdec left the
IP); the loop design runs at the two worst skew points of the README's table (ff_hot,
4.0 GHz, tree 400 ps: 21.69 ps; ss_hot, 2.0 GHz: 39.52 ps; runs /work/runs/A/near_*)
stand where they stood, for causes outside the decision (the tap step at the return edge,
1.25 T/8 at ff_hot; the search during vctrl's slew at ss_hot, 2.0 GHz): dotap_skewhc's
header.
