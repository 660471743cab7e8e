Dotap model bench: agreement, the whole transistor IP near lock at 4.0 GHz and a phase step on clk_in
* Filled by model/bench.py (agreement). The IP (cells/dotap.sp) with the controller in d_cosim
* (benches/ctrl_cosim.inc, its vvp linked into the run folder as ./ctrl.vvp: ngspice lowers the
* case of sim_args) and the @TREE@ ps tree (benches/tree.sp), as benches/loop.sp, at 4.0 GHz.
* (An ideal @TREE@ ps delay in the tree's place saved about 30 % of the deck's CPU but moved
* the transistors' response to the step: model_agreement, attempt 4. Not taken.)
* Start near lock (uic): the supplies, vctrl at the lock point of the start code L = 4 from
*   this corner's measured line curves (plus the zero-charge offset of detector and pump), vbn and vbp at the
*   bias's dc values there, and the line's first-stage nodes high (the line's state with its
*   input low). rst_n is released at @TREL@ s. Until @THOLD@ s the bench holds the main
*   detector in reset (the IP's pd_rst is the controller's ORed with the bench's hold, Bpd)
*   and holds vctrl at its start through an ideal switch (Shold, 100 Ohm, a bench fixture on
*   the IP's node xip.vctrl), while the bias and the line settle from the uic start and
*   cp_rst (high until the controller's first output) would park it
*   (docs/failures/model_agree_start.md).
* Phase step: clk_in is source a until @TSW@ s, then source b, b later by the step; the switch
*   (5 ps) falls where both are low.
* Solver settings and time step as benches/loop.sp (gear, abstol 0.1 nA, vntol 10 uV, itl4 100,
*   chgtol 1e-15 C, at most T/50 and 5 ps). The run stops at @TSTOP@ s (a count, not a timer).
* model/bench.py reads agree.dat: each p0 edge followed through p1..p8, e = D - T, labelled
* by its clk_in edge. The state at the step (at @TSTATE@ s, the first shifted edge's clk_in
* crossing): vctrl, vbn, vbp, locked, the band word (band0..band23) and sel (s0..s2), by
* the st_* measures below.
@HEADER@
@NETLIST@
.include @ROOT@/cells/vcdl.sp
.include @ROOT@/cells/dotap.sp
.include @ROOT@/benches/tree.sp
.include @INC@

Vdd vdd 0 {vdd}
Vtree vddt 0 {vdd}
Va ina 0 pulse(0 {vdd} @T0@ 18.75p 18.75p {@TPER@/2-18.75p} @TPER@)
Vb inb 0 pulse(0 {vdd} @TB@ 18.75p 18.75p {@TPER@/2-18.75p} @TPER@)
Vsw sw 0 pwl(0 0 @TSW@ 0 {@TSW@+5p} 1)
Bclk clk_in 0 V = v(ina) + (v(inb) - v(ina)) * v(sw)
Vrst rst_n 0 pwl(0 0 @TREL@ 0 {@TREL@+10p} {vdd})
Vhold hold 0 pwl(0 {vdd} @THOLD@ {vdd} {@THOLD@+10p} 0)
Bpd pd_ip 0 V = max(v(pd_rst), v(hold))
.model swhold sw vt=@VSW@ vh=0 ron=100 roff=1e15
Vhs vhs 0 @VLOCK@
Shold xip.vctrl vhs hold 0 swhold
@IP@
Xtree clk_out fb_in vddt 0 tree tps=@TREE@
@CTL@
Cn_ina ina 0 {cnet}
Cn_inb inb 0 {cnet}

.options method=gear abstol=1e-10 vntol=1e-5 itl4=100 chgtol=1e-15
.ic @IC@
.tran 0.5p @TSTOP@ 0 @TMAX@ uic
.control
run
@STATE_MEAS@
rusage time
set wr_singlescale
set wr_vecnames
wrdata agree.dat v(clk_in) v(locked) v(cp_rst) v(pd_rst) v(pd_ip) v(xip.vctrl) v(xip.p0) v(xip.p1) v(xip.p2) v(xip.p3) v(xip.p4) v(xip.p5) v(xip.p6) v(xip.p7) v(xip.p8)
shell sh @ROOT@/benches/cpu.sh
.endc
.end
