Dotap model bench: agreement, the whole transistor IP near lock at 4.0 GHz and a phase step on clk_in
* Filled by model/bench.py (agreement). The IP (cells/dotap.sp) with the controller in d_cosim
* (benches/ctrl_cosim.inc, its vvp linked into the run folder as ./ctrl.vvp: ngspice lowers the
* case of sim_args), as benches/loop.sp, at 4.0 GHz. The tree is an ideal delay of @TREE@ ps
* from clk_out to fb_in at vdd/2, the model's own tree (tree_ps): a lossless line (Ttree)
* driven by a copy of clk_out (Btree, twice its voltage, through the line's matched 50 Ohm)
* into 50 Ohm, copied onto fb_in (Bfb). A phase step's response (D - T) does not go through
* the tree: the tree only sets the tap search's late flag, and so sel. The IP's clk_out
* carries its own 20 fF (cells/dotap.sp); the tree fixture's input stage (benches/tree.sp,
* 14 fins of gate) is not there.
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
.include @INC@

Vdd vdd 0 {vdd}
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
Btree tree_a 0 V = 2 * v(clk_out)
Rtree_s tree_a tree_b 50
Ttree tree_b 0 tree_c 0 Z0=50 TD=@TREE@p
Rtree_l tree_c 0 50
Bfb fb_in 0 V = v(tree_c)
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
