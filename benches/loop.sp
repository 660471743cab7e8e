Dotap loop bench: the whole IP from reset through start-up, band search, lock and tap search
* The whole transistor IP (cells/dotap.sp) with the controller RTL in d_cosim
* (benches/ctrl_cosim.inc) and the tile-tree fixture (benches/tree.sp). The input clock is
* an ideal source at {fin_ghz} GHz with 15 ps 10-90 % edges (18.75 ps 0-100 %). The tree is
* fed from its own source Vtree at the same {vdd}, so that the IP's supply current is Vdd's
* alone. The tree is a chain of benches/tree.sp chosen by the .if below: 12 and 16 stages
* for 200 and 300 ps (the fewest stages for tree_ps: its header gives each chain's fit and
* its margin against lost pulses at ss_hot), and the 20-stage chain for 100 and 400 ps (at
* 100 ps the 8-stage chain's delay at ss_hot moved the skew past the stretch row).
*
* Timeline: the supply is on from the start and the IP in reset (cp_rst parks vctrl at the
* window's fast end, pd_rst holds the main detector in reset); rst_n is released at trel =
* 8 input periods (one logic cycle: 2 ns at 4.0 GHz, 4 ns at 2.0 GHz), which releases the
* loop at once (rtl/README.md); the controller acquires in its start
* band, scans the bands first below about 3.7 GHz, and searches the tap; `locked` rises when
* sel reaches the chosen tap. The run stops 55 input cycles after `locked` rose, counted
* from the last change of `locked`, the band code or sel (the bench's timer tmr, an ideal
* integrator of `locked` that a change discharges, reaching 1: the 4 skipped cycles and the
* 50-cycle window of benches/loop_post.py in which the three hold still, and 1 cycle of
* margin), or at tstop if the loop never holds still that long. Before the change detector
* (attempt 6 of the sign-off time) the run stopped 55 cycles after lock even where drift
* tracking stepped the band inside the window (ss_hot, 4.0 GHz, tree 200 ps: lock at
* 22.53 ns, band 4 to 3 at 30.53 ns, run /work/runs/loop/N4_ss_hot), and the post, which
* now asks for a still window, had none. tstop is trel and 40 logic cycles (8 input periods each): the controller
* locks on the twelfth logic edge after the release at 4.0 GHz and within about 23 at
* 2.0 GHz (rtl/README.md, "Timing"), so tstop leaves room for a band step after a scan and
* the 55-cycle tail; a run that never locks costs no more than that.
* Why trel = 8 input periods: the run starts with `uic`. Until attempt 5 of the sign-off
* time (docs/attempts: "signoff_time, attempt 5") only vctrl, vbn and vbp were set (at
* their parked values, 0.72, 0.51 and 0.40 times vdd) and every other node, vdd too, started
* at 0 V: the line's cells then started with their first inverter's output low, every tap
* rose together and the line flushed one cell at a time through its starved pull-downs; p8
* first toggled as the input does 1.5 ns (ff_cold) to 3.3 ns (ss_cold) after the start, and
* a detector armed before that drove vctrl the wrong way (the failure note "The loop bench
* released reset before the line passed edges"), so the release waited 4 ns. Now the .ic also sets the
* supplies (v(vdd), v(vddt)) and the line's start state as clk_in's low level gives it
* (each cell's mid and its pull-up sources sp1, sp2 high, every tap low, the detector and
* mux dummies' outputs high), so the line passes the first input edge and needs no flush;
* the release waits one logic cycle, in the same phase to clk_lg as before (the old 4 ns
* were 16 periods at 4.0 GHz and 8 at 2.0 GHz). The bias still settles from the .ic's vbn
* and vbp for about 3 ns, so the line is a little slow at the release: p0 to p8 203 ps at
* tt against 194 ps settled, 252 against 229 ps at ss_cold, 4.0 GHz (runs
* /work/runs/loop/N4_tt and N4_ss_cold); the lock and its figures are as before (attempt 5).
* Starting from the operating point
* instead gave a clean start where it converged (ss_hot) but failed at tt, ss_cold and
* ff_cold. The IP's own power-up from 0 V is a bench of its own (benches/powerup.sp).
* Solver settings (unchanged from the first cut): gear with abstol = 0.1 nA, vntol = 10 uV,
* itl4 = 100 and chgtol = 1e-15 C (a tenth of the default, for nets of a fraction of a
* femtofarad) (docs/failures/loop_solver_start.md). Time step: at most tper/50 and at most
* 5 ps: at 2.0 GHz, 10 ps steps stopped the solver in the first nanosecond at every corner.
* xtrtol = 7 (the XSPICE devices otherwise lower trtol to 1) halves the time points, but it
* stopped this deck at ff_cold, 2.0 GHz, at 0.53 ns (node xin.mid of the line's input stage,
* in the flush above), so it is not used (docs/failures/loop_solver_start.md).
* Cost: about 170 time points an input cycle at 4.0 GHz (670 a nanosecond at tt, median step
* 1.5 ps), 28 % of the points rejected, about 3.6 Newton iterations a point over the deck's
* transistors; the ngspice process's CPU time (rusage) is printed by the deck's last line (benches/cpu.sh) as cpu_s.
* At tt, 4.0 GHz, tree 200 ps, on one machine: 913.1 CPU s with the deck before the
* sign-off time's attempts 4 to 6 (20-stage tree, release at 4 ns, the kit's extracted
* cells), 619.1 s with them (runs /work/runs/loop/base4 and N4_tt); 490.8 (ss_cold) to
* 696.6 s (ss_hot, whose band step after lock lengthens the run) at the other corners
* (docs/attempts: "signoff_time, attempt 6"). The bench's `minutes` in signoff/dotap.toml is at
* least twice the longest CPU time of a loop run seen.
*
* Figures: this deck prints tlock_ns (from the release of rst_n to `locked`);
* benches/loop_post.py reads the waveforms that it writes (loop.dat, in the run folder:
* the clocks, taps, vctrl, band and select bits, clk_out, rst_n, pd_rst, the main detector's
* enable xip.en_m and the flags lol, lag_w, lead_w, hdet, vc_hi, vc_lo, late and over) and
* prints delay_periods, spe_ps and skew_ps over the measuring window of 50 cycles after lock
* in which locked, the band code and sel hold still, the skew decisions late and over as read
* in that window (their shares of 1s at clk_lg's rising edges: where the return edge sits
* against the thresholds -T/16 and +3T/32), clk_out's duty cycle and least pulse width, the
* enable's timing (definitions in its header), and cpu_s.
.param fin_ghz=4
.param tree_ps=200
.param tper={1n/fin_ghz}
.param tedge=18.75p
.param trel={8*tper}
.param tstop={trel + 40*8*tper}
.include cells/vcdl.sp
.include cells/dotap.sp
.include benches/tree.sp
.include benches/ctrl_cosim.inc

Vdd vdd 0 {vdd}
Vtree vddt 0 {vdd}
Vin clk_in 0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
Vrst rst_n 0 pwl(0 0 {trel} 0 {trel+10p} {vdd})

Xip clk_in fb_in clk_out clk_lg lag late over vc_hi vc_lo hdet lag_w lead_w cp_rst pd_rst band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 band31 band32 band33 band34 band35 band36 band37 band38 band39 s0 s1 s2 vdd 0 dotap
* the tree fixture: a chain of benches/tree.sp by tree_ps (the header above, and tree.sp's)
.if (tree_ps <= 150)
* 100 ps: the 20-stage chain, as before attempt 4 (the 8-stage tree8 moved ss_hot's skew at
* tree 100 ps to 26.2 ps, past the 22 ps stretch row; docs/attempts: signoff_time, attempt 4)
Xtree clk_out fb_in vddt 0 tree tps={tree_ps}
.elseif (tree_ps <= 250)
Xtree clk_out fb_in vddt 0 tree12 tps={tree_ps}
.elseif (tree_ps <= 350)
Xtree clk_out fb_in vddt 0 tree16 tps={tree_ps}
.else
Xtree clk_out fb_in vddt 0 tree tps={tree_ps}
.endif
* the bench's timer (ideal, not part of the IP): 1 V after 55 input cycles in which `locked`
* stays high and the band code and sel hold still. vcode weighs the band bits, sel and
* locked (each bit about vdd, so any change moves it by vdd or more); vlag follows it with a
* 0.1 ns lag, and while they differ by more than 0.3*vdd (about 0.12 ns after a change)
* the timer is discharged with a 1 ps time constant, so that it counts from the last change.
Bcode vcode 0 V = v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4) + v(band5) + 2*v(band6) + 4*v(band7) + 8*v(band8) + 16*v(band9) + v(band10) + 2*v(band11) + 4*v(band12) + 8*v(band13) + 16*v(band14) + v(band15) + 2*v(band16) + 4*v(band17) + 8*v(band18) + 16*v(band19) + v(band20) + 2*v(band21) + 4*v(band22) + 8*v(band23) + 16*v(band24) + v(band25) + 2*v(band26) + 4*v(band27) + 8*v(band28) + 16*v(band29) + v(band30) + 2*v(band31) + 4*v(band32) + 8*v(band33) + 16*v(band34) + v(band35) + 2*v(band36) + 4*v(band37) + 8*v(band38) + 16*v(band39) + 256*(v(s0) + 2*v(s1) + 4*v(s2)) + 2048*v(locked)
Rlag vcode vlag 1k
Clag vlag 0 0.1p
Btmr 0 tmr I = {1/(55*tper)} * 0.5*(1 + tanh((v(locked) - 0.5*v(vdd))/0.02)) - 1e12*v(tmr)*0.5*(1 + tanh((abs(v(vcode) - v(vlag)) - 0.3*v(vdd))/0.02))
Ctmr tmr 0 1
Rtmr tmr 0 1e12
Xctl clk_lg rst_n lag late over vc_hi vc_lo hdet lag_w lead_w band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 band31 band32 band33 band34 band35 band36 band37 band38 band39 s0 s1 s2 cp_rst pd_rst locked lol vdd 0 ctrl

.options method=gear abstol=1e-10 vntol=1e-5 itl4=100 chgtol=1e-15
.ic v(xip.vctrl)={0.72*vdd} v(xip.vbn)={0.51*vdd} v(xip.vbp)={0.40*vdd} v(tmr)=0
* the supplies and the line's start state with clk_in low (every tap low; in each cell mid
* and the pull-up sources sp1, sp2 high), so that the line passes the first input edge
.ic v(vdd)={vdd} v(vddt)={vdd}
.ic v(xip.xline.xin.mid)={vdd} v(xip.xline.xin.sp1)={vdd} v(xip.xline.xin.sp2)={vdd}
.ic v(xip.xline.x0.mid)={vdd} v(xip.xline.x0.sp1)={vdd} v(xip.xline.x0.sp2)={vdd}
.ic v(xip.xline.x1.mid)={vdd} v(xip.xline.x1.sp1)={vdd} v(xip.xline.x1.sp2)={vdd}
.ic v(xip.xline.x2.mid)={vdd} v(xip.xline.x2.sp1)={vdd} v(xip.xline.x2.sp2)={vdd}
.ic v(xip.xline.x3.mid)={vdd} v(xip.xline.x3.sp1)={vdd} v(xip.xline.x3.sp2)={vdd}
.ic v(xip.xline.x4.mid)={vdd} v(xip.xline.x4.sp1)={vdd} v(xip.xline.x4.sp2)={vdd}
.ic v(xip.xline.x5.mid)={vdd} v(xip.xline.x5.sp1)={vdd} v(xip.xline.x5.sp2)={vdd}
.ic v(xip.xline.x6.mid)={vdd} v(xip.xline.x6.sp1)={vdd} v(xip.xline.x6.sp2)={vdd}
.ic v(xip.xline.x7.mid)={vdd} v(xip.xline.x7.sp1)={vdd} v(xip.xline.x7.sp2)={vdd}
.ic v(xip.xline.xdum.mid)={vdd} v(xip.xline.xdum.sp1)={vdd} v(xip.xline.xdum.sp2)={vdd}
.ic v(xip.p1b)={vdd} v(xip.dd2)={vdd} v(xip.dd3)={vdd} v(xip.p4b)={vdd} v(xip.xline.dd5)={vdd} v(xip.dd6)={vdd} v(xip.dd7)={vdd} v(xip.mdum)={vdd}
.tran 0.5p {tstop} 0 {min(tper/50,5p)} uic
.save v(tmr) v(clk_in) v(fb_in) v(locked) v(vdd) v(xip.vctrl) v(s0) v(s1) v(s2) v(xip.p0) v(xip.p1) v(xip.p2) v(xip.p3) v(xip.p4) v(xip.p5) v(xip.p6) v(xip.p7) v(xip.p8) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(band7) v(band8) v(band9) v(band10) v(band11) v(band12) v(band13) v(band14) v(band15) v(band16) v(band17) v(band18) v(band19) v(band20) v(band21) v(band22) v(band23) v(band24) v(band25) v(band26) v(band27) v(band28) v(band29) v(band30) v(band31) v(band32) v(band33) v(band34) v(band35) v(band36) v(band37) v(band38) v(band39) v(clk_out) v(rst_n) v(lol) v(lag_w) v(lead_w) v(hdet) v(vc_hi) v(vc_lo) v(late) v(over) v(pd_rst) v(xip.en_m)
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
wrdata loop.dat v(clk_in) v(fb_in) v(locked) v(xip.vctrl) v(s0) v(s1) v(s2) v(xip.p0) v(xip.p1) v(xip.p2) v(xip.p3) v(xip.p4) v(xip.p5) v(xip.p6) v(xip.p7) v(xip.p8) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(band7) v(band8) v(band9) v(band10) v(band11) v(band12) v(band13) v(band14) v(band15) v(band16) v(band17) v(band18) v(band19) v(band20) v(band21) v(band22) v(band23) v(band24) v(band25) v(band26) v(band27) v(band28) v(band29) v(band30) v(band31) v(band32) v(band33) v(band34) v(band35) v(band36) v(band37) v(band38) v(band39) v(clk_out) v(rst_n) v(lol) v(lag_w) v(lead_w) v(hdet) v(vc_hi) v(vc_lo) v(late) v(over) v(pd_rst) v(xip.en_m)
* the deck's CPU time (the ngspice process's rusage), printed as cpu_s
shell sh $ROOT/benches/cpu.sh
.endc
.end
