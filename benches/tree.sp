* tree: the tile-tree fixture of the loop bench (a bench fixture, not a product block).
*
* Ports: in out vdd vss   params: tps (the tree's insertion delay at the typical corner, ps)
*   in   the IP's clk_out (driven by cells/obuf.sp and loaded by the IP's 20 fF)
*   out  the tree's return edge, fb_in of the IP, loaded here by 20 fF (the leaf load)
*
* Topology: an inverter chain of 20 stages (even: out follows in), as the specification
* emulates the tile tree ("an inverter chain of 100 to 400 ps into 20 fF"): an unloaded
* input inverter, 17 inverters each loaded by cx to vss, and a taper of two inverters into
* 20 fF. The delay is set by cx alone, so the same chain serves every tree_ps, and at the
* other corners it moves as an inverter chain does (the specification fixes it at the
* typical corner only). Every stage is slvt, l=20n, with 5 or 4 p fins to 4 n fins
* (balanced pull-up and pull-down: the chain's rising and falling delays are within
* 1.1 ps of each other at tt):
*   X1       6 n + 8 p fins, no cx: a buffer between clk_out and the loaded stages, so that
*            clk_out sees only 14 fins of gate beside its 20 fF.
*   X2-X18   4 n + 5 p fins, each into cx: the delay. 17 stages so that each carries only
*            1/17 of it (about 22 ps at tt and 35 ps at ss_hot for tps = 400) and its
*            edges stay well inside the 125 ps half period of 4.0 GHz.
*   X19      8 n + 10 p fins, X20 28 n + 32 p fins into 20 fF: a taper (9, 18, 60 fins a
*            stage) to the leaf load; out's 20-80 % edge is 9.9 / 9.2 ps at tt and
*            16.0 / 14.1 ps at ss_hot (tps = 400); the last loaded stage sees only X19's
*            gate beside cx.
*   Slvt rather than rvt: the chain's own delay (cx = 0) is 62.5 ps at tt, below the 100 ps
*   tree, with room for the loaded stages.
*   Stage count (this chain with 3 to 17 loaded stages, in cells/obuf.sp's drive as in
*   benches/blocks/tree.sp, cx set for 400 ps at tt; decks not committed): at ss_hot,
*   14 stages lose every edge and 16 stages give a delay one period (250 ps) beyond the
*   trend, a lost pulse; 18 stages pass (rising 621.6, falling 618.1 ps) but at cx = 9.0 fF (a
*   tree of about 430 ps at tt, 8 % beyond tps = 400) lose the first input pulse; 20 stages
*   (this chain) still pass at cx = 8.5 fF (462 ps at tt; 717.3 / 712.1 ps at ss_hot) and
*   give a delay one period beyond the trend at cx = 9.0 fF (485 ps at tt). 20 stages keep
*   that margin of about 15 %.
*
* cx (fF) = -1.32597 + 2.12553e-2*tps: a straight-line fit of cx against the delay from in
* to out (rising edges, 50 % of vdd) over fifteen runs, cx = 0.5 to 7.5 fF in 0.5 fF steps,
* at tt, in driven as in benches/blocks/tree.sp and as in the loop (an ideal 4.0 GHz clock
* with 15 ps 10-90 % edges into cells/obuf.sp, 20 fF on clk_out), every node with {cnet};
* the fit's largest error is 0.0032 fF (0.15 ps; the chain gives 47.0 ps a fF). At cx = 0
* the chain gives 62.5 ps, the least tree it can emulate. (Calibration runs: decks not
* committed; the bench below checks the result.)
*
* Figures, `signoff sim benches/blocks/blocks.toml tree --corner C` (benches/blocks/tree.sp,
* 4.0 GHz, in driven by cells/obuf.sp as in the loop; delay from in to out at 50 % of vdd,
* rising / falling, ps; every corner and tree: no edge missing, out's swing 100.7 to
* 102.4 % of vdd):
*   corner    tps = 100       200             300             400
*   tt        99.9 /  99.6   200.1 / 200.3   300.1 / 300.7   399.9 / 401.0
*   ss_hot   142.2 / 141.0   304.9 / 303.7   466.7 / 465.5   624.5 / 622.5
*   ss_cold  130.0 / 129.6   280.2 / 280.3   429.8 / 430.4   577.5 / 578.8
*   ff_hot    82.0 /  81.7   150.1 / 150.1   218.1 / 218.4   286.1 / 286.6
*   ff_cold   75.4 /  75.4   137.7 / 138.2   200.3 / 201.2   262.8 / 264.1
* At 2.0 GHz, `signoff sim benches/blocks/blocks.toml tree --corner C --at fin_ghz=2.0`,
* no edge missing:
*   ss_hot   142.3 / 141.0   304.9 / 303.7   467.1 / 465.9   628.9 / 627.7
*   ff_cold   75.4 /  75.4   137.8 / 138.2   200.3 / 201.2   262.8 / 264.1
* The loop's skew rows judge rising edges.
* Every capacitor is scaled by cscale, as every ideal capacitor is; every net has {cnet}.
* Devices: 40 transistors (the 28-stage chain before it had 56, calibrated in a weaker
* driver than the loop's; the nine-stage chain before that had 20 and lost the 4.0 GHz
* clock at ss_hot and ss_cold, see the failure note "The tree fixture swallows the
* 4.0 GHz clock at the slow corners").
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
