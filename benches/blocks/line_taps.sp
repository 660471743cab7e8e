Dotap line block deck: tap load sensitivity and the p1b load, at the 4.0 GHz point
* ---------------------------------------------------------------------------------------
* The netlist of benches/line.sp (cells/vcdl.sp, cells/bias.sp and the same level-above
* stand-ins on their own supply vld), clocked at 4.0 GHz (250 ps period), all eight
* cells at one band, with one extra ideal capacitor on a tap. Spacings are taken on the
* 5th rising edge of each tap, at vdd/2.
* What it prints (name = number):
*   Tap load, band 0, vctrl = 0.447*vdd (the line bench's 250 ps point at tt), extra
*   capacitance C on p4, C = 0 (0.001 aF), 0.1 fF, 0.5 fF (x cscale):
*     s34_c<C>_ps   spacing p3 -> p4 (cell X3, the cell that drives p4)
*     s45_c<C>_ps   spacing p4 -> p5 (cell X4, driven by p4)
*     line_c<C>_ps  p0 -> p8
*     ds34_c<C>_pct the change of s34 against C = 0, in %
*   p1b load, band 1, vctrl = 0.54*vdd, extra capacitance C on p1b over the 0.5 fF kit
*   flop clock pin stand-in, C = 0, 0.5 fF, 1.0 fF (x cscale):
*     s01_p<C>_ps, s12_p<C>_ps   spacings p0 -> p1 and p1 -> p2
*   C is named in aF: c0, c100, c500; p0, p500, p1000.
* Cost: six transients of 1.6 ns at a 2 ps step (about 180 transistors): about 35 s of CPU
* at tt.
* Run (a development configuration, e.g. dev.toml, that includes signoff/dotap.limits.toml,
* lists cells = ["dly_cell", "bias"] with schematic = "cells/{cell}.sp", and one
* [[bench]] name = "line_taps", deck = "benches/blocks/line_taps.sp"), from the project's
* root:  signoff sim dev.toml line_taps --corner tt
* ---------------------------------------------------------------------------------------
.include cells/vcdl.sp

.param vcf=0.447 bb0=0 bb1=0 bb2=0 pw=106p per=250p cx=1e-21 cy=1e-21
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
* the extra loads under test
Cx4 p4 0 {cx*cscale}
Cy1b p1b 0 {cy*cscale}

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
let s34ref = 0
* ---- tap load on p4: band 0, vctrl = 0.447*vdd ----
alterparam bb0 = 0
alterparam bb1 = 0
alterparam bb2 = 0
alterparam vcf = 0.447
foreach c 0 100 500
  let cf = $c*1e-18 + 1e-21
  alterparam cx = $&cf
  alterparam cy = 1e-21
  reset
  tran 1p 1.6n 0 2p
  meas tran t0 when v(p0)=$&vh rise=5
  meas tran t3 when v(p3)=$&vh rise=5
  meas tran t4 when v(p4)=$&vh rise=5
  meas tran t5 when v(p5)=$&vh rise=5
  meas tran t8 when v(p8)=$&vh rise=5
  let s34 = (t4 - t3)*1e12
  let s45 = (t5 - t4)*1e12
  let ln = (t8 - t0)*1e12
  echo "s34_c{$c}_ps = $&s34"
  echo "s45_c{$c}_ps = $&s45"
  echo "line_c{$c}_ps = $&ln"
  if $c = 0
    let const.s34ref = s34
  end
  let ds = (s34 - const.s34ref)/const.s34ref*100
  echo "ds34_c{$c}_pct = $&ds"
  destroy
  setplot const
end
* ---- p1b load: band 1, vctrl = 0.54*vdd ----
alterparam bb0 = 1
alterparam bb1 = 0
alterparam bb2 = 0
alterparam vcf = 0.54
alterparam cx = 1e-21
foreach c 0 500 1000
  let cf = $c*1e-18 + 1e-21
  alterparam cy = $&cf
  reset
  tran 1p 1.6n 0 2p
  meas tran t0 when v(p0)=$&vh rise=5
  meas tran t1 when v(p1)=$&vh rise=5
  meas tran t2 when v(p2)=$&vh rise=5
  let s01 = (t1 - t0)*1e12
  let s12 = (t2 - t1)*1e12
  echo "s01_p{$c}_ps = $&s01"
  echo "s12_p{$c}_ps = $&s12"
  destroy
  setplot const
end
rusage all
.endc
.end
