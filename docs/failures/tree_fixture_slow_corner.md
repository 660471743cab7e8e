# The tree fixture swallows the 4.0 GHz clock at the slow corners

**What failed.** In the loop at ss_hot, 4.0 GHz, tree_ps = 400 (`signoff sim
signoff/dotap.toml loop --corner ss_hot --at fin_ghz=4.0 --at tree_ps=400`) no return
edge reached fb_in: the loop locked (delay_periods 0.982, spe 4.56 ps) but the skew could
not be measured. On its own (`signoff sim benches/blocks/blocks.toml tree --corner C`), the
fixture at ss_hot passes only the 100 ps tree (rising 154.2 ps, falling 87.5 ps) and at
ss_cold the 100 and 200 ps trees (rising 306.9 ps for 200); the longer ones give no edge.

**Cause.** benches/tree.sp makes its delay with nine loaded inverters (up to 3.2 fF each,
calibrated at tt). Their slow edges, slower still at the slow corners, and the gap between
their rising and falling delays narrow the 125 ps pulses of a 4.0 GHz clock until they
vanish.

**Fix (not made yet).** A chain of more, lightly loaded stages with balanced pull-up and
pull-down, calibrated again at tt. Until then the skew rows at the slow corners are
not measured (signoff/pending), and benches/loop_post.py prints the lock and phase-error
figures without the skew when fewer than 50 return edges arrive.
