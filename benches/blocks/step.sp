Dotap frequency-step deck: the whole IP locked at f0_ghz from reset, then the input stepped to f1_ghz
* ---------------------------------------------------------------------------------------
* A design deck (not a sign-off row) for issue 13 part 6: the transistor side of the model's
* step scenario (model/loop.py, `--scenario step`; rows step_up and step_down). The netlist
* and the start-up are benches/loop.sp's, copied line for line (the IP cells/dotap.sp, the
* controller rtl/dotap_ctrl.sv in d_cosim through benches/ctrl_cosim.inc, the tree fixture
* of benches/tree.sp chosen by tree_ps as there, the same .ic start state, solver options
* and release of rst_n at trel = 8 input periods of f0_ghz). What differs:
*   - the input. Two ideal pulse sources with loop.sp's edges (15 ps 10-90 %, 18.75 ps
*     0-100 %, duty 50 %): ca at f0_ghz from t = T0 (rising edge k starts at k T0), and cb at
*     f1_ghz, 0 V until its first rising edge, which starts at
*         t_new = t_last + min(T0, T1) + phase T1,   t_last = nstep T0,
*     the model's rule of the step (model/tb_loop.py's freq_step: the first new edge comes
*     min(T0, T1) + phase T1 after the last old one). clk_in is ca until t_sw and cb after
*     it (an ideal B source weighing the two by vsw, which moves from 0 to 1 in 10 ps at
*     t_sw); t_sw lies half-way between the end of the last old falling edge
*     (t_last + T0/2 + tedge) and the earlier of t_new and ca's next rising edge
*     (t_last + T0), where both sources are at 0 V, so the switch makes no edge of its own.
*     (The first step-down run, /work/runs/step/down1, took t_sw half-way to t_new alone:
*     at 4.0 -> 2.0 GHz that lies after ca's next rising edge, the switch cut a 62.5 ps
*     pulse, and the post's input check failed the run.) The last old pulse is a whole T0/2 high; the low time before the
*     first new edge is t_new - t_last - T0/2. A phase whose first new edge would start
*     before the last old falling edge ends is not run (for a step up, phase T1 must exceed
*     tedge: phase 0 is not run): the post script measures clk_in's edges and fails on a
*     pulse shorter than a quarter of the shorter period.
*   - the stop: by count, tstop = t_new + run_ns (no timer); the post script
*     (benches/blocks/step_post.py) checks that `locked` rose before the step and held with
*     the band code and sel still for at least 8 input cycles before it, or fails.
*   - the saved nodes: loop.sp's, with clk_lg and the bias's gates vbn and vbp.
* Defaults: the step up, 2.0 -> 4.0 GHz at phase 0.5 after old edge nstep = 120 (t_last =
* 60 ns; at ff_cold loop.sp locks at 2.0 GHz, tree 200 ps, 48.02 ns after the release,
* 52.03 ns from the start: run /work/runs/ctrl2/l2_ff_cold), 40 ns after the step.
* Step down: --at f0_ghz=4.0 --at f1_ghz=2.0 --at nstep=103 (t_last = 25.75 ns; loop.sp locks
* at 4.0 GHz at ff_cold at 21.53 ns from the start). The runs: docs/attempts, "step_up,
* attempt 1".
* Run (benches/blocks/step.toml, from the project's root, after `make rtl`):
*   signoff sim benches/blocks/step.toml step --corner ff_cold -j 1 --out /work/runs/step/NAME
* Figures: this deck prints tlock_ns (rst_n's release to `locked`) and cpu_s (benches/cpu.sh,
* the ngspice process's rusage); the post reads step.dat.
* ---------------------------------------------------------------------------------------
.param f0_ghz=2.0
.param f1_ghz=4.0
.param phase=0.5
.param nstep=120
.param run_ns=40
.param tree_ps=200
.param tper0={1n/f0_ghz}
.param tper1={1n/f1_ghz}
.param tedge=18.75p
.param trel={8*tper0}
.param tlast={nstep*tper0}
.param tnew={tlast + min(tper0,tper1) + phase*tper1}
.param tfall_end={tlast + tper0/2 + tedge}
.param tsw={0.5*(tfall_end + min(tlast + tper0, tnew))}
.param tstop={tnew + run_ns*1n}
.include cells/vcdl.sp
.include cells/dotap.sp
.include benches/tree.sp
.include benches/ctrl_cosim.inc

Vdd vdd 0 {vdd}
Vtree vddt 0 {vdd}
* the two clocks and the switch (ideal, not part of the IP)
Vca ca 0 pulse(0 {vdd} {tper0} {tedge} {tedge} {tper0/2-tedge} {tper0})
Vcb cb 0 pulse(0 {vdd} {tnew} {tedge} {tedge} {tper1/2-tedge} {tper1})
Vsw vsw 0 pwl(0 0 {tsw-5p} 0 {tsw+5p} 1)
Bin clk_in 0 V = v(ca)*(1 - v(vsw)) + v(cb)*v(vsw)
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
Xctl clk_lg rst_n lag late over vc_hi vc_lo hdet lag_w lead_w band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 band31 band32 band33 band34 band35 band36 band37 band38 band39 s0 s1 s2 cp_rst pd_rst locked lol vdd 0 ctrl


.options method=gear abstol=1e-10 vntol=1e-5 itl4=100 chgtol=1e-15
.ic v(xip.vctrl)={0.72*vdd} v(xip.vbn)={0.51*vdd} v(xip.vbp)={0.40*vdd}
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
.tran 0.5p {tstop} 0 {min(min(tper0,tper1)/50,5p)} uic
.save v(clk_in) v(fb_in) v(clk_lg) v(locked) v(lol) v(vdd) v(xip.vctrl) v(xip.vbn) v(xip.vbp) v(s0) v(s1) v(s2) v(xip.p0) v(xip.p1) v(xip.p2) v(xip.p3) v(xip.p4) v(xip.p5) v(xip.p6) v(xip.p7) v(xip.p8) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(band7) v(band8) v(band9) v(band10) v(band11) v(band12) v(band13) v(band14) v(band15) v(band16) v(band17) v(band18) v(band19) v(band20) v(band21) v(band22) v(band23) v(band24) v(band25) v(band26) v(band27) v(band28) v(band29) v(band30) v(band31) v(band32) v(band33) v(band34) v(band35) v(band36) v(band37) v(band38) v(band39) v(clk_out) v(rst_n) v(lag_w) v(lead_w) v(hdet) v(vc_hi) v(vc_lo) v(late) v(over) v(pd_rst) v(cp_rst) v(xip.en_m)
.control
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
wrdata step.dat v(clk_in) v(fb_in) v(clk_lg) v(locked) v(lol) v(xip.vctrl) v(xip.vbn) v(xip.vbp) v(s0) v(s1) v(s2) v(xip.p0) v(xip.p1) v(xip.p2) v(xip.p3) v(xip.p4) v(xip.p5) v(xip.p6) v(xip.p7) v(xip.p8) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(band6) v(band7) v(band8) v(band9) v(band10) v(band11) v(band12) v(band13) v(band14) v(band15) v(band16) v(band17) v(band18) v(band19) v(band20) v(band21) v(band22) v(band23) v(band24) v(band25) v(band26) v(band27) v(band28) v(band29) v(band30) v(band31) v(band32) v(band33) v(band34) v(band35) v(band36) v(band37) v(band38) v(band39) v(clk_out) v(rst_n) v(lag_w) v(lead_w) v(hdet) v(vc_hi) v(vc_lo) v(late) v(over) v(pd_rst) v(cp_rst) v(xip.en_m)
* the deck's CPU time (the ngspice process's rusage), printed as cpu_s
shell sh $ROOT/benches/cpu.sh
.endc
.end
