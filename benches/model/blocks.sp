Dotap model bench: the bias's lag
* Filled by model/measure.py.
*   bias (cells/bias.sp) driving the whole line (cells/vcdl.sp, band 0, input low: the
*     starving gates' load) and a pump's reference (cells/cp.sp, its switches off), as in
*     cells/dotap.sp: vctrl steps from 0.45 to 0.60 vdd at 200 ps (5 ps edge); vbn and vbp
*     go to blocks_step.dat, and model/measure.py takes their t63.
@HEADER@
@NETLIST@
.include @ROOT@/cells/vcdl.sp
Vdd vdd 0 {vdd}
Vc vctrl 0 pwl(0 {0.45*vdd} 200p {0.45*vdd} 205p {0.60*vdd})
Xbias vctrl vbn vbp vdd 0 bias
Xcp 0 0 0 vctrl vbp vdd 0 cp m=8
Vin in 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
@LINE@
Cn_vbn vbn 0 {cnet}
Cn_vbp vbp 0 {cnet}
.options itl1=1000
.control
set width=250
tran 1p 2.5n 0 5p
set wr_singlescale
set wr_vecnames
wrdata blocks_step.dat v(vbn) v(vbp)
echo "bias_tstep_s = 202.5e-12"
rusage time
.endc
.end
