# The one-and-a-half half-cell, scaled from the half cell, did not follow 3T/32

**What failed.** The second skew decision (`over`, dotap_skewov in cells/dotap.sp) is to
read 1 when the return edge comes more than +3T/32 after the input edge, at 2.0, 3.0 and
4.0 GHz. Its first cut delayed clk_in by one starved stage of dly_cell with six cell
stages' loads on four cells' drive (starving devices 24 fins, inverter 8 + 8), nominally
1.5 times dotap_skewhc's half cell H, with the fixed parts mirrored from dotap_skewhc (four
inversions on the return side). At tt (scratch deck /work/runs/A/scr/ov_base.sp, the bias
alone at the skew bench's vctrl and bands) its threshold read 7.5, 12.5 and 26.5 ps at 4.0,
3.0 and 2.0 GHz against 23.4, 31.3 and 46.9 ps: 16 to 20 ps short, and rising by 19.0 ps
from 4.0 to 2.0 GHz where 3T/32 rises by 23.4 ps.

**Cause.** Two parts. (1) dotap_skewhc's threshold is not H alone: the gate after H answers
H's slow edge late, and theta_lo rose by 15.0 ps from 4.0 to 2.0 GHz where H's own
mid-to-mid delay rose by 11.6 ps; the scaled stage's delay was 1.37 to 1.43 times H's, and
the slow-edge part does not grow with it, so the whole rose 1.27 times theta_lo's rise,
not 1.5. (2) The mirror moves the flop's clock to the return side: the flop takes its d
some ps after its clock's mid-swing, which now counts against the threshold, and four
inversions on the return side against the clk side's fixed gates left it about 9 ps lower
still.

**Fix.** The drive sets the slope and the return side's length and the last gate the
constant, measured variant by variant on the same scratch deck (the table in
dotap_skewov's header): starving devices 19 fins, inverter 7 + 7, an off pair of 5 fins
that keeps the drains on the stage's output at six cells', two inversions on the return
side, the last clk-side gate rvt 2 + 2. On benches/blocks/skewdet.sp (the line and its
loads on the bias) that read -0.94, -0.75 and +2.63 ps against 3T/32 at tt (run
/work/runs/A/sk2_tt): the 2.0 GHz point, where cells 1 and 5 sit in bands 3 and 2, was high
because the banks' share of the stage's load grows there; with the banks' capacitors at two
and a half cells' (switches as three banks) it read -0.94, -0.75 and +0.63 ps (run
/work/runs/A/sk3_tt). Every corner: the table in dotap_skewhc's header.
