# A flop clocked from one tap skewed the line

**What failed.** The first cells/dotap.sp clocked the main detector's enable flop from
tap p0 and, to balance it, a dummy flop from p8. Measured on the line: 0.1 fF more on one
tap slows the cell that drives it by about 6 %, and a kit DFFHQNx1 clock pin is about
0.47 fF, so a flop on one tap makes that tap's spacing some 30 % long (the line bench's
tap_dev figure shows the spacing spread), and two flops on p0 and p8 only balance the
two ends, not the seven taps between.

**Cause.** At a 31 ps tap the cell drives under 1 fF; any pin on a tap is a large part of
its load.

**Fix.** Every tap carries the same loads: one mux input and one detector input (real on
p0 and p8, dummies on p1 to p7). The enable flop is clocked from p1b, the output of the
dummy detector inverter on p1, so it loads no tap; vcdl brings p1b out as a port
(docs/blocks.md).
