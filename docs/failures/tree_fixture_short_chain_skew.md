# An 8-stage tree fixture moved the skew at ss_hot past the stretch row

**What failed.** With the tree fixture in fewer stages (docs/attempts: signoff_time,
attempt 4), the loop bench at ss_hot, 4.0 GHz, tree 100 ps gave a residual skew of
26.2 ps (run /work/runs/loop/T100_ss_hot): the locked row skew_4g (30 ps) held, the
stretch row skew_4g_stretch (22 ps), met at every point with the 20-stage chain, did not.

**Cause.** The tree is set at the typical corner (tree_ps is its delay at tt) and moves
with the corner as an inverter chain does; in a short chain more of the delay sits in the
few heavily loaded stages, which slow more at ss_hot: the 8-stage chain for 100 ps is
154.3 ps there against the 20-stage chain's 142.2 ps, and the return edge lands elsewhere
on the tap grid.

**Fix.** The 100 ps tree is the 20-stage chain again (benches/loop.sp); the 200 and 300 ps
trees keep their 12- and 16-stage chains, whose figures at ss_hot stayed within every row
(skew 12.0 and -16.7 ps). Why the skew sits so near the tap grid's edges at all (the tap
decision's fixed threshold below 4.0 GHz, one tap chosen once) is issue 13's.
