Dotap model bench: the bias's two poles
* Filled by model/measure.py.
*   bias (cells/bias.sp) driving the whole line (cells/vcdl.sp, band 0: its band ports on ground; input low: the
*     starving gates' load) and a pump's reference (cells/cp.sp, its switches off), as in
*     cells/dotap.sp. At each vctrl level of @LEVELS@ (fractions of vdd) one transient from
*     the operating point at level - @DV@/2 with a step of @DV@ (times vdd) at 200 ps (5 ps
*     edge), run @TRUN@ s: the small-signal response of vbp (vctrl -> NB1 -> the pmos diode
*     NB2) and of vbn (vbp -> NB3 -> the nmos diode NB4) about that level. Each run goes to
*     blocks_step_<K>.dat (time, vbn, vbp); model/measure.py takes their t63 and the
*     settling of their last 0.5 ns.
@HEADER@
@NETLIST@
.include @ROOT@/cells/vcdl.sp
.param vlev=0.55 dvs=@DV@
Vdd vdd 0 {vdd}
Vc vctrl 0 pwl(0 {(vlev-dvs/2)*vdd} 200p {(vlev-dvs/2)*vdd} 205p {(vlev+dvs/2)*vdd})
Xbias vctrl vbn vbp vdd 0 bias
Xcp 0 0 0 vctrl vbp vdd 0 cp m=8
Vin in 0 0
@LINE@
Cn_vbn vbn 0 {cnet}
Cn_vbp vbp 0 {cnet}
.options itl1=1000
.control
set width=250
set wr_singlescale
set wr_vecnames
@RUNS@
echo "bias_levels = @NLEV@"
echo "bias_tstep_s = 202.5e-12"
rusage time
.endc
.end
