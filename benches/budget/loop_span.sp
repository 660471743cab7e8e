Budget probe "ripple" and "power": the closed loop at 4.0 GHz started near lock, CPU a span
* The cost of the ripple bench (row ripple_jitter, every corner) and the power bench (row
* power, tt) still to come (benches/budget/README.md). As benches/loop.sp (the whole IP,
* cells/dotap.sp, the tree fixture benches/tree.sp on its own supply, the same input clock,
* solver settings and time step) but started near lock with the loop closed: the band code
* and the tap held (band code 16 of the line of five band bits a cell, every cell at sub-band 2,
* its bit b1 high; band code 4 of the line of three bits when the figures below were measured; sel = 0), the pump and the detector
* out of reset from the start (cp_rst = pd_rst = 0), vctrl, vbn and vbp started at
* 0.55, 0.49, 0.45 of vdd. In the benches to come the band and tap are set through the
* register block (force_band, force_tap, docs/registers.md) with the controller in d_cosim;
* here ideal sources hold the controller's outputs instead (the co-simulation wrapper ties
* the register block off, and d_cosim with Icarus is 0.3 % of a loop run's CPU, a profiled
* run at tt, 4.0 GHz). The supply of the whole deck carries a sine of ripple_mvpp peak to peak
* at ripple_mhz (0 for the power bench). The .control prints the ngspice process's CPU
* (benches/cpu.sh) at 2, 6 and 10 ns, as cpu_at_2ns_s, cpu_at_6ns_s and cpu_at_10ns_s (one
* name a span: the log's `name = number` figures are read by name), so that the start and
* the cost a nanosecond are read from one run. Run by benches/budget/loop_span.py.
.param fin_ghz=4
.param tree_ps=200
.param ripple_mvpp=20
.param ripple_mhz=400
.param tper={1n/fin_ghz}
.param tedge=18.75p
.include cells.spice
.include vcdl.sp
.include dotap.sp
.include tree.sp

Vdd vdd 0 sin({vdd} {ripple_mvpp*0.5e-3} {ripple_mhz*1e6})
Vtree vddt 0 sin({vdd} {ripple_mvpp*0.5e-3} {ripple_mhz*1e6})
Vin clk_in 0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
Vhi bhi 0 {vdd}

Xip clk_in fb_in clk_out clk_lg lag late over vc_hi vc_lo hdet lag_w lead_w 0 0 0 bhi 0 0 0 0 bhi 0 0 0 0 bhi 0 0 0 0 bhi 0 0 0 0 bhi 0 0 0 0 bhi 0 0 0 0 bhi 0 0 0 0 bhi 0 0 0 0 0 0 vdd 0 dotap
Xtree clk_out fb_in vddt 0 tree tps={tree_ps}

.options method=gear abstol=1e-10 vntol=1e-5 itl4=100 chgtol=1e-15
.ic v(xip.vctrl)={0.55*vdd} v(xip.vbn)={0.49*vdd} v(xip.vbp)={0.45*vdd}
.tran 0.5p 10n 0 {min(tper/50,5p)} uic
.save v(clk_in) v(fb_in) v(clk_out) v(xip.vctrl) v(xip.p0) v(xip.p8) i(vdd)
.control
stop when time > 2n
run
shell sh CPU_SH | sed s/^cpu_s/cpu_at_2ns_s/
delete all
stop when time > 6n
resume
shell sh CPU_SH | sed s/^cpu_s/cpu_at_6ns_s/
delete all
resume
shell sh CPU_SH | sed s/^cpu_s/cpu_at_10ns_s/
meas tran ivdd avg i(vdd) from=6n to=10n
* the loop's state, to show that it ran closed: vctrl at 2, 6 and 10 ns
meas tran vc2 find v(xip.vctrl) at=2n
meas tran vc6 find v(xip.vctrl) at=6n
meas tran vc10 find v(xip.vctrl) at=9.99n
.endc
.end
