Dotap line block deck: time-step check of the line bench (benches/line.sp)
* ---------------------------------------------------------------------------------------
* The netlist of benches/line.sp (cells/vcdl.sp, cells/bias.sp and the same level-above
* stand-ins), one rising edge, line delay p0 -> p8 at vdd/2, the same stop time as the
* line bench's table (1.3 x the delay + 100 ps), at two maximum time steps each:
*   d_b0_v70_s<S>_ps   band 0, vctrl = 0.70*vdd, at S = 1, 2 and 3 ps (2 ps is the line
*                      bench's floor; its first point runs at 3 ps, 1 % of its first
*                      estimate of 300 ps)
*   d_b7_v40_s<S>_ps   band 7, vctrl = 0.40*vdd, at S = 1 and 8 ps (the line bench's
*                      8 ps ceiling)
*   err_b0_v70_s<S>_pct, err_b7_v40_s<S>_pct   a coarse step's error against 1 ps, in %
* Cost: five transients (about 180 transistors), about 15 s of CPU at tt.
* Run (a development configuration, e.g. dev.toml, that includes signoff/dotap.limits.toml,
* lists cells = ["dly_cell", "bias"] with schematic = "cells/{cell}.sp", and one
* [[bench]] name = "line_step", deck = "benches/blocks/line_step.sp"), from the project's
* root:  signoff sim dev.toml line_step --corner tt
* ---------------------------------------------------------------------------------------
.include cells/vcdl.sp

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
* the band bits b0 b1 b2 (a band c of the line bench's rows) go to each cell's capacitor bits
* b2 b3 b4 (sub-band 4c); the varactor bits b0 b1 are held low
Xline in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp
+ 0 0 b0 b1 b2 0 0 b0 b1 b2
+ 0 0 b0 b1 b2 0 0 b0 b1 b2
+ 0 0 b0 b1 b2 0 0 b0 b1 b2
+ 0 0 b0 b1 b2 0 0 b0 b1 b2
+ vdd 0 vcdl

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
setplot const
let vh = op1.v(vdd)/2
destroy op1
let dref = 0
* band 0, vctrl = 0.70*vdd: stop time 1.3 x 166 ps + 100 ps
alterparam bb0 = 0
alterparam bb1 = 0
alterparam bb2 = 0
alterparam vcf = 0.70
foreach s 1 2 3
  let tmx = $s*1e-12
  reset
  tran 1p 320p 0 $&tmx
  meas tran dr trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
  let dps = dr*1e12
  echo "d_b0_v70_s{$s}_ps = $&dps"
  if $s = 1
    let const.dref = dr
  else
    let er = (dr - const.dref)/const.dref*100
    echo "err_b0_v70_s{$s}_pct = $&er"
  end
  destroy
  setplot const
end
* band 7, vctrl = 0.40*vdd: stop time 1.3 x 1045 ps + 100 ps
alterparam bb0 = 1
alterparam bb1 = 1
alterparam bb2 = 1
alterparam vcf = 0.40
foreach s 1 8
  let tmx = $s*1e-12
  reset
  tran 1p 1.46n 0 $&tmx
  meas tran dr trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
  let dps = dr*1e12
  echo "d_b7_v40_s{$s}_ps = $&dps"
  if $s = 1
    let const.dref = dr
  else
    let er = (dr - const.dref)/const.dref*100
    echo "err_b7_v40_s{$s}_pct = $&er"
  end
  destroy
  setplot const
end
rusage all
.endc
.end
