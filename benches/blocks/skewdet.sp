Dotap design bench: the two skew decisions' thresholds against -T/16 and +3T/32 at 2.0, 3.0 and 4.0 GHz, on the line's own bias
* The half-cell decision late (dotap_skewhc of cells/dotap.sp, theta_lo = -T/16) and the
* decision over (dotap_skewov, theta_hi = +3T/32, the tap followed in lock), each instanced
* from cells/dotap.sp as dotap instances them, at the three input frequencies F = 4.0, 3.0
* and 2.0 GHz (T = 1/F). The fixed-threshold decision dotap_skewdec, measured beside
* dotap_skewhc by this bench up to e6704bd, left the IP with issue 13 (part 3) and this bench
* no longer runs it: its figures stay in cells/dotap.sp's header as they were read.
* For each F the deck first sets the line (cells/vcdl.sp with the bias of cells/bias.sp, the
* harmonic detector dotap_hdet on the taps' detector dummies as dotap has it, and the
* level-above loads of benches/line.sp, as benches/blocks/hdet.sp) to one period: the band
* code L (the controller's convention of rtl/README.md: with q = L / 8 and r = L % 8, cells
* 0..r-1 in band q+1, the others in band q) and then vctrl by the secant rule until the
* single-edge delay p0 -> p8 is within 0.2 ps of T. L: at 4.0 GHz the start band
* L_START = 4; at 3.0 and 2.0 GHz the lowest of the codes 8q + 4 (r = 4, the split of every
* code that the controller's scan picks: 4, 12, 20, 36) whose delay at 0.40*vdd (the
* window's slow end) reaches T. Both decisions take cells 1 and 5's band bits (band3..5,
* band15..17), vbn and vbp.
* Then, with the line's input held low and vctrl, vbn, vbp and the bands held, clk (period
* T) and two return clocks retl and reth (period T + 1 ps each) run together: comparison n
* has the return edge x_n = x0 + n ps after the input edge, x0 = round(-T/16) - 26 ps for
* retl (late) and round(3T/32) - 26 ps for reth (over), 53 comparisons, the first two a
* warm-up; each decision read 0.6 T after its return edge. Edges 15 ps 10-90 %.
* Printed for each F (K = 40, 30, 20 for 4.0, 3.0, 2.0 GHz):
*   L_f<K>, vc_f<K>_frac   the band code and vctrl / vdd that hold one period
*   d_f<K>_ps              the line's single-edge delay there
*   theta_f<K>_ps          late's threshold (dotap_skewhc): half-way between the last x at
*                          which late reads 0 and the first x from which it reads 1 to the
*                          end of the sweep (999: never)
*   t16_f<K>_ps            -T/16;  err_f<K>_ps = theta_f<K>_ps - (-T/16)
*   steps_f<K>             the number of 0/1 changes of late in the sweep (1: a single step)
*   thetahi_f<K>_ps        over's threshold (dotap_skewov), read the same way
*   t332_f<K>_ps           +3T/32; errhi_f<K>_ps = thetahi_f<K>_ps - 3T/32
*   stepshi_f<K>           the number of 0/1 changes of over in the sweep
* cpu_s: the run's CPU time (rusage), printed at the end.
* Run: signoff sim benches/blocks/blocks.toml skewdet --corner C. A design bench.
.include cells/vcdl.sp
.include cells/dotap.sp
.include cells/div8.sp
.param tper=250p tedge=18.75p x0=-42p x0h=-3p pck=0
.param vcf=0.55 pw=5n per=10n tin=20p pin=1
.param k0=0 k1=0 k2=0 k3=0 k4=0 k5=0 k6=0 k7=0 k8=0 k9=0 k10=0 k11=0 k12=0 k13=0
.param k14=0 k15=0 k16=0 k17=0 k18=0 k19=0 k20=0 k21=0 k22=0 k23=0 k24=0 k25=0 k26=0 k27=0
.param k28=0 k29=0 k30=0 k31=0 k32=0 k33=0 k34=0 k35=0 k36=0 k37=0 k38=0 k39=0
Vdd vdd 0 {vdd}
Vld vld 0 {vdd}
Vc vctrl 0 {vcf*vdd}
Vk0 b0 0 {k0*vdd}
Vk1 b1 0 {k1*vdd}
Vk2 b2 0 {k2*vdd}
Vk3 b3 0 {k3*vdd}
Vk4 b4 0 {k4*vdd}
Vk5 b5 0 {k5*vdd}
Vk6 b6 0 {k6*vdd}
Vk7 b7 0 {k7*vdd}
Vk8 b8 0 {k8*vdd}
Vk9 b9 0 {k9*vdd}
Vk10 b10 0 {k10*vdd}
Vk11 b11 0 {k11*vdd}
Vk12 b12 0 {k12*vdd}
Vk13 b13 0 {k13*vdd}
Vk14 b14 0 {k14*vdd}
Vk15 b15 0 {k15*vdd}
Vk16 b16 0 {k16*vdd}
Vk17 b17 0 {k17*vdd}
Vk18 b18 0 {k18*vdd}
Vk19 b19 0 {k19*vdd}
Vk20 b20 0 {k20*vdd}
Vk21 b21 0 {k21*vdd}
Vk22 b22 0 {k22*vdd}
Vk23 b23 0 {k23*vdd}
Vk24 b24 0 {k24*vdd}
Vk25 b25 0 {k25*vdd}
Vk26 b26 0 {k26*vdd}
Vk27 b27 0 {k27*vdd}
Vk28 b28 0 {k28*vdd}
Vk29 b29 0 {k29*vdd}
Vk30 b30 0 {k30*vdd}
Vk31 b31 0 {k31*vdd}
Vk32 b32 0 {k32*vdd}
Vk33 b33 0 {k33*vdd}
Vk34 b34 0 {k34*vdd}
Vk35 b35 0 {k35*vdd}
Vk36 b36 0 {k36*vdd}
Vk37 b37 0 {k37*vdd}
Vk38 b38 0 {k38*vdd}
Vk39 b39 0 {k39*vdd}
Vin in 0 pulse(0 {vdd*pin} {tin} {tedge} {tedge} {pw} {per})
Xbias vctrl vbn vbp vdd 0 bias
Xline in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19
+ b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39
+ vdd 0 vcdl
* level-above loads of the taps (as benches/line.sp)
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
Xhd dd2 dd3 dd6 dd7 mdum hdq vdd 0 dotap_hdet ct=0.25f
* the two decisions on the same input clock, each with its own return clock
Vck clk 0 pulse(0 {vdd*pck} {1n} {tedge} {tedge} {tper/2-tedge} {tper})
Vrt retl 0 pulse(0 {vdd*pck} {1n+x0} {tedge} {tedge} {tper/2-tedge} {tper+1p})
Vrh reth 0 pulse(0 {vdd*pck} {1n+x0h} {tedge} {tedge} {tper/2-tedge} {tper+1p})
Xskd clk retl late vbn vbp b5 b6 b7 b8 b9 b25 b26 b27 b28 b29 vdd 0 dotap_skewhc
Xsko clk reth over vbn vbp b5 b6 b7 b8 b9 b25 b26 b27 b28 b29 vdd 0 dotap_skewov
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
Cn_hdq hdq 0 {cnet}
Cn_clk clk 0 {cnet}
Cn_retl retl 0 {cnet}
Cn_reth reth 0 {cnet}
Cn_late late 0 {cnet}
Cn_over over 0 {cnet}
.options method=gear
.control
set width=250
let vh = 0
let dl = 0
let nsw = 53
let lvn = vector(53)*0
let lvh = vector(53)*0
let fv = vector(3)
let fv[0] = 4.0
let fv[1] = 3.0
let fv[2] = 2.0
let fi = 0
while fi lt 3
  let fg = fv[fi]
  let tq = 1e-9/fg
  let kf = fg*10
  * ---- the line's setting: band code L, then vctrl ----
  alterparam pck = 0
  alterparam pin = 1
  alterparam pw = 5n
  alterparam per = 10n
  alterparam tin = 20p
  let ts = 3*tq + 300e-12
  let lsel = 16
  let q = 0
  while q lt 7
    let lsel = 32*q + 16
    if fi eq 0
      let lsel = 16
    end
    * the band bits of code lsel = 8 sb: every cell at sub-band sb = 4 q + 2 (b0..b4 =
    * band[5k..5k+4])
    let k = 0
    while k lt 8
      let bk = 4*q + 2
      if fi eq 0
        let bk = 2
      end
      let j = 0
      let dv = 1
      while j lt 5
        let ix = 5*k + j
        let bit = floor(bk / dv) % 2
        alterparam k{$&ix} = $&bit
        let j = j + 1
        let dv = 2*dv
      end
      let k = k + 1
    end
    if fi eq 0
      break
    end
    alterparam vcf = 0.40
    reset
    tran 1p $&ts 0 2p
    let vh = v(vdd)[length(time)-1]/2
    let const.vh = vh
    meas tran d40 trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
    let const.dl = d40
    destroy
    setplot const
    if dl ge tq
      break
    end
    let q = q + 1
  end
  * secant on vctrl from 0.40 and 0.70 times vdd
  let va = 0.40
  alterparam vcf = 0.40
  reset
  tran 1p $&ts 0 2p
  let vh = v(vdd)[length(time)-1]/2
  let const.vh = vh
  meas tran da1 trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
  let const.dl = da1
  destroy
  setplot const
  let da = dl
  let vb = 0.70
  alterparam vcf = 0.70
  reset
  tran 1p $&ts 0 2p
  meas tran db1 trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
  let const.dl = db1
  destroy
  setplot const
  let db = dl
  let it = 0
  let vsel = vb
  let dsel = db
  while it lt 10
    let vn = vb + (tq - db)*(vb - va)/(db - da)
    if vn gt 0.95
      let vn = 0.95
    end
    if vn lt 0.25
      let vn = 0.25
    end
    alterparam vcf = $&vn
    reset
    tran 1p $&ts 0 2p
    meas tran dn1 trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
    let const.dl = dn1
    destroy
    setplot const
    let va = vb
    let da = db
    let vb = vn
    let db = dl
    let vsel = vn
    let dsel = dl
    if abs(dl - tq) lt 0.2e-12
      break
    end
    let it = it + 1
  end
  * ---- the sweep: line input held low, clk, retl and reth running ----
  let x0v = (floor(-tq*1e12/16 + 0.5) - 26)*1e-12
  let x0hv = (floor(3*tq*1e12/32 + 0.5) - 26)*1e-12
  alterparam vcf = $&vsel
  alterparam pin = 0
  alterparam pck = 1
  alterparam tper = $&tq
  alterparam x0 = $&x0v
  alterparam x0h = $&x0hv
  reset
  let tsw = 1e-9 + x0hv + 30e-12 + nsw*(tq + 1e-12) + 0.7*tq
  tran 1p $&tsw 0 2p
  let n = 0
  while n lt nsw
    let tr = 1e-9 + x0v + n*(tq + 1e-12) + 0.6*tq
    meas tran a1 find v(late) at=$&tr
    let trh = 1e-9 + x0hv + n*(tq + 1e-12) + 0.6*tq
    meas tran a2 find v(over) at=$&trh
    let const.lvn[n] = a1 gt vh
    let const.lvh[n] = a2 gt vh
    let n = n + 1
  end
  destroy
  setplot const
  * thresholds: from the end backwards
  let x0p = x0v*1e12
  let thn = 999
  let n = nsw - 1
  while n ge 2
    if lvn[n] gt 0.5
      let thn = x0p + n - 0.5
    else
      break
    end
    let n = n - 1
  end
  let x0hp = x0hv*1e12
  let thh = 999
  let n = nsw - 1
  while n ge 2
    if lvh[n] gt 0.5
      let thh = x0hp + n - 0.5
    else
      break
    end
    let n = n - 1
  end
  let nst = 0
  let nsh = 0
  let n = 3
  while n lt nsw
    if lvn[n] ne lvn[n-1]
      let nst = nst + 1
    end
    if lvh[n] ne lvh[n-1]
      let nsh = nsh + 1
    end
    let n = n + 1
  end
  let t16 = -tq*1e12/16
  let er = thn - t16
  let t332 = 3*tq*1e12/32
  let erh = thh - t332
  let dps = dsel*1e12
  echo "L_f{$&kf} = $&lsel"
  echo "vc_f{$&kf}_frac = $&vsel"
  echo "d_f{$&kf}_ps = $&dps"
  echo "theta_f{$&kf}_ps = $&thn"
  echo "t16_f{$&kf}_ps = $&t16"
  echo "err_f{$&kf}_ps = $&er"
  echo "steps_f{$&kf} = $&nst"
  echo "thetahi_f{$&kf}_ps = $&thh"
  echo "t332_f{$&kf}_ps = $&t332"
  echo "errhi_f{$&kf}_ps = $&erh"
  echo "stepshi_f{$&kf} = $&nsh"
  let fi = fi + 1
end
shell sh $ROOT/benches/cpu.sh
.endc
.end
