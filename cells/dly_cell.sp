* dly_cell: one tap of the Dotap delay line (current-starved inverter pair with varactor
* and switched-capacitor sub-bands).
*
* Ports: in out vbn vbp b0 b1 b2 b3 b4 vdd vss
*   in, out   tap input and output (non-inverting: two inverting stages)
*   vbn, vbp  starving gate voltages from cells/bias.sp (vbn referred to vss, vbp to vdd)
*   b0..b4    the cell's sub-band s = b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4 (0..31, 0 fastest); a
*             high bit is more load (slower). b0, b1: varactor bits (one and two units);
*             b2, b3, b4: capacitor bits (the band bits b0, b1, b2 of the cell of three bits,
*             issue 14, part 2), so that sub-band 4c is the band c of before and of the line
*             bench's rows (range_fast, range_slow, band_overlap)
*
* Topology
*   Stage 1: in -> mid, stage 2: mid -> out. Each stage is an inverter (NNx, NPx) with one
*   starving device per rail (NSNx from vss, gate vbn; NSPx from vdd, gate vbp). The bias
*   mirrors one reference current into every starving device, so pull-down and pull-up
*   are starved alike. A rising input edge is one starved fall (mid) and one starved rise
*   (out); a falling edge is the same pair in the other order, so both edges see the same
*   delay, and any pull-up/pull-down imbalance cancels within the cell instead of
*   accumulating along the line as duty-cycle error. Line bench (below), sub-band 12 (the
*   band 3 of before) at 0.55*vdd (rise_fall_pct, the falling edge's line delay against the
*   rising edge's): -1.96 % tt, -1.97 % ss_hot, -2.97 % ss_cold, -0.60 % ff_hot, -1.05 % ff_cold (the cell
*   of three bits, band 3: -2.2, -2.2, -3.2, -0.7, -1.2 %).
*   Capacitor bits: on each of mid and out, three capacitors to vss, each behind an nmos
*   switch gated by its bit (NM2..4 on mid, NO2..4 on out). mid and out carry identical
*   banks, so the switches' weaker pass of the high level (rising node) is shared equally
*   by both edges.
*   Varactor bits: on each of mid and out, one pmos varactor a bit (NVM0, NVM1 on mid; NVO0,
*   NVO1 on out), gate on the node, drain on the bit line, source on the bit line through
*   RV0 or RV1 (1 kOhm x rscale; vs0 and vs1 are shared by the two nodes' varactors of one
*   bit). A high bit (drain and source at vdd) inverts the channel while the node is below
*   vdd - |Vth|: the gate capacitance joins the node over most of its swing; a low bit leaves
*   only the overlap and fringe. Same polarity as the capacitor bits. No switch and no
*   capacitor node: a switched capacitor of a quarter of b2's step would need less than the
*   {cnet} of 0.15 fF that its own node carries. Drain and source on the bit line directly
*   (one node) lost the operating point at ss_cold (docs/failures/varactor_one_node_op.md:
*   "Varactor with drain and source on one node"); RV0/RV1 carry no DC current, so the
*   varactors' bias is the same (line bench at ss_cold, runs line2_ss_cold and line3_ss_cold
*   in /work/runs/s7/L: every delay that both measured within 0.05 ps).
*
* Sizes and their reasons
*   Figures come from runs made here, each named: "line bench at C" is
*   `signoff sim signoff/dotap.toml line --corner C` from the project's root
*   (benches/line.sp: all eight cells of cells/vcdl.sp at one sub-band, with the bias and
*   the level-above loads of its header), runs /work/runs/s7/L/line3_C for this cell;
*   "block deck X at C" is benches/blocks/X.sp run by the command in its own header;
*   "sizing probe" is /work/runs/s7/L/probe/unit.py or allvar.py (scratch decks, not
*   product benches: the cell of three bits with the varactors added, every cell of a line
*   at sub-band s, one rising edge, 0.6 fF stand-in loads on the taps, vctrl = 0.55*vdd).
*   Reasons marked "not measured" are design intent that no run here backs.
*   NSN1/2, NSP1/2  slvt, l=80n, nfin=6. Four times the minimum length, for threshold
*     matching and flicker noise (the starving devices set both; their effect on the tap
*     spacing error over the 30 seeds is the mismatch bench's, not run here). slvt to keep
*     them out of deep subthreshold over the control window (light starving; other
*     flavours not measured). Six fins against the bias generator's one-fin diodes: a
*     mirror ratio of 6, which sets the fast end. Iref (block deck line_bias at tt): 2.23 uA
*     at vctrl = 0.40*vdd, 4.80 uA at 0.70*vdd.
*   NN1/2, NP1/2  slvt, l=20n, nfin=2. Minimum length for speed; slvt for the most drive in
*     the two-device stack at 0.665 V (other flavours and fin counts not measured). The
*     fast end (min_delay_ps of the line bench, sub-band 0 at 0.70*vdd) is slowest at
*     ss_hot: 231.6 ps, against 211.6 (ss_cold), 177.0 (tt), 158.0 (ff_hot), 143.1 ps (ff_cold) ps (the cell of three bits: 216.7, 197.3, 165.6, 148.9, 134.0 ps in the same
*     order; the varactors' off-state load, four fins a cell, costs 6.1 to 7.2 %); the
*     locked limit is 250 ps.
*   NVM0, NVO0 (b0)  pmos slvt, l=28n, nfin=1: one unit on each node. NVM1, NVO1 (b1)  pmos
*     slvt, l=56n, nfin=1: two units, by twice the length and not two fins, since the
*     off-state load goes with the fins: with units of two fins (b0 two, b1 four, l=20n)
*     the fastest line read 7.9 % slower than with one and two (sizing probe at ss_hot:
*     359.0 against 332.8 ps),
*     and the on-state step goes with the length (per-unit step at tt 3.73, 5.16, 6.59 % of
*     the line for l = 20, 28, 36n; sizing probe). A unit of a quarter of b2's step at
*     every corner does not exist: the varactor's step against the capacitor bit's falls
*     from ff to ss, 0.33 (ff_cold, ff_hot) to 0.25 (tt) to 0.20 (ss_hot, ss_cold) at
*     l=36n, the same for lvt, rvt and nmos varactors (sizing probe: ff_cold 8.23 / 24.58,
*     ss_hot 5.61 / 27.62 % for slvt). The unit is sized for the 4.0 GHz lock point (below):
*     at ff its step stays under 8 % of a cell's delay and the ladder stays monotone with
*     room (the step from sub-band 3 to 4, b2 less three units, 5.1 to 5.2 % at ff at
*     0.55*vdd), while at ss the steps across a capacitor bit grow (3 -> 4 and 7 -> 8 up to
*     16.2 % at 0.55*vdd), steps that no 4.0 GHz lock code meets (the lock sub-bands are 1
*     to 2, below). l=32n gave ff_cold 8.7 % at sub-band 0 -> 1 and 8.1 % at the lock
*     (runs /work/runs/s7/L/line1_C). A ladder of varactors only (b2..b4 also varactors,
*     36n to 144n, 1 to 4 fins; one kind of device, so its ratios should hold at every
*     corner: steps 0 -> 1 .. 3 -> 4 of 6.2, 5.7, 5.5, 5.0 % at tt and 5.3, 4.7, 4.8, 4.0 %
*     at ss_hot, sizing probe allvar) has an off-state load of 9 fins a node: the fastest
*     line 15.7 % slower at ss_hot (354.5 against 306.3 ps with no varactor) and 16.2 % at
*     tt (276.7 against 238.1), so range_fast would fail at ss_hot (216.7 x 1.157 = 251 ps).
*   Sub-band steps at the 4.0 GHz point (line bench: the line with every cell at S - 1, S,
*     S + 1, each at the vctrl where sub-band S spans 250 ps; a step as a share of a cell's
*     delay there), at the lock sub-band (subband_step_max_pct; S = 2, the start code 16,
*     or at ss_hot, where the start code's line is slower than 250 ps at the window's
*     fast end, S = 1):
*       corner   S  vctrl/vdd  step down  step up   (% of a cell's delay)
*       tt       2  0.533      5.76       5.66
*       ss_hot   1  0.670      5.48       4.71
*       ss_cold  2  0.641      4.70       4.91
*       ff_hot   2  0.454      7.11       6.51
*       ff_cold  2  0.454      7.20       6.59
*     so the one odd cell at a code 8S +- 1 lies about that far off T/8 (7/8 of it against
*     the eight cells' mean). Largest step over every sub-band 0..8 that holds 250 ps in
*     the window (subband_step_all_pct): tt 10.93 % (the step 3 -> 4 at 0.563*vdd), ss_hot 5.48, ss_cold
*     14.18 (3 -> 4 at 0.681), ff_hot 7.54, ff_cold 7.62 %.
*   NM2..4, NO2..4  slvt nmos switches, l=20n, nfin = 1, 2, 4: fins scale with the
*     capacitor they switch, so that every bit has about the same switch RC and the bits
*     stay binary weighted (not measured apart from the band steps below); slvt for the
*     least on-resistance near the mid-swing point of a rising node (not measured).
*   Capacitors 0.05 f, 0.25 f, 0.65 f (x cscale). With the {cnet} of 0.15 fF that every
*     capacitor node carries, the switched loads are 0.20, 0.40 and 0.80 fF per node (plus
*     the switch's own diffusion). Line bench at tt, vctrl = 0.70*vdd: sub-bands 0, 4, 8,
*     16 give 176.95, 230.19, 288.38, 407.70 ps (steps 53.2, 111.4, 230.8 ps for
*     b2, b3, b4; the cell of three bits: 165.6, 218.8, 277.1, 397.0 ps) ps.
*     Least overlap of adjacent bands (sub-bands 4c and 4c + 4) inside the control window
*     (band_overlap_pct, bands 0 and 1 at every corner; locked limit 10 %): 57.6 % tt, 39.5 % ss_hot, 58.9 % ss_cold, 49.3 % ff_hot, 64.4 % ff_cold
*     (the cell of three bits: 54.6, 35.0, 55.8, 46.0, 61.8 %).
*     Range, sub-band 0 at 0.70*vdd to sub-band 28 (the band 7 of before) at 0.40*vdd
*     (min_delay_ps, max_delay_ps; locked limits at most 250 and at least 500 ps):
*       tt 177.0 to 1062.8 ps, ss_hot 231.6 to 1348.2, ss_cold 211.6 to 1480.3,
*       ff_hot 158.0 to 739.0, ff_cold 143.1 to 794.7 ps.
*   RM2..4, RO2..4  1 GOhm (x rscale) from each capacitor node to vss. An off switch leaves
*     its capacitor node with no DC path other than the switch's leakage: without these
*     resistors the operating point of the line fails at tt, ss_cold and ff_cold
*     ("Transient op failed, timestep too small", every node NaN) and converges only
*     through ngspice's transient fallback at ss_hot and ff_hot (block deck line_float at
*     each corner, see docs/failures/floating_band_node.md), while the line bench, with
*     them, converges at every corner. 1 GOhm x 1 fF is 1 us, far slower than the clock, so they should not
*     move the delay (their effect on the delay is not measured).
*   RV0, RV1  1 kOhm (x rscale): a source apart from the drain for each varactor pair
*     (above); 1 kOhm x the unit's gate capacitance is far below a picosecond (not measured
*     apart).
*   Every local net carries {cnet} to vss.
*   The line bench's CPU a corner (cpu_s, runs line3_C): tt 131.7, ss_hot 108.2, ss_cold 111.6, ff_hot 138.4, ff_cold 135.7 s.
*
* Devices: 18 transistors (14 in the cell of three bits).
.subckt dly_cell in out vbn vbp b0 b1 b2 b3 b4 vdd vss
* stage 1: in -> mid
NSN1 sn1 vbn vss vss nmos_slvt l=80n nfin=6
NN1  mid in sn1 vss nmos_slvt l=20n nfin=2
NP1  mid in sp1 vdd pmos_slvt l=20n nfin=2
NSP1 sp1 vbp vdd vdd pmos_slvt l=80n nfin=6
* stage 2: mid -> out
NSN2 sn2 vbn vss vss nmos_slvt l=80n nfin=6
NN2  out mid sn2 vss nmos_slvt l=20n nfin=2
NP2  out mid sp2 vdd pmos_slvt l=20n nfin=2
NSP2 sp2 vbp vdd vdd pmos_slvt l=80n nfin=6
* varactor bits: pmos, gate on the node, drain on the bit line, source on the bit line
* through RV0 / RV1 (no device with its drain and source on one node)
NVM0 b0 mid vs0 vdd pmos_slvt l=28n nfin=1
NVO0 b0 out vs0 vdd pmos_slvt l=28n nfin=1
NVM1 b1 mid vs1 vdd pmos_slvt l=56n nfin=1
NVO1 b1 out vs1 vdd pmos_slvt l=56n nfin=1
RV0 vs0 b0 {1e3*rscale}
RV1 vs1 b1 {1e3*rscale}
* capacitor bits: switches and capacitors on mid
NM2 mid b2 cm2 vss nmos_slvt l=20n nfin=1
NM3 mid b3 cm3 vss nmos_slvt l=20n nfin=2
NM4 mid b4 cm4 vss nmos_slvt l=20n nfin=4
CM2 cm2 vss {0.05f*cscale}
CM3 cm3 vss {0.25f*cscale}
CM4 cm4 vss {0.65f*cscale}
RM2 cm2 vss {1e9*rscale}
RM3 cm3 vss {1e9*rscale}
RM4 cm4 vss {1e9*rscale}
* capacitor bits: switches and capacitors on out
NO2 out b2 co2 vss nmos_slvt l=20n nfin=1
NO3 out b3 co3 vss nmos_slvt l=20n nfin=2
NO4 out b4 co4 vss nmos_slvt l=20n nfin=4
CO2 co2 vss {0.05f*cscale}
CO3 co3 vss {0.25f*cscale}
CO4 co4 vss {0.65f*cscale}
RO2 co2 vss {1e9*rscale}
RO3 co3 vss {1e9*rscale}
RO4 co4 vss {1e9*rscale}
* wire load on every local net
Cn_sn1 sn1 vss {cnet}
Cn_sp1 sp1 vss {cnet}
Cn_mid mid vss {cnet}
Cn_sn2 sn2 vss {cnet}
Cn_sp2 sp2 vss {cnet}
Cn_vs0 vs0 vss {cnet}
Cn_vs1 vs1 vss {cnet}
Cn_cm2 cm2 vss {cnet}
Cn_cm3 cm3 vss {cnet}
Cn_cm4 cm4 vss {cnet}
Cn_co2 co2 vss {cnet}
Cn_co3 co3 vss {cnet}
Cn_co4 co4 vss {cnet}
.ends dly_cell
