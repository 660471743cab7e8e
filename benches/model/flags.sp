Dotap model bench: thresholds of the lock window, the skew decision and the harmonic detector
* Filled by model/measure.py. Three circuits, each with ideal clocks (15 ps 10-90 %) whose
* offset steps by 2 ps a cycle from -40 to +40 ps (41 cycles at 4.0 GHz, the PWL sources):
*   main detector (cells/pfd.sp) with ref and fb offset by x = t(fb) - t(ref), driving the lock
*     window (dotap_lockwin of cells/dotap.sp) and the lag flop, as in cells/dotap.sp: lag_w
*     and lead_w are read 200 ps after each ref edge;
*   the skew decision (dotap_skewdec, cd = 0.1 fF as in cells/dotap.sp), clk and ret offset by x;
*   the harmonic detector (dotap_hdet) four times, on stand-ins of vcdl's dummies (p8
*     through a 2 + 2-fin inverter as mdum, taps 2, 3, 6, 7 through 1 + 2-fin inverters as
*     dd2 ...), p8 an ideal clock at ref; in each, one tap's edge comes x after p8's (x from
*     -20 to +60 ps, 2 ps a cycle; a pulse of 150 ps), the others at the pattern's levels:
*     hdet reads whether that tap's edge came before the detector's sample.
* And a decision flop with its inverter (div8_ff and the hand inverter cells/inv.sp, as in dotap_skewdec, dotap_lockwin
* and dotap_hdet) clocked by ref, its d toggling every second cycle 125 ps before the clock
* (set up well before): the clock-to-output delay of the flags' flops (fq).
* model/measure.py reads flags.dat and finds each threshold.
@HEADER@
@NETLIST@
.include @ROOT@/cells/vcdl.sp
.include @ROOT@/cells/dotap.sp
Vdd vdd 0 {vdd}
Vref ref 0 @REF@
Vfb fb 0 @FB@
Ven en 0 pwl(0 0 500p 0 520p {vdd})
Xpd ref fb en up dn vdd 0 pfd
@PARTS@
Vsc sclk 0 @REF@
Vsr sret 0 @RET@
Xsk sclk sret late vdd 0 dotap_skewdec cd=0.1f
Cn_up up 0 {cnet}
Cn_dn dn 0 {cnet}
Cn_late late 0 {cnet}
Vfd fd 0 @FD@
Xfq ref fd fqb vdd 0 div8_ff
Xfqi fqb fq vdd 0 inv
Cn_fqb fqb 0 {cnet}
Cn_fq fq 0 {cnet}
.options method=gear
.tran 0.5p @TSTOP@ 0 2p
.control
run
set wr_singlescale
set wr_vecnames
@WRDATA@
rusage time
.endc
.end
