# A flop clocked from one tap skewed the line

**What failed.** The first cells/dotap.sp clocked the main detector's enable flop from
tap p0 and, to balance it, a dummy flop from p8. Measured on the line
(benches/blocks/line_taps.sp at tt, 4.0 GHz point): 0.1 fF more on p4 slows the cell that
drives it by 2.24 ps (7.2 %) and 0.5 fF by 11.2 ps (36 %). A kit flop's clock pin is about
0.5 fF (the kit's figure, not measured here), so a flop on one tap makes that tap's spacing
about a third long, and two flops on p0 and p8 only balance the two ends, not the seven
taps between.

**Cause.** At a 31 ps tap the cell drives under 1 fF; any pin on a tap is a large part of
its load.

**Fix.** Every tap carries the same loads: one mux input and one detector input (real on
p0 and p8, dummies on p1 to p7). The enable flop is clocked from p1b, the output of the
dummy detector inverter on p1, so it loads no tap; vcdl brings p1b out as a port
(docs/blocks.md).
