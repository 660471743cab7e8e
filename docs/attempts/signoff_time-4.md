# signoff_time, attempt 4: the tree fixture in fewer stages

**What was tried.** The loop bench's tree fixture was one chain of 20 inverters for every
tree (17 of them loaded by cx), about a quarter of a loop run's CPU time (issue 12, "What
the review measured or read"). Every switching stage costs time points, so each tree now
has its own chain with the fewest stages that keep the margin against lost pulses
(benches/tree.sp, its header): tree8, tree12 and tree16 (8, 12 and 16 stages) for 100,
200 and 300 ps, and the unchanged 20-stage chain for 400 ps; benches/loop.sp picks the
chain by tree_ps (an `.if` on the parameter). Each is still an inverter chain whose last
stage drives 20 fF through the same taper, so out's edge is today's (20-80 % 9.7 to
9.9 ps rising at tt). The rule for the stage count: the least even count whose cx for its
tree stays at most the 20-stage chain's cx for 400 ps (7.18 fF), the load per stage that
carries today's margin.

**Calibration** (benches/tree.sp's header has the fits and tables): a deck of the chains
with 8 to 20 stages in cells/obuf.sp's drive, cx swept 0 to 9 fF at tt and 0 to 10 fF at
ss_hot (run folder /work/runs/loop/cal, cal_tt_4.0.sp and cal_ss_hot_4.0.sp, not
committed), then `signoff sim benches/blocks/blocks.toml tree --corner C` at every corner
(runs /work/runs/loop/treeb_C; at 2.0 GHz treeb2_ss_hot and treeb2_ff_cold).
- Fits at tt: tree8 cx = -2.29927 + 7.44408e-2*tps, tree12 -1.68102 + 4.05987e-2*tps,
  tree16 -1.44906 + 2.79099e-2*tps (largest errors 0.17 to 0.19 ps); tree keeps
  -1.32597 + 2.12553e-2*tps.
- The block bench at tt: 100.1 / 200.0 / 300.0 / 399.9 ps rising (today's fixture 99.9 /
  200.1 / 300.1 / 399.9).
- Lost pulses at ss_hot: tree8 passes up to cx = 10 fF (it uses 5.14), tree12 and tree16
  up to 9 fF (they use 6.44 and 6.92), and the 20-stage chain up to 8.5 fF (it uses
  7.18): margins of at least 94, 40, 30 and 15 % in cx.
- How the trees move over the corners: the shorter chains move more, since more of their
  delay is the loaded stages'. Rising delay at ss_hot 154.3 / 311.6 / 468.2 ps for 100 /
  200 / 300 ps (today 142.2 / 304.9 / 466.7), at ff_cold 68.1 / 133.0 / 197.9 ps (today
  75.4 / 137.7 / 200.3); the 400 ps tree is unchanged. The trees stay set at tt, as the
  specification sets them.

**Figure** (the loop bench at tt, 4.0 GHz, tree_ps = 200, this machine, one at a time
beside one other simulation of this helper and others' runs; `signoff sim
signoff/dotap.toml loop --corner tt --at fin_ghz=4.0 --at tree_ps=200 -j 1`):

| run (folder /work/runs/loop/...)      | cpu_s | tlock_ns | delay_periods | spe (signed), ps | skew (signed), ps | band, sel |
|---------------------------------------|-------|----------|---------------|------------------|-------------------|-----------|
| base4: today's deck (67fbd39)         | 913.1 | 22.5238  | 1.00723       | +1.8086          | +1.9435           | 4, 6      |
| A4: today's deck with tree12 only     | 766.5 | 22.5237  | 1.00695       | +1.7376          | +1.4399           | 4, 6      |

Saving: 16.1 % of the run's CPU at this point (the earlier measurement on another
machine: 9 %). Figures moved: the phase error by 0.07 ps, the skew by 0.50 ps (the tree's
own edge and delay differ by a fraction of a picosecond: 200.04 against 200.1 ps), the lock
time by 0.1 ps; the same band and tap.

**Where it stands.** Taken (benches/tree.sp, benches/blocks/tree.sp, benches/loop.sp), with
one cost: at ss_hot the 100 ps tree is now 154.3 ps (was 142.2), and the final deck's run
there (/work/runs/loop/T100_ss_hot) gave a skew of 26.2 ps: skew_4g (30 ps) met, the
stretch row skew_4g_stretch (22 ps) missed (attempt 6's record). The
saving is largest for the 100 ps tree (8 stages for 20) and nil for the 400 ps one. The
other trees and corners in the final deck: attempt 6's record ("signoff_time, attempt 6")
and the loop bench's runs listed there.

**Taken in part.** After that run the 100 ps tree went back to the 20-stage chain
(benches/loop.sp's `.if`: tree12 and tree16 for 200 and 300 ps, the 20-stage chain for 100
and 400 ps), so that the stretch row sees the 100 ps tree that it saw before; tree8 stays
in benches/tree.sp with its fit, unused by the loop bench. The lever's saving is then
tree12's and tree16's alone (16.1 % of a run at 200 ps). The sign-off's loop runs at
100 ps on the 20-stage chain with levers B and C are the fresh-clone run's (README).

