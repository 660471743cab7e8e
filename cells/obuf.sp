* obuf: placeholder (being designed)
.subckt obuf in out vdd vss
Nn1 a in vss vss nmos_rvt l=20n nfin=6
Np1 a in vdd vdd pmos_rvt l=20n nfin=6
Nn2 out a vss vss nmos_rvt l=20n nfin=24
Np2 out a vdd vdd pmos_rvt l=20n nfin=24
Ca a vss {cnet}
.ends
