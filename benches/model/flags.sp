Dotap model bench: @TITLE@
* Filled by model/measure.py, twice: deck "flags" and deck "skew" (their parts filled in below the supply).
* Ideal clocks (15 ps 10-90 %), one compared edge a cycle at 4.0 GHz, whose offset steps by
* a set amount each cycle (the PWL sources).
* Deck "flags" (41 cycles, the offset from -40 to +40 ps by 2 ps):
*   main detector (cells/pfd.sp) with ref and fb offset by x = t(fb) - t(ref), driving the lock
*     window (dotap_lockwin of cells/dotap.sp) and the lag flop, as in cells/dotap.sp: lag_w
*     and lead_w are read 200 ps after each ref edge;
*   the harmonic detector (dotap_hdet) four times, on stand-ins of vcdl's dummies (p8
*     through a 2 + 2-fin inverter as mdum, taps 2, 3, 6, 7 through 1 + 2-fin inverters as
*     dd2 ...), p8 an ideal clock at ref; in each, one tap's edge comes x after p8's (x from
*     -20 to +60 ps, 2 ps a cycle; a pulse of 150 ps), the others at the pattern's levels:
*     hdet reads whether that tap's edge came before the detector's sample;
*   a decision flop with its inverter (div8_ff and the hand inverter cells/inv.sp, as in the
*     skew decisions, dotap_lockwin and dotap_hdet) clocked by ref, its d toggling every
*     second cycle 125 ps before the clock (set up well before): the clock-to-output delay
*     of the flags' flops (fq).
* Deck "skew" (61 cycles, the offset by 1 ps a cycle): the two skew decisions of
*   cells/dotap.sp (dotap_skewhc for late, dotap_skewov for over), each instanced from its
*   port list there, on a set bias: cells/bias.sp on a fixed vctrl (the corner's 4.0 GHz lock
*   point of band code 4, L_START, from the corner's own line table), its outputs vbn and vbp
*   with {cnet} each, and the band bits of cells 1 and 5 of code 4 as fixed levels; clk an
*   ideal clock, each decision's ret offset by x = t(ret) - t(clk) over its own range (late
*   about -T/16, over about +3T/32). late and over are read 200 ps after each clk edge.
* model/measure.py reads flags.dat (skew.dat) and finds each threshold.
@HEADER@
@NETLIST@
.include @ROOT@/cells/vcdl.sp
.include @ROOT@/cells/dotap.sp
Vdd vdd 0 {vdd}
@PARTS@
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
