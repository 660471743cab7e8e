* tree: the tile-tree fixture of the loop bench (a bench fixture, not a product block).
*
* Ports: in out vdd vss   params: tps (the tree's insertion delay at the typical corner, ps)
*   in   the IP's clk_out (already loaded by the IP's 20 fF)
*   out  the tree's return edge, fb_in of the IP, loaded here by 20 fF (the leaf load)
*
* Topology: an inverter chain of ten stages (even: out follows in), as the specification
* emulates the tile tree ("an inverter chain of 100 to 400 ps into 20 fF"): nine rvt
* inverters of 2 + 2 fins, each loaded by cx to vss, and a last inverter of 6 + 6 fins
* into 20 fF. The delay is set by cx alone, so the same chain serves every tree_ps, and at
* the other corners it moves as an inverter chain does (the specification fixes it at the
* typical corner only).
*
* cx (fF) = -0.96390 + 9.45744e-3*tps + 2.33193e-6*tps^2: a quadratic fit of cx against
* the delay from in to out (rising edges, 50 % of vdd) over seven runs, cx = 0 to 3 fF in
* 0.5 fF steps, at tt, in driven by an inverter of 6 + 6 fins with 20 fF on in, every node
* with {cnet}, at 4.0 GHz; the fit's largest error is 0.006 fF (about 0.6 ps). At cx = 0 the
* chain gives 99.1 ps, the least tree it can emulate. The check of the fit,
* `signoff sim benches/blocks/blocks.toml tree --corner tt` (benches/blocks/tree.sp, in
* driven the same way): rising edges 99.6, 200.3, 299.9, 400.6 ps for tps = 100, 200, 300,
* 400; falling edges 90.1, 189.9, 287.9, 383.7 ps (the chain's pull-up and pull-down
* differ; the loop's skew rows judge rising edges).
* Every capacitor is scaled by cscale, as every ideal capacitor is; every net has {cnet}.
* Devices: 20 transistors.
.subckt tree_inv a y vdd vss params: nf=2
Nn y a vss vss nmos_rvt l=20n nfin={nf}
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
.ends tree_inv
.subckt tree in out vdd vss params: tps=200
.param cx={max(1e-3, -0.96390 + 9.45744e-3*tps + 2.33193e-6*tps*tps)*1e-15}
X1 in n1 vdd vss tree_inv
X2 n1 n2 vdd vss tree_inv
X3 n2 n3 vdd vss tree_inv
X4 n3 n4 vdd vss tree_inv
X5 n4 n5 vdd vss tree_inv
X6 n5 n6 vdd vss tree_inv
X7 n6 n7 vdd vss tree_inv
X8 n7 n8 vdd vss tree_inv
X9 n8 n9 vdd vss tree_inv
X10 n9 out vdd vss tree_inv nf=6
C1 n1 vss {cx*cscale}
C2 n2 vss {cx*cscale}
C3 n3 vss {cx*cscale}
C4 n4 vss {cx*cscale}
C5 n5 vss {cx*cscale}
C6 n6 vss {cx*cscale}
C7 n7 vss {cx*cscale}
C8 n8 vss {cx*cscale}
C9 n9 vss {cx*cscale}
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
Cnout out vss {cnet}
.ends tree
