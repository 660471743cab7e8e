# The skew detector's decision flop missed the pfd's pulses

**What failed.** Two things, in the first whole-transistor loop and on the bench. In the
loop at 4.0 GHz, typical corner, 200 ps tree (design run of `scripts/behav_loop.py
--behav none --fin 4`, gear), the tap scan read the return edge at -2.2 ps on tap 7 and
+36.5 ps on tap 0, and the controller kept tap 0: with a threshold near zero, the chosen
tap leaves the return edge anywhere in [0, one tap) after the input edge, and this tap
step of the mux path was 38.7 ps, more than the 30 ps limit. On its own
(benches/blocks/skewdet_pfd.sp: the pfd with ref = clk_in, fb = fb_in, and a kit DFFHQNx1
with D = up, CLK = dn, as blocks.md suggests), the decision read 0 for every offset of the
return edge from -40 to +60 ps at tt: the flop's output started to fall at the dn edge and
came back.

**Cause.** dn is a pulse of the pfd's reset time, t_on = 37 ps at tt (29 ps at ff_cold,
cells/pfd.sp's header), and up falls at the same moment. The kit flop's slave latch does
not capture in so short a clock pulse; the up edge also comes only (offset) before the
clock. A threshold away from zero would need a longer window still.

**Fix.** The skew decision samples clk_in's level with a flop clocked by the return edge
fb_in through two inverters (dotap_skewdec in cells/dotap.sp): clock and data are then
full-width clocks. The flop is the TSPC flop of cells/div8.sp: a kit flop there, resolving
samples taken on clk_in's edges while the loop acquired, stopped the solver
(docs/failures/loop_solver_start.md). The inverter chain sets the decision threshold to -16 ps at tt
(benches/blocks/skewdet.sp), half a tap at 4.0 GHz, so that the tap that the controller
picks puts the return edge within +-T/16 of the input edge instead of within [0, T/8).
The second pfd is gone; the main detector's `lag` flop (the same TSPC flop on up and dn),
which the first-cut controller does not use, is not verified.
