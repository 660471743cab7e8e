Dotap model bench: the capacitance on vctrl
* Filled by model/measure.py. vq loaded as vctrl is in cells/dotap.sp: the filter capacitor
* Cf (@CF@ F x cscale, cells/dotap.sp's, read from it by model/measure.py), its wire load
* {cnet}, the pump's output (cells/cp.sp, m = 8, its switches off: up, dn, rst low), the
* bias's input (cells/bias.sp, driving its own vbn and vbp with their wire loads) and the
* window comparator's (cells/vwin.sp). The operating point at 0.30 vdd (.ic, as pump.sp's
* park holds vpk: a node of gates and capacitors has no dc path; a 1 TOhm path to a source
* there stopped the operating point at ff_cold), where the comparator's state is unique;
* an ideal current brings vq to about @VQ0@ vdd (0.2 to 1.2 ns), then, after 1 ns of rest,
* +@IQ@ A from 2.2 to 3.2 ns and -@IQ@ A from 3.2 to 4.2 ns: cap_dv_up_v and cap_dv_dn_v,
* vq's change over 2.3 .. 3.1 ns and 3.3 .. 4.1 ns (0.8 ns each), give the capacitance that
* the pump's charge meets, 2 IQ 0.8 ns / (dv_up - dv_dn) (the leakage cancels).
@HEADER@
@NETLIST@
.options itl1=1000
Vdd vdd 0 {vdd}
Xcp 0 0 0 vq vbp vdd 0 cp m=8
Xb vq vbn vbp vdd 0 bias
Xw vq hi lo vdd 0 vwin
Cf vq 0 {@CF@*cscale}
Cn_vq vq 0 {cnet}
.ic v(vq)={0.30*vdd}
Iq 0 vq pwl(0 0 200p 0 205p @IPRE@ 1.2n @IPRE@ 1.205n 0 2.2n 0 2.205n @IQ@ 3.2n @IQ@ 3.205n -@IQ@ 4.2n -@IQ@ 4.205n 0)
Cn_vbn vbn 0 {cnet}
Cn_vbp vbp 0 {cnet}
Cn_hi hi 0 {cnet}
Cn_lo lo 0 {cnet}
.control
tran 1p 4.4n 0 5p
meas tran q1 find v(vq) at=2.3n
meas tran q2 find v(vq) at=3.1n
meas tran q3 find v(vq) at=3.3n
meas tran q4 find v(vq) at=4.1n
let a = q2 - q1
echo "cap_dv_up_v = $&a"
let a = q4 - q3
echo "cap_dv_dn_v = $&a"
let a = q1
echo "cap_v_start_v = $&a"
rusage time
.endc
.end
