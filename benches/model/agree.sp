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
* Phase step, by the rule of the step (model/bench.py's docstring; the model applies the same
*   rule, model/tb_loop.py): at each falling edge of clk_lg (the controller's outputs stand
*   still there, half a logic cycle after they change) the trigger below samples locked, the
*   band word band0..band39 (band0..band23 on the line of three bits a cell) and sel s0..s2; a sample is "held" when locked is 1 and the band
*   word and sel equal the previous sample's; `armed` rises at the @HOLD@-th held sample in a
*   row. clk_in is source a until the first falling edge of source b after `armed` (b is a
*   later by the step; a fell a step earlier, so both are low), then source b (sw rises over
*   5 ps, 20 ps after b's vdd/2 crossing, latched). The first shifted edge is b's next rise.
*   The trigger is a bench fixture in XSPICE digital (its bridges' inputs load nothing).
* Stop by count: `done` is sw delayed by @TDONE@ s (the window and its tail from the first
*   shifted edge, which comes about 0.1 ns after sw); the run stops there (stop when). The
*   .tran's @TSTOP@ s is the cap: a run that never arms ends there, its measures fail, and
*   the bench fails.
* Solver settings and time step as benches/loop.sp (gear, abstol 0.1 nA, vntol 10 uV, itl4 100,
*   chgtol 1e-15 C, at most T/50 and 5 ps).
* model/bench.py reads agree.dat: each p0 edge followed through p1..p8, e = D - T, labelled
* by its clk_in edge; and clk_lg, locked, bword and bwordh (the band word's bits 0..19 and
* 20..39, each / 1e6), bsel (sel), armed and sw,
* from which it checks the rule at every clk_lg falling edge. The state at the step (at the
* first shifted edge's clk_in crossing, st_tfirst): vctrl, vbn, vbp, locked, the band word
* (band0..band39, or band0..band23) and sel (s0..s2), by the st_* measures below.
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

* the step's trigger (XSPICE digital; every delay set: the primitives default to 1 ns)
.model tr_adc adc_bridge in_low=@VSW@ in_high=@VSW@ rise_delay=1e-12 fall_delay=1e-12
.model tr_dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=5e-12 t_fall=5e-12
.model tr_ff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0
.model tr_swff d_dff clk_delay=19e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0
.model tr_inv d_inverter rise_delay=1e-12 fall_delay=1e-12
.model tr_xor d_xor rise_delay=1e-12 fall_delay=1e-12
.model tr_or d_or rise_delay=1e-12 fall_delay=1e-12
.model tr_and d_and rise_delay=1e-12 fall_delay=1e-12
.model tr_done d_buffer rise_delay=@TDONE@ fall_delay=1e-12
@TRIGGER@
Rtr_sw sw 0 1meg
Rtr_done done 0 1meg
Rtr_armed armed 0 1meg
* the band word in two halves of 20 bits (bword: bits 0..19, bwordh: bits 20..39), each / 1e6:
* wrdata's 11 digits hold a half exactly, not a word of 40 bits
Bbword bword 0 V = 1e-6*(@BWORD@)
Bbwordh bwordh 0 V = 1e-6*(@BWORDH@)
Bbsel bsel 0 V = u(v(s0)-@VSW@) + 2*u(v(s1)-@VSW@) + 4*u(v(s2)-@VSW@)

.options method=gear abstol=1e-10 vntol=1e-5 itl4=100 chgtol=1e-15
.ic @IC@
.tran 0.5p @TSTOP@ 0 @TMAX@ uic
.control
stop when v(done) > 0.5
run
@STATE_MEAS@
rusage time
set wr_singlescale
set wr_vecnames
wrdata agree.dat v(clk_in) v(clk_lg) v(sw) v(armed) v(bword) v(bwordh) v(bsel) v(locked) v(cp_rst) v(pd_rst) v(pd_ip) v(xip.vctrl) v(xip.p0) v(xip.p1) v(xip.p2) v(xip.p3) v(xip.p4) v(xip.p5) v(xip.p6) v(xip.p7) v(xip.p8)
shell sh @ROOT@/benches/cpu.sh
.endc
.end
