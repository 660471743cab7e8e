# The skew bound was stated with no condition on the return edge at fb_in

**What failed.** The documents stated that the tap search leaves the tree's return edge
within +-(T/16 + 2.25 ps) of the input edge at 2.0, 3.0 and 4.0 GHz at every corner, and
said nothing of the edge that fb_in needs (README, cells/dotap.sp's header, rtl/README.md,
docs/blocks.md, the about text of the near_skew rows). Issue 29 reports the IP on
transistors with a tile tree of rvt stages whose leaf stage gives fb_in a slower edge than
the fixture's: late's threshold lay earlier than -T/16 by more than the stated error, and
the residual skew exceeded the bound at 2.0, 3.0 and 4.0 GHz (the specification's 30 ps
held in those runs). With the kit's INVx4 as the leaf driver into the 20 fF, late's
threshold at the slow corner lies early enough that the search's rule can keep a tap
beyond the specification's 30 ps (read from the threshold; no loop was run so).

**Cause.** The 2.25 ps is the decision's error with ideal 15 ps edges
(benches/blocks/skewdet.sp), and every loop figure comes with the tree fixture of
benches/tree.sp, whose last stage (28 n + 32 p slvt fins into the 20 fF) gives fb_in a
rising edge of 9.7 to 9.9 ps 20-80 % at tt and 15.7 to 16.0 ps at ss_hot. Both decisions
read fb_in through an rvt inverter (r1 of dotap_skewhc and dotap_skewov) whose delay grows
with its input's slope, which their clk_in side does not see: a slower return edge moves
their thresholds earlier, and the first tap with late = 1, which the search keeps, lands
its return edge earlier with them. Tap tracking does not correct it: such an edge still
reads late = 1 and over = 0. No run of the project's benches varies the return edge's
slope, so no run showed it.

**Fix.** The documents: each statement of the bound names the return edge it holds for
(as fast as the tree fixture's), and docs/blocks.md (Conventions, fb_in) and the README
say what fb_in needs. The design is unchanged; a decision whose threshold does not follow
the return edge's slope (the ret side's first stage made insensitive to it, or the clk_in
side given the same slope) is not built.
