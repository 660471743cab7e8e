* tree, tree8, tree12, tree16: the tile-tree fixture of the loop bench (a bench fixture,
* not a product block).
*
* Ports: in out vdd vss   params: tps (the tree's insertion delay at the typical corner, ps)
*   in   the IP's clk_out (driven by cells/obuf.sp and loaded by the IP's 20 fF)
*   out  the tree's return edge, fb_in of the IP, loaded here by 20 fF (the leaf load)
*
* Four chains, one for each tree of the loop bench (benches/loop.sp picks it by tree_ps):
*   tree8   8 stages   tree_ps = 100 (5 loaded stages)
*   tree12 12 stages   tree_ps = 200 (9 loaded stages)
*   tree16 16 stages   tree_ps = 300 (13 loaded stages)
*   tree   20 stages   tree_ps = 400 (17 loaded stages; the chain that served every tree
*                      before, unchanged, and still the one of benches/powerup.sp and
*                      benches/model/agree.sp)
* Each is an inverter chain (even: out follows in), as the specification emulates the tile
* tree ("an inverter chain of 100 to 400 ps into 20 fF"): an unloaded input inverter, N - 3
* inverters each loaded by cx to vss, and a taper of two inverters into 20 fF. The delay is
* set by cx, and at the other corners it moves as an inverter chain does (the
* specification fixes it at the typical corner only). Every stage is slvt, l=20n, with 5 or
* 4 p fins to 4 n fins (balanced pull-up and pull-down: rising and falling delays within
* 1.1 ps of each other at tt):
*   X1       6 n + 8 p fins, no cx: a buffer between clk_out and the loaded stages, so that
*            clk_out sees only 14 fins of gate beside its 20 fF.
*   X2..X(N-2)  4 n + 5 p fins, each into cx: the delay.
*   X(N-1)   8 n + 10 p fins, X(N) 28 n + 32 p fins into 20 fF: a taper (9, 18, 60 fins a
*            stage) to the leaf load, the same in every chain, so out's edge is today's in
*            each: 20-80 % 9.7 to 9.9 ps rising, 9.1 to 9.3 ps falling at tt, 15.7 to 16.0 /
*            13.8 to 14.1 ps at ss_hot (figures below).
*   Slvt rather than rvt: the 20-stage chain's own delay (cx = 0) is 62.5 ps at tt, below
*   the 100 ps tree, with room for the loaded stages.
* Why fewer stages for the shorter trees: every switching stage costs the loop bench time
*   points (docs/attempts: "signoff_time, attempt 4"). A stage's risk is its load: a stage
*   whose edges take about as long as the pulse it carries narrows the pulse until it is
*   lost (the failure note "The tree fixture swallows the 4.0 GHz clock at the slow
*   corners"). Each chain has the fewest stages (even) whose cx for its tree is at most the
*   20-stage chain's cx for 400 ps (7.18 fF): tree8 5.14 fF, tree12 6.44 fF, tree16 6.92 fF
*   (10, 14 and 18 stages would need 8.6, 8.4 and 8.3 fF).
* Margin against lost pulses, at ss_hot (where stages are slowest at 4.0 GHz; cx swept 0 to
*   10 fF in 1 fF steps, each chain in cells/obuf.sp's drive as in benches/blocks/tree.sp,
*   delay of the 1st and the 4th rising edge; calibration deck not committed, run
*   /work/runs/loop/cal, cal_ss_hot_4.0.sp): a lost pulse shows as a delay one period
*   (250 ps) beyond the trend.
*     chain    passes up to   loses a pulse at   its cx   margin in cx   tree at tt at the
*                                                                        last passing cx
*     tree8    10 fF (251.2)  (none to 10 fF)    5.14     >= 94 %        >= 165 ps (+65 %)
*     tree12    9 fF (405.6)  10 fF (689.7)      6.44        40 %           263 ps (+31 %)
*     tree16    9 fF (578.3)  10 fF (1132.2)     6.92        30 %           374 ps (+25 %)
*     tree      8 fF (682.8)   9 fF (1001.6)     7.18        11 %           438 ps (+10 %)
*   (ss_hot rising delays of the 4th edge, ps, in brackets). For the 20-stage chain the
*   earlier finer sweep (0.5 fF steps) found it passing up to 8.5 fF (462 ps at tt), a
*   margin of about 15 %; the shorter chains keep more than that.
*
* cx (fF) against tps (ps), straight-line fits of cx against the delay from in to out
* (rising edges, 50 % of vdd) at tt, in driven as in benches/blocks/tree.sp and as in the
* loop (an ideal 4.0 GHz clock with 15 ps 10-90 % edges into cells/obuf.sp, 20 fF on
* clk_out), every node with {cnet}:
*   tree8    cx = -2.29927 + 7.44408e-2*tps   over cx = 1 to 8 fF in 1 fF steps (eight runs),
*            largest error 0.0129 fF (0.17 ps; 13.4 ps a fF); 30.5 ps at cx = 0
*   tree12   cx = -1.68102 + 4.05987e-2*tps   the same runs; largest error 0.0068 fF
*            (0.17 ps; 24.6 ps a fF); 41.2 ps at cx = 0
*   tree16   cx = -1.44906 + 2.79099e-2*tps   the same runs; largest error 0.0053 fF
*            (0.19 ps; 35.8 ps a fF); 51.9 ps at cx = 0
*   tree     cx = -1.32597 + 2.12553e-2*tps   fifteen runs, cx = 0.5 to 7.5 fF in 0.5 fF
*            steps (largest error 0.0032 fF, 0.15 ps; 47.0 ps a fF); 62.5 ps at cx = 0. The
*            same sweep as the others (cx = 1 to 8 fF) gives -1.32739 + 2.12634e-2*tps.
* (Calibration runs: /work/runs/loop/cal, cal_tt_4.0.sp, decks not committed; the bench below
* checks the result.)
*
* Figures, `signoff sim benches/blocks/blocks.toml tree --corner C` (benches/blocks/tree.sp,
* 4.0 GHz, in driven by cells/obuf.sp as in the loop; delay from in to out at 50 % of vdd,
* rising / falling, ps; each tree with its chain; every corner and tree: no edge missing,
* out's swing 100.7 to 102.0 % of vdd; runs /work/runs/loop/treeb_C):
*   corner    tps = 100       200             300             400
*   tt       100.1 / 100.8   200.0 / 201.0   300.0 / 301.1   399.9 / 401.0
*   ss_hot   154.3 / 153.1   311.6 / 310.2   468.2 / 466.6   624.5 / 622.5
*   ss_cold  141.2 / 141.9   286.8 / 287.8   432.3 / 433.4   577.5 / 578.7
*   ff_hot    74.4 /  74.7   145.0 / 145.5   215.6 / 216.1   286.1 / 286.6
*   ff_cold   68.1 /  68.9   133.0 / 134.1   197.9 / 199.2   262.8 / 264.1
* The shorter chains move more over the corners than the 20-stage chain did at the same
* tps (its figures: 142.2, 304.9, 466.7 ps rising at ss_hot; 75.4, 137.7, 200.3 ps at
* ff_cold): their delay is more of it the loaded stages' and less the chain's own.
* At 2.0 GHz, `signoff sim benches/blocks/blocks.toml tree --corner C --at fin_ghz=2.0`,
* no edge missing (runs /work/runs/loop/treeb2_C):
*   ss_hot   154.4 / 153.2   312.6 / 311.5   470.8 / 469.7   628.9 / 627.7
*   ff_cold   68.1 /  68.9   133.0 / 134.1   197.9 / 199.2   262.8 / 264.1
* The loop's skew rows judge rising edges.
* Every capacitor is scaled by cscale, as every ideal capacitor is; every net has {cnet}.
* Devices: 16, 24, 32 and 40 transistors (the 28-stage chain before the 20-stage one had 56,
* calibrated in a weaker driver than the loop's; the nine-stage chain before that had 20 and
* lost the 4.0 GHz clock at ss_hot and ss_cold, see the failure note "The tree fixture
* swallows the 4.0 GHz clock at the slow corners").
.subckt tree_inv a y vdd vss params: nn=4 np=5
Nn y a vss vss nmos_slvt l=20n nfin={nn}
Np y a vdd vdd pmos_slvt l=20n nfin={np}
.ends tree_inv
.subckt tree in out vdd vss params: tps=200
.param cx={max(1e-3, -1.32597 + 2.12553e-2*tps)*1e-15}
X1 in n1 vdd vss tree_inv nn=6 np=8
X2 n1 n2 vdd vss tree_inv
X3 n2 n3 vdd vss tree_inv
X4 n3 n4 vdd vss tree_inv
X5 n4 n5 vdd vss tree_inv
X6 n5 n6 vdd vss tree_inv
X7 n6 n7 vdd vss tree_inv
X8 n7 n8 vdd vss tree_inv
X9 n8 n9 vdd vss tree_inv
X10 n9 n10 vdd vss tree_inv
X11 n10 n11 vdd vss tree_inv
X12 n11 n12 vdd vss tree_inv
X13 n12 n13 vdd vss tree_inv
X14 n13 n14 vdd vss tree_inv
X15 n14 n15 vdd vss tree_inv
X16 n15 n16 vdd vss tree_inv
X17 n16 n17 vdd vss tree_inv
X18 n17 n18 vdd vss tree_inv
X19 n18 n19 vdd vss tree_inv nn=8 np=10
X20 n19 out vdd vss tree_inv nn=28 np=32
C2 n2 vss {cx*cscale}
C3 n3 vss {cx*cscale}
C4 n4 vss {cx*cscale}
C5 n5 vss {cx*cscale}
C6 n6 vss {cx*cscale}
C7 n7 vss {cx*cscale}
C8 n8 vss {cx*cscale}
C9 n9 vss {cx*cscale}
C10 n10 vss {cx*cscale}
C11 n11 vss {cx*cscale}
C12 n12 vss {cx*cscale}
C13 n13 vss {cx*cscale}
C14 n14 vss {cx*cscale}
C15 n15 vss {cx*cscale}
C16 n16 vss {cx*cscale}
C17 n17 vss {cx*cscale}
C18 n18 vss {cx*cscale}
Co out vss {20f*cscale}
Cn1 n1 vss {cnet}
Cn2 n2 vss {cnet}
Cn3 n3 vss {cnet}
Cn4 n4 vss {cnet}
Cn5 n5 vss {cnet}
Cn6 n6 vss {cnet}
Cn7 n7 vss {cnet}
Cn8 n8 vss {cnet}
Cn9 n9 vss {cnet}
Cn10 n10 vss {cnet}
Cn11 n11 vss {cnet}
Cn12 n12 vss {cnet}
Cn13 n13 vss {cnet}
Cn14 n14 vss {cnet}
Cn15 n15 vss {cnet}
Cn16 n16 vss {cnet}
Cn17 n17 vss {cnet}
Cn18 n18 vss {cnet}
Cn19 n19 vss {cnet}
Cnout out vss {cnet}
.ends tree

.subckt tree8 in out vdd vss params: tps=100
.param cx={max(1e-3, -2.29927 + 7.44408e-02*tps)*1e-15}
X1 in n1 vdd vss tree_inv nn=6 np=8
X2 n1 n2 vdd vss tree_inv
X3 n2 n3 vdd vss tree_inv
X4 n3 n4 vdd vss tree_inv
X5 n4 n5 vdd vss tree_inv
X6 n5 n6 vdd vss tree_inv
X7 n6 n7 vdd vss tree_inv nn=8 np=10
X8 n7 out vdd vss tree_inv nn=28 np=32
C2 n2 vss {cx*cscale}
C3 n3 vss {cx*cscale}
C4 n4 vss {cx*cscale}
C5 n5 vss {cx*cscale}
C6 n6 vss {cx*cscale}
Co out vss {20f*cscale}
Cn1 n1 vss {cnet}
Cn2 n2 vss {cnet}
Cn3 n3 vss {cnet}
Cn4 n4 vss {cnet}
Cn5 n5 vss {cnet}
Cn6 n6 vss {cnet}
Cn7 n7 vss {cnet}
Cnout out vss {cnet}
.ends tree8

.subckt tree12 in out vdd vss params: tps=200
.param cx={max(1e-3, -1.68102 + 4.05987e-02*tps)*1e-15}
X1 in n1 vdd vss tree_inv nn=6 np=8
X2 n1 n2 vdd vss tree_inv
X3 n2 n3 vdd vss tree_inv
X4 n3 n4 vdd vss tree_inv
X5 n4 n5 vdd vss tree_inv
X6 n5 n6 vdd vss tree_inv
X7 n6 n7 vdd vss tree_inv
X8 n7 n8 vdd vss tree_inv
X9 n8 n9 vdd vss tree_inv
X10 n9 n10 vdd vss tree_inv
X11 n10 n11 vdd vss tree_inv nn=8 np=10
X12 n11 out vdd vss tree_inv nn=28 np=32
C2 n2 vss {cx*cscale}
C3 n3 vss {cx*cscale}
C4 n4 vss {cx*cscale}
C5 n5 vss {cx*cscale}
C6 n6 vss {cx*cscale}
C7 n7 vss {cx*cscale}
C8 n8 vss {cx*cscale}
C9 n9 vss {cx*cscale}
C10 n10 vss {cx*cscale}
Co out vss {20f*cscale}
Cn1 n1 vss {cnet}
Cn2 n2 vss {cnet}
Cn3 n3 vss {cnet}
Cn4 n4 vss {cnet}
Cn5 n5 vss {cnet}
Cn6 n6 vss {cnet}
Cn7 n7 vss {cnet}
Cn8 n8 vss {cnet}
Cn9 n9 vss {cnet}
Cn10 n10 vss {cnet}
Cn11 n11 vss {cnet}
Cnout out vss {cnet}
.ends tree12

.subckt tree16 in out vdd vss params: tps=300
.param cx={max(1e-3, -1.44906 + 2.79099e-02*tps)*1e-15}
X1 in n1 vdd vss tree_inv nn=6 np=8
X2 n1 n2 vdd vss tree_inv
X3 n2 n3 vdd vss tree_inv
X4 n3 n4 vdd vss tree_inv
X5 n4 n5 vdd vss tree_inv
X6 n5 n6 vdd vss tree_inv
X7 n6 n7 vdd vss tree_inv
X8 n7 n8 vdd vss tree_inv
X9 n8 n9 vdd vss tree_inv
X10 n9 n10 vdd vss tree_inv
X11 n10 n11 vdd vss tree_inv
X12 n11 n12 vdd vss tree_inv
X13 n12 n13 vdd vss tree_inv
X14 n13 n14 vdd vss tree_inv
X15 n14 n15 vdd vss tree_inv nn=8 np=10
X16 n15 out vdd vss tree_inv nn=28 np=32
C2 n2 vss {cx*cscale}
C3 n3 vss {cx*cscale}
C4 n4 vss {cx*cscale}
C5 n5 vss {cx*cscale}
C6 n6 vss {cx*cscale}
C7 n7 vss {cx*cscale}
C8 n8 vss {cx*cscale}
C9 n9 vss {cx*cscale}
C10 n10 vss {cx*cscale}
C11 n11 vss {cx*cscale}
C12 n12 vss {cx*cscale}
C13 n13 vss {cx*cscale}
C14 n14 vss {cx*cscale}
Co out vss {20f*cscale}
Cn1 n1 vss {cnet}
Cn2 n2 vss {cnet}
Cn3 n3 vss {cnet}
Cn4 n4 vss {cnet}
Cn5 n5 vss {cnet}
Cn6 n6 vss {cnet}
Cn7 n7 vss {cnet}
Cn8 n8 vss {cnet}
Cn9 n9 vss {cnet}
Cn10 n10 vss {cnet}
Cn11 n11 vss {cnet}
Cn12 n12 vss {cnet}
Cn13 n13 vss {cnet}
Cn14 n14 vss {cnet}
Cn15 n15 vss {cnet}
Cnout out vss {cnet}
.ends tree16
