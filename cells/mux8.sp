* mux8: Dotap tap multiplexer (8:1, transmission gates, selects retimed inside)
* HEADER: being written (figures pending)
.subckt mux8_inv a y vdd vss params: nf=1
Nn y a vss vss nmos_rvt l=20n nfin={nf}
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
.ends mux8_inv
* transmission gate from a to b, on while g = 1 (gb = not g)
.subckt mux8_tg a b g gb vdd vss params: nf=1
Nn a g b vss nmos_rvt l=20n nfin={nf}
Np a gb b vdd pmos_rvt l=20n nfin={nf}
.ends mux8_tg
* positive-edge master-slave flop of transmission gates (dynamic nodes, no keepers):
* q = d and qb = not d, sampled on the rising edge of ck
.subckt mux8_dff d q qb ck ckb vdd vss
Xtm d m ckb ck vdd vss mux8_tg nf=1
Xim m mb vdd vss mux8_inv nf=1
Xts mb sn ck ckb vdd vss mux8_tg nf=1
Xis sn q vdd vss mux8_inv nf=2
Xio q qb vdd vss mux8_inv nf=2
Cm m vss {cnet}
Cmb mb vss {cnet}
Csn sn vss {cnet}
Cq q vss {cnet}
Cqb qb vss {cnet}
.ends mux8_dff

.subckt mux8 p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 out vdd vss
* tap input inverters (the one load each tap may carry: rvt l=20n, 2 + 2 fins)
Xpi0 p0 a0 vdd vss mux8_inv nf=2
Xpi1 p1 a1 vdd vss mux8_inv nf=2
Xpi2 p2 a2 vdd vss mux8_inv nf=2
Xpi3 p3 a3 vdd vss mux8_inv nf=2
Xpi4 p4 a4 vdd vss mux8_inv nf=2
Xpi5 p5 a5 vdd vss mux8_inv nf=2
Xpi6 p6 a6 vdd vss mux8_inv nf=2
Xpi7 p7 a7 vdd vss mux8_inv nf=2
* Gray code of the select: g2 = s2, g1 = s1 xor s2, g0 = s0 xor s1
Xsi0 s0 s0b vdd vss mux8_inv nf=1
Xsi1 s1 s1b vdd vss mux8_inv nf=1
Xsi2 s2 s2b vdd vss mux8_inv nf=1
Xx0a s0 d0 s1b s1 vdd vss mux8_tg nf=1
Xx0b s0b d0 s1 s1b vdd vss mux8_tg nf=1
Xx1a s1 d1 s2b s2 vdd vss mux8_tg nf=1
Xx1b s1b d1 s2 s2b vdd vss mux8_tg nf=1
* retiming flops, clocked by the tap after the selected one (clock tree below)
Xf0 d0 g0 g0b ck ckb vdd vss mux8_dff
Xf1 d1 g1 g1b ck ckb vdd vss mux8_dff
Xf2 s2 g2 g2b ck ckb vdd vss mux8_dff
* main tree: leaf level by g0, then g1, then g2; tap k sits at the leaf of Gray code
* gray(k): 0=000 1=001 2=011 3=010 4=110 5=111 6=101 7=100 (g2 g1 g0)
Xm00a a0 n00 g0b g0 vdd vss mux8_tg nf=2
Xm00b a1 n00 g0 g0b vdd vss mux8_tg nf=2
Xm01a a2 n01 g0 g0b vdd vss mux8_tg nf=2
Xm01b a3 n01 g0b g0 vdd vss mux8_tg nf=2
Xm11a a4 n11 g0b g0 vdd vss mux8_tg nf=2
Xm11b a5 n11 g0 g0b vdd vss mux8_tg nf=2
Xm10a a6 n10 g0 g0b vdd vss mux8_tg nf=2
Xm10b a7 n10 g0b g0 vdd vss mux8_tg nf=2
Xm0a n00 m0 g1b g1 vdd vss mux8_tg nf=2
Xm0b n01 m0 g1 g1b vdd vss mux8_tg nf=2
Xm1a n11 m1 g1 g1b vdd vss mux8_tg nf=2
Xm1b n10 m1 g1b g1 vdd vss mux8_tg nf=2
Xmca m0 c g2b g2 vdd vss mux8_tg nf=2
Xmcb m1 c g2 g2b vdd vss mux8_tg nf=2
Xo c out vdd vss mux8_inv nf=2
* clock tree: the same tree with every leaf fed by the next tap, a(k+1 mod 8)
Xk00a a1 k00 g0b g0 vdd vss mux8_tg nf=1
Xk00b a2 k00 g0 g0b vdd vss mux8_tg nf=1
Xk01a a3 k01 g0 g0b vdd vss mux8_tg nf=1
Xk01b a4 k01 g0b g0 vdd vss mux8_tg nf=1
Xk11a a5 k11 g0b g0 vdd vss mux8_tg nf=1
Xk11b a6 k11 g0 g0b vdd vss mux8_tg nf=1
Xk10a a7 k10 g0 g0b vdd vss mux8_tg nf=1
Xk10b a0 k10 g0b g0 vdd vss mux8_tg nf=1
Xk0a k00 km0 g1b g1 vdd vss mux8_tg nf=1
Xk0b k01 km0 g1 g1b vdd vss mux8_tg nf=1
Xk1a k11 km1 g1 g1b vdd vss mux8_tg nf=1
Xk1b k10 km1 g1b g1 vdd vss mux8_tg nf=1
Xkca km0 c2 g2b g2 vdd vss mux8_tg nf=1
Xkcb km1 c2 g2 g2b vdd vss mux8_tg nf=1
Xckb c2 ckb vdd vss mux8_inv nf=1
Xck ckb ck vdd vss mux8_inv nf=2
* wire load on every local net
Ca0 a0 vss {cnet}
Ca1 a1 vss {cnet}
Ca2 a2 vss {cnet}
Ca3 a3 vss {cnet}
Ca4 a4 vss {cnet}
Ca5 a5 vss {cnet}
Ca6 a6 vss {cnet}
Ca7 a7 vss {cnet}
Cs0b s0b vss {cnet}
Cs1b s1b vss {cnet}
Cs2b s2b vss {cnet}
Cd0 d0 vss {cnet}
Cd1 d1 vss {cnet}
Cg0 g0 vss {cnet}
Cg0b g0b vss {cnet}
Cg1 g1 vss {cnet}
Cg1b g1b vss {cnet}
Cg2 g2 vss {cnet}
Cg2b g2b vss {cnet}
Cn00 n00 vss {cnet}
Cn01 n01 vss {cnet}
Cn11 n11 vss {cnet}
Cn10 n10 vss {cnet}
Cm0 m0 vss {cnet}
Cm1 m1 vss {cnet}
Cc c vss {cnet}
Ck00 k00 vss {cnet}
Ck01 k01 vss {cnet}
Ck11 k11 vss {cnet}
Ck10 k10 vss {cnet}
Ckm0 km0 vss {cnet}
Ckm1 km1 vss {cnet}
Cc2 c2 vss {cnet}
Cckb ckb vss {cnet}
Cck ck vss {cnet}
.ends mux8
