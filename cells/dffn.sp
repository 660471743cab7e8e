* dffn: a static falling-edge D flop with an inverted output (a leaf cell; the hand-written
* stand-in for the kit's DFFLQNx1 in cells/dotap.sp, the main detector's enable flop).
*
* Ports: ck d qn vdd vss
*   ck  clock; the flop samples d at ck's falling edge
*   d   data
*   qn  !d as sampled at the last falling edge of ck (held while ck is high and low)
* Topology: a transmission-gate master-slave flop, every device rvt, l = 20n, 1 fin unless
*   stated.
*   ck -> inverter -> ckn -> inverter -> ckp: the clock pin drives one inverter only
*     (2 fins of gate, about the kit cell's clock pin).
*   master (transparent while ck is high): d -> transmission gate (on at ckp high) -> m1 ->
*     inverter -> m2 (= !d); a clocked inverter m2 -> m1 (on at ckp low) holds m1.
*   slave (transparent while ck is low): m2 -> transmission gate (on at ckp low) -> s1
*     (= !d) -> inverter -> s2 (= d); a clocked inverter s2 -> s1 (on at ckp high) holds s1.
*   qn: s2 -> two 1-fin inverters (o1, o2) -> inverter (2 n + 2 p fins) -> qn. The two
*   inverters give the kit cell's clock-to-qn delay (below), so that the main detector's
*   enable keeps its timing. Static at both clock levels: it holds its state with the
*   clock stopped.
* Every internal net carries {cnet}. Devices: 24 transistors (the kit's extracted cell: 24
*   transistors and about 550 nodes of wire parasitics).
* Clock to qn, this cell against the kit's DFFLQNx1 at tt (ck from an inverter on a 4.0 GHz
*   clock of 20 ps edges, qn into 0.5 fF, 50 % of vdd; deck /work/runs/loop/cal/fftest.sp,
*   not committed): qn rising 52.7 ps (kit 51.2 ps), qn falling 48.8 ps (kit 57.2 ps);
*   without o1 and o2, 40.9 and 36.9 ps, which moved the enable 12.9 ps closer to p0 in the
*   loop (docs/attempts: "signoff_time, attempt 6").
* Measured in the loop (benches/loop.sp, en_p0_ps and en_p8_ps of benches/loop_post.py):
*   docs/attempts: "signoff_time, attempt 6".
.subckt dffn ck d qn vdd vss
* clock buffer
Nc1n ckn ck vss vss nmos_rvt l=20n nfin=1
Nc1p ckn ck vdd vdd pmos_rvt l=20n nfin=1
Nc2n ckp ckn vss vss nmos_rvt l=20n nfin=1
Nc2p ckp ckn vdd vdd pmos_rvt l=20n nfin=1
* master: transmission gate, inverter, clocked feedback inverter
Nt1n m1 ckp d vss nmos_rvt l=20n nfin=1
Nt1p m1 ckn d vdd pmos_rvt l=20n nfin=1
Nm1n m2 m1 vss vss nmos_rvt l=20n nfin=1
Nm1p m2 m1 vdd vdd pmos_rvt l=20n nfin=1
Nf1n1 f1n m2 vss vss nmos_rvt l=20n nfin=1
Nf1n2 m1 ckn f1n vss nmos_rvt l=20n nfin=1
Nf1p1 f1p m2 vdd vdd pmos_rvt l=20n nfin=1
Nf1p2 m1 ckp f1p vdd pmos_rvt l=20n nfin=1
* slave: transmission gate, inverter, clocked feedback inverter
Nt2n s1 ckn m2 vss nmos_rvt l=20n nfin=1
Nt2p s1 ckp m2 vdd pmos_rvt l=20n nfin=1
Ns1n s2 s1 vss vss nmos_rvt l=20n nfin=1
Ns1p s2 s1 vdd vdd pmos_rvt l=20n nfin=1
Nf2n1 f2n s2 vss vss nmos_rvt l=20n nfin=1
Nf2n2 s1 ckp f2n vss nmos_rvt l=20n nfin=1
Nf2p1 f2p s2 vdd vdd pmos_rvt l=20n nfin=1
Nf2p2 s1 ckn f2p vdd pmos_rvt l=20n nfin=1
* output: two 1-fin inverters (o1, o2), then the 2-fin output inverter
No1n o1 s2 vss vss nmos_rvt l=20n nfin=1
No1p o1 s2 vdd vdd pmos_rvt l=20n nfin=1
No2n o2 o1 vss vss nmos_rvt l=20n nfin=1
No2p o2 o1 vdd vdd pmos_rvt l=20n nfin=1
Nqn qn o2 vss vss nmos_rvt l=20n nfin=2
Nqp qn o2 vdd vdd pmos_rvt l=20n nfin=2
Cn_ckn ckn vss {cnet}
Cn_ckp ckp vss {cnet}
Cn_m1 m1 vss {cnet}
Cn_m2 m2 vss {cnet}
Cn_s1 s1 vss {cnet}
Cn_s2 s2 vss {cnet}
Cn_f1n f1n vss {cnet}
Cn_f1p f1p vss {cnet}
Cn_f2n f2n vss {cnet}
Cn_f2p f2p vss {cnet}
Cn_o1 o1 vss {cnet}
Cn_o2 o2 vss {cnet}
.ends dffn
