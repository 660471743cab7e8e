Dotap model bench: the window comparator's thresholds
* Filled by model/measure.py. vwin (cells/vwin.sp) on an ideal vctrl Vw, a transient ramp up
* from 0.35 to 0.80 vdd and back down: 2 mV/ns within 25 mV of each nominal threshold (0.40
* and 0.70 vdd), 20 mV/ns between (a dc sweep stops at the hysteresis's jump). The crossings of
* hi and lo at vdd/2, as vctrl at that instant: vwin_hi_rise_v and vwin_lo_fall_v (vctrl
* rising), vwin_hi_fall_v and vwin_lo_rise_v (vctrl falling). At 2 mV/ns the comparators' delay
* (about 1 ns, cells/vwin.sp) moves a threshold by about 2 mV. Trap at most 5 ps a step, as
* cells/vwin.sp's bench (a 20 ps step stopped at the hysteresis's jump).
* Then the comparators' delay: four more vwin instances (Xd1..Xd4), each on its own ideal
* source that sets the comparator's state 40 mV beyond the threshold under test, moves to
* @OD@ V short of it by 1 ns and steps (5 ps) to @OD@ V past it at 3 ns; the delay is from
* the middle of that step to the output's crossing of vdd/2 (a second transient, after
* alterparam has put the measured thresholds into the sources):
*   Xd1 hi rising (vctrl up through vwin_hi_rise_v)    vwin_t_hi_rise_ps
*   Xd2 hi falling (vctrl down through vwin_hi_fall_v) vwin_t_hi_fall_ps
*   Xd3 lo rising (vctrl down through vwin_lo_rise_v)  vwin_t_lo_rise_ps
*   Xd4 lo falling (vctrl up through vwin_lo_fall_v)   vwin_t_lo_fall_ps
@HEADER@
@NETLIST@
Vdd vdd 0 {vdd}
Vw wv 0 pwl(@RAMP@)
Xw wv hi lo vdd 0 vwin
Cn_hi hi 0 {cnet}
Cn_lo lo 0 {cnet}
.param a1=0 b1=0 c1=0 a2=0 b2=0 c2=0 a3=0 b3=0 c3=0 a4=0 b4=0 c4=0
Vd1 w1 0 pwl(0 {a1} 500p {a1} 1n {b1} 3n {b1} 3.005n {c1})
Vd2 w2 0 pwl(0 {a2} 500p {a2} 1n {b2} 3n {b2} 3.005n {c2})
Vd3 w3 0 pwl(0 {a3} 500p {a3} 1n {b3} 3n {b3} 3.005n {c3})
Vd4 w4 0 pwl(0 {a4} 500p {a4} 1n {b4} 3n {b4} 3.005n {c4})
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
.tran 1p @TSTOP@ 0 5p
.control
run
let vh = @VDD@/2
meas tran thr when v(hi)=$&vh rise=1
meas tran tlf when v(lo)=$&vh fall=1
meas tran thf when v(hi)=$&vh fall=1
meas tran tlr when v(lo)=$&vh rise=1
meas tran vhr find v(wv) at=$&thr
meas tran vlf find v(wv) at=$&tlf
meas tran vhf find v(wv) at=$&thf
meas tran vlr find v(wv) at=$&tlr
echo "vwin_hi_rise_v = $&vhr"
echo "vwin_lo_fall_v = $&vlf"
echo "vwin_hi_fall_v = $&vhf"
echo "vwin_lo_rise_v = $&vlr"
let od = @OD@
let x = vhr - 0.04
alterparam a1 = $&x
let x = vhr - od
alterparam b1 = $&x
let x = vhr + od
alterparam c1 = $&x
let x = vhr + 0.04
alterparam a2 = $&x
let x = vhf + od
alterparam b2 = $&x
let x = vhf - od
alterparam c2 = $&x
let x = vlr + 0.04
alterparam a3 = $&x
let x = vlr + od
alterparam b3 = $&x
let x = vlr - od
alterparam c3 = $&x
let x = vlr - 0.04
alterparam a4 = $&x
let x = vlf - od
alterparam b4 = $&x
let x = vlf + od
alterparam c4 = $&x
reset
tran 1p 6n 0 5p
let vh = @VDD@/2
meas tran th1 trig at=3.0025e-9 targ v(h1) val=$&vh rise=1
meas tran th2 trig at=3.0025e-9 targ v(h2) val=$&vh fall=1
meas tran tl3 trig at=3.0025e-9 targ v(l3) val=$&vh rise=1
meas tran tl4 trig at=3.0025e-9 targ v(l4) val=$&vh fall=1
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
