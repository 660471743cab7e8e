Dotap line block deck: the line without the band-node resistors (floating band nodes)
* ---------------------------------------------------------------------------------------
* A deliberate variant for docs/failures/floating_band_node.md: the netlist of
* benches/line.sp with local copies of cells/dly_cell.sp and cells/vcdl.sp (named
* dly_cell_nores and vcdl_nores) that lack the 1 GOhm resistors RM0..2 and RO0..2 from
* the band capacitor nodes to vss; the bias is cells/bias.sp. All band bits low (every
* switch off, so every band capacitor node floats but for the switch's leakage),
* vctrl = 0.70*vdd. One operating point; it prints v_p4_v and idd_static_ua when the
* operating point converges. The product line (with the resistors) is the line bench.
* Expected: the run fails at tt, ss_cold and ff_cold (no operating point, up to about 60 s
* of CPU), and converges through the transient fallback at ss_hot and ff_hot (about 7 s).
* Run (a development configuration, e.g. dev.toml, that includes signoff/dotap.limits.toml,
* lists cells = ["dly_cell", "bias"] with schematic = "cells/{cell}.sp", and one
* [[bench]] name = "line_float", deck = "benches/blocks/line_float.sp"), from the project's
* root:  signoff sim dev.toml line_float --corner ss_cold
* ---------------------------------------------------------------------------------------
.subckt dly_cell_nores in out vbn vbp b0 b1 b2 vdd vss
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
* band switches and capacitors on out
NO0 out b0 co0 vss nmos_slvt l=20n nfin=1
NO1 out b1 co1 vss nmos_slvt l=20n nfin=2
NO2 out b2 co2 vss nmos_slvt l=20n nfin=4
CO0 co0 vss {0.05f*cscale}
CO1 co1 vss {0.25f*cscale}
CO2 co2 vss {0.65f*cscale}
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
.ends dly_cell_nores
.subckt vcdl_nores in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b vbn vbp band0 band1 band2 band3 band4 band5
+ band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18
+ band19 band20 band21 band22 band23 vdd vss
Xin  in p0 vbn vbp band0 band1 band2 vdd vss dly_cell_nores
X0   p0 p1 vbn vbp band0 band1 band2 vdd vss dly_cell_nores
X1   p1 p2 vbn vbp band3 band4 band5 vdd vss dly_cell_nores
X2   p2 p3 vbn vbp band6 band7 band8 vdd vss dly_cell_nores
X3   p3 p4 vbn vbp band9 band10 band11 vdd vss dly_cell_nores
X4   p4 p5 vbn vbp band12 band13 band14 vdd vss dly_cell_nores
X5   p5 p6 vbn vbp band15 band16 band17 vdd vss dly_cell_nores
X6   p6 p7 vbn vbp band18 band19 band20 vdd vss dly_cell_nores
X7   p7 p8 vbn vbp band21 band22 band23 vdd vss dly_cell_nores
* dummies after p8: next cell input and mux tap input inverter
Xdum p8 pdum vbn vbp band21 band22 band23 vdd vss dly_cell_nores
NMDN mdum p8 vss vss nmos_rvt l=20n nfin=2
NMDP mdum p8 vdd vdd pmos_rvt l=20n nfin=2
* detector-input dummies on p1..p7 (p0 and p8 drive the real detector); dd1 drives p1b
NDP1 p1b p1 vdd vdd pmos_rvt l=20n nfin=1
NDN1 p1b p1 vss vss nmos_rvt l=20n nfin=2
NDP2 dd2 p2 vdd vdd pmos_rvt l=20n nfin=1
NDN2 dd2 p2 vss vss nmos_rvt l=20n nfin=2
NDP3 dd3 p3 vdd vdd pmos_rvt l=20n nfin=1
NDN3 dd3 p3 vss vss nmos_rvt l=20n nfin=2
NDP4 dd4 p4 vdd vdd pmos_rvt l=20n nfin=1
NDN4 dd4 p4 vss vss nmos_rvt l=20n nfin=2
NDP5 dd5 p5 vdd vdd pmos_rvt l=20n nfin=1
NDN5 dd5 p5 vss vss nmos_rvt l=20n nfin=2
NDP6 dd6 p6 vdd vdd pmos_rvt l=20n nfin=1
NDN6 dd6 p6 vss vss nmos_rvt l=20n nfin=2
NDP7 dd7 p7 vdd vdd pmos_rvt l=20n nfin=1
NDN7 dd7 p7 vss vss nmos_rvt l=20n nfin=2
* wire load on every local net (the ports are loaded by the level above)
Cn_pdum pdum vss {cnet}
Cn_mdum mdum vss {cnet}
Cn_dd2 dd2 vss {cnet}
Cn_dd3 dd3 vss {cnet}
Cn_dd4 dd4 vss {cnet}
Cn_dd5 dd5 vss {cnet}
Cn_dd6 dd6 vss {cnet}
Cn_dd7 dd7 vss {cnet}
.ends vcdl_nores

.param vcf=0.70 bb0=0 bb1=0 bb2=0 pw=5n per=10n
.options method=trap

Vdd vdd 0 {vdd}
Vld vld 0 {vdd}
Vc vctrl 0 {vcf*vdd}
Vb0 b0 0 {bb0*vdd}
Vb1 b1 0 {bb1*vdd}
Vb2 b2 0 {bb2*vdd}
Vin in 0 pulse(0 {vdd} 20p 19p 19p {pw} {per})

Xbias vctrl vbn vbp vdd 0 bias
Xline in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b vbn vbp b0 b1 b2 b0 b1 b2 b0 b1 b2 b0 b1 b2 b0 b1 b2
+ b0 b1 b2 b0 b1 b2 b0 b1 b2 vdd 0 vcdl_nores

* level-above stand-ins (cells/dotap.sp), on their own supply vld so that they are not
* counted as line power:
*   p0..p7: the mux8 tap input, an inverter (rvt, l=20n, 2 + 2 fins), output m0..m7
*   p0, p8: the main detector's input, an inverter (rvt, 1-fin pmos, 2-fin nmos)
*   p1b:    the kit flop that the level above clocks from p1b (clock pin about 0.5 fF)
NMN0 m0 p0 0 0 nmos_rvt l=20n nfin=2
NMP0 m0 p0 vld vld pmos_rvt l=20n nfin=2
NMN1 m1 p1 0 0 nmos_rvt l=20n nfin=2
NMP1 m1 p1 vld vld pmos_rvt l=20n nfin=2
NMN2 m2 p2 0 0 nmos_rvt l=20n nfin=2
NMP2 m2 p2 vld vld pmos_rvt l=20n nfin=2
NMN3 m3 p3 0 0 nmos_rvt l=20n nfin=2
NMP3 m3 p3 vld vld pmos_rvt l=20n nfin=2
NMN4 m4 p4 0 0 nmos_rvt l=20n nfin=2
NMP4 m4 p4 vld vld pmos_rvt l=20n nfin=2
NMN5 m5 p5 0 0 nmos_rvt l=20n nfin=2
NMP5 m5 p5 vld vld pmos_rvt l=20n nfin=2
NMN6 m6 p6 0 0 nmos_rvt l=20n nfin=2
NMP6 m6 p6 vld vld pmos_rvt l=20n nfin=2
NMN7 m7 p7 0 0 nmos_rvt l=20n nfin=2
NMP7 m7 p7 vld vld pmos_rvt l=20n nfin=2
NRP r0 p0 vld vld pmos_rvt l=20n nfin=1
NRN r0 p0 0 0 nmos_rvt l=20n nfin=2
NFP r8 p8 vld vld pmos_rvt l=20n nfin=1
NFN r8 p8 0 0 nmos_rvt l=20n nfin=2
Cp1b p1b 0 {0.5f*cscale}

* wire load on every net of the bench
Cn_in in 0 {cnet}
Cn_vctrl vctrl 0 {cnet}
Cn_vbn vbn 0 {cnet}
Cn_vbp vbp 0 {cnet}
Cn_p0 p0 0 {cnet}
Cn_p1 p1 0 {cnet}
Cn_p2 p2 0 {cnet}
Cn_p3 p3 0 {cnet}
Cn_p4 p4 0 {cnet}
Cn_p5 p5 0 {cnet}
Cn_p6 p6 0 {cnet}
Cn_p7 p7 0 {cnet}
Cn_p8 p8 0 {cnet}
Cn_m0 m0 0 {cnet}
Cn_m1 m1 0 {cnet}
Cn_m2 m2 0 {cnet}
Cn_m3 m3 0 {cnet}
Cn_m4 m4 0 {cnet}
Cn_m5 m5 0 {cnet}
Cn_m6 m6 0 {cnet}
Cn_m7 m7 0 {cnet}
Cn_r0 r0 0 {cnet}
Cn_r8 r8 0 {cnet}

.control
set width=250
op
let vp4 = v(p4)
let iddst = -i(vdd)*1e6
echo "v_p4_v = $&vp4"
echo "idd_static_ua = $&iddst"
rusage all
.endc
.end
