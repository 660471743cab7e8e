Dotap power-up bench: the whole IP from all nodes at 0 V, the supply ramped, to the controller's first band step
* The whole transistor IP (cells/dotap.sp) with the controller RTL in d_cosim
* (benches/ctrl_cosim.inc) and the tile-tree fixture (benches/tree.sp), as benches/loop.sp,
* but from power-up: every node of the IP and the tree at 0 V (no .ic: vctrl, vbn and
* vbp too; the run's operating point, taken with every supply of theirs at 0 V, is 0 V
* at each of their nodes), the supply {vdd} (and the tree's own, Vtree) ramped linearly
* from 0 V over tramp = 2 ns. A reference copy of the bias, apart from the IP, gives the
* bias's settled value (below). The input clock runs at {fin_ghz} GHz from the start
* with 15 ps 10-90 % edges; its swing follows the supply (an ideal unit clock times
* v(vdd): a clock from the same supply domain). rst_n is held low through the ramp and
* two logic cycles more (trel = tramp + 16 input periods: 10 ns at 2.0 GHz), so that the
* controller's flops have taken their reset values from clk_lg edges before the release
* (before its first clock edge d_cosim drives undefined outputs, band read as 0; a
* release before that would show a band change that is the co-simulation's and not the
* IP's), and then released.
*
* What it shows: the bias (vbn) coming up with the supply under the pump's park, the line
* flushing its start state and p8 toggling at the input's rate, the divider clocking the
* logic, and after the release the controller acquiring and making its first band step
* (at 2.0 GHz: the park scan's first probe, rtl/README.md "Sequence").
* The bench's stop (ideal, not part of the IP): lc is the band code L (the sum of the
* cells' band values) read from the band outputs; lh follows lc until trel and holds it
* after; the timer tmr integrates while |lc - lh| > 0.5 after trel and reaches 1 V ttail =
* 3 ns after the first band step, where the run stops. tstop = trel + 25 logic cycles (the
* first step comes within about 10 at 2.0 GHz), so that a run with no step costs no more.
* Solver settings and time step as benches/loop.sp (gear, abstol 0.1 nA, vntol 10 uV,
* itl4 100, chgtol 1e-15 C; step at most tper/50 and 5 ps).
*
* Figures: benches/powerup_post.py reads powerup.dat (written here) and prints bias_ns
* (against the reference's settled value), line_ns, first_step_ns, the levels and codes
* around them, and cpu_s (its header has the definitions). The bench's `minutes` is at least twice the longest CPU time seen (below).
* Measured (2.0 GHz, tree 200 ps) by the runs `signoff sim signoff/dotap.toml powerup
* --corner C -j 1 --out /work/runs/budget/pu_new_C` of this deck (the attempt record
* "Sign-off time, attempt 10"), the machine shared with other runs; cpu_s is the ngspice
* process's rusage (benches/cpu.sh). bias and line from the start of the ramp, the step from
* the release at 10.0 ns; vbn_set/vdd is the reference's settled value, bias_err the IP's
* mean vbn over the last period before the release against it; the first step is the park
* scan's first probe (band code 4 -> 24) at every corner, vctrl/vdd there.
*   corner   bias_ns  line_ns  first_step_ns  vbn_set/vdd  bias_err_%  vctrl/vdd  end_ns  cpu_s
*   tt       5.391    4.755    18.020         0.4928       -0.003      0.2096     31.0    498.1
*   ss_hot   6.855    5.837    20.024         0.5052       -0.121      0.3026     33.0    383.1
*   ss_cold  6.581    5.807    22.023         0.5171       -0.047      0.3319     35.0    467.2
*   ff_hot   4.783    4.220    15.518         0.4715       -0.001      0.0602     28.5    490.7
*   ff_cold  4.515    4.193    18.017         0.4771        0.000      0.0425     31.0    603.8
* The deck before the reference copy, at tt: bias_ns 5.307 (against vbn's own value at the
* release; printed here as bias_rel_ns), vctrl/vdd at the step 0.2095, every other figure
* equal, 555.9 and 586.0 CPU s (runs pu_old_tt, pu_old_tt_b) against 498.1 and 619.9 for
* this deck (pu_new_tt, pu_new_tt_b): within the machine's spread; the reference adds 34
* transistors and 11 time points to 16131. With the line on the reference as well, at tt: 791 CPU s, the longest seen
* (run pu_new_tt1). The slow-bias deliberate test bug (tests/faults/powerup_slow_bias.patch,
* run by tests/faults/run_powerup_slow_bias.sh, run fault_slow_bias at tt): bias_ns 51.0
* (bias_settled 0), powerup_bias missed, where the old figure gave 9.8 ns.
* Cfr set from the IP's Cf in .control (in place of the literal 112 fF x cscale), both
* written to powerup.dat and compared by the post: measured side by side with the deck before
* it (main at b3bf83a, each pair started together) by the runs /work/runs/tidy/pu_new2_tt
* with pu_main_tt_b, pu_new2_ss_hot with pu_main_ss_hot_b and pu_new2_ss_cold with
* pu_main_ss_cold (the first form, Cfr printed to the log: pu_new_tt with pu_main_tt,
* pu_new_ss_hot with pu_main_ss_hot). Every figure of
* the post equal to the last digit, every IP waveform in powerup.dat equal to the bit and on
* the same time points, the reference's nodes within 1 nV:
*   corner   bias_ns  line_ns  first_step_ns  vbn_set/vdd  bias_err_%  vctrl/vdd  cf_ip_f = cf_ref_f  cpu_s new / main
*   tt       5.391    4.755    18.020         0.4928       -0.003      0.2110     1.120e-13 F         418.4 / 426.0 (367.8 / 380.5)
*   ss_hot   6.853    5.838    20.024         0.5052       -0.121      0.3030     1.288e-13 F         358.9 / 365.3 (327.4 / 328.1)
*   ss_cold  6.581    5.808    22.023         0.5171       -0.047      0.3323     1.288e-13 F         493.5 / 483.4
* (cpu_s in brackets: the first form's runs.) vctrl/vdd at the step (tt 0.2096, ss_hot 0.3026,
* ss_cold 0.3319 in the table above) and bias_ns and line_ns at ss_hot (6.855, 5.837 there)
* and ss_cold (line_ns 5.807) differ from that table in main's deck as well: the IP has
* changed since attempt 10. With the column
* cf_ref_run set to 1 fF in a copy of pu_new2_tt's powerup.dat the post exits non-zero
* (folder /work/runs/tidy/chk_fail). The slow-bias deliberate test bug on this deck (run
* /work/runs/tidy/fault_slow_bias, tt): bias_ns 51.026 (bias_settled 0), powerup_bias
* missed: caught; 674.2 CPU s.
.param fin_ghz=2
.param tree_ps=200
.param tper={1n/fin_ghz}
.param tedge=18.75p
.param tramp=2n
.param trel={tramp + 16*tper}
.param ttail=3n
.param tstop={trel + 25*8*tper}
.include cells/vcdl.sp
.include cells/dotap.sp
.include benches/tree.sp
.include benches/ctrl_cosim.inc

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vtree vddt 0 pwl(0 0 {tramp} {vdd})
* the input clock: a unit clock times the supply
Vck ck1 0 pulse(0 1 {tper} {tedge} {tedge} {tper/2-tedge} {tper})
Bin clk_in 0 V = v(vdd)*v(ck1)
Vrst rst_n 0 pwl(0 0 {trel} 0 {trel+10p} {vdd})

Xip clk_in fb_in clk_out clk_lg lag late over vc_hi vc_lo hdet lag_w lead_w cp_rst pd_rst band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 band31 band32 band33 band34 band35 band36 band37 band38 band39 s0 s1 s2 vdd 0 dotap
Xtree clk_out fb_in vddt 0 tree tps={tree_ps}
Xctl clk_lg rst_n lag late over vc_hi vc_lo hdet lag_w lead_w band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 band31 band32 band33 band34 band35 band36 band37 band38 band39 s0 s1 s2 cp_rst pd_rst locked lol vdd 0 ctrl

* The bias's settled value: a reference copy of the bias (cells/bias.sp) with the parked pump
* (cells/cp.sp, rst high, up = dn = 0: the pump's park divider and its reference device on
* vbp, as in the IP) on a filter capacitor of its own (Cfr, the local net's cnet beside it),
* on a supply of its own at {vdd} from the start. Cfr takes the IP's own capacitance: the
* .control below reads the IP's Cf (cf*cscale, cf the dotap subcircuit's default in
* cells/dotap.sp, the one place that holds it) and sets Cfr to it before the run; Cfr's value
* on its line (1 fF) is only a place-holder. After the run the deck writes both, as the run
* used them, as the columns cf_ip_run and cf_ref_run of powerup.dat, and
* benches/powerup_post.py fails the run unless they are there and equal. It sits at its
* operating point from time 0: the run starts from the operating point (no uic), at which
* the supplies Vdd and Vtree, the input clock and rst_n are at 0 V, so that every node of
* the IP and the tree is at 0 V there, as from power-up, while the reference is at its own
* settled point. Its mean vbn over the last input period before the release is the settled
* value that benches/powerup_post.py judges the IP's vbn against (its header); the
* reference's own drift is checked there too.
* Why no line on the reference: a first version of this deck also gave the reference the
* line (cells/vcdl.sp in the start band) clocked at 2.0 GHz from the first input edge; its
* mean vbn over the last period before the release was 0.4928 vdd against 0.4928 vdd at its
* operating point before the clock (0.344924 V), within 0.01 %, and the IP's mean vbn there
* was 0.006 % from it, against a band of 3 %; it cost 791 CPU s against 556 for the deck
* without a reference (runs pu_new_tt1 and pu_old_tt at tt; the attempt record "Sign-off time, attempt 10").
Vddr vddr 0 {vdd}
Vrstr rstr 0 {vdd}
Xcpr 0 0 rstr vctrlr vbpr vddr 0 cp m=8
* a place-holder: set to the IP's Cf in .control before the run (above)
Cfr vctrlr 0 1f
Cnr_vctrl vctrlr 0 {cnet}
Xbiasr vctrlr vbnr vbpr vddr 0 bias

* the bench's stop (ideal, not part of the IP): band code, its value held at the release,
* and a timer that runs while the code differs from it
Blc lc 0 V = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4) + v(band5)
+ + 2*v(band6) + 4*v(band7) + 8*v(band8) + 16*v(band9) + v(band10) + 2*v(band11)
+ + 4*v(band12) + 8*v(band13) + 16*v(band14) + v(band15) + 2*v(band16) + 4*v(band17)
+ + 8*v(band18) + 16*v(band19) + v(band20) + 2*v(band21) + 4*v(band22) + 8*v(band23)
+ + 16*v(band24) + v(band25) + 2*v(band26) + 4*v(band27) + 8*v(band28) + 16*v(band29)
+ + v(band30) + 2*v(band31) + 4*v(band32) + 8*v(band33) + 16*v(band34) + v(band35)
+ + 2*v(band36) + 4*v(band37) + 8*v(band38) + 16*v(band39))
+ / max(v(vdd), 0.05)
Blh 0 lh I = (time < {trel}) * (v(lc) - v(lh)) * 1e-3
Clh lh 0 1p
Btmr 0 tmr I = (time > {trel}) * 0.5*(1 + tanh((abs(v(lc) - v(lh)) - 0.5)/0.05)) / {ttail}
Ctmr tmr 0 1
Rtmr tmr 0 1e12

.options method=gear abstol=1e-10 vntol=1e-5 itl4=100 chgtol=1e-15
.tran 0.5p {tstop} 0 {min(tper/50,5p)}
.save v(vdd) v(clk_in) v(rst_n) v(clk_lg) v(cp_rst) v(pd_rst) v(xip.vctrl) v(xip.vbn) v(xip.vbp) v(xip.p0) v(xip.p8) v(lc) v(lh) v(tmr) v(vc_hi) v(vc_lo) v(locked) v(vbnr) v(vbpr) v(vctrlr)
.control
* the reference's filter capacitor takes the IP's own (its Cf, cf*cscale from cells/dotap.sp)
let cf_ip = @c.xip.cf[capacitance]
alter cfr capacitance = $&cf_ip
stop when v(tmr) > 1
run
rusage time
* the two filter capacitors as the run used them, a column each in powerup.dat
let cf_ip_run = 0*v(vdd) + @c.xip.cf[capacitance]
let cf_ref_run = 0*v(vdd) + @cfr[capacitance]
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vdd) v(clk_in) v(rst_n) v(clk_lg) v(cp_rst) v(pd_rst) v(xip.vctrl) v(xip.vbn) v(xip.vbp) v(xip.p0) v(xip.p8) v(lc) v(lh) v(tmr) v(vc_hi) v(vc_lo) v(locked) v(vbnr) v(vbpr) v(vctrlr) cf_ip_run cf_ref_run
* the deck's CPU time (the ngspice process's rusage), printed as cpu_s
shell sh $ROOT/benches/cpu.sh
.endc
.end
