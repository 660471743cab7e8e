* div8: TSPC divide-by-8 of clk_in, the logic clock clk_lg (header: see below, filled from
* benches/blocks/div8.sp)
.subckt div8_ff ck d q vdd vss
Np1 x1 d vdd vdd pmos_rvt l=20n nfin=2
Np2 a ck x1 vdd pmos_rvt l=20n nfin=2
Nn1 a d vss vss nmos_rvt l=20n nfin=1
Np3 b ck vdd vdd pmos_rvt l=20n nfin=2
Nn2 b a y2 vss nmos_rvt l=20n nfin=2
Nn3 y2 ck vss vss nmos_rvt l=20n nfin=2
Np4 q b vdd vdd pmos_rvt l=20n nfin=2
Nn4 q ck y3 vss nmos_rvt l=20n nfin=2
Nn5 y3 b vss vss nmos_rvt l=20n nfin=2
Cx1 x1 vss {cnet}
Ca a vss {cnet}
Cb b vss {cnet}
Cy2 y2 vss {cnet}
Cy3 y3 vss {cnet}
Cq q vss {cnet}
Rx1 x1 vss {1e9*rscale}
Ra a vss {1e9*rscale}
Rb b vss {1e9*rscale}
Ry2 y2 vss {1e9*rscale}
Ry3 y3 vss {1e9*rscale}
Rq q vss {1e9*rscale}
.ends div8_ff
.subckt div8 clk out vdd vss
* three toggles (D = Q): a ripple counter clk -> q1 -> q2 -> q3
X1 clk q1 q1 vdd vss div8_ff
X2 q1 q2 q2 vdd vss div8_ff
X3 q2 q3 q3 vdd vss div8_ff
* retimer on clk, then a static output inverter
XR clk q3 qr vdd vss div8_ff
Non out qr vss vss nmos_rvt l=20n nfin=2
Nop out qr vdd vdd pmos_rvt l=20n nfin=2
Cout out vss {cnet}
.ends div8
