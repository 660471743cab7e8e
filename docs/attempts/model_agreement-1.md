# model_agreement, attempt 1

**What was tried.** The agreement bench (model/bench.py agreement): the corner's whole
transistor deck started near lock at 4.0 GHz (vctrl at the start code's lock point from the
measured line tables, the detector held in reset for 5 ns), a 60 ps phase step on clk_in,
and the same step in the edge-by-edge model on the parameters measured in the same run
(the bias as one first-order lag of its measured t63, the pump's measured currents, the
detector's reset pulse). Settling time: the fitted envelope of D - T after the step coming
within 1 ps (docs/model.md). First with the step at 12 ns (ss_hot: 76 %, the loop still
drifting before the step), then at 20 ns.

**Figures** (step at 20 ns; `signoff sim signoff/dotap.toml agreement --corner C` on the
benches of 00bec52): tt 13.5 % (7.94 ns transistors, 6.87 ns model), ss_hot 9.0 % (7.15,
6.50), ss_cold 6.2 % (7.03, 6.59), ff_hot 24.7 % (10.70, 8.05): missed there, ff_cold 9.3 %
(9.07, 8.23). The fits' decays: ff_hot 4.72 ns in the
transistors against 2.79 ns in the model, with rings of 136 and 151 MHz.

**Where it stands.** At the fast corners the transistors' ring decays more slowly than the
model's: the bias's lag is modelled as one first-order pole (its measured t63 of vbn and
vbp averaged), and the loop's damping there depends on the two gate filters' separate
poles (vbn about 1.3 ns and vbp about 0.75 ns at tt). The next attempt is the bias as its
two measured poles (vbn, vbp) and the line's delay following each starving gate.
