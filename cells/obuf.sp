* obuf: Dotap output buffer (HEADER being written)
.subckt obuf in out vdd vss
Nn1 a in vss vss nmos_rvt l=20n nfin=3
Np1 a in vdd vdd pmos_rvt l=20n nfin=3
Nn2 b a vss vss nmos_rvt l=20n nfin=8
Np2 b a vdd vdd pmos_rvt l=20n nfin=8
Nn3 c b vss vss nmos_rvt l=20n nfin=20
Np3 c b vdd vdd pmos_rvt l=20n nfin=20
Nn4 out c vss vss nmos_rvt l=20n nfin=48
Np4 out c vdd vdd pmos_rvt l=20n nfin=48
Ca a vss {cnet}
Cb b vss {cnet}
Cc c vss {cnet}
.ends obuf
