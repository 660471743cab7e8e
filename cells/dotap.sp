* Dotap: the whole IP (a level above the leaf blocks; .include'd by benches, never a
* signoff cell). Multiplexed-delay-line deskew buffer after "High-Speed Clocking
* Deskewing Architecture" (D. Li), chapter 4: a delay-locked line of eight cells spans one
* input period, and a tap multiplexer picks the phase that cancels the tile tree.
*
* Ports: clk_in fb_in clk_out clk_lg lag late vc_hi vc_lo hdet lag_w lead_w cp_rst pd_rst
*        band0..band23 s0 s1 s2 vdd vss   params: cf (filter capacitor, before cscale)
*   clk_in   input clock, 2.0 to 4.0 GHz
*   fb_in    the tile tree's return edge (the tree is outside the IP)
*   clk_out  output buffer's output, the tree's root, loaded here by 20 fF
*   clk_lg   logic clock, clk_in / 8
*   lag late vc_hi vc_lo            to the logic: main and skew decisions, window flags
*   hdet lag_w lead_w               to the logic: harmonic detector and the lock
*            detector's window flags (dotap_hdet and dotap_lockwin, below)
*   cp_rst pd_rst band0..band23 s0 s1 s2   from the logic (pd_rst: the main detector's
*            reset, apart from the pump's park, so that the detector can run while vctrl
*            is parked: the controller's park scan reads `lag` there)
*
* Topology
*   vcdl     clk_in -> input stage -> p0 -> 8 x dly_cell -> p8
*   main PFD ref = p0, fb = p8: the loop forces p8 - p0 = one period, so the static phase
*            error is judged from the first tap to the last, as the specification defines
*            it. Its enable en_m is !pd_rst retimed on p1's rising edge: the detector leaves
*            reset after a p0 edge and before the p8 edge of that same input edge, so the
*            first edge it sees is the line's while D < T, and it pairs line edge n with
*            input edge n+1 (no harmonic pairing); with D > T at that moment the input's
*            edge n+1 comes first and `up` says so. Once paired, a rising delay keeps the
*            pairing; the controller resets the detector (pd_rst) whenever it lowers the
*            band from a state where the line was slower than the period. The retiming flop (cells/dffn.sp, falling-edge) is clocked
*            from vcdl's p1b, the output of the detector-input dummy inverter on p1, and not
*            from a tap: 0.5 fF more on one tap slows the cell that drives it by 36 %
*            (cells/vcdl.sp's header), and behind p1's dummy inverter it loads no tap (port
*            change in docs/blocks.md).
*   cp, CF   pump into the single filter capacitor CF on vctrl (ideal, x cscale); the pump's
*            reference is m = 8 times the bias's reference current (cp's port vbp), so its
*            current follows the line's current (cells/cp.sp; the loop gain below)
*   bias     vctrl -> vbn, vbp for the cells and the pump
*   vwin     vctrl window flags for the band search and drift tracking
*   lag      decision flop (the TSPC flop div8_ff, d = up, ck = dn) of the main detector and
*            an inverter (cells/inv.sp): 1 when p0's edge came first (line too slow). The controller's
*            park scan reads it with vctrl parked and the pump off: the line then sits far
*            from one period, so up and dn pulses are wide on one side. Near lock, where up
*            and dn rise together, its value is not used.
*   lockwin  the lock detector's window (dotap_lockwin, below): lag_w = up delayed by tau_w
*            and sampled at dn's rising edge, lead_w the mirror; neither: the error between
*            p0 and p8 is within +-tau_w. The controller's lock detector counts successive
*            in-window samples. tau_w is set by four slvt inverters less the rvt flop's
*            sampling point: 11 ps at tt, 9 to 14 ps on both sides over the corners, inside
*            the model rows' +-15 ps (dotap_lockwin's header).
*   hdet     the harmonic detector (dotap_hdet, below): the taps' detector dummies dd2,
*            dd3, dd6, dd7 read at p8's rise (vcdl's mdum, the mux dummy's output on p8)
*            plus an offset, and the pattern "p2, p3 low, p6, p7 high" ANDed: 1 when the line
*            spans one period, 0 at every other delay that the clocked line holds (no flop
*            input or clock on a tap: the tap-load rule of cells/vcdl.sp). The first cut
*            sampled clk_in at p4's fall and read 1 at D = 3T.
*   mux8     taps p0..p7 -> obuf -> clk_out (+ 20 fF)
*   div8     clk_in -> clk_lg
*   skew decision (dotap_skewhc, below; issue 13, part 3, "the nearer tap at every input
*            frequency"): clk_in's level sampled by a TSPC flop (div8_ff) at the return
*            edge fb_in delayed by half a cell of the line on the line's own bias (vbn, vbp)
*            and bands (cell 1's band3..5 and cell 5's band15..17); late = 1 when the input
*            edge came more than theta_lo = -(c_lo + H) before the return edge (H: the half
*            cell, T/16 at lock). The controller picks the first tap at which late turns
*            0 -> 1, so the return edge lands in [theta_lo, theta_lo + T/8) after the input
*            edge: within +-(T/16 + 2.25 ps) of it at 2.0, 3.0 and 4.0 GHz at every corner
*            (benches/blocks/skewdet.sp; dotap_skewhc's header has the table). 35
*            transistors.
*            The decision it replaced, dotap_skewdec (clk_in sampled at fb_in delayed by two
*            rvt inverters with cd = 0.1 fF a node, 15 transistors), had a fixed threshold of
*            about -16 ps, half a tap only at 4.0 GHz: at 2.0 GHz the chosen tap left the
*            return edge up to 46.5 ps late (the README's skew_2g, 14.3 to 39.7 ps over the
*            corners in the fresh-clone run of 4d401d4), and its theta moved from -13.5 ps
*            (ff_cold) to -22.5 ps (ss_hot) (benches/blocks/skewdet.sp up to e6704bd, runs
*            /work/runs/skd/sk_C; docs/failures/skew_threshold_fixed.md). It left the IP
*            with issue 13 and is no longer in this file; its design history: the first
*            cut's cd = 0, 0.1 and 0.2 fF gave theta = -14, -16 and -18 ps at tt; a kit
*            DFFHQNx1 in place of the TSPC flop read -16 ps at cd = 0.1 fF, and the TSPC
*            flop with four inverters -26 ps.
*            Neither decision is a second pfd: with D = up, CLK = dn of a pfd the kit flop
*            missed most decisions, since dn is a pulse of t_on (37 ps at tt) and the flop
*            needs a longer clock pulse (benches/blocks/skewdet_pfd.sp: late read 0 for every
*            offset from -40 to +60 ps at tt; docs/failures/skew_decision_pulse.md). The flop
*            is the TSPC flop of cells/div8.sp, not a kit flop: a static flop that resolves a
*            sample taken on an edge of clk_in (the return edge sweeps the whole period while
*            the loop acquires) stopped the solver at ff_cold, 2.0 GHz, 25.26 ns
*            (docs/failures/loop_solver_start.md); the TSPC flop has no regenerative loop.
*   Hand-written leaf cells in place of the kit's extracted ones: cells/dffn.sp (the enable
*   flop, for the kit's DFFLQNx1) and cells/inv.sp (the decision outputs, for the kit's
*   INVx1); the kit cells' extracted netlists brought 577 of the loop deck's 1045 nodes
*   (docs/attempts: "signoff_time, attempt 6", with the enable's timing in both).
*   Every local net carries {cnet} (p1b's, p4b's, dd2's, dd3's, dd6's, dd7's and mdum's
*   are inside vcdl), and so do the
*   decision and flag outputs lag, late, vc_hi, vc_lo, hdet, lag_w and lead_w (the wire to
*   the logic).
*   up and dn are loaded alike: each drives one pump input, one chain input of the window,
*   one flop d pin (lag's on up, the window's dummy flop's on dn) and two flop clocks (on
*   dn: lag's and lag_w's; on up: lead_w's and the dummy's).
*
* Loop gain: pump current, filter capacitor and line gain
*   The loop is first order: each input cycle the detector's time error e puts a charge
*   I*e on CF, which moves the line's delay by K*I*e/CF (K = dD/dvctrl, the line gain).
*   The error shrinks by the factor (1 - g) a cycle, g = I*|K|/CF, and the bandwidth is
*   f_bw = g*f_in/(2*pi) ("The delay-locked loop's equations", bandwidth). 100 MHz at 4.0 GHz
*   and 50 MHz at 2.0 GHz both ask for g = 2*pi*f_bw/f_in = 0.157.
*   The pump current is m = 8 times the bias's reference current Iref (cells/cp.sp): 24.5 uA
*   at vctrl = 0.50*vdd at tt (cp's block bench), where the line's delay D is about
*   D_fix + beta/Iref, so I*|K| follows (D - D_fix)*dIref/dvctrl rather than |K| alone.
*   At 4.0 GHz the loop starts in band code 4 and locks near 0.53*vdd at tt, where the line
*   bench's table gives |K| of about 700 ps/V (the 0.05*vdd segments around the point,
*   interpolated between bands 0 and 1: arithmetic on the table, not a run of its own):
*   g = 24.5 uA * 700 ps/V / 112 fF = 0.15, so cf = 112f stays.
*   Over the corners the same start band puts the 4.0 GHz lock point at different places
*   in the window (the same run: 0.43*vdd at ff_cold and ff_hot, 0.51 to 0.52 at tt, 0.62
*   at ss_cold, and at ss_hot a little above the fast end until drift tracking steps the
*   band down, to 0.68*vdd), where K differs several times over; from the line
*   and pump tables g spans about 0.04 (ss_hot, near the fast end, where the delay hardly
*   follows vctrl) to 0.28 (ff corners, near the slow end). The bias's gate filters (CD1,
*   CD2 and the starving gates) add about one input period of delay to the loop, and with
*   it the fast corners ring: at ff_cold, 4.0 GHz, vctrl comes down from the park to
*   0.32*vdd 2.6 ns after the release and settles at 0.43*vdd about 13 ns after it (the
*   fresh-clone signoff run at 0d201c6, ff_cold, 100 ps tree); it stays under vc_lo's
*   threshold for about 2.6 ns, which the controller's three-sample rule for starting a
*   scan ignores (rtl/dotap_ctrl.sv). At 2.0 GHz the scan puts the lock point near the middle of the window, where g is
*   about twice its 4.0 GHz value at the same vctrl (twice the period): 100 MHz or more, not
*   50 MHz (the bandwidth rows are the model's; signoff/pending).
*
.subckt dotap clk_in fb_in clk_out clk_lg lag late vc_hi vc_lo hdet lag_w lead_w cp_rst pd_rst band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 s0 s1 s2 vdd vss
+ params: cf=112f
Xline clk_in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 vdd vss vcdl
* main detector and its enable (retimed on p1's rising edge)
Xenm p1b pd_rst en_m vdd vss dffn
Xpdm p0 p8 en_m up dn vdd vss pfd
* pump: its current mirrors the bias's reference (m times), so the loop gain follows the line
Xcp up dn cp_rst vctrl vbp vdd vss cp m=8
Cf vctrl vss {cf*cscale}
Xbias vctrl vbn vbp vdd vss bias
Xwin vctrl vc_hi vc_lo vdd vss vwin
Xlag dn up lag_b vdd vss div8_ff
Xlagi lag_b lag vdd vss inv
* lock window flags from up and dn, and the harmonic detector on the taps' dummies
* (subcircuits below)
Xlw up dn lag_w lead_w vdd vss dotap_lockwin cw=0
Xhd dd2 dd3 dd6 dd7 mdum hdet vdd vss dotap_hdet ct=0.25f
* tap multiplexer and output buffer
Xmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 mo vdd vss mux8
Xob mo clk_out vdd vss obuf
Cload clk_out vss {20f*cscale}
* logic clock
Xdiv clk_in clk_lg vdd vss div8
* skew decision: clk_in sampled at the return edge delayed by a half cell on the line's own
* bias and cell 1's and cell 5's bands (dotap_skewhc, below)
Xskd clk_in fb_in late vbn vbp band3 band4 band5 band15 band16 band17 vdd vss dotap_skewhc
Cn_en_m en_m vss {cnet}
Cn_up up vss {cnet}
Cn_dn dn vss {cnet}
Cn_vctrl vctrl vss {cnet}
Cn_vbn vbn vss {cnet}
Cn_vbp vbp vss {cnet}
Cn_lag_b lag_b vss {cnet}
Cn_mo mo vss {cnet}
Cn_p0 p0 vss {cnet}
Cn_p1 p1 vss {cnet}
Cn_p2 p2 vss {cnet}
Cn_p3 p3 vss {cnet}
Cn_p4 p4 vss {cnet}
Cn_p5 p5 vss {cnet}
Cn_p6 p6 vss {cnet}
Cn_p7 p7 vss {cnet}
Cn_p8 p8 vss {cnet}
* the decisions and flags to the logic (the wire to the controller)
Cn_lag lag vss {cnet}
Cn_late late vss {cnet}
Cn_vc_hi vc_hi vss {cnet}
Cn_vc_lo vc_lo vss {cnet}
Cn_hdet hdet vss {cnet}
Cn_lag_w lag_w vss {cnet}
Cn_lead_w lead_w vss {cnet}
.ends dotap

* dotap_skewhc: the skew decision with a threshold that follows -T/16 (issue 13, part 3: the
*   nearer tap at every input frequency), dotap's Xskd. benches/blocks/skewdet.sp measures
*   it (beside dotap_skewdec up to e6704bd, the table below; now beside dotap_skewov).
*   late = clk_in's level sampled at the return edge delayed by half a cell of the line on
*   the line's own bias: 1 when the input edge came more than about T/16 before the return
*   edge. The controller's tap search takes the first tap at which late turns 0 -> 1, so the
*   return edge lands in [theta, theta + T/8) after the input edge: within +-T/16 of it
*   when theta = -T/16, at 2.0, 3.0 and 4.0 GHz alike (the fixed threshold of dotap_skewdec,
*   about -16 ps, is half a tap only at 4.0 GHz).
* Ports: clk ret late vbn vbp a0 a1 a2 c0 c1 c2 vdd vss
*   clk      clk_in;  ret  fb_in, the tree's return edge;  late  to the logic
*   vbn vbp  the line's starving gate voltages (cells/bias.sp), as every dly_cell takes them
*   a0..a2   cell 1's band bits (dotap's band3..band5);  c0..c2  cell 5's (band15..band17)
* Topology (the delay that sets theta is the ret side's less the clk side's)
*   ret side: r1 (rvt 1p/2n, as the pfd's input inverter: fb_in's load as before) -> H ->
*     i2 (slvt 4 + 4) -> i3 (rvt 2 + 2) -> ck of a TSPC flop (div8_ff of cells/div8.sp).
*   H, the half cell: one starved stage of cells/dly_cell.sp (its starving devices on vbn
*     and vbp, its inverter, its band bank) at twice the width: starving devices 12 fins
*     (l = 80n), inverter 4 + 4 fins, and two full band banks on its output h, one switched
*     by cell 1's bits and one by cell 5's, h's next gate (i2) at twice a cell's (4 + 4 slvt)
*     and 2 x {cnet} on h. Twice the current into twice the load: its delay is the mean of
*     one stage of cell 1 and one of cell 5, that is half of the mean of the two cells'
*     delays. Why cells 1 and 5: with the controller's convention (L = 8q + r: cells
*     0..r-1 in band q+1, the others in band q) the mean of cells 1 and 5 is exactly the
*     line's mean cell at r = 4, the split of every code the controller picks (L_START = 4,
*     BAND_FAST 12, BAND_LONG 20, PROBE 36), and within an eighth of a band of it at
*     r = 3 and 5 (one drift step away); no single cell comes nearer than half a band at r = 4.
*     At lock the mean cell is T/8, so H is T/16 at every frequency and corner, to the
*     stage's own imbalance (rise against fall, the input edge's slope).
*   clk side: k1 (as r1) -> k2 (as i2) -> k3 (slvt 2 + 2) -> k4 (slvt 2 + 2) -> d of the
*     flop: k1 and k2 cancel r1 and i2; k3 and k4 stand for i3 and the flop's own sampling
*     point (its d is taken some ps after its clock's mid-swing). Four inversions on each
*     side: d = clk_in delayed, ck rises with fb_in; q = !d; late = !q through an inverter
*     (cells/inv.sp).
*   Sizes: k3 and k4 slvt 2 + 2 set the constant part: with k3 rvt and k4 rvt 1 + 1 theta
*     read -11.5 ps at tt, 4.0 GHz (4.1, 4.3 and 4.8 ps short of -T/16 at 4.0, 3.0 and
*     2.0 GHz: a constant, so the half cell itself follows T), with k4 slvt 2 + 2 -13.5,
*     with k3 and k4 slvt -14.5 ps (scratch decks, /work/runs/skd/scr/skd1_tt, skdv_tt and
*     skdw_tt; in the last two four variants shared the bias, and the chosen one alone
*     reads -15.5 ps at tt, table below).
*   Every node carries {cnet} (h two).
* Measured: benches/blocks/skewdet.sp (signoff sim benches/blocks/blocks.toml skewdet
*   --corner C --out /work/runs/skd/sk_C): the line set to one period at band code L and
*   vctrl (the bench's header has the rule), the decision on its bias and bands, ideal clk
*   and ret with 15 ps edges, the offset x = t(ret) - t(clk) swept in 1 ps steps; theta:
*   half-way between the last x read 0 and the first read 1 (so known to +-0.5 ps); err =
*   theta + T/16. Beside it on the same clocks the loop deck's dotap_skewdec (cd = 0.1 fF):
*   theta_old, err_old. steps: late's 0/1 changes over the sweep (1: a single step).
*     corner    F    L   vctrl   -T/16    theta   err    theta_old  err_old   (ps; vctrl / vdd)
*     tt        4.0  4   0.520   -15.62   -15.5   +0.12  -16.5       -0.88    steps 1
*     tt        3.0  4   0.401   -20.83   -20.5   +0.33  -16.5       +4.33    steps 1
*     tt        2.0  20  0.433   -31.25   -31.5   -0.25  -16.5      +14.75    steps 1
*               cpu_s 462.5
*     ss_hot    4.0  4   0.732   -15.62   -17.5   -1.88  -22.5       -6.88    steps 1
*     ss_hot    3.0  4   0.487   -20.83   -21.5   -0.67  -22.5       -1.67    steps 1
*     ss_hot    2.0  12  0.431   -31.25   -31.5   -0.25  -22.5       +8.75    steps 1
*               cpu_s 405.3
*     ss_cold   4.0  4   0.636   -15.62   -17.5   -1.88  -20.5       -4.88    steps 1
*     ss_cold   3.0  4   0.485   -20.83   -22.5   -1.67  -20.5       +0.33    steps 1
*     ss_cold   2.0  12  0.445   -31.25   -33.5   -2.25  -20.5      +10.75    steps 1
*               cpu_s 434.1
*     ff_hot    4.0  4   0.429   -15.62   -14.5   +1.12  -14.5       +1.12    steps 1
*     ff_hot    3.0  12  0.405   -20.83   -19.5   +1.33  -14.5       +6.33    steps 1
*     ff_hot    2.0  36  0.438   -31.25   -29.5   +1.75  -14.5      +16.75    steps 1
*               cpu_s 420.4
*     ff_cold   4.0  4   0.434   -15.62   -15.5   +0.12  -13.5       +2.12    steps 1
*     ff_cold   3.0  12  0.418   -20.83   -20.5   +0.33  -13.5       +7.33    steps 1
*     ff_cold   2.0  28  0.403   -31.25   -30.5   +0.75  -13.5      +17.75    steps 1
*               cpu_s 430.0
*   The stated error: |err| <= 2.25 ps as read (the sweep's +-0.5 ps on top) at 2.0, 3.0
*   and 4.0 GHz at every corner (the old decision: -6.88 to +17.75 ps; its theta itself
*   moves from -13.5 ps at ff_cold to -22.5 ps at ss_hot). So the tap search would leave
*   the return edge within +-(T/16 + 2.25 ps) of the input edge (2.0 GHz: 33.5 ps, where
*   the old decision allows up to 62.5 - 13.5 = 49.0 ps), plus what the bench leaves out: the tap
*   spacing's departure from T/8 (tap_dev_4g_pct 0.8 to 1.6 %, cells/vcdl.sp's header) and
*   the mux path's, the return edge's own slope (ideal 15 ps edges here), mismatch (not
*   drawn), codes with r other than 4 (the two banks stand for the line's mean cell to
*   within an eighth of a band at r = 3 and 5; not run), and the line's switching on vbn
*   and vbp (the line is held still during the sweep).
* In the loop. A design run before it was instanced (dotap's Xskd on this subcircuit,
*   signoff sim signoff/dotap.toml loop --corner tt --at fin_ghz=2.0 --at tree_ps=200, run
*   /work/runs/skd/loopi_tt_2g, the controller RTL of 3a81730): locked_flag 1, tlock
*   47.02 ns, band code 36, delay 1.0038 periods, static phase error 1.92 ps, skew 27.54 ps,
*   1099.5 CPU s (the README's tt 2.0 GHz run of that time, with dotap_skewdec: 35.76 ps).
*   Instanced (Xskd, issue 13), the controller of e6704bd as it stands (no tap tracking),
*   at the two worst skew points of the README's table (the fresh-clone run of 4d401d4,
*   with dotap_skewdec), signoff sim signoff/dotap.toml loop --corner C --at fin_ghz=F
*   --at tree_ps=P:
*     corner  GHz  tree  tlock (ns)  periods  spe (ps)  skew (ps)  CPU (s)  run /work/runs/A/..
*     ff_hot  4.0  400   20.52       1.0007   0.18      21.69      541.6    near_ff_hot_4g400
*       README: skew 21.52 (this point), lock 16.5 to 20.5 ns, 1.0025, 0.64 ps, 688.1 to
*       867.1 CPU s (ff_hot over the four trees)
*     ss_hot  2.0  200   55.03       1.0015   0.74      39.52      659.0    near_ss_hot_2g
*       README: skew 39.70, lock 51.0 ns, 1.0014, 0.72 ps, 943.5 CPU s
*   Every row that each run prints is met (skew_4g 30 and its stretch 22 ps at ff_hot; the
*   2.0 GHz run's skew_2g has no limit). The skew stands where it stood, for two reasons
*   outside this decision, read from the runs' waveforms: at ff_hot, 4.0 GHz, the decision
*   read tap 3 at x = -18.7 ps as 0 (below theta_lo, -14.5 ps at ff_hot) and tap 4 at
*   +20.5 ps as 1, so the search took tap 4 as it should; the step between the two taps at
*   the return edge is 39.2 ps, 1.25 T/8 (cells 0..3 run in band 1 at L = 4: 34.6 to
*   35.8 ps each, cells 4..7 in band 0: 26.9 to 27.8 ps; the rest is the mux path's
*   and the settling of vctrl). At ss_hot, 2.0 GHz, the search ran while vctrl still slewed
*   after the band step to L = 20 (0.478 to 0.337 V over 37 to 43 ns): late turned 1 on
*   tap 0 at x = -32.2 ps (theta_lo -31.5 ps here), tap 1 was taken at x = +28.1 ps, and
*   the line's settling moved it to +39.5 ps, where tap 0 (about -23 ps) would now be the
*   nearer. Tap tracking in lock (issue 13, part 3; dotap_skewov, below) steps only when
*   the return edge leaves [theta_lo, theta_hi) = [-T/16, +3T/32): +39.5 ps at 2.0 GHz and
*   +21.7 ps at 4.0 GHz both lie inside it.
* Devices: 2 + 4 + 6 + 2 + 2 (ret side) + 8 (clk side) + 9 (flop) + 2 = 35 transistors
*   (dotap_skewdec: 15).
.subckt dotap_skewhc clk ret late vbn vbp a0 a1 a2 c0 c1 c2 vdd vss
* ret side
Nr1p r1 ret vdd vdd pmos_rvt l=20n nfin=1
Nr1n r1 ret vss vss nmos_rvt l=20n nfin=2
* H: one starved stage of dly_cell at twice its width, with cell 1's and cell 5's banks
NHSN hsn vbn vss vss nmos_slvt l=80n nfin=12
NHN  h r1 hsn vss nmos_slvt l=20n nfin=4
NHP  h r1 hsp vdd pmos_slvt l=20n nfin=4
NHSP hsp vbp vdd vdd pmos_slvt l=80n nfin=12
NA0 h a0 ca0 vss nmos_slvt l=20n nfin=1
NA1 h a1 ca1 vss nmos_slvt l=20n nfin=2
NA2 h a2 ca2 vss nmos_slvt l=20n nfin=4
CA0 ca0 vss {0.05f*cscale}
CA1 ca1 vss {0.25f*cscale}
CA2 ca2 vss {0.65f*cscale}
RA0 ca0 vss {1e9*rscale}
RA1 ca1 vss {1e9*rscale}
RA2 ca2 vss {1e9*rscale}
NC0 h c0 cc0 vss nmos_slvt l=20n nfin=1
NC1 h c1 cc1 vss nmos_slvt l=20n nfin=2
NC2 h c2 cc2 vss nmos_slvt l=20n nfin=4
CC0 cc0 vss {0.05f*cscale}
CC1 cc1 vss {0.25f*cscale}
CC2 cc2 vss {0.65f*cscale}
RC0 cc0 vss {1e9*rscale}
RC1 cc1 vss {1e9*rscale}
RC2 cc2 vss {1e9*rscale}
Ni2p i2 h vdd vdd pmos_slvt l=20n nfin=4
Ni2n i2 h vss vss nmos_slvt l=20n nfin=4
Ni3p r3 i2 vdd vdd pmos_rvt l=20n nfin=2
Ni3n r3 i2 vss vss nmos_rvt l=20n nfin=2
* clk side
Nk1p k1 clk vdd vdd pmos_rvt l=20n nfin=1
Nk1n k1 clk vss vss nmos_rvt l=20n nfin=2
Nk2p k2 k1 vdd vdd pmos_slvt l=20n nfin=4
Nk2n k2 k1 vss vss nmos_slvt l=20n nfin=4
Nk3p k3 k2 vdd vdd pmos_slvt l=20n nfin=2
Nk3n k3 k2 vss vss nmos_slvt l=20n nfin=2
Nk4p k4 k3 vdd vdd pmos_slvt l=20n nfin=2
Nk4n k4 k3 vss vss nmos_slvt l=20n nfin=2
Xff r3 k4 lb vdd vss div8_ff
Xinv lb late vdd vss inv
Cn_r1 r1 vss {cnet}
Cn_hsn hsn vss {cnet}
Cn_hsp hsp vss {cnet}
Cn_h h vss {cnet}
Cn_h2 h vss {cnet}
Cn_ca0 ca0 vss {cnet}
Cn_ca1 ca1 vss {cnet}
Cn_ca2 ca2 vss {cnet}
Cn_cc0 cc0 vss {cnet}
Cn_cc1 cc1 vss {cnet}
Cn_cc2 cc2 vss {cnet}
Cn_i2 i2 vss {cnet}
Cn_r3 r3 vss {cnet}
Cn_k1 k1 vss {cnet}
Cn_k2 k2 vss {cnet}
Cn_k3 k3 vss {cnet}
Cn_k4 k4 vss {cnet}
Cn_lb lb vss {cnet}
.ends dotap_skewhc

* dotap_lockwin: the lock detector's window, two windowed bang-bang decisions on the main
*   detector's up and dn (the controller counts successive in-window samples).
*   lag_w  = up's level, delayed by the window tau_w, sampled at dn's rising edge: 1 when
*            p0's edge came more than tau_w before p8's (the line slower than one period by
*            more than tau_w).
*   lead_w = the mirror: dn delayed by tau_w, sampled at up's rising edge: 1 when p8's edge
*            came more than tau_w first (the line faster by more than tau_w).
*   Neither: the error lies inside +-tau_w. Both pulses last t_on (37 ps at tt) past the
*   later edge, so the delayed pulse is still high at the sample for every error between
*   tau_w and about tau_w + t_on + the pulse itself, and low below tau_w.
* The window asked (issue 13, part 5): at most 15 ps on both sides at every corner, the
*   +-15 ps in which the model rows count a loop locked, so that `locked` implies it; and
*   wide enough that a loop within the static phase error limit (8 ps; 2.81 ps at most
*   measured, README's results) reads in window. Kept: tau_w from 9 to 14 ps on both
*   sides over the corners (table below), that is at least 1 ps above the limit and 6 ps
*   above the largest measured error, and at least 1 ps below 15 ps. The 1 ps margins
*   are the sweep's step (each threshold is known to 1 ps); the spread of the window over
*   the corners (a factor of about 1.45 from ff_cold to ss_hot) leaves no more room
*   between 8 and 15 ps. The locked error's cycle-to-cycle wander is not measured here.
* Topology, per side: x -> four slvt inverters (1 + 1, 2 + 2, 1 + 1, 2 + 2 fins) -> d of a
*   TSPC flop (div8_ff of cells/div8.sp, rvt, q = !d at ck's rising edge), ck = the other
*   pulse; its q through an inverter (cells/inv.sp) is the flag. tau_w is the chain's delay
*   less the time by which the flop samples its d after its clock's mid-swing.
*   Why slvt and four stages: the window is a difference of two delays, the chain's and
*   the flop's sampling point, and the rvt flop's part grows at the slow corners about as
*   much as an slvt chain's, so the difference spreads less over the corners than either.
*   The first cut (two rvt inverters, cw = 0.3 fF x cscale on each node: 12 to 26 ps)
*   spread by 2.2 times, since both its inverters and its capacitors (cscale 0.85 to 1.15)
*   follow the corner. Scratch decks of the same part A with the variants side by side
*   (/work/runs/skd/scr: wv1_*, wv2_* in 2 ps steps, wv3_* in 1 ps), tau_lag / tau_lead
*   at ff_cold and ss_hot:
*     two rvt inverters, no cap                    8 / 6      14 / 10
*     two slvt inverters, no cap                   4 / 2       4 / 2
*     two lvt inverters                            6 / 4       8 / 6
*     two slvt inverters, 0.3 fF a node            8 / 6      14 / 12
*     four slvt inverters (this chain)             9 / 7      13 / 11   (1 ps steps)
*     four lvt inverters                          12 / 10     18 / 16
*     four slvt inverters, 0.1 fF a node          12 / 10     20 / 18
*   Trims: a 1 + 1 slvt inverter's gate (its output with {cnet} only) on u3, and one on
*   each of d1 and d3 (the lead side read 2 ps narrower than the lag side without its
*   extra one); gates, not capacitors, so that cscale does not widen the spread. cw (x
*   cscale, on u1 and d1) is kept as a trim at 0.
*   Balance: up and dn carry the same loads. Each drives one chain input (1 + 1 fins) and
*   one flop clock (lag_w's on dn, lead_w's on up), and dotap's lag flop (d = up, ck = dn)
*   is mirrored by the dummy flop Xdm (d = dn, ck = up, q loaded by {cnet} only), so that
*   up and dn each see one flop d pin, two flop clocks and one chain input (now slvt in
*   place of rvt, the same fins). Every node carries {cnet}.
* Measured: benches/blocks/lockdet.sp, part A (signoff sim benches/blocks/blocks.toml
*   lockdet --corner C --out /work/runs/skd/lw_C): this subcircuit with dotap's lag flop
*   on an ideal-input pfd at 4.0 GHz, the offset x = t(p8) - t(p0) swept from -28 to +31 ps
*   in 1 ps steps. lag_w reads 1 from x = +tau_lag, lead_w from x = -tau_lead outwards
*   (each threshold lies in [tau - 1, tau) ps); each flag is a single step and never both
*   are 1 (win_ok). chain: up -> u4, rising, at x = 0.
*     corner    tau_lag  tau_lead  tau_w  chain   lag (unwindowed) turns at   win_ok
*     tt        11       11        11     18.9    -3                          1
*     ss_hot    14       14        14     24.7    -5                          1
*     ss_cold   12       12        12     22.3    -4                          1
*     ff_hot    11       11        11     17.2    -3                          1
*     ff_cold   10       10        10     15.5    -3                          1
*   The first cut read (2 ps steps) 18 / 16 tt, 28 / 24 ss_hot, 26 / 22 ss_cold, 14 / 12
*   ff_hot, 14 / 10 ff_cold. Part B (hdet) reads hdet_ok = 1 at every corner in the same
*   runs. The deck (both parts) took 381.0 (ss_hot) and 423.5 CPU s (ff_cold, cpu_s); the
*   runs at tt, ss_cold and ff_hot printed only their elapsed time (507, 498, 518 s: the
*   deck printed no cpu_s before these runs). The model takes the window per corner from
*   benches/model/flags.sp (win.tau_w_lag_ps, tau_w_lead_ps), which instances this
*   subcircuit with dotap's parameters.
* In the loop with this window (signoff sim signoff/dotap.toml loop --corner tt --at
*   fin_ghz=4.0 --at tree_ps=200, run /work/runs/skd/loopw_tt, the controller RTL of
*   3a81730): locked_flag 1, tlock 22.52 ns, delay 1.0075 periods, static phase error
*   +1.88 ps, skew 1.56 ps, every row met, 748.4 CPU s (the README's tt 4.0 GHz runs:
*   635.6 to 747.9 s over the four trees, another run on another load). ss_hot, the same
*   point (run /work/runs/skd/loopw_ss_hot): locked_flag 1, tlock 20.53 ns, band code 3
*   after drift tracking, delay 1.0008 periods, static phase error +0.21 ps, skew 12.03 ps,
*   every row met, 533.3 CPU s (README: 591.1 to 754.4 s). The first cut's
*   figures (its 12 to 26 ps window; benches/loop.sp at tt, 4.0 GHz, tree 200 ps, design
*   runs): without this subcircuit and dotap_hdet (hdet tied high, lag_w and lead_w low)
*   tlock 22.5 ns, delay 1.0015 periods, static phase error +0.38 ps, skew 0.47 ps; with
*   them 22.5 ns, 1.0072, +1.81 ps, 1.94 ps. The 1.4 ps shift of the lock point (the line
*   longer than the period) comes with the added loads on up and dn, alike in gate fins on
*   both; its mechanism (the pump's switch timing under slower up and dn edges is the first
*   suspect) is not measured apart. ss_hot, the same conditions, with them: 20.5 ns,
*   0.9987, -0.33 ps, 3.73 ps.
* Devices: 2 x (8 + 9 + 2) + 2 (lag side trim) + 4 (lead side trims) + 9 (dummy flop)
*   = 53 transistors (the first cut: 39).
.subckt dotap_lockwin up dn lag_w lead_w vdd vss params: cw=0
* lag_w: up through four slvt inverters, sampled by dn
Nu1p u1 up vdd vdd pmos_slvt l=20n nfin=1
Nu1n u1 up vss vss nmos_slvt l=20n nfin=1
Nu2p u2 u1 vdd vdd pmos_slvt l=20n nfin=2
Nu2n u2 u1 vss vss nmos_slvt l=20n nfin=2
Nu3p u3 u2 vdd vdd pmos_slvt l=20n nfin=1
Nu3n u3 u2 vss vss nmos_slvt l=20n nfin=1
Nu4p u4 u3 vdd vdd pmos_slvt l=20n nfin=2
Nu4n u4 u3 vss vss nmos_slvt l=20n nfin=2
* trim: a 1 + 1 slvt gate on u3
Nuap ua u3 vdd vdd pmos_slvt l=20n nfin=1
Nuan ua u3 vss vss nmos_slvt l=20n nfin=1
Xfg dn u4 gb vdd vss div8_ff
Xig gb lag_w vdd vss inv
* lead_w: dn through four slvt inverters, sampled by up
Nd1p d1 dn vdd vdd pmos_slvt l=20n nfin=1
Nd1n d1 dn vss vss nmos_slvt l=20n nfin=1
Nd2p d2 d1 vdd vdd pmos_slvt l=20n nfin=2
Nd2n d2 d1 vss vss nmos_slvt l=20n nfin=2
Nd3p d3 d2 vdd vdd pmos_slvt l=20n nfin=1
Nd3n d3 d2 vss vss nmos_slvt l=20n nfin=1
Nd4p d4 d3 vdd vdd pmos_slvt l=20n nfin=2
Nd4n d4 d3 vss vss nmos_slvt l=20n nfin=2
* trim: a 1 + 1 slvt gate on d1 and one on d3
Ndap da d1 vdd vdd pmos_slvt l=20n nfin=1
Ndan da d1 vss vss nmos_slvt l=20n nfin=1
Ndbp dc d3 vdd vdd pmos_slvt l=20n nfin=1
Ndbn dc d3 vss vss nmos_slvt l=20n nfin=1
Xfd up d4 db vdd vss div8_ff
Xid db lead_w vdd vss inv
* load balance: the mirror of dotap's lag flop (there d = up, ck = dn; here d = dn, ck = up)
Xdm up dn dmq vdd vss div8_ff
Cw_u1 u1 vss {cw*cscale}
Cw_d1 d1 vss {cw*cscale}
Cn_u1 u1 vss {cnet}
Cn_u2 u2 vss {cnet}
Cn_u3 u3 vss {cnet}
Cn_u4 u4 vss {cnet}
Cn_ua ua vss {cnet}
Cn_d1 d1 vss {cnet}
Cn_d2 d2 vss {cnet}
Cn_d3 d3 vss {cnet}
Cn_d4 d4 vss {cnet}
Cn_da da vss {cnet}
Cn_dc dc vss {cnet}
Cn_gb gb vss {cnet}
Cn_db db vss {cnet}
Cn_dmq dmq vss {cnet}
.ends dotap_lockwin

* dotap_hdet: the harmonic detector for every multiple (issue 13, part 2; its first cut,
*   clk_in sampled by one TSPC flop at p4's falling edge, 11 transistors, read 1 at D = 3T:
*   docs/failures/hdet_three_periods.md, by title "The harmonic detector read one period at
*   three"). hdet = 1 when the line spans one period, 0 at every other
*   delay that the line holds with a clock (2T and the fractions between; at 3T and 4T the
*   clocked line does not pass the clock, below).
* Principle: at p8's rising edge, tap k (p_k) holds clk_in's level from (8 - k) D / 8 earlier,
*   phase frac((8 - k) r / 8) of the input period (r = D / T; 0 at clk_in's rise, high
*   in (0, 0.5)); the input stage does not enter, since p8 and p_k share it. The detector
*   samples the taps' detector dummies (vcdl's dd2, dd3, dd6, dd7 = inverted p2, p3, p6, p7)
*   delta after p8's rising edge and ANDs the pattern "p2 low, p3 low, p6 high, p7 high".
*   With a common offset delta the pattern holds for r in ((4 - 8 delta/T) / 5,
*   min((8 - 8 delta/T) / 6, 2 - 4 delta/T)) (tap 3 sets the low end, taps 2 and 6 the high
*   end) and for no r from that end up to 8 (tap 6 reads low from r = 2 to 4, tap 7 from
*   4 to 8, and below 2 tap 2 or tap 3 breaks the pattern); 0.8 to 1.33 at delta = 0.
* Why these four taps: of every set of two to six of the taps p1..p8 read at any tap's edge
*   with a common delta from -60 to +60 ps (an enumeration of the ideal phases, equal cells,
*   a scratch script, not a committed deck), {2, 3, 6, 7} at p8's edge with delta of about
*   +14 to +26 ps gives the widest least margin over the bench's cases (r = 0.9 to 1.1 read
*   1, 1.5 up to 4.4 at 4.0 GHz and up to 2.9 at 2.0 GHz read 0): about 20 to 26 ps, at
*   least 16 ps over a +-10 ps spread of delta; at r = 4 every tap's edges fall on clk_in's
*   edges (a cell is T/2) and only delta keeps p2 high and p7 low there. The positive delta
*   is the one that inverters give. Tap 7 adds the rejection from r = 4 to 8 (2 devices).
* The offset over the corners: ck follows p8's rise by the mux dummy and three inverters
*   (dck below: 30 ps at tt with ct = 0, 48.6 with ct = 0.5 fF; 70.1 ps at ss_hot with
*   0.5 fF), the data by a dummy and one or two gates. With ct = 0 (run b1_tt) the 4.0 GHz
*   margins at r = 0.9 / 1.1 were 12.3 / 39.9 ps at tt (the sample early); with 0.5 fF (runs
*   b2_tt, b2_ss_hot) 30.2 / 21.2 at tt and 46.1 (setup) / 6.7 ps (hold) at ss_hot: the
*   chain slows 1.44 times from tt to ss_hot and the data path about 1.17 times (the setup
*   and hold margins' shift). ct = 0.25 fF balances the two corners (table below).
* Topology (all rvt, l = 20n):
*   rb = vcdl's mux dummy output on p8 (mdum, inverted p8) -> three inverters c1, c2, ck
*   (odd: ck rises at p8's rise), the offset delta; ct on c1 and c2 trims it.
*   g = NAND2(d2, d3)              0 when p2 and p3 are both low
*   pre = NOR3(g, d6, d7)          1 when g = 0 and p6, p7 are both high: the pattern
*   a TSPC flop (div8_ff of cells/div8.sp, q = !d at ck's rising edge), d = pre, q = qb,
*   and an inverter (cells/inv.sp) from qb: hdet = pre at the sample. The flop holds qb by
*   charge while ck is low (half a period). The static gates before the flop (in place of
*   a flop per tap) cost 10 devices for four taps; their glitches between samples do not
*   reach hdet.
* Sizes and their reasons:
*   the chain's first two inverters 1 + 1 fins (the least load on mdum, which p8 drives
*   through the mux dummy; their delay is the offset), the third 2 + 2 (it drives the
*   flop's four 2-fin clock gates); ct (x cscale) trims delta: 0.25 fF at the level above.
*   NAND2: nmos 2 + 2 fins in series, pmos 1 + 1 in parallel; NOR3: pmos 2 + 2 + 2 fins in
*   series (g's nearest the output: it arrives last), nmos 1 + 1 + 1 in parallel. Each of
*   d2, d3, d6, d7 drives one 1-fin and one 2-fin gate (3 fins, equal), so the four
*   dummies, and through their gate-drain capacitance the four taps, see equal loads.
*   Resistors: 1 GOhm (x rscale) from each stack's inner node (gx, pa, pb) to vss, as
*   div8_ff has on its dynamic nodes: without them the bench's operating point failed at
*   ss_cold with vctrl at 0.70 * vdd, bands 1 and 2 ("trouble with node vbp"; run b6_ss_cold
*   of the design), and with them it converges there (scratch run probe_op3). They draw at
*   most 0.8 nA.
* Measured: benches/blocks/hdet.sp (signoff sim benches/blocks/blocks.toml hdet --corner C,
*   runs /work/runs/hdet/b7_C, ct = 0.25 fF; ff_cold's is b8_ff_cold, the bench with its
*   probes' retries (b7_ff_cold stopped in a probe); ss_hot's is b4_ss_hot, the bench before its
*   run checks and 0.70 * vdd clamp and the cell before its three resistors: at tt that
*   version, b4_tt, gave every figure of b7_tt to the last digit, and b4_ss_hot had no
*   search run stop short and no vctrl above 0.66 * vdd): the line held at D = r T, three
*   samples read at each case. Per case: hdet / margin (ps; from the sample clock's rise to the nearest
*   change of the flop's d, the flop's aperture not subtracted; T/2 when d does not change
*   within half a period). nc: the clocked line passes the clock at no setting near r T;
*   -: beyond the line's single-edge reach. In the r = 2.5 column a case that fell back to
*   the last setting that passed the clock is read at the r that it held (rm, in the line
*   below each corner), and judged by it.
*     corner   GHz  r: 0.9   1.0      1.1      1.5      2.0      2.5      3.0      3.5      4.0      4.4
*     tt       4.0  1/21.3   1/35.6   1/30.4   0/47.9   0/125.0  0/125.0* nc       nc       nc       nc
*     (b7)     2.0  1/35.3   1/67.2   1/74.8   0/77.3   0/250.0  0/250.0  -        -        -        -
*              least 21.3 ps; accept at least 0.77 to 1.26 (4.0 GHz), 0.78 to 1.29 (2.0); * held: 4.0 GHz r = 2.31; 634.9 CPU s
*     ss_hot   4.0  1/31.0   1/37.0   1/22.1   0/58.6   0/125.0  0/125.0* nc       nc       nc       nc
*     (b4)     2.0  1/43.7   1/75.8   1/66.6   0/85.4   0/250.0  0/250.0* nc       -        -        -
*              least 22.1 ps; accept at least 0.71 to 1.20 (4.0 GHz), 0.76 to 1.26 (2.0); * held: 4.0 GHz r = 2.20, 2.0 GHz r = 2.47; 790.6 CPU s
*     ss_cold  4.0  1/27.6   1/40.5   1/24.5   0/55.0   0/125.0  0/125.0* nc       nc       nc       nc
*     (b7)     2.0  1/39.3   1/71.6   1/67.5   0/84.5   0/250.0  0/250.0* nc       nc       -        -
*              least 24.5 ps; accept at least 0.73 to 1.22 (4.0 GHz), 0.77 to 1.27 (2.0); * held: 4.0 GHz r = 2.10, 2.0 GHz r = 2.36; 679.7 CPU s
*     ff_hot   4.0  1/17.9   1/34.2   1/34.1   0/42.6   0/125.0  0/125.0* nc       nc       -        -
*     (b7)     2.0  1/34.8   1/65.0   1/77.1   0/73.9   -        -        -        -        -        -
*              least 17.9 ps; accept at least 0.78 to 1.27 (4.0 GHz), 0.79 to 1.30 (2.0); * held: 4.0 GHz r = 2.49; 502.0 CPU s
*     ff_cold  4.0  1/15.5   1/31.8   1/35.1   0/40.1   0/125.0  0/125.0* nc       nc       nc       -
*     (b8)     2.0  1/32.1   1/63.4   1/76.8   0/71.4   0/250.0  -        -        -        -        -
*              least 15.5 ps; accept at least 0.80 to 1.29 (4.0 GHz), 0.80 to 1.31 (2.0); * held: 4.0 GHz r = 2.34; 708.2 CPU s
*   At every corner and both frequencies every case read reads right (hdet_ok = 1); the
*   least margin is 15.5 ps (ff_cold, 4.0 GHz, r = 0.9). The clocked line holds at most
*   2.1 to 2.5 periods: a starved cell slower than about T/3.5 to T/3.2 swallows
*   the half-period pulse (the taps from the line's middle on stop toggling), so 3T and 4T,
*   which the single-edge tables reach at 4.0 GHz, do not occur with a clock.
* In the loop (signoff sim signoff/dotap.toml loop --corner C --at fin_ghz=F --at
*   tree_ps=200, runs /work/runs/hdet/loop_C_Fg; against the README's tables of the
*   fresh-clone run of 7e95ae2, the first cut in place; those list 4.0 GHz over the four
*   trees):
*     corner  GHz  rows     tlock (ns)  periods  spe (ps)  skew (ps)  CPU (s)   README tlock, CPU
*     tt      4.0  all met  22.52       1.0079   1.98      1.90       716.1     18.5 to 22.5, 635.6 to 747.9
*     ss_hot  4.0  all met  20.53       1.0011   0.27      12.17      611.1     20.5 to 22.5, 591.1 to 754.4
*     tt      2.0  all met  47.02       1.0032   1.58      35.70      939.4     47.0, 1011.0
*     ss_hot  2.0  all met  51.03       1.0013   0.63      39.76      732.0     51.0, 813.4
*   (every loop row met: the 4.0 GHz skew rows that a single-point run at 2.0 GHz also prints,
*   skew_4g and its stretch, do not apply there; skew_2g has no limit, README 35.76 ps at tt, 39.58 at ss_hot.)
* Devices: 6 (chain) + 4 (NAND2) + 6 (NOR3) + 9 (flop) + 2 (inverter) = 27 transistors (the
*   first cut: 11).
.subckt dotap_hdet d2 d3 d6 d7 rb hdet vdd vss params: ct=0
* the offset: p8's rise (rb falling) -> ck rising
Nc1p c1 rb vdd vdd pmos_rvt l=20n nfin=1
Nc1n c1 rb vss vss nmos_rvt l=20n nfin=1
Nc2p c2 c1 vdd vdd pmos_rvt l=20n nfin=1
Nc2n c2 c1 vss vss nmos_rvt l=20n nfin=1
Nc3p ck c2 vdd vdd pmos_rvt l=20n nfin=2
Nc3n ck c2 vss vss nmos_rvt l=20n nfin=2
* g = NAND2(d2, d3)
Nga g d2 vdd vdd pmos_rvt l=20n nfin=1
Ngb g d3 vdd vdd pmos_rvt l=20n nfin=1
Ngc g d2 gx vss nmos_rvt l=20n nfin=2
Ngd gx d3 vss vss nmos_rvt l=20n nfin=2
* pre = NOR3(g, d6, d7)
Npa pa d7 vdd vdd pmos_rvt l=20n nfin=2
Npb pb d6 pa vdd pmos_rvt l=20n nfin=2
Npc pre g pb vdd pmos_rvt l=20n nfin=2
Npd pre g vss vss nmos_rvt l=20n nfin=1
Npe pre d6 vss vss nmos_rvt l=20n nfin=1
Npf pre d7 vss vss nmos_rvt l=20n nfin=1
* the sample and the output
Xff ck pre qb vdd vss div8_ff
Xinv qb hdet vdd vss inv
Ct_c1 c1 vss {ct*cscale}
Ct_c2 c2 vss {ct*cscale}
Cn_c1 c1 vss {cnet}
Cn_c2 c2 vss {cnet}
Cn_ck ck vss {cnet}
Cn_g g vss {cnet}
Cn_gx gx vss {cnet}
Cn_pa pa vss {cnet}
Cn_pb pb vss {cnet}
Cn_pre pre vss {cnet}
Cn_qb qb vss {cnet}
* DC paths for the stacks' inner nodes (as div8_ff's): the operating point
Rgx gx vss {1e9*rscale}
Rpa pa vss {1e9*rscale}
Rpb pb vss {1e9*rscale}
.ends dotap_hdet
