# The agreement bench's start near lock: the first edges drove vctrl away

**What failed.** benches/model/agree.sp started the whole IP with uic, vctrl at the start
code's lock point from the corner's line curves, vbn and vbp at the bias's dc values there,
and the line's first-stage nodes high (the line's state with its input low), and released
rst_n at 10 ps. At tt the first two edges took 568 and 542 ps through the line (the bias and
the cells' inner nodes had not settled), the detector paired and the pump drove vctrl from
0.362 V to 0.463 V by 4 ns; the loop came back only after about 10 ns (e = D - T of +29,
-31, -42, -15 ps at 3.8, 4.8, 5.8 and 7.8 ns), too late for a phase step at 8 ns.

**Cause.** The pump runs from the release, while the line is still slower than it will
be at the same vctrl.

**Fix.** The bench holds the main detector in reset (the IP's pd_rst is the controller's
ORed with a bench source) for the first 3 ns, so that the pump stays off and vctrl stays at
its start while the bias and the line settle; the phase step comes at 10 ns.

A second cause showed in the first nanosecond: with uic, a capacitor to vdd (the bias's CD1
on vbp) starts from the .ic values of its two nodes, and the supply node, left out of the
.ic, reads 0 there: vbp started at vdd + 0.34 V (1.017 V at tt), the pmos starving devices
were off, and p0 made no edge before 1.8 ns. The deck's .ic now sets v(vdd) and v(vddt)
first. (benches/loop.sp's .ic has the same form, so its vbp may start the same way; it is
not this bench's file.) Even so vbp took about 1 ns to settle and vctrl crept up (the park
until the controller's first output, and the pump's own start), so the bench also holds
vctrl at its start through an ideal switch for the first 5 ns; the phase step comes at 12 ns.

A third: at ss_hot the error before a step at 12 ns was still drifting (from -3.3 ps at
6.5 ns to +1.0 ps at 12.5 ns: the start code's lock point lies near the window's fast end
there, and the loop and the bias were still settling), so the baseline was wrong and the
fit read a 12.6 ns decay: settle_err_pct 76 %. The step now comes at 20 ns and the run ends
at 34 ns; at ss_hot the figure is then 9.0 % (settle_tran_ns 7.15, settle_model_ns 6.50,
`signoff sim signoff/dotap.toml agreement --corner ss_hot`, 795 CPU s).
