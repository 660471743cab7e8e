* inv: a static inverter (a leaf cell; the hand-written stand-in for the kit's INVx1 in
* cells/dotap.sp, with the same devices and no extracted parasitics).
*
* Ports: a y vdd vss
*   a   input; y = !a
* Devices: rvt, l = 20n, 3 n fins and 3 p fins, as the kit's INVx1_ASAP7_75t_R (its
* extracted netlist adds 13 internal nodes of wire resistance and capacitance, about 0.1 fF
* on a and on y, which this cell leaves to the level above's {cnet} on its nets).
* Why: the kit's extracted INVx1 brings 15 nodes for 2 transistors; the five of them in
* cells/dotap.sp (the decision outputs) and the flop below were 577 of the loop deck's 1045
* nodes (docs/attempts: "signoff_time, attempt 6").
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3
Np y a vdd vdd pmos_rvt l=20n nfin=3
.ends inv
