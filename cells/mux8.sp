* mux8 draft 2 (generated for sizing)
.subckt mux8_inv a y vdd vss params: nf=1
Nn y a vss vss nmos_rvt l=20n nfin={nf}
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
.ends
.subckt mux8_nand3 a b c y vdd vss
Np1 y a vdd vdd pmos_rvt l=20n nfin=1
Np2 y b vdd vdd pmos_rvt l=20n nfin=1
Np3 y c vdd vdd pmos_rvt l=20n nfin=1
Nn1 y a t1 vss nmos_rvt l=20n nfin=2
Nn2 t1 b t2 vss nmos_rvt l=20n nfin=2
Nn3 t2 c vss vss nmos_rvt l=20n nfin=2
Ct1 t1 vss {cnet}
Ct2 t2 vss {cnet}
.ends
.subckt mux8_latch d s y g gb vdd vss params: nfo=1
* static latch, transparent while g is high: d -> s (storage, same sense as d), y = not s
Ntn d g s vss nmos_rvt l=20n nfin=1
Ntp d gb s vdd pmos_rvt l=20n nfin=1
Nin y s vss vss nmos_rvt l=20n nfin={nfo}
Nip y s vdd vdd pmos_rvt l=20n nfin={nfo}
Nkn s y vss vss nmos_rvt l=40n nfin=1
Nkp s y vdd vdd pmos_rvt l=40n nfin=1
.ends

.subckt mux8 p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 out vdd vss
Xpi0 p0 a0 vdd vss mux8_inv nf=2
Xpi1 p1 a1 vdd vss mux8_inv nf=2
Xpi2 p2 a2 vdd vss mux8_inv nf=2
Xpi3 p3 a3 vdd vss mux8_inv nf=2
Xpi4 p4 a4 vdd vss mux8_inv nf=2
Xpi5 p5 a5 vdd vss mux8_inv nf=2
Xpi6 p6 a6 vdd vss mux8_inv nf=2
Xpi7 p7 a7 vdd vss mux8_inv nf=2
Ntn0 a0 en0 c vss nmos_rvt l=20n nfin=2
Ntp0 a0 enb0 c vdd pmos_rvt l=20n nfin=2
Nkn0 a1 en0 c2 vss nmos_rvt l=20n nfin=1
Nkp0 a1 enb0 c2 vdd pmos_rvt l=20n nfin=1
Ntn1 a1 en1 c vss nmos_rvt l=20n nfin=2
Ntp1 a1 enb1 c vdd pmos_rvt l=20n nfin=2
Nkn1 a2 en1 c2 vss nmos_rvt l=20n nfin=1
Nkp1 a2 enb1 c2 vdd pmos_rvt l=20n nfin=1
Ntn2 a2 en2 c vss nmos_rvt l=20n nfin=2
Ntp2 a2 enb2 c vdd pmos_rvt l=20n nfin=2
Nkn2 a3 en2 c2 vss nmos_rvt l=20n nfin=1
Nkp2 a3 enb2 c2 vdd pmos_rvt l=20n nfin=1
Ntn3 a3 en3 c vss nmos_rvt l=20n nfin=2
Ntp3 a3 enb3 c vdd pmos_rvt l=20n nfin=2
Nkn3 a4 en3 c2 vss nmos_rvt l=20n nfin=1
Nkp3 a4 enb3 c2 vdd pmos_rvt l=20n nfin=1
Ntn4 a4 en4 c vss nmos_rvt l=20n nfin=2
Ntp4 a4 enb4 c vdd pmos_rvt l=20n nfin=2
Nkn4 a5 en4 c2 vss nmos_rvt l=20n nfin=1
Nkp4 a5 enb4 c2 vdd pmos_rvt l=20n nfin=1
Ntn5 a5 en5 c vss nmos_rvt l=20n nfin=2
Ntp5 a5 enb5 c vdd pmos_rvt l=20n nfin=2
Nkn5 a6 en5 c2 vss nmos_rvt l=20n nfin=1
Nkp5 a6 enb5 c2 vdd pmos_rvt l=20n nfin=1
Ntn6 a6 en6 c vss nmos_rvt l=20n nfin=2
Ntp6 a6 enb6 c vdd pmos_rvt l=20n nfin=2
Nkn6 a7 en6 c2 vss nmos_rvt l=20n nfin=1
Nkp6 a7 enb6 c2 vdd pmos_rvt l=20n nfin=1
Ntn7 a7 en7 c vss nmos_rvt l=20n nfin=2
Ntp7 a7 enb7 c vdd pmos_rvt l=20n nfin=2
Nkn7 a0 en7 c2 vss nmos_rvt l=20n nfin=1
Nkp7 a0 enb7 c2 vdd pmos_rvt l=20n nfin=1
Xo c out vdd vss mux8_inv nf=3
Rpu c2 vdd {1e6*rscale}
Xckb c2 ckb vdd vss mux8_inv nf=2
Xck ckb ck vdd vss mux8_inv nf=3
Xfm0 s0 m0 mb0 ck ckb vdd vss mux8_latch nfo=1
Xfs0 mb0 qb0 q0 ckb ck vdd vss mux8_latch nfo=2
Xfm1 s1 m1 mb1 ck ckb vdd vss mux8_latch nfo=1
Xfs1 mb1 qb1 q1 ckb ck vdd vss mux8_latch nfo=2
Xfm2 s2 m2 mb2 ck ckb vdd vss mux8_latch nfo=1
Xfs2 mb2 qb2 q2 ckb ck vdd vss mux8_latch nfo=2
Xd0 qb2 qb1 qb0 y0 vdd vss mux8_nand3
Xl0 y0 enb0 en0 ck ckb vdd vss mux8_latch nfo=2
Xd1 qb2 qb1 q0 y1 vdd vss mux8_nand3
Xl1 y1 enb1 en1 ck ckb vdd vss mux8_latch nfo=2
Xd2 qb2 q1 qb0 y2 vdd vss mux8_nand3
Xl2 y2 enb2 en2 ck ckb vdd vss mux8_latch nfo=2
Xd3 qb2 q1 q0 y3 vdd vss mux8_nand3
Xl3 y3 enb3 en3 ck ckb vdd vss mux8_latch nfo=2
Xd4 q2 qb1 qb0 y4 vdd vss mux8_nand3
Xl4 y4 enb4 en4 ck ckb vdd vss mux8_latch nfo=2
Xd5 q2 qb1 q0 y5 vdd vss mux8_nand3
Xl5 y5 enb5 en5 ck ckb vdd vss mux8_latch nfo=2
Xd6 q2 q1 qb0 y6 vdd vss mux8_nand3
Xl6 y6 enb6 en6 ck ckb vdd vss mux8_latch nfo=2
Xd7 q2 q1 q0 y7 vdd vss mux8_nand3
Xl7 y7 enb7 en7 ck ckb vdd vss mux8_latch nfo=2
Ca0 a0 vss {cnet}
Ca1 a1 vss {cnet}
Ca2 a2 vss {cnet}
Ca3 a3 vss {cnet}
Ca4 a4 vss {cnet}
Ca5 a5 vss {cnet}
Ca6 a6 vss {cnet}
Ca7 a7 vss {cnet}
Cen0 en0 vss {cnet}
Cen1 en1 vss {cnet}
Cen2 en2 vss {cnet}
Cen3 en3 vss {cnet}
Cen4 en4 vss {cnet}
Cen5 en5 vss {cnet}
Cen6 en6 vss {cnet}
Cen7 en7 vss {cnet}
Cenb0 enb0 vss {cnet}
Cenb1 enb1 vss {cnet}
Cenb2 enb2 vss {cnet}
Cenb3 enb3 vss {cnet}
Cenb4 enb4 vss {cnet}
Cenb5 enb5 vss {cnet}
Cenb6 enb6 vss {cnet}
Cenb7 enb7 vss {cnet}
Cy0 y0 vss {cnet}
Cy1 y1 vss {cnet}
Cy2 y2 vss {cnet}
Cy3 y3 vss {cnet}
Cy4 y4 vss {cnet}
Cy5 y5 vss {cnet}
Cy6 y6 vss {cnet}
Cy7 y7 vss {cnet}
Cc c vss {cnet}
Cc2 c2 vss {cnet}
Cout out vss {cnet}
Cck ck vss {cnet}
Cckb ckb vss {cnet}
Cm0 m0 vss {cnet}
Cmb0 mb0 vss {cnet}
Cq0 q0 vss {cnet}
Cqb0 qb0 vss {cnet}
Cm1 m1 vss {cnet}
Cmb1 mb1 vss {cnet}
Cq1 q1 vss {cnet}
Cqb1 qb1 vss {cnet}
Cm2 m2 vss {cnet}
Cmb2 mb2 vss {cnet}
Cq2 q2 vss {cnet}
Cqb2 qb2 vss {cnet}
.ends
