* div8: TSPC divide-by-8 (draft)
.subckt div8_t2 ck q qb vdd vss
Np1 x1 q vdd vdd pmos_rvt l=20n nfin=2
Np2 a ck x1 vdd pmos_rvt l=20n nfin=2
Nn1 a q vss vss nmos_rvt l=20n nfin=1
Np3 b ck vdd vdd pmos_rvt l=20n nfin=2
Nn2 b a y2 vss nmos_rvt l=20n nfin=2
Nn3 y2 ck vss vss nmos_rvt l=20n nfin=2
Np4 q b vdd vdd pmos_rvt l=20n nfin=2
Nn4 q ck y3 vss nmos_rvt l=20n nfin=2
Nn5 y3 b vss vss nmos_rvt l=20n nfin=2
Nin qb q vss vss nmos_rvt l=20n nfin=1
Nip qb q vdd vdd pmos_rvt l=20n nfin=1
Nkn q qb vss vss nmos_rvt l=40n nfin=1
Nkp q qb vdd vdd pmos_rvt l=40n nfin=1
Cx1 x1 vss {cnet}
Ca a vss {cnet}
Cb b vss {cnet}
Cy2 y2 vss {cnet}
Cy3 y3 vss {cnet}
Cq q vss {cnet}
Cqb qb vss {cnet}
Rdx1 x1 vss {1e9*rscale}
Rda a vss {1e9*rscale}
Rdb b vss {1e9*rscale}
Rdy2 y2 vss {1e9*rscale}
Rdy3 y3 vss {1e9*rscale}
.ends
.subckt div8 clk out vdd vss
X1 clk q1 c2 vdd vss div8_t2
X2 c2 q2 c3 vdd vss div8_t2
X3 c3 q3 o1 vdd vss div8_t2
Non out o1 vss vss nmos_rvt l=20n nfin=3
Nop out o1 vdd vdd pmos_rvt l=20n nfin=3
Cout out vss {cnet}
.ends
