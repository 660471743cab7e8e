Dotap model bench: the window comparator's thresholds
* Filled by model/measure.py. vwin (cells/vwin.sp) on an ideal vctrl Vw, a transient ramp up
* from 0.35 to 0.80 vdd and back down: 2 mV/ns within 25 mV of each nominal threshold (0.40
* and 0.70 vdd), 20 mV/ns between (a dc sweep stops at the hysteresis's jump). The crossings of
* hi and lo at vdd/2, as vctrl at that instant: vwin_hi_rise_v and vwin_lo_fall_v (vctrl
* rising), vwin_hi_fall_v and vwin_lo_rise_v (vctrl falling). At 2 mV/ns the comparators' delay
* (about 1 ns, cells/vwin.sp) moves a threshold by about 2 mV. Trap at most 5 ps a step, as
* cells/vwin.sp's bench (a 20 ps step stopped at the hysteresis's jump).
@HEADER@
@NETLIST@
Vdd vdd 0 {vdd}
Vw wv 0 pwl(@RAMP@)
Xw wv hi lo vdd 0 vwin
Cn_hi hi 0 {cnet}
Cn_lo lo 0 {cnet}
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
rusage time
.endc
.end
