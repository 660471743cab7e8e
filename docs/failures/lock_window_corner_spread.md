# The lock window was wider than the model rows' +-15 ps at the slow corners

**What failed.** The lock detector's window (dotap_lockwin in cells/dotap.sp: up or dn
delayed by tau_w and sampled at the other's rising edge) read 12 to 26 ps over the
corners (benches/blocks/lockdet.sp part A, 2 ps steps: tau_lag / tau_lead 18 / 16 at tt,
28 / 24 ss_hot, 26 / 22 ss_cold, 14 / 12 ff_hot, 14 / 10 ff_cold). The model rows count a
loop locked within +-15 ps (the specification, Datasheet, "Locked"), so at ss_hot and
ss_cold `locked` could stand with the error up to 28 ps (issue 13, part 5).

**Cause.** tau_w was set by two rvt inverters with 0.3 fF (x cscale) on each node: both
the inverters' drive and the capacitors (cscale 0.85 to 1.15) follow the corner, and the
window spread 2.2 times from ff_cold to ss_hot. Between the 8 ps static phase error limit
(below which a locked loop must read in window) and 15 ps there is room for a spread of
less than 1.9 times, less still with margins.

**Fix.** The window is a difference of two delays, the chain's and the flop's own sampling
point after its clock (the rvt TSPC flop div8_ff). The chain is now four slvt inverters
with gate trims and no capacitors: the rvt flop's part grows at the slow corners about as
much as an slvt chain's, so their difference spreads about 1.45 times. Measured with the
same bench in 1 ps steps (runs /work/runs/skd/lw_C at every corner; the table is in
dotap_lockwin's header): 9 to 14 ps on both sides at every corner (thresholds in
[tau - 1, tau)), at least 1 ps above the 8 ps limit and 1 ps below 15 ps. The variants
tried (scratch decks /work/runs/skd/scr/wv1_* to wv3_*, ff_cold and ss_hot) are listed in
the header. The loop at 4.0 GHz, tree 200 ps, tt with this window (run
/work/runs/skd/loopw_tt): locked in 22.52 ns, static phase error 1.88 ps, every row met;
at ss_hot (/work/runs/skd/loopw_ss_hot): 20.53 ns, 0.21 ps, every row met.
