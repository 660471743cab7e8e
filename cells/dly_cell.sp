* dly_cell: one tap of the Dotap delay line (current-starved inverter pair with
* switched-capacitor bands).
*
* Ports: in out vbn vbp b0 b1 b2 vdd vss
*   in, out   tap input and output (non-inverting: two inverting stages)
*   vbn, vbp  starving gate voltages from cells/bias.sp (vbn referred to vss, vbp to vdd)
*   b0 b1 b2  band code, binary, 0 = fastest; a high bit switches its capacitors in
*
* Topology
*   Stage 1: in -> mid, stage 2: mid -> out. Each stage is an inverter (NNx, NPx) with one
*   starving device per rail (NSNx from vss, gate vbn; NSPx from vdd, gate vbp). The bias
*   mirrors one reference current into every starving device, so pull-down and pull-up
*   are starved alike. A rising input edge is one starved fall (mid) and one starved rise
*   (out); a falling edge is the same pair in the other order, so both edges see the same
*   delay, and any pull-up/pull-down imbalance cancels within the cell instead of
*   accumulating along the line as duty-cycle error. Line bench (below), band 3 at 0.55*vdd
*   (rise_fall_pct, the falling edge's line delay against the rising edge's): -2.2 % tt,
*   -2.2 % ss_hot, -3.2 % ss_cold, -0.7 % ff_hot, -1.2 % ff_cold.
*   Bands: on each of mid and out, three capacitors to vss, each behind an nmos switch
*   gated by its band bit (NM0..2 on mid, NO0..2 on out). mid and out carry identical
*   banks, so the switches' weaker pass of the high level (rising node) is shared equally
*   by both edges.
*
* Sizes and their reasons
*   Figures come from runs made here, each named: "line bench at C" is
*   `signoff sim signoff/dotap.toml line --corner C` from the project's root
*   (benches/line.sp: all eight cells of cells/vcdl.sp at one band, with the bias and the
*   level-above loads of its header); "block deck X at C" is benches/blocks/X.sp run by the
*   command in its own header. Reasons marked "not measured" are design intent that no run
*   here backs.
*   NSN1/2, NSP1/2  slvt, l=80n, nfin=6. Four times the minimum length, for threshold
*     matching and flicker noise (the starving devices set both; their effect on the tap
*     spacing error over the 30 seeds is not measured). slvt to keep them out of deep
*     subthreshold over the control window (light starving; other flavours not measured).
*     Six fins against the bias generator's one-fin diodes: a mirror ratio of 6, which sets
*     the fast end of band 0. Iref (block deck line_bias at tt): 2.23 uA at
*     vctrl = 0.40*vdd, 4.80 uA at 0.70*vdd.
*   NN1/2, NP1/2  slvt, l=20n, nfin=2. Minimum length for speed; slvt for the most drive in
*     the two-device stack at 0.665 V (other flavours and fin counts not measured). The
*     fast end of band 0 (min_delay_ps of the line bench) is slowest at ss_hot: 216.7 ps,
*     against 197.3 (ss_cold), 165.6 (tt), 148.9 (ff_hot), 134.0 ps (ff_cold), line bench
*     at each corner; the locked limit is 250 ps.
*   NM0..2, NO0..2  slvt nmos switches, l=20n, nfin = 1, 2, 4: fins scale with the
*     capacitor they switch, so that every bit has about the same switch RC and the bits
*     stay binary weighted (not measured apart from the band steps below); slvt for the
*     least on-resistance near the mid-swing point of a rising node (not measured).
*   Band capacitors 0.05 f, 0.25 f, 0.65 f (x cscale). With the {cnet} of 0.15 fF that
*     every capacitor node carries, the switched loads are 0.20, 0.40 and 0.80 fF per node
*     (plus the switch's own diffusion). Line bench at tt, vctrl = 0.70*vdd: bands 0, 1, 2,
*     4 give 165.6, 218.8, 277.1, 397.0 ps, steps of 53.2, 111.6, 231.4 ps for bits 0, 1,
*     2 (1 : 2.10 : 4.35).
*     Least overlap of adjacent bands inside the control window (band_overlap_pct, bands 0
*     and 1 at every corner; locked limit 10 %): 54.6 % tt, 35.0 % ss_hot, 55.8 % ss_cold,
*     46.0 % ff_hot, 61.8 % ff_cold, line bench at each corner.
*     Range, band 0 at 0.70*vdd to band 7 at 0.40*vdd (min_delay_ps, max_delay_ps; locked
*     limits at most 250 and at least 500 ps), line bench at each corner:
*       tt 165.6 to 1043.4 ps, ss_hot 216.7 to 1325.7, ss_cold 197.3 to 1454.6,
*       ff_hot 148.9 to 724.9, ff_cold 134.0 to 779.3 ps.
*   RM0..2, RO0..2  1 GOhm (x rscale) from each capacitor node to vss. An off switch leaves
*     its capacitor node with no DC path other than the switch's leakage: without these
*     resistors the operating point of the line fails at tt, ss_cold and ff_cold
*     ("Transient op failed, timestep too small", every node NaN) and converges only
*     through ngspice's transient fallback at ss_hot and ff_hot (block deck line_float at
*     each corner, see docs/failures/floating_band_node.md), while the line bench, with
*     them, converges at every corner. 1 GOhm x 1 fF is 1 us, far slower than the clock, so they should not
*     move the delay (their effect on the delay is not measured).
*   Every local net carries {cnet} to vss.
*
* Devices: 14 transistors.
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
