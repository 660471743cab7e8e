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
*   Clock-tree buffers: a<k> -> inverter -> b<k>, one on each a<k>; b<k> feeds the clock
*     tree alone. So a<k> carries the same load whichever tap is selected: its main-tree
*     gate and one buffer's input. In the draft before (clock tree on a<k> directly) the
*     selected a<k> also drove 0 (taps 1 3 5 7), 1 (taps 2 6) or 2 (taps 0 4) clock-tree
*     nodes through the clock tree's on gates, a tap-to-clk_out spread of 3.26 to 5.34 ps
*     (rising) and 3.45 to 6.61 ps (falling) over the corners, taps 0 and 4 slowest; with
*     the buffers it is 0.13 to 0.16 ps rising and 0.14 to 0.25 ps falling (figures).
*   Gray code: g2 = s2, g1 = s1 xor s2, g0 = s0 xor s1 (two transmission-gate xors and
*     three inverters). A +-1 step of the binary select, 7 <-> 0 included, changes exactly
*     one Gray bit, so after retiming exactly one tree level switches, and only between the
*     two taps of the step: no other tap is ever passed, even for a moment.
*   Retiming: three master-slave flops (Xf0..Xf2) sample g2 g1 g0 on the rising edge of
*     ck. Their outputs g<b>, g<b>b drive the transmission-gate gates directly.
*   Main tree (Xm*): a binary tree of 14 transmission gates, leaf level switched by g0,
*     then g1, then g2; tap k sits at the leaf of Gray code gray(k): (g2 g1 g0) 0=000 1=001
*     2=011 3=010 4=110 5=111 6=101 7=100. Its root c -> inverter -> out. Every tap's path
*     is one input inverter, three on gates and the output inverter, the same devices and
*     the same loads for every tap.
*   Clock tree (Xk*): a copy of the main tree, whose leaf at gray(k) takes b<k+1 mod 8>:
*     with tap k selected it passes b<k+1> (p<k+1>'s sense) to c2; c2 -> ck -> ckb. So the
*     flops are clocked on the falling edge of p<k+1> (rising a<k+1>, falling b<k+1>, rising
*     ck), T/8 after the selected tap's falling edge, as in the draft before; ck now comes one
*     inverter after c2 and ckb one after ck (before: ckb after c2, ck after ckb).
*   Why the switch cannot cut an edge: a step swaps a<k> for a<k+1> or a<k-1> at one tree
*     level, nothing else. A -1 step (to the earlier tap) is safe at any moment: where
*     a<k-1> and a<k> differ, a<k-1> has already made the edge that a<k> is about to make,
*     so c makes that edge at the switch, once, a little early; no pulse gets narrower than
*     3T/8. A +1 step (to the later tap) would cut a pulse if it fell where a<k> has made
*     its edge and a<k+1> not yet (the T/8 after each edge of p<k>), since c would then follow
*     a<k+1> back for a moment. The flops clock on p<k+1>'s falling edge, just after that
*     interval, so the gates must move before p<k>'s next (rising) edge comes through: the
*     clock path, the flop and the gate swing together must take less than 3T/8 (93.75 ps
*     at 4 GHz, 187.5 ps at 2 GHz) plus the input inverter's delay, that is before a<k>'s
*     next falling edge. The bench prints that time for every step (d_retime_*) and the
*     least slack to a<k>'s edge (retime_slack_up_min_ps): see the figures. Inside the window
*     the old and new inputs are equal and c neither glitches nor loses an edge: the output
*     period stretches or shrinks by T/8 once. The clock tree switches with the main tree:
*     on a +1 step c2 goes from b<k+1> to b<k+2>, which may still be at the old level if the
*     gates move within T/8 of the clocking edge, so c2 can give the flops one more clock
*     edge; their inputs have not moved, so it changes nothing. On a -1 step c2 goes to b<k>,
*     already at the new level: no extra edge.
*   The select is asynchronous to the taps; a flop samples a Gray bit that changes, so it
*     takes the old or the new value (the switch happens at this tap edge or the next one),
*     or, sampled right at the edge, a mid-level that resolves late (Known weakness below).
*     All bits of s change together (they come from one register); a skew between s bits
*     can make an xor output pulse, and a flop that samples that pulse selects a wrong tap
*     for one period (not measured; the bench changes all bits at once). A Gray-coded
*     select from the logic would remove both the risk and the xors (14 transistors).
*
* Sizes and their reasons (design runs of the variants in /work/runs/F/probe/<variant>_ss_hot,
*   a copy of benches/blocks/mux8.sp that also prints the clock path's stage times at step 8,
*   7 -> 0, the slowest +1 step of the draft before; variants in /work/runs/F/cells_<variant>)
*   Input inverters: rvt l=20n, 2 + 2 fins, fixed by cells/vcdl.sp (the tap load).
*   Clock-tree buffers: rvt 2 + 2 fins. Against 1 + 1 (variant a3 against a4, the same but
*     for the buffers) c2 made its edge 5.2 ps earlier and the gates moved 6.9 ps earlier at
*     ss_hot (step 8). The buffer's input adds the same load to every a<k>, so it moves every
*     tap's delay alike (the fastest tap 2.2 ps slower than the draft before's at ss_hot,
*     figures) and not the spread.
*   Main tree gates: rvt 2 + 2 fins: three in series from a 2 + 2 inverter; 1 + 1 would
*     double the tree's resistance, more would load a<k> and the tree nodes with more
*     diffusion (not measured against other sizes).
*   Output inverter: rvt 2 + 2 (drives obuf's 3 + 3 input stage).
*   Clock tree gates: rvt 2 + 2 fins, the same as the main tree's: against 1 + 1 (variant a4
*     against a5) c2's edge came 3.9 ps earlier and the gates moved 5.7 ps earlier at ss_hot
*     (step 8); they load only b<k> and the tree's own nodes, and add gate load on g<b>.
*   ck 2 + 2 and ckb 2 + 2: ck drives six flop gates (1 or 2 fins) and the ckb inverter,
*     ckb the six other flop gates; ckb follows ck by one inverter, 5.6 (ff_cold) to 10.0 ps
*     (ss_hot) in the probe runs of variant a7. The order ck first: with an extra inverter
*     after c2 so that ckb came first, as in the draft before (variant a2 against a1), the
*     gates moved 11.3 ps later at ss_hot (step 8).
*   Flops: master gate 1 fin (it drives one inverter); master inverter and slave gate 2 + 2
*     (against 1 + 1, variant a5 against a7: the gates moved 5.1 ps earlier at ss_hot, step 8;
*     the slave's node sn drives the 3 + 3 q inverter); q and qb inverters 3 + 3: each drives
*     16 tree gates (8 main and 8 clock, 2 fins each, for g0; fewer for g1, g2); against
*     2 + 2 (variant a6 against a5) g<b>b moved 1.1 ps earlier and g<b> 1.2 ps later.
*   Gray xors and inverters: 1 fin (they settle within a logic cycle, 8 input periods).
*   The flops are dynamic (no keepers): the taps run whenever clk_in runs, and a node holds
*     for half a tap period (at most 250 ps); with a stopped clk_in, out holds its last tap
*     and the select is retimed on the first edges that come back.
*   Every local net carries {cnet} to vss.
*
* Devices: 16 (input inverters) + 16 (clock-tree buffers) + 14 (Gray code) + 30 (3 flops of
*   10) + 28 (main tree) + 2 (output inverter) + 28 (clock tree) + 4 (clock buffers) = 138
*   transistors (the draft before had 122, with the clock tree on a<k>; draft 2 had 186:
*   8 decoded enables each behind a latch and a nand3).
*
* Figures (benches/blocks/mux8.sp: from the project's root, a dev config with cells mux8 and
*   obuf and that deck as bench mux8, `signoff sim DEV.toml mux8 --corner C` at 4.0 GHz, and
*   `--corner tt --at fin_ghz=2.0`; runs /work/runs/F/final_<corner>, final_tt_2g, dev config
*   /work/runs/F/dev_final.toml; delays from the tap's 50 % to clk_out's 50 %, through obuf
*   into 20 fF; "edges" = rising edges of clk_out over eight +1 steps / eight -1 steps,
*   against 63 / 65 expected; "pulse" = the narrowest high or low pulse over both sweeps (a
*   clean -1 step narrows one pulse to 3T/8 = 93.75 ps at 4 GHz, 187.5 ps at 2 GHz); runts:
*   rising crossings of 20 % and 80 % at clk_out and at out, 128 each over both sweeps, at
*   every run; "retime +1" = the largest time from the clocking edge of p<k+1> to the gate's
*   50 % over the +1 steps (d_retime_up_max_ps), "slack" = the least time from there to the
*   old tap's a<k> falling (retime_slack_up_min_ps); cpu = the ngspice process's CPU s):
*   corner   GHz  tap->clk_out rise ps (spread) fall spread edges  pulse ps  retime +1  slack  cpu
*   tt       4.0   64.58 .. 64.73 (0.145)      0.200       63/65   92.07     64.98    41.50  109.2
*   tt       2.0   64.57 .. 64.73 (0.160)      0.180       63/65  186.14     65.14   135.27  174.4
*   ss_hot   4.0   88.51 .. 88.65 (0.137)      0.200       63/65   91.38     87.93    24.53   94.4
*   ss_cold  4.0   83.56 .. 83.69 (0.133)      0.142       63/65   91.18     83.61    27.21   96.5
*   ff_hot   4.0   53.54 .. 53.69 (0.151)      0.250       63/65   92.55     54.00    50.00   98.9
*   ff_cold  4.0   49.84 .. 49.98 (0.139)      0.202       63/65   92.50     50.58    52.57  101.4
*   The draft before (the clock tree on a<k>), by the same bench before it printed slack and
*   cpu: spread 4.17 (tt), 5.34 (ss_hot), 5.29 (ss_cold), 3.47 (ff_hot), 3.26 ps (ff_cold)
*   rising and 3.45 to 6.61 ps falling, retime +1 77.6, 107.1, 102.1, 62.8 and 59.0 ps (that
*   header's figures; ss_hot rerun as /work/runs/F/base/ss_hot: spread 5.343 and 6.606 ps,
*   retime +1 107.06 ps; 81.7 CPU s in the probe copy's rerun /work/runs/F/probe/base_ss_hot).
*   So the buffers remove the spread to 0.16 ps or less (0.25 ps falling), and with the
*   faster clock path the largest +1 retiming time is 8.4 (ff_cold) to 19.1 ps (ss_hot)
*   shorter than before.
*   At twice the wire load (ss_hot, 4.0 GHz, --at cnet=0.30e-15, run
*   /work/runs/F/final_ss_hot_cnet2, 92.0 CPU s): spread 0.096 / 0.162 ps, edges 63/65, no
*   runt, but the +1 steps' gates move 102.7 to 115.6 ps after the clocking edge and step 7's
*   at 209.5 ps (the sampling window below), slack -92.9 ps, least pulse 54.93 ps: a pulse is
*   cut. At step 8 g2 crosses 50 % at 115.6 ps and g2b at 127.0 ps against a7's fall at
*   116.5 ps (probe run /work/runs/F/probe/a7_ss_hot_cnet2). The draft before there
*   (/work/runs/F/base_ss_hot_cnet2, 88.1 CPU s): gates of the +1 steps 138.4 to 218.7 ps
*   (step 3's figure, 5.6 ps, not traced), slack -103.6 ps, least pulse 69.01 ps. The
*   retiming has no margin at twice the wire load (issue 14 part 3).
*   The remaining spread (0.13 to 0.16 ps rising, 0.14 to 0.25 ps falling) is systematic, taps
*   1 3 5 7 the slowest at every corner; not traced (the off gates beside the selected path
*   couple other taps' edges into the tree nodes, and those taps differ with k).
*   Known weakness (the flops have no keepers): a master that samples its Gray bit while it
*     changes closes on a mid-level and nothing regenerates it, so the gate moves late and
*     slowly. Seen in the draft before at ff_hot, 4 GHz, step 16 (a -1 step, 1 -> 0;
*     d_retime 158.8 ps) and at tt, steps 12 and 14 (-1 steps; 134.8 and 94.1 ps), and in
*     this design's first variants on +1 steps at ss_hot (about 150 ps, against a deadline of
*     about 111 ps; docs/failures: "A faster mux8 clock met the keeper-less master's sampling
*     window", runs /work/runs/F/probe/a1_ss_hot, a1w_ss_hot, a3_ss_hot, a4_ss_hot). In this
*     design no step of the bench lands in that window at any corner at the nominal wire
*     load (ff_hot's step 16, a -1 step, 69.3 ps against 46.3 to 56.1 ps for the other steps,
*     may be near it; at twice the wire load step 7 does, above), but the window is still
*     there: a +1 step whose select change meets the clocking edge can cut a pulse.
*     Fix, not built: a weak keeper on each master (mb -> m, rvt l=40n 1 + 1 fins, 6
*     transistors in all) so that a sampled mid-level resolves at once, or a Gray-coded select
*     from the logic (issue 14).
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
Xim m mb vdd vss mux8_inv nf=2
Xts mb sn ck ckb vdd vss mux8_tg nf=2
Xis sn q vdd vss mux8_inv nf=3
Xio q qb vdd vss mux8_inv nf=3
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
* clock-tree buffers: b<k> = not a<k>, rvt 2 + 2 fins; the clock tree's leaves take b<k>, so
* a<k> carries the same load whichever tap is selected
Xbi0 a0 b0 vdd vss mux8_inv nf=2
Xbi1 a1 b1 vdd vss mux8_inv nf=2
Xbi2 a2 b2 vdd vss mux8_inv nf=2
Xbi3 a3 b3 vdd vss mux8_inv nf=2
Xbi4 a4 b4 vdd vss mux8_inv nf=2
Xbi5 a5 b5 vdd vss mux8_inv nf=2
Xbi6 a6 b6 vdd vss mux8_inv nf=2
Xbi7 a7 b7 vdd vss mux8_inv nf=2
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
Xk00a b1 k00 g0b g0 vdd vss mux8_tg nf=2
Xk00b b2 k00 g0 g0b vdd vss mux8_tg nf=2
Xk01a b3 k01 g0 g0b vdd vss mux8_tg nf=2
Xk01b b4 k01 g0b g0 vdd vss mux8_tg nf=2
Xk11a b5 k11 g0b g0 vdd vss mux8_tg nf=2
Xk11b b6 k11 g0 g0b vdd vss mux8_tg nf=2
Xk10a b7 k10 g0 g0b vdd vss mux8_tg nf=2
Xk10b b0 k10 g0b g0 vdd vss mux8_tg nf=2
Xk0a k00 km0 g1b g1 vdd vss mux8_tg nf=2
Xk0b k01 km0 g1 g1b vdd vss mux8_tg nf=2
Xk1a k11 km1 g1 g1b vdd vss mux8_tg nf=2
Xk1b k10 km1 g1b g1 vdd vss mux8_tg nf=2
Xkca km0 c2 g2b g2 vdd vss mux8_tg nf=2
Xkcb km1 c2 g2 g2b vdd vss mux8_tg nf=2
Xck c2 ck vdd vss mux8_inv nf=2
Xckb ck ckb vdd vss mux8_inv nf=2
* wire load on every local net
Ca0 a0 vss {cnet}
Ca1 a1 vss {cnet}
Ca2 a2 vss {cnet}
Ca3 a3 vss {cnet}
Ca4 a4 vss {cnet}
Ca5 a5 vss {cnet}
Ca6 a6 vss {cnet}
Ca7 a7 vss {cnet}
Cb0 b0 vss {cnet}
Cb1 b1 vss {cnet}
Cb2 b2 vss {cnet}
Cb3 b3 vss {cnet}
Cb4 b4 vss {cnet}
Cb5 b5 vss {cnet}
Cb6 b6 vss {cnet}
Cb7 b7 vss {cnet}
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
