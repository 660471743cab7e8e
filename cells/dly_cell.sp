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
*   accumulating along the line as duty-cycle error.
*   Bands: on each of mid and out, three capacitors to vss, each behind an nmos switch
*   gated by its band bit (NM0..2 on mid, NO0..2 on out). mid and out carry identical
*   banks, so the switches' weaker pass of the high level (rising node) is shared equally
*   by both edges.
*
* Sizes and their reasons
*   Figures marked "measured" come from runs made here: the line bench (benches/line.sp,
*   all eight cells at one band, with the level-above loads of its header) at tt in
*   /work/runs/line/line_tt.log, and single points of the same netlist at other corners in
*   /work/runs/line/pt_<corner>_b<B>_v<P>.sp. Reasons marked "not measured" are design
*   intent that no run here backs.
*   NSN1/2, NSP1/2  slvt, l=80n, nfin=6. Four times the minimum length, for threshold
*     matching and flicker noise (the starving devices set both; the effect on the tap
*     spacing error over the 30 seeds is not measured here). slvt to keep them out of deep
*     subthreshold over the control window (light starving; not measured against other
*     flavours). Six fins against the bias generator's one-fin diodes: a mirror ratio of 6
*     (Iref 2.2 uA at vctrl = 0.40*vdd and 4.8 uA at 0.70*vdd at tt, measured in
*     /work/runs/line/biasop.sp), which sets the fast end of band 0.
*   NN1/2, NP1/2  slvt, l=20n, nfin=2. Minimum length for speed; slvt for the most drive in
*     the two-device stack at 0.665 V (the fast end of band 0 is slowest at ss_hot: line
*     delay 216 ps there, measured, against 166 ps at tt; other flavours and fin counts not
*     measured).
*   NM0..2, NO0..2  slvt nmos switches, l=20n, nfin = 1, 2, 4: fins scale with the
*     capacitor they switch, so every bit has about the same switch RC and the bits stay
*     binary weighted; slvt for the least on-resistance near the mid-swing point of a
*     rising node.
*   Band capacitors 0.05 f, 0.25 f, 0.65 f (x cscale). With the {cnet} of 0.15 fF that
*     every capacitor node carries, the switched loads are 0.20, 0.40 and 0.80 fF per node
*     (plus the switch's own diffusion). Measured at tt, vctrl = 0.70*vdd: band 0, 1, 2, 4
*     give 165.6, 218.8, 277.1, 396.9 ps, steps of 53.2, 111.6, 231.3 ps for bits 0, 1, 2
*     (1 : 2.1 : 4.3). The least overlap of adjacent bands inside the control window is
*     54.6 % (bands 0 and 1) at tt, measured; at the other corners not measured.
*     Range at tt, measured: 165.6 ps (band 0, 0.70*vdd) to 1042.8 ps (band 7,
*     0.40*vdd); single points: band 0 at 0.70*vdd 216.3 ps at ss_hot, 196.7 ps at
*     ss_cold, 148.3 ps at ff_hot; band 7 at 0.40*vdd 779.7 ps at ff_cold, 725.4 ps at
*     ff_hot, 1454.6 ps at ss_cold.
*   RM0..2, RO0..2  1 GOhm (x rscale) from each capacitor node to vss. An off switch leaves
*     its capacitor node with no DC path other than the switch's leakage; at 0 C the kit's
*     BSIM-CMG then fails the operating point (the whole line at ss_cold: "Transient op
*     failed, timestep too small", every node NaN; measured, see
*     docs/failures/floating_band_node.md). 1 GOhm x 1 fF is 1 us, far slower than the
*     clock (one cell's delay at ss_cold: 19.24 ps without them, 19.23 ps with them); it
*     draws under 1 nA through an on switch.
*   Every local net carries {cnet} to vss.
*
* Devices: 14 transistors.
.subckt dly_cell in out vbn vbp b0 b1 b2 vdd vss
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
* band switches and capacitors on mid
NM0 mid b0 cm0 vss nmos_slvt l=20n nfin=1
NM1 mid b1 cm1 vss nmos_slvt l=20n nfin=2
NM2 mid b2 cm2 vss nmos_slvt l=20n nfin=4
CM0 cm0 vss {0.05f*cscale}
CM1 cm1 vss {0.25f*cscale}
CM2 cm2 vss {0.65f*cscale}
RM0 cm0 vss {1e9*rscale}
RM1 cm1 vss {1e9*rscale}
RM2 cm2 vss {1e9*rscale}
* band switches and capacitors on out
NO0 out b0 co0 vss nmos_slvt l=20n nfin=1
NO1 out b1 co1 vss nmos_slvt l=20n nfin=2
NO2 out b2 co2 vss nmos_slvt l=20n nfin=4
CO0 co0 vss {0.05f*cscale}
CO1 co1 vss {0.25f*cscale}
CO2 co2 vss {0.65f*cscale}
RO0 co0 vss {1e9*rscale}
RO1 co1 vss {1e9*rscale}
RO2 co2 vss {1e9*rscale}
* wire load on every local net
Cn_sn1 sn1 vss {cnet}
Cn_sp1 sp1 vss {cnet}
Cn_mid mid vss {cnet}
Cn_sn2 sn2 vss {cnet}
Cn_sp2 sp2 vss {cnet}
Cn_cm0 cm0 vss {cnet}
Cn_cm1 cm1 vss {cnet}
Cn_cm2 cm2 vss {cnet}
Cn_co0 co0 vss {cnet}
Cn_co1 co1 vss {cnet}
Cn_co2 co2 vss {cnet}
.ends dly_cell
