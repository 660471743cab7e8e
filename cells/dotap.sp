* Dotap: the whole IP (a level above the leaf blocks; .include'd by benches, never a
* signoff cell). Multiplexed-delay-line deskew buffer after "High-Speed Clocking
* Deskewing Architecture" (D. Li), chapter 4: a delay-locked line of eight cells spans one
* input period, and a tap multiplexer picks the phase that cancels the tile tree.
*
* Ports: clk_in fb_in clk_out clk_lg lag late vc_hi vc_lo cp_rst pd_rst band0..band23 s0 s1
*        s2 vdd vss   params: cf (filter capacitor, before cscale)
*   clk_in   input clock, 2.0 to 4.0 GHz
*   fb_in    the tile tree's return edge (the tree is outside the IP)
*   clk_out  output buffer's output, the tree's root, loaded here by 20 fF
*   clk_lg   logic clock, clk_in / 8
*   lag late vc_hi vc_lo            to the logic: main and skew decisions, window flags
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
*            band from a state where the line was slower than the period. The retiming flop (DFFLQNx1, falling-edge) is clocked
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
*            a kit inverter: 1 when p0's edge came first (line too slow). The controller's
*            park scan reads it with vctrl parked and the pump off: the line then sits far
*            from one period, so up and dn pulses are wide on one side. Near lock, where up
*            and dn rise together, its value is not used.
*   mux8     taps p0..p7 -> obuf -> clk_out (+ 20 fF)
*   div8     clk_in -> clk_lg
*   skew detector (dotap_skewdec, below): clk_in's level sampled by a TSPC flop at the
*            return edge fb_in delayed by two inverters; late = 1 when the input edge
*            came before the return edge less the threshold theta. It is not a second pfd:
*            with D = up, CLK = dn of a pfd the kit flop missed most decisions, since dn is
*            a pulse of t_on (37 ps at tt) and the flop needs a longer clock pulse
*            (benches/blocks/skewdet.sp with the flop on the pfd's outputs: late read 0 for
*            every offset from -40 to +60 ps at tt; docs/failures/skew_decision_pulse.md).
*            theta is set to half a tap at 4.0 GHz: the controller picks the first tap at
*            which late turns 1, so the return edge lands in [theta, theta + T/8) after the
*            input edge, which is centred on the input edge when theta = -T/16 = -15.6 ps.
*            Measured with benches/blocks/skewdet.sp (signoff sim benches/blocks/blocks.toml
*            skewdet --corner tt): theta = -14, -16, -18 ps for cd = 0, 0.1 and 0.2 fF per
*            chain node; cd = 0.1 fF. The flop is the TSPC flop of cells/div8.sp (div8_ff),
*            not a kit flop: a static flop that resolves a sample taken on an edge of clk_in
*            (the return edge sweeps the whole period while the loop acquires) stopped the
*            solver at ff_cold, 2.0 GHz, 25.26 ns (docs/failures/loop_solver_start.md); the
*            TSPC flop has no regenerative loop. With a kit DFFHQNx1 and four inverters
*            theta was -16 ps at cd = 0.1 fF; with the TSPC flop and four, -26 ps. At 2.0 GHz (a tap of 62.5 ps) the same theta leaves the
*            return edge in [-16, +46.5) ps (skew_2g is reported, with no limit).
*   Kit cells: DFFLQNx1 (the enable flop) and INVx1 (the decision outputs).
*   Every local net carries {cnet} (p1b's is inside vcdl), and so do the decision and
*   flag outputs lag, late, vc_hi and vc_lo (the wire to the logic).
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
.subckt dotap clk_in fb_in clk_out clk_lg lag late vc_hi vc_lo cp_rst pd_rst band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 s0 s1 s2 vdd vss
+ params: cf=112f
Xline clk_in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b vbn vbp band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 vdd vss vcdl
* main detector and its enable (retimed on p1's rising edge)
Xenm vss vdd p1b pd_rst en_m DFFLQNx1_ASAP7_75t_R
Xpdm p0 p8 en_m up dn vdd vss pfd
* pump: its current mirrors the bias's reference (m times), so the loop gain follows the line
Xcp up dn cp_rst vctrl vbp vdd vss cp m=8
Cf vctrl vss {cf*cscale}
Xbias vctrl vbn vbp vdd vss bias
Xwin vctrl vc_hi vc_lo vdd vss vwin
Xlag dn up lag_b vdd vss div8_ff
Xlagi vss vdd lag_b lag INVx1_ASAP7_75t_R
* tap multiplexer and output buffer
Xmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 mo vdd vss mux8
Xob mo clk_out vdd vss obuf
Cload clk_out vss {20f*cscale}
* logic clock
Xdiv clk_in clk_lg vdd vss div8
* skew detector: clk_in sampled at the delayed return edge (dotap_skewdec, below)
Xskd clk_in fb_in late vdd vss dotap_skewdec cd=0.1f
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
.ends dotap

* dotap_skewdec: the skew detector's decision (a bang-bang sampling detector).
*   late = clk_in's level sampled at the tree's return edge delayed by dly: 1 when the input
*   edge came before the return edge less the decision threshold.
*   Chain: fb_in -> two inverters (rvt, 1-fin pmos and 2-fin nmos first, as the pfd's input
*   inverter, then 2 + 2 fins, each node with {cnet} and cd) -> ck of a TSPC flop (div8_ff of
*   cells/div8.sp, q = not d) whose d is clk_in; its q through a kit inverter is late.
.subckt dotap_skewdec clk ret late vdd vss params: cd=0
Nd1p r1 ret vdd vdd pmos_rvt l=20n nfin=1
Nd1n r1 ret vss vss nmos_rvt l=20n nfin=2
Nd2p r2 r1 vdd vdd pmos_rvt l=20n nfin=2
Nd2n r2 r1 vss vss nmos_rvt l=20n nfin=2
Cd1 r1 vss {cd*cscale}
Cd2 r2 vss {cd*cscale}
Xff r2 clk lb vdd vss div8_ff
Xinv vss vdd lb late INVx1_ASAP7_75t_R
Cn_r1 r1 vss {cnet}
Cn_r2 r2 vss {cnet}
Cn_lb lb vss {cnet}
.ends dotap_skewdec
