* Behavioural stand-in (not a product block): see benches/behav/README.md.
* Charge pump: ideal up/dn currents of icp into vctrl, soft-clamped at the rails; rst pulls
* vctrl to 0.72*vdd (the park of cells/cp.sp) through 1 kOhm and stops both currents. vbp
* (the transistor pump's reference from the bias) is not used: the current here is fixed.
.subckt cp up dn rst vctrl vbp vdd vss params: icp=40u m=8
Bp vss vctrl I = {icp}*(v(up,vss)/v(vdd,vss))*(1-v(rst,vss)/v(vdd,vss))*(1-exp(-(v(vdd,vss)-v(vctrl,vss))/0.02))
Bn vctrl vss I = {icp}*(v(dn,vss)/v(vdd,vss))*(1-v(rst,vss)/v(vdd,vss))*(1-exp(-v(vctrl,vss)/0.02))
Br vctrl vss I = (v(rst,vss)/v(vdd,vss))*(v(vctrl,vss)-0.72*v(vdd,vss))/1k
.ends cp
