* mux8: Dotap tap multiplexer, 8:1, transmission gates, selects retimed inside
*
* Ports: p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 out vdd vss
*   p0..p7   the line's taps (cells/vcdl.sp), T/8 apart; each carries exactly one input
*            inverter here (rvt l=20n, 2 + 2 fins), as vcdl.sp's mux dummy on p8 models
*   s2 s1 s0 tap select, binary, from the logic (clk_in/8); changes at most once a logic
*            cycle, by +-1 tap (7 <-> 0 included: the logic steps the shorter way round)
*   out      the selected tap, same sense (rises when the tap rises), to obuf
*
* Topology
*   Input stage: tap p<k> -> inverter -> a<k> (the only load on the tap).
*   Gray code: g2 = s2, g1 = s1 xor s2, g0 = s0 xor s1 (two transmission-gate xors and
*     three inverters). A +-1 step of the binary select, 7 <-> 0 included, changes exactly
*     one Gray bit, so after retiming exactly one tree level switches, and only between the
*     two taps of the step: no other tap is ever passed, even for a moment.
*   Retiming: three master-slave flops (Xf0..Xf2) sample g2 g1 g0 on the rising edge of
*     ck. Their outputs g<b>, g<b>b drive the transmission-gate gates directly.
*   Main tree (Xm*): a binary tree of 14 transmission gates, leaf level switched by g0,
*     then g1, then g2; tap k sits at the leaf of Gray code gray(k): (g2 g1 g0) 0=000 1=001
*     2=011 3=010 4=110 5=111 6=101 7=100. Its root c -> inverter -> out. Every tap's path
*     is one input inverter, three on gates and the output inverter, the same devices for
*     every tap. What differs is the clock tree's load on the selected a<k>: its clock-tree
*     leaf gate is on for even k and off for odd k, and on for 1 or 2 levels behind it, so
*     the selected a<k> drives 0 (taps 1 3 5 7), 1 (taps 2 6) or 2 (taps 0 4) more clock-tree
*     nodes; that is the measured tap-to-tap spread (figures). A 1 + 1 fin inverter on each
*     a<k> feeding the clock tree alone would remove it, for 16 transistors (not measured).
*   Clock tree (Xk*): a copy of the main tree, with 1-fin gates, whose leaf at gray(k)
*     takes a<k+1 mod 8>: with tap k selected it passes tap k+1 to c2; c2 -> ckb -> ck.
*     So the flops are clocked on the falling edge of p<k+1> (rising a<k+1>), T/8 after
*     the selected tap's falling edge.
*   Why the switch cannot cut an edge: a step swaps a<k> for a<k+1> or a<k-1> at one tree
*     level, nothing else. A -1 step (to the earlier tap) is safe at any moment: where
*     a<k-1> and a<k> differ, a<k-1> has already made the edge that a<k> is about to make,
*     so c makes that edge at the switch, once, a little early; no pulse gets narrower than
*     3T/8. A +1 step (to the later tap) would cut a pulse if it fell where a<k> has made
*     its edge and a<k+1> not yet (the T/8 after each edge of p<k>), since c would then follow
*     a<k+1> back for a moment. The flops clock on p<k+1>'s falling edge, just after that
*     interval, so the gates must move before p<k>'s next (rising) edge comes through: the
*     clock path, the flop and the gate swing together must take less than 3T/8 (93.75 ps
*     at 4 GHz, 187.5 ps at 2 GHz) plus the input inverter's delay. The bench prints that
*     time for every step (d_retime_*): see the figures, the margin is small at ss_hot,
*     4 GHz. Inside the window the old and new inputs are equal and c neither glitches nor
*     loses an edge: the output period stretches or shrinks by T/8 once. The clock tree
*     switches with the main tree: on a +1 step c2 goes from a<k+1> to a<k+2>, which may
*     still be at the old level, so c2 can give the flops one more clock edge; their inputs
*     have not moved, so it changes nothing. On a -1 step c2 goes to a<k>, already at the
*     new level: no extra edge.
*   The select is asynchronous to the taps; a flop samples a Gray bit that changes, so it
*     takes the old or the new value (the switch happens at this tap edge or the next one),
*     or, sampled right at the edge, a mid-level that resolves late (Known weakness below).
*     All bits of s change together (they come from one register); a skew between s bits
*     can make an xor output pulse, and a flop that samples that pulse selects a wrong tap
*     for one period (not measured; the bench changes all bits at once). A Gray-coded
*     select from the logic would remove both the risk and the xors (14 transistors).
*
* Sizes and their reasons
*   Input inverters: rvt l=20n, 2 + 2 fins, fixed by cells/vcdl.sp (the tap load).
*   Main tree gates: rvt 2 + 2 fins: three in series from a 2 + 2 inverter; 1 + 1 would
*     double the tree's resistance, more would load a<k> and the tree nodes with more
*     diffusion (not measured against other sizes).
*   Output inverter: rvt 2 + 2 (drives obuf's 3 + 3 input stage).
*   Clock tree gates: rvt 1 + 1 fins, the least load on a<k> (it only drives ckb's gate).
*   ckb 1 + 1, ck 2 + 2: ck and ckb drive six flop gates each.
*   Flops: 1-fin master and slave gates and master inverter (they drive only one gate);
*     q and qb inverters 2 + 2: each drives 16 tree gates (8 main at 2 fins, 8 clock at
*     1 fin for g0; fewer for g1, g2).
*   Gray xors and inverters: 1 fin (they settle within a logic cycle, 8 input periods).
*   The flops are dynamic (no keepers): the taps run whenever clk_in runs, and a node holds
*     for half a tap period (at most 250 ps); with a stopped clk_in, out holds its last tap
*     and the select is retimed on the first edges that come back.
*   Every local net carries {cnet} to vss.
*
* Devices: 16 (input inverters) + 14 (Gray code) + 30 (3 flops of 10) + 28 (main tree)
*   + 2 (output inverter) + 28 (clock tree) + 4 (clock buffers) = 122 transistors
*   (draft 2 had 186: 8 decoded enables each behind a latch and a nand3).
*
* Figures (benches/blocks/mux8.sp: from /work/main, a dev config with cells mux8 and obuf
*   and that deck as bench mux8, `signoff sim DEV.toml mux8 --corner C` at 4.0 GHz, and
*   `--corner tt --at fin_ghz=2.0`; delays from the tap's 50 % to clk_out's 50 %, through
*   obuf into 20 fF; "edges" = rising edges of clk_out over eight +1 steps / eight -1
*   steps, against 63 / 65 expected; "pulse" = the narrowest high or low pulse over both
*   sweeps (a clean -1 step narrows one pulse to 3T/8 = 93.75 ps at 4 GHz, 187.5 ps at
*   2 GHz); runts: rising crossings of 20 % and 80 % at clk_out and at out, 128 each over
*   both sweeps, at every run; "retime +1" = the largest time from the clocking edge of
*   p<k+1> to the gate's 50 % over the +1 steps (d_retime_step1..8_ps), to compare with
*   3T/8 = 93.75 ps plus the input inverter's delay):
*   corner   GHz  tap->clk_out rise ps (spread)  fall spread  edges   pulse ps  retime +1 ps
*   tt       4.0   62.9 ..  67.1 (4.17)          4.68        63/65    87.8     77.6
*   tt       2.0   62.9 ..  67.1 (4.17)          4.64        63/65   181.9     -
*   ss_hot   4.0   86.3 ..  91.7 (5.34)          6.61        63/65    89.3     107.1
*   ss_cold  4.0   81.6 ..  86.9 (5.29)          6.35        63/65    92.6     102.1
*   ff_hot   4.0   51.9 ..  55.4 (3.47)          3.72        63/65    88.9     62.8
*   ff_cold  4.0   48.4 ..  51.7 (3.26)          3.45        63/65    89.2     59.0
*   (tt at 2 GHz ran before the bench printed d_retime: not measured there.)
*   The delay spread is systematic (taps 0 4 slowest, 1 3 5 7 fastest, as the clock-tree
*   load above predicts), the same at 2 and 4 GHz.
*   Margin of the +1 retiming: at ss_hot, 4 GHz, the gates move up to 107 ps after the
*   clocking edge, against 93.75 ps plus the input inverter's delay: the run is clean (all
*   edges, narrowest pulse 89.3 ps), but the margin is a few ps. Faster clock buffers and
*   flop outputs are the next step (not measured).
*   Known weakness, found at ff_hot, 4 GHz, step 16 (a -1 step, 1 -> 0; d_retime 158.8 ps)
*     and at tt, 4 GHz, steps 12 and 14 (-1 steps; 134.8 and 94.1 ps, against 69 to 79 ps
*     for the other steps):
*     waveforms of the same deck rerun by hand at ff_hot (no committed figure) show s0 moving
*     just before the clocking edge reached ck: the master sampled its node m half-way, and
*     with no keeper nothing regenerated it, so mb, and after it g0, moved late and slowly.
*     A -1 step is safe at any moment, so that run is clean, but the same late resolution
*     on a +1 step could land where a<k> and a<k+1> differ and cut a pulse. Fix: a weak
*     keeper on each master (mb -> m, rvt l=40n 1 + 1 fins, 6 transistors in all) so that
*     a sampled mid-level resolves at once (not yet run at every corner). Until then a +1
*     step whose select change meets the clocking edge can cut a pulse.
*
.subckt mux8_inv a y vdd vss params: nf=1
Nn y a vss vss nmos_rvt l=20n nfin={nf}
Np y a vdd vdd pmos_rvt l=20n nfin={nf}
.ends mux8_inv
* transmission gate from a to b, on while g = 1 (gb = not g)
.subckt mux8_tg a b g gb vdd vss params: nf=1
Nn a g b vss nmos_rvt l=20n nfin={nf}
Np a gb b vdd pmos_rvt l=20n nfin={nf}
.ends mux8_tg
* positive-edge master-slave flop of transmission gates (dynamic nodes, no keepers):
* q = d and qb = not d, sampled on the rising edge of ck
.subckt mux8_dff d q qb ck ckb vdd vss
Xtm d m ckb ck vdd vss mux8_tg nf=1
Xim m mb vdd vss mux8_inv nf=1
Xts mb sn ck ckb vdd vss mux8_tg nf=1
Xis sn q vdd vss mux8_inv nf=2
Xio q qb vdd vss mux8_inv nf=2
Cm m vss {cnet}
Cmb mb vss {cnet}
Csn sn vss {cnet}
Cq q vss {cnet}
Cqb qb vss {cnet}
.ends mux8_dff

.subckt mux8 p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 out vdd vss
* tap input inverters (the one load each tap may carry: rvt l=20n, 2 + 2 fins)
Xpi0 p0 a0 vdd vss mux8_inv nf=2
Xpi1 p1 a1 vdd vss mux8_inv nf=2
Xpi2 p2 a2 vdd vss mux8_inv nf=2
Xpi3 p3 a3 vdd vss mux8_inv nf=2
Xpi4 p4 a4 vdd vss mux8_inv nf=2
Xpi5 p5 a5 vdd vss mux8_inv nf=2
Xpi6 p6 a6 vdd vss mux8_inv nf=2
Xpi7 p7 a7 vdd vss mux8_inv nf=2
* Gray code of the select: g2 = s2, g1 = s1 xor s2, g0 = s0 xor s1
Xsi0 s0 s0b vdd vss mux8_inv nf=1
Xsi1 s1 s1b vdd vss mux8_inv nf=1
Xsi2 s2 s2b vdd vss mux8_inv nf=1
Xx0a s0 d0 s1b s1 vdd vss mux8_tg nf=1
Xx0b s0b d0 s1 s1b vdd vss mux8_tg nf=1
Xx1a s1 d1 s2b s2 vdd vss mux8_tg nf=1
Xx1b s1b d1 s2 s2b vdd vss mux8_tg nf=1
* retiming flops, clocked by the tap after the selected one (clock tree below)
Xf0 d0 g0 g0b ck ckb vdd vss mux8_dff
Xf1 d1 g1 g1b ck ckb vdd vss mux8_dff
Xf2 s2 g2 g2b ck ckb vdd vss mux8_dff
* main tree: leaf level by g0, then g1, then g2; tap k sits at the leaf of Gray code
* gray(k): 0=000 1=001 2=011 3=010 4=110 5=111 6=101 7=100 (g2 g1 g0)
Xm00a a0 n00 g0b g0 vdd vss mux8_tg nf=2
Xm00b a1 n00 g0 g0b vdd vss mux8_tg nf=2
Xm01a a2 n01 g0 g0b vdd vss mux8_tg nf=2
Xm01b a3 n01 g0b g0 vdd vss mux8_tg nf=2
Xm11a a4 n11 g0b g0 vdd vss mux8_tg nf=2
Xm11b a5 n11 g0 g0b vdd vss mux8_tg nf=2
Xm10a a6 n10 g0 g0b vdd vss mux8_tg nf=2
Xm10b a7 n10 g0b g0 vdd vss mux8_tg nf=2
Xm0a n00 m0 g1b g1 vdd vss mux8_tg nf=2
Xm0b n01 m0 g1 g1b vdd vss mux8_tg nf=2
Xm1a n11 m1 g1 g1b vdd vss mux8_tg nf=2
Xm1b n10 m1 g1b g1 vdd vss mux8_tg nf=2
Xmca m0 c g2b g2 vdd vss mux8_tg nf=2
Xmcb m1 c g2 g2b vdd vss mux8_tg nf=2
Xo c out vdd vss mux8_inv nf=2
* clock tree: the same tree with every leaf fed by the next tap, a(k+1 mod 8)
Xk00a a1 k00 g0b g0 vdd vss mux8_tg nf=1
Xk00b a2 k00 g0 g0b vdd vss mux8_tg nf=1
Xk01a a3 k01 g0 g0b vdd vss mux8_tg nf=1
Xk01b a4 k01 g0b g0 vdd vss mux8_tg nf=1
Xk11a a5 k11 g0b g0 vdd vss mux8_tg nf=1
Xk11b a6 k11 g0 g0b vdd vss mux8_tg nf=1
Xk10a a7 k10 g0 g0b vdd vss mux8_tg nf=1
Xk10b a0 k10 g0b g0 vdd vss mux8_tg nf=1
Xk0a k00 km0 g1b g1 vdd vss mux8_tg nf=1
Xk0b k01 km0 g1 g1b vdd vss mux8_tg nf=1
Xk1a k11 km1 g1 g1b vdd vss mux8_tg nf=1
Xk1b k10 km1 g1b g1 vdd vss mux8_tg nf=1
Xkca km0 c2 g2b g2 vdd vss mux8_tg nf=1
Xkcb km1 c2 g2 g2b vdd vss mux8_tg nf=1
Xckb c2 ckb vdd vss mux8_inv nf=1
Xck ckb ck vdd vss mux8_inv nf=2
* wire load on every local net
Ca0 a0 vss {cnet}
Ca1 a1 vss {cnet}
Ca2 a2 vss {cnet}
Ca3 a3 vss {cnet}
Ca4 a4 vss {cnet}
Ca5 a5 vss {cnet}
Ca6 a6 vss {cnet}
Ca7 a7 vss {cnet}
Cs0b s0b vss {cnet}
Cs1b s1b vss {cnet}
Cs2b s2b vss {cnet}
Cd0 d0 vss {cnet}
Cd1 d1 vss {cnet}
Cg0 g0 vss {cnet}
Cg0b g0b vss {cnet}
Cg1 g1 vss {cnet}
Cg1b g1b vss {cnet}
Cg2 g2 vss {cnet}
Cg2b g2b vss {cnet}
Cn00 n00 vss {cnet}
Cn01 n01 vss {cnet}
Cn11 n11 vss {cnet}
Cn10 n10 vss {cnet}
Cm0 m0 vss {cnet}
Cm1 m1 vss {cnet}
Cc c vss {cnet}
Ck00 k00 vss {cnet}
Ck01 k01 vss {cnet}
Ck11 k11 vss {cnet}
Ck10 k10 vss {cnet}
Ckm0 km0 vss {cnet}
Ckm1 km1 vss {cnet}
Cc2 c2 vss {cnet}
Cckb ckb vss {cnet}
Cck ck vss {cnet}
.ends mux8
