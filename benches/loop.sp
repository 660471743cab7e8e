Dotap loop bench: the whole IP from reset through start-up, band search, lock and tap search
* The whole transistor IP (cells/dotap.sp) with the controller RTL in d_cosim
* (benches/ctrl_cosim.inc) and the tile-tree fixture (benches/tree.sp). The input clock is
* an ideal source at {fin_ghz} GHz with 15 ps 10-90 % edges (18.75 ps 0-100 %). The tree is
* fed from its own source Vtree at the same {vdd}, so that the IP's supply current is Vdd's
* alone.
*
* Timeline: the supply ramps up in 50 ps; rst_n is released at 1 ns; the controller holds
* cp_rst (vctrl parked at the fast end), then band search, lock and tap search; `locked`
* rises when the tap is chosen. The run stops 58 input cycles after `locked` rose (the
* bench's timer tmr, an ideal integrator of `locked`, reaching 1: the 4 skipped cycles and
* the 52-cycle window of benches/loop_post.py, and 2 cycles of margin), or at tstop if the
* loop never locks. tstop is 1 ns and 86 logic cycles (8 input periods each): the
* controller's start-up takes 24 + 5n + d logic cycles for n band steps and d tap moves
* (rtl/README.md), so tstop holds n up to 10 with d = 4 and the 58-cycle tail (7.25 logic
* cycles); a run that never locks costs no more than that.
* Start: `uic`, with vctrl, vbn and vbp starting at their parked values (vdd, 0.49*vdd,
* 0.43*vdd; the bias settles from there within the reset cycles), every other node at 0.
* From all nodes at 0 the bias took about 2 ns to come up through its 10 fF gate
* capacitors, the starved cells' nodes floated meanwhile, and the solver stopped
* ("timestep too small"); gear with abstol = 0.1 nA, vntol = 10 uV, itl4 = 100 and
* chgtol = 1e-15 C (a tenth of the default, for nets of a fraction of a femtofarad) are the
* solver settings with which the start-up ran through (docs/failures/loop_solver_start.md).
* Time step: at most tper/50 and at most 5 ps: at 2.0 GHz, 10 ps steps stopped the solver
* in the first nanosecond at every corner.
* Cost: about 130 time steps an input cycle at 4.0 GHz (510 steps a nanosecond in the first
* 6 ns at tt) and 400 a nanosecond at 2.0 GHz, about 5 Newton iterations a step (rejected
* steps included) over 504 transistors; ngspice prints its CPU time (rusage). In the
* fresh-clone signoff run at b7a4952 (eight runs at a time on 8 cores) a 4.0 GHz run took
* 13.5 (ss_hot) to 31.9 (ff_cold) CPU minutes and a 2.0 GHz run 33.5 (ss_hot) to 62.7
* (ff_hot); the whole signoff run took 5555 s.
*
* Figures: this deck prints tlock_ns and the CPU time; benches/loop_post.py reads the
* waveforms that it writes (loop.dat, in the run folder) and prints delay_periods, spe_ps
* and skew_ps over the measuring window of 52 cycles after lock (definitions in its header).
.param fin_ghz=4
.param tree_ps=200
.param tper={1n/fin_ghz}
.param tedge=18.75p
.param trel=4n
.param tstop={trel + 40*8*tper}
.include cells/vcdl.sp
.include cells/dotap.sp
.include benches/tree.sp
.include benches/ctrl_cosim.inc

Vdd vdd 0 {vdd}
Vtree vddt 0 {vdd}
Vin clk_in 0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
Vrst rst_n 0 pwl(0 0 {trel} 0 {trel+10p} {vdd})

Xip clk_in fb_in clk_out clk_lg lag late vc_hi vc_lo cp_rst pd_rst band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 s0 s1 s2 vdd 0 dotap
Xtree clk_out fb_in vddt 0 tree tps={tree_ps}
* the bench's timer: 1 V after 55 input cycles of `locked` high (ideal, not part of the IP)
Btmr 0 tmr I = {1/(55*tper)} * 0.5*(1 + tanh((v(locked) - 0.5*v(vdd))/0.02))
Ctmr tmr 0 1
Rtmr tmr 0 1e12
Xctl clk_lg rst_n lag late vc_hi vc_lo band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 s0 s1 s2 cp_rst pd_rst locked lol vdd 0 ctrl

.options method=gear abstol=1e-10 vntol=1e-5 itl4=100 chgtol=1e-15
.ic v(xip.vctrl)={0.72*vdd} v(xip.vbn)={0.51*vdd} v(xip.vbp)={0.40*vdd} v(tmr)=0
.tran 0.5p {tstop} 0 {min(tper/50,5p)} uic
.save v(tmr) v(rst_n) v(clk_in) v(fb_in) v(locked) v(vdd) v(xip.vctrl) v(s0) v(s1) v(s2) v(xip.p0) v(xip.p1) v(xip.p2) v(xip.p3) v(xip.p4) v(xip.p5) v(xip.p6) v(xip.p7) v(xip.p8) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(band7) v(band8) v(band9) v(band10) v(band11) v(band12) v(band13) v(band14) v(band15) v(band16) v(band17) v(band18) v(band19) v(band20) v(band21) v(band22) v(band23)
.control
stop when v(tmr) > 1
run
rusage time
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tlock when v(locked)=$&vh rise=1
* tlock_ns: from the release of rst_n (its rising edge at half the supply) to locked
meas tran trst when v(rst_n)=$&vh rise=1
let tlock_ns = (tlock - trst)*1e9
echo "tlock_ns = $&tlock_ns"
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(clk_in) v(fb_in) v(locked) v(xip.vctrl) v(s0) v(s1) v(s2) v(xip.p0) v(xip.p1) v(xip.p2) v(xip.p3) v(xip.p4) v(xip.p5) v(xip.p6) v(xip.p7) v(xip.p8) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(band7) v(band8) v(band9) v(band10) v(band11) v(band12) v(band13) v(band14) v(band15) v(band16) v(band17) v(band18) v(band19) v(band20) v(band21) v(band22) v(band23)
.endc
.end
