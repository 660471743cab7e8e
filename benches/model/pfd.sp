Dotap model bench: the main detector into the pump, vctrl held: coincident width and zero-charge offset
* Filled by model/measure.py. Two copies of pfd (cells/pfd.sp) -> cp (m = 8) with its bias,
* vctrl held at @VHF@ vdd (Vc0, Vc2): ref ideal 4.0 GHz (15 ps 10-90 %), fb = ref (copy 0)
* and ref + 2 ps (copy 2). Each pfd output also carries 1 fF (the flops that cells/dotap.sp
* hangs on up and dn: lag, the lock window) and cnet. The pfd's supply ramps over 50 ps and
* en rises at 160 ps (cells/pfd.sp's own bench does the same).
*   pfd_wup0_ps, pfd_wdn0_ps  widths of up and dn at vdd/2, 8th comparison, copy 0
*   pfd_q0_fc, pfd_q2_fc      net charge into vctrl a cycle (4 cycles from 2.175 ns)
@HEADER@
@NETLIST@
.param vhf=@VHF@
Vdd vdd 0 {vdd}
Vddp vddp 0 pwl(0 0 50p {vdd})
Vref ref 0 pulse(0 {vdd} 300p 18.75p 18.75p 106.25p 250p)
Vfb0 fb0 0 pulse(0 {vdd} 300p 18.75p 18.75p 106.25p 250p)
Vfb2 fb2 0 pulse(0 {vdd} 302p 18.75p 18.75p 106.25p 250p)
Ven en 0 pwl(0 0 150p 0 170p {vdd})
Xpd0 ref fb0 en up0 dn0 vddp 0 pfd
Xpd2 ref fb2 en up2 dn2 vddp 0 pfd
Cu0 up0 0 {1f*cscale}
Cd0 dn0 0 {1f*cscale}
Cu2 up2 0 {1f*cscale}
Cd2 dn2 0 {1f*cscale}
Xcp0 up0 dn0 0 vc0 vbp0 vdd 0 cp m=8
Xb0 vc0 vbn0 vbp0 vdd 0 bias
Vc0 vc0 0 {vhf*vdd}
Xcp2 up2 dn2 0 vc2 vbp2 vdd 0 cp m=8
Xb2 vc2 vbn2 vbp2 vdd 0 bias
Vc2 vc2 0 {vhf*vdd}
Cn_up0 up0 0 {cnet}
Cn_dn0 dn0 0 {cnet}
Cn_up2 up2 0 {cnet}
Cn_dn2 dn2 0 {cnet}
Cn_vbn0 vbn0 0 {cnet}
Cn_vbp0 vbp0 0 {cnet}
Cn_vbn2 vbn2 0 {cnet}
Cn_vbp2 vbp2 0 {cnet}
.options method=trap itl1=1000
.tran 0.25p 3.25n 0 0.5p
.control
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran wu trig v(up0) val=$&vh rise=8 targ v(up0) val=$&vh fall=8
meas tran wd trig v(dn0) val=$&vh rise=8 targ v(dn0) val=$&vh fall=8
meas tran qa integ i(vc0) from=2.175n to=3.175n
meas tran qb integ i(vc2) from=2.175n to=3.175n
let a = wu*1e12
echo "pfd_wup0_ps = $&a"
let a = wd*1e12
echo "pfd_wdn0_ps = $&a"
let a = qa*1e15/4
echo "pfd_q0_fc = $&a"
let a = qb*1e15/4
echo "pfd_q2_fc = $&a"
rusage time
.endc
.end
