# The tree fixture swallows the 4.0 GHz clock at the slow corners

**What failed.** In the loop at ss_hot, 4.0 GHz, tree_ps = 400 (`signoff sim
signoff/dotap.toml loop --corner ss_hot --at fin_ghz=4.0 --at tree_ps=400`) no return
edge reached fb_in: the loop locked (delay_periods 0.982, spe 4.56 ps) but the skew could
not be measured. On its own (`signoff sim benches/blocks/blocks.toml tree --corner C`), the
fixture at ss_hot passed only the 100 ps tree (rising 154.2 ps, falling 87.5 ps) and at
ss_cold the 100 and 200 ps trees (rising 306.9 ps for 200); the longer ones gave no edge,
and the bench's failed measure voided the whole run.

**Cause.** The old benches/tree.sp made its delay with nine rvt inverters of 2 + 2 fins,
each loaded by up to 3.2 fF (calibrated at tt), and a last inverter of 6 + 6 fins into
20 fF. Two things narrowed the 4.0 GHz pulses until they vanished:
- Few, slow stages. At ss_hot the bench's driver (an rvt inverter of 6 + 6 fins into
  20 fF) takes 71 ps to raise the fixture's in and 36 ps to lower it, so in's high phase
  is only about 90 ps wide. A stage whose edges take about as long as that pulse does not
  finish its swing before the next edge, and each such stage narrows the pulse further;
  with stage delays of 30 ps and more at ss_hot (20 ps and more at tt) the pulse died
  within a few stages.
- A weak last stage. 6 + 6 fins into 20 fF did not reach the rail within a half period:
  at tps = 100 out rose to 0.659 V of 0.70 V at tt and to 0.372 V of 0.665 V at ss_hot,
  which also made the rising and falling delays differ (154.2 against 87.5 ps).
(Measured with the old chain in the drive of benches/blocks/tree.sp; deck not committed.)

**Fix made.** First, benches/tree.sp became a chain of 28 slvt inverters (56 transistors)
calibrated in the bench's old driver, an rvt inverter of 6 + 6 fins into 20 fF. That driver
was far weaker than the loop's: at ss_hot it took 71 ps to raise the fixture's in and
36 ps to lower it, so the fixture had to carry a high phase of only about 90 ps, and with
obuf driving it as in the loop the 28-stage chain was about 4 ps short of its tree (96.5,
196.1, 296.1, 396.0 ps at tt). Now:
- benches/blocks/tree.sp drives in exactly as the loop drives clk_out: an ideal 4.0 GHz
  clock with 15 ps 10-90 % edges (benches/loop.sp's tedge) into the IP's own output buffer
  cells/obuf.sp, with {20f*cscale} on its output as in cells/dotap.sp. It still counts
  out's edges over the last four input periods and prints tree<T>_edges_missing (0 when
  all arrive) and tree<T>_swing_pct; when an edge is missing it says so and measures no
  delay for that tree. It also prints out's 20-80 % edges and takes `--at fin_ghz=V`.
- benches/tree.sp is a chain of 20 slvt inverters (40 transistors): an unloaded input
  inverter of 6 n + 8 p fins, 17 inverters of 4 n + 5 p fins each loaded by cx, so that no
  stage carries more than 1/17 of the delay (about 22 ps at tt, 35 ps at ss_hot for
  tps = 400), and a taper of 8 n + 10 p and 28 n + 32 p fins into 20 fF. Pmos and nmos are
  sized so that the rising and falling delays match at tt (within 1.1 ps); slvt keeps the
  chain's own delay (62.5 ps at tt) below the 100 ps tree. cx is fitted at tt in the new
  drive: cx (fF) = -1.32597 + 2.12553e-2*tps, largest error 0.0032 fF (0.15 ps).
  In this drive, at ss_hot with cx for 400 ps at tt (decks not committed), 14 stages lose
  every edge and 16 stages a pulse; 18 stages pass but lose the first pulse already at a
  tree of about 430 ps; 20 stages pass up to a tree of about 460 ps, a margin of about 15 %.

**Figures after the fix**, `signoff sim benches/blocks/blocks.toml tree --corner C`
(4.0 GHz, in driven by cells/obuf.sp as in the loop; rising / falling delay from in to out
at 50 % of vdd, ps; no edge missing at any corner and tree, out's swing 100.7 to 102.4 %
of vdd):

| corner  | tps = 100     | 200           | 300           | 400           |
|---------|---------------|---------------|---------------|---------------|
| tt      | 99.9 / 99.6   | 200.1 / 200.3 | 300.1 / 300.7 | 399.9 / 401.0 |
| ss_hot  | 142.2 / 141.0 | 304.9 / 303.7 | 466.7 / 465.5 | 624.5 / 622.5 |
| ss_cold | 130.0 / 129.6 | 280.2 / 280.3 | 429.8 / 430.4 | 577.5 / 578.8 |
| ff_hot  | 82.0 / 81.7   | 150.1 / 150.1 | 218.1 / 218.4 | 286.1 / 286.6 |
| ff_cold | 75.4 / 75.4   | 137.7 / 138.2 | 200.3 / 201.2 | 262.8 / 264.1 |

At 2.0 GHz (`signoff sim benches/blocks/blocks.toml tree --corner C --at fin_ghz=2.0`), no
edge missing: ss_hot 142.3 / 141.0, 304.9 / 303.7, 467.1 / 465.9, 628.9 / 627.7 ps;
ff_cold 75.4 / 75.4, 137.8 / 138.2, 200.3 / 201.2, 262.8 / 264.1 ps.

**Limit of the bench.** The delays are counted from the first edge; a chain that lost only
its first pulse (out of the settled start) would report a delay one period too long with
no edge missing in the last four periods. The figures above follow a straight trend in
tps at every corner, with no step of one period.

**In the loop.** With this fixture the whole signoff run (`.ci/run` on a fresh clone at
b7a4952) measured the skew at every corner and tree: all 52 return edges of the window arrived in
every run (window_edges = 52 in each post.log), and skew_4g is met everywhere, worst 23.5 ps at ss_hot, tree_ps = 100, and 2.9 ps
(ss_hot) and 8.3 ps (ss_cold) at tree_ps = 400 (that run's spec/values.csv). The pending
row for skew_4g was removed.
