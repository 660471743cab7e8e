Dotap model bench: the window comparator's delays
* Filled by model/measure.py, apart from the threshold ramp (benches/model/vwin.sp), which
* it follows: four vwin instances (cells/vwin.sp), each on its own ideal source that sets
* the comparator's state 40 mV beyond the threshold under test (as vwin.sp's ramp crossed
* it: each source starts at 0 V, where the operating point converges, and moves there from
* 100 to 300 ps, passing the other threshold where the state needs it, and holds it to 8 ns),
* moves to @OD@ V short of it by 8.5 ns and steps (5 ps) to @OD@ V past it at 14.5 ns (the
* holds let the hysteresis's feedback into the 5 fF reference nodes settle: with 2 ns holds
* the delays came out 60 to 340 ps from these); the
* threshold is vctrl at the ramp's crossing (model/measure.py fills in the sources' levels).
* The delay is from the middle of that step to the output's crossing of vdd/2:
*   Xd1 hi rising (vctrl up through vwin_hi_rise_v)    vwin_t_hi_rise_ps
*   Xd2 hi falling (vctrl down through vwin_hi_fall_v) vwin_t_hi_fall_ps
*   Xd3 lo rising (vctrl down through vwin_lo_rise_v)  vwin_t_lo_rise_ps
*   Xd4 lo falling (vctrl up through vwin_lo_fall_v)   vwin_t_lo_fall_ps
@HEADER@
@NETLIST@
Vdd vdd 0 {vdd}
Vd1 w1 0 pwl(0 0 100p 0 300p {a1} 8n {a1} 8.5n {b1} 14.5n {b1} 14.505n {c1})
Vd2 w2 0 pwl(0 0 100p 0 300p {a2} 8n {a2} 8.5n {b2} 14.5n {b2} 14.505n {c2})
Vd3 w3 0 pwl(0 0 100p 0 300p {a3} 8n {a3} 8.5n {b3} 14.5n {b3} 14.505n {c3})
Vd4 w4 0 pwl(0 0 100p 0 300p {a4} 8n {a4} 8.5n {b4} 14.5n {b4} 14.505n {c4})
.param a1=0 b1=0 c1=0 a2=0 b2=0 c2=0 a3=0 b3=0 c3=0 a4=0 b4=0 c4=0
Xd1 w1 h1 l1 vdd 0 vwin
Xd2 w2 h2 l2 vdd 0 vwin
Xd3 w3 h3 l3 vdd 0 vwin
Xd4 w4 h4 l4 vdd 0 vwin
Cn_h1 h1 0 {cnet}
Cn_l1 l1 0 {cnet}
Cn_h2 h2 0 {cnet}
Cn_l2 l2 0 {cnet}
Cn_h3 h3 0 {cnet}
Cn_l3 l3 0 {cnet}
Cn_h4 h4 0 {cnet}
Cn_l4 l4 0 {cnet}
.options method=trap
.control
@ALTER@
reset
tran 1p 17.5n 0 5p
let vh = @VDD@/2
meas tran th1 trig at=14.5025e-9 targ v(h1) val=$&vh rise=1
meas tran th2 trig at=14.5025e-9 targ v(h2) val=$&vh fall=1
meas tran tl3 trig at=14.5025e-9 targ v(l3) val=$&vh rise=1
meas tran tl4 trig at=14.5025e-9 targ v(l4) val=$&vh fall=1
let x = th1*1e12
echo "vwin_t_hi_rise_ps = $&x"
let x = th2*1e12
echo "vwin_t_hi_fall_ps = $&x"
let x = tl3*1e12
echo "vwin_t_lo_rise_ps = $&x"
let x = tl4*1e12
echo "vwin_t_lo_fall_ps = $&x"
rusage time
.endc
.end
