* Dotap: the whole IP (a level above the leaf blocks; .include'd by benches, never a
* signoff cell). Multiplexed-delay-line deskew buffer after "High-Speed Clocking
* Deskewing Architecture" (D. Li), chapter 4: a delay-locked line of eight cells spans one
* input period, and a tap multiplexer picks the phase that cancels the tile tree.
*
* Ports: clk_in fb_in clk_out clk_lg lag late vc_hi vc_lo cp_rst band0..band23 s0 s1 s2
*        vdd vss
*   clk_in   input clock, 2.0 to 4.0 GHz
*   fb_in    the tile tree's return edge (the tree is outside the IP)
*   clk_out  output buffer's output, the tree's root, loaded here by 20 fF
*   clk_lg   logic clock, clk_in / 8
*   lag late vc_hi vc_lo            to the logic: main and skew decisions, window flags
*   cp_rst band0..band23 s0 s1 s2   from the logic
*
* Topology
*   vcdl     clk_in -> input buffer -> p0 -> 8 x dly_cell -> p8
*   main PFD ref = p0, fb = p8: the loop forces p8 - p0 = one period, so the static phase
*            error is judged from the first tap to the last, as the specification defines
*            it. Its enable en_m is !cp_rst retimed on p1's rising edge: the detector leaves
*            reset after a p0 edge and before the p8 edge of that same input edge, so the
*            first edge it sees is the line's, and it pairs line edge n with input edge n+1
*            (no harmonic pairing). The retiming flop (DFFLQNx1, falling-edge) is clocked
*            from vcdl's p1b, the output of the detector-input dummy inverter on p1, and not
*            from a tap: a flop's clock pin (about 0.5 fF) on one tap alone would slow the
*            cell that drives it by about 30 %, and behind p1's dummy inverter it loads no
*            tap (vcdl.sp header; port change in docs/blocks.md).
*   cp, CF   pump into the single filter capacitor CF on vctrl (ideal, scaled by cscale)
*   bias     vctrl -> vbn, vbp for the cells
*   vwin     vctrl window flags for band search and drift tracking
*   lag      decision flop D = up, CLK = dn of the main detector: 1 when p0's edge came
*            first (line too slow)
*   mux8     taps p0..p7 -> obuf -> clk_out (+ 20 fF)
*   div8     clk_in -> clk_lg
*   skew PFD ref = clk_in, fb = fb_in, re-armed every logic cycle: en_s is clk_lg's
*            complement retimed on clk_in's falling edge, so the detector leaves reset
*            half a period after an input edge; the first edge it then sees tells on which
*            side of the input edge the return lies (within +-T/2). Decision flop
*            D = up, CLK = dn: late = 1 when the return edge came after the input edge.
*   Kit flops and inverters (DFFHQNx1, DFFLQNx1, INVx1) are the decision and retiming flops.
*   Every local net carries {cnet} (p1b's is inside vcdl).
*
* Filter capacitor and pump current: see the derivation in cells/cp.sp and below.
.subckt dotap clk_in fb_in clk_out clk_lg lag late vc_hi vc_lo cp_rst band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 s0 s1 s2 vdd vss
+ params: cf=200f
Xline clk_in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b vbn vbp band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23 vdd vss vcdl
* main detector and its start-up enable
Xenm vss vdd p1b cp_rst en_m DFFLQNx1_ASAP7_75t_R
Xpdm p0 p8 en_m up dn vdd vss pfd
Xcp up dn cp_rst vctrl vdd vss cp
Cf vctrl vss {cf*cscale}
Xbias vctrl vbn vbp vdd vss bias
Xwin vctrl vc_hi vc_lo vdd vss vwin
Xlag vss vdd dn up lag_b DFFHQNx1_ASAP7_75t_R
Xlagi vss vdd lag_b lag INVx1_ASAP7_75t_R
* tap multiplexer and output buffer
Xmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 mo vdd vss mux8
Xob mo clk_out vdd vss obuf
Cload clk_out vss {20f*cscale}
* logic clock
Xdiv clk_in clk_lg vdd vss div8
* skew detector, re-armed every logic cycle
Xens vss vdd clk_in clk_lg en_s DFFLQNx1_ASAP7_75t_R
Xpds clk_in fb_in en_s up_s dn_s vdd vss pfd
Xlate vss vdd dn_s up_s late_b DFFHQNx1_ASAP7_75t_R
Xlatei vss vdd late_b late INVx1_ASAP7_75t_R
Cn_en_m en_m vss {cnet}
Cn_up up vss {cnet}
Cn_dn dn vss {cnet}
Cn_vctrl vctrl vss {cnet}
Cn_vbn vbn vss {cnet}
Cn_vbp vbp vss {cnet}
Cn_lag_b lag_b vss {cnet}
Cn_mo mo vss {cnet}
Cn_en_s en_s vss {cnet}
Cn_up_s up_s vss {cnet}
Cn_dn_s dn_s vss {cnet}
Cn_late_b late_b vss {cnet}
Cn_p0 p0 vss {cnet}
Cn_p1 p1 vss {cnet}
Cn_p2 p2 vss {cnet}
Cn_p3 p3 vss {cnet}
Cn_p4 p4 vss {cnet}
Cn_p5 p5 vss {cnet}
Cn_p6 p6 vss {cnet}
Cn_p7 p7 vss {cnet}
Cn_p8 p8 vss {cnet}
.ends dotap
