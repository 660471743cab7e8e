Dotap model bench: the window comparator's thresholds
* Filled by model/measure.py. vwin (cells/vwin.sp) on an ideal vctrl Vw, a transient ramp up
* from 0.35 to 0.80 vdd and back down: 2 mV/ns within 25 mV of each nominal threshold (0.40
* and 0.70 vdd), 20 mV/ns between (a dc sweep stops at the hysteresis's jump). The crossings of
* hi and lo at vdd/2, their times and vctrl at those instants: vwin_hi_rise_v and
* vwin_lo_fall_v (vctrl rising), vwin_hi_fall_v and vwin_lo_rise_v (vctrl falling), and
* vwin_t_<name>_s. A crossing comes the comparator's delay after vctrl passed its threshold:
* model/measure.py takes each threshold as vctrl at the crossing's time less that output's
* delay (measured apart, benches/model/vwin_delay.sp), so that the model, which adds the
* delay to its threshold crossing, counts the delay once. Trap at most 5 ps a step, as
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
echo "vwin_t_hi_rise_s = $&thr"
echo "vwin_t_lo_fall_s = $&tlf"
echo "vwin_t_hi_fall_s = $&thf"
echo "vwin_t_lo_rise_s = $&tlr"
rusage time
.endc
.end
