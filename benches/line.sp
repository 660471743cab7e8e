Dotap line bench: the delay line (cells/vcdl.sp) and the bias generator over control voltage and band
* ---------------------------------------------------------------------------------------
* What it prints (name = number):
*   d_b<B>_v<P>_ps   line delay p0 -> p8, rising edges, all eight cells at band B, at
*                    vctrl = P/100 * vdd, P = 70 65 60 55 50 45 40 (the tuning curves)
*   min_delay_ps     band 0 at vctrl = 0.70*vdd (fast end of the window)
*   max_delay_ps     band 7 at vctrl = 0.40*vdd (slow end)
*   ov_b<B>_pct      overlap of bands B and B+1 inside the window, as a share of the
*                    narrower band's span; band_overlap_pct is the least of them
*   band250, band500 the lowest band whose window range holds 250 ps (500 ps): where a
*                    search that walks the bands up from the fastest stops
*   v250_frac, v500_frac   vctrl/vdd there (interpolated in the table)
*   k250_ps_per_v, k500_ps_per_v   line gain K = dD/dv there, from two extra runs at
*                    +-0.01*vdd (negative: the line speeds up as vctrl rises)
*   k250_b<B>_ps_per_v, k500_b<B>_ps_per_v   K in every band that holds the point, from
*                    the table (slope of the 0.05*vdd segment that holds it)
*   k_ratio          k500_ps_per_v / k250_ps_per_v (the loop gain's ratio between 2 and
*                    4 GHz at a fixed pump current and filter capacitor)
*   d_rise_b3_v55_ps, d_fall_b3_v55_ps, rise_fall_pct   both edges at one point
*   idd_static_ua    supply current with no edge, vctrl = 0.70*vdd (bias and leakage)
*   line_idd_4g_ua, line_power_4g_uw   line supply (vcdl and bias) with a 4.0 GHz
*                    clock at the 250 ps point
*   tap<K>_4g_ps, line_4g_ps, tap_dev_4g_pct   the eight tap spacings in that run (5th
*                    edge), their sum, and the largest |spacing - mean| / mean (no
*                    mismatch: the systematic part of the tap spacing error)
*   tran_points      time points of all transients (the bench's cost; rusage all, at
*                    the end of the log, prints "Total elapsed time", its time on one
*                    core: 78 to 121 s at tt over four runs of `signoff sim
*                    signoff/dotap.toml line --corner tt` on this shared machine,
*                    83 to 97 s at the other corners)
* Loads (the level above, stand-ins here, on their own supply vld so that they are not
* counted as line power): each of p0..p7 drives one mux8 tap input inverter (rvt, l=20n,
* 2 + 2 fins; output m0..m7 with {cnet}); p0 and p8 drive one main-detector input
* inverter each (rvt, 1-fin pmos and 2-fin nmos); p1b (vcdl's detector dummy on p1) drives
* the clock pin of the kit flop that the level above clocks from it, 0.5 fF here; p4b (the
* dummy on p4) the clock pin of the harmonic detector's TSPC flop, 0.32 fF here; every net
* carries {cnet}. Input clock: ideal, 10 to 90 % edge of 15 ps (a 19 ps ramp).
* Runs: one transient per point, each sized from the previous delay (56 table points, two
* K runs per point, one rise/fall run, one 4 GHz run). Time step: at most 1 % of the
* expected delay, clamped to 2..8 ps in the table and 2..5 ps elsewhere. The table's first
* point (band 0 at 0.70*vdd) runs at 3 ps, 1 % of its first estimate of 300 ps. Block deck
* benches/blocks/line_step.sp at tt (its command is in its header): band 0 at 0.70*vdd,
* 2 ps moves the delay by 0.18 % and 3 ps by 0.51 % against 1 ps; band 7 at 0.40*vdd, 8 ps
* by 0.08 %.
* ---------------------------------------------------------------------------------------
.include cells/vcdl.sp

.param vcf=0.70 bb0=0 bb1=0 bb2=0 bb3=0 bb4=0 pw=5n per=10n
.options method=trap

Vdd vdd 0 {vdd}
Vld vld 0 {vdd}
Vc vctrl 0 {vcf*vdd}
Vb0 b0 0 {bb0*vdd}
Vb1 b1 0 {bb1*vdd}
Vb2 b2 0 {bb2*vdd}
Vb3 b3 0 {bb3*vdd}
Vb4 b4 0 {bb4*vdd}
Vin in 0 pulse(0 {vdd} 20p 19p 19p {pw} {per})

Xbias vctrl vbn vbp vdd 0 bias
Xline in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp
+ b0 b1 b2 b3 b4 b0 b1 b2 b3 b4
+ b0 b1 b2 b3 b4 b0 b1 b2 b3 b4
+ b0 b1 b2 b3 b4 b0 b1 b2 b3 b4
+ b0 b1 b2 b3 b4 b0 b1 b2 b3 b4
+ vdd 0 vcdl

* level-above stand-ins (cells/dotap.sp), on their own supply vld so that they are not
* counted as line power:
*   p0..p7: the mux8 tap input, an inverter (rvt, l=20n, 2 + 2 fins), output m0..m7
*   p0, p8: the main detector's input, an inverter (rvt, 1-fin pmos, 2-fin nmos)
*   p1b:    the kit flop that the level above clocks from p1b (clock pin about 0.5 fF)
*   p4b:    the clock pin of the harmonic detector's TSPC flop (div8_ff), 0.32 fF: the charge
*           that pin draws over a full swing of ck at tt is 0.30 to 0.33 fF times vdd (d high
*           or low, rising or falling). The flop itself here stopped a table transient under
*           trap (docs/failures/line_bench_p4b_flop.md)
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
Cp4b p4b 0 {0.32f*cscale}

* wire load on every net of the bench (p1b's is inside cells/vcdl.sp)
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
let vddv = op1.v(vdd)
let vh = vddv/2
let iddst = -op1.i(vdd)*1e6
echo "idd_static_ua = $&iddst"
destroy op1
let dtab = vector(56)*0
let stab = vector(224)*0
let dk1 = 0
let dk2 = 0
let dr3 = 0
let df3 = 0
let iav4 = 0
let npts = 0
let tsp = vector(8)*0
let est = 300e-12
let est0 = 300e-12

* ---- the table: sub-bands from the fastest, control voltage from the fast end to the slow
* end. Sub-bands 4c (b0 = b1 = 0) are the bands c of the rows (d_b<c>_v<P>_ps); the others
* are printed as d_s<S>_v<P>_ps ------------------------------------------------------------
foreach sb 0 1 2 3 4 5 6 7 8 10 12 16 18 20 24 28
  let bit0 = $sb % 2
  let bit1 = floor($sb / 2) % 2
  let bit2 = floor($sb / 4) % 2
  let bit3 = floor($sb / 8) % 2
  let bit4 = floor($sb / 16) % 2
  alterparam bb0 = $&bit0
  alterparam bb1 = $&bit1
  alterparam bb2 = $&bit2
  alterparam bb3 = $&bit3
  alterparam bb4 = $&bit4
  let vi = 6
  foreach v 70 65 60 55 50 45 40
    let vf = $v / 100
    alterparam vcf = $&vf
    let ts = const.est*1.3 + 100e-12
    let tmx = const.est/100
    if tmx < 2e-12
      let tmx = 2e-12
    end
    if tmx > 8e-12
      let tmx = 8e-12
    end
    reset
    tran 1p $&ts 0 $&tmx
    meas tran dr trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
    let const.npts = const.npts + length(time)
    let const.est = dr
    let const.stab[$sb*7+const.vi] = dr
    let dps = dr*1e12
    if $sb % 4 = 0
      let bq = $sb / 4
      let const.dtab[bq*7+const.vi] = dr
      set bqs = "$&bq"
      echo "d_b{$bqs}_v{$v}_ps = $&dps"
    else
      echo "d_s{$sb}_v{$v}_ps = $&dps"
    end
    destroy
    setplot const
    if vi = 6
      let est0 = est
    end
    let vi = vi - 1
  end
  let est = est0*1.2
end

* ---- range and overlap -----------------------------------------------------------------
let mind = dtab[6]*1e12
let maxd = dtab[49]*1e12
echo "min_delay_ps = $&mind"
echo "max_delay_ps = $&maxd"
let ovmin = 1e9
let b = 0
while b < 7
  let lo0 = dtab[b*7]
  let hi0 = dtab[b*7+6]
  let lo1 = dtab[(b+1)*7]
  let hi1 = dtab[(b+1)*7+6]
  let spn = lo0 - hi0
  if (lo1 - hi1) < spn
    let spn = lo1 - hi1
  end
  let ov = (lo0 - hi1)/spn*100
  set bs = "$&b"
  echo "ov_b{$bs}_pct = $&ov"
  if ov < ovmin
    let ovmin = ov
  end
  let b = b + 1
end
echo "band_overlap_pct = $&ovmin"

* ---- gain at the 250 ps and 500 ps points ----------------------------------------------
let p250b = -1
let p250v = 0.55
let k250 = 0
let k500 = 0
foreach tp 250 500
  let tgt = $tp * 1e-12
  let bsel = -1
  let vsel = 0.55
  let b = 7
  while b >= 0
    if dtab[b*7+6] <= tgt
      if dtab[b*7] >= tgt
        let i = 0
        while i < 6
          let da = dtab[b*7+i]
          let db = dtab[b*7+i+1]
          if da >= tgt
            if db <= tgt
              let vx = 0.40 + 0.05*i + (da - tgt)/(da - db)*0.05
              let kx = (db - da)/(0.05*vddv)*1e12
              set bs = "$&b"
              echo "k{$tp}_b{$bs}_ps_per_v = $&kx"
              let bsel = b
              let vsel = vx
            end
          end
          let i = i + 1
        end
      end
    end
    let b = b - 1
  end
  echo "band{$tp} = $&bsel"
  echo "v{$tp}_frac = $&vsel"
  let kk = 0
  if bsel >= 0
    let bit0 = bsel % 2
    let bit1 = floor(bsel / 2) % 2
    let bit2 = floor(bsel / 4) % 2
    alterparam bb0 = 0
    alterparam bb1 = 0
    alterparam bb2 = $&bit0
    alterparam bb3 = $&bit1
    alterparam bb4 = $&bit2
    let ts = tgt*1.35 + 100e-12
    let tmx = tgt/100
    if tmx < 2e-12
      let tmx = 2e-12
    end
    if tmx > 5e-12
      let tmx = 5e-12
    end
    let vlo = vsel - 0.01
    alterparam vcf = $&vlo
    reset
    tran 1p $&ts 0 $&tmx
    meas tran dlo trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
    let const.npts = const.npts + length(time)
    let const.dk1 = dlo
    destroy
    setplot const
    let vhi = vsel + 0.01
    alterparam vcf = $&vhi
    reset
    tran 1p $&ts 0 $&tmx
    meas tran dhi trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
    let const.npts = const.npts + length(time)
    let const.dk2 = dhi
    destroy
    setplot const
    let kk = (dk2 - dk1)/(0.02*vddv)*1e12
  end
  echo "k{$tp}_ps_per_v = $&kk"
  if $tp = 250
    let p250b = bsel
    let p250v = vsel
    let k250 = kk
  else
    let k500 = kk
  end
end
let kr = 0
if k250 < 0
  let kr = k500/k250
end
echo "k_ratio = $&kr"

* ---- both edges at one point: band 3, vctrl = 0.55*vdd ---------------------------------
alterparam bb0 = 0
alterparam bb1 = 0
alterparam bb2 = 1
alterparam bb3 = 1
alterparam bb4 = 0
alterparam vcf = 0.55
let e3 = dtab[3*7+3]
let pwf = e3*1.3 + 100e-12
alterparam pw = $&pwf
let ts = pwf + e3*1.3 + 100e-12
let tmx = e3/100
if tmx < 2e-12
  let tmx = 2e-12
end
if tmx > 5e-12
  let tmx = 5e-12
end
reset
tran 1p $&ts 0 $&tmx
meas tran drf trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
meas tran dff trig v(p0) val=$&vh fall=1 targ v(p8) val=$&vh fall=1
let const.npts = const.npts + length(time)
let const.dr3 = drf
let const.df3 = dff
destroy
setplot const
let drp = dr3*1e12
let dfp = df3*1e12
let rfp = (df3 - dr3)/dr3*100
echo "d_rise_b3_v55_ps = $&drp"
echo "d_fall_b3_v55_ps = $&dfp"
echo "rise_fall_pct = $&rfp"

* ---- the codes 8s: every cell at sub-band s, where each holds 250 ps and 500 ps ---------
* v250_s<S>_frac, v500_s<S>_frac: vctrl/vdd at which the line with every cell at sub-band S
* spans 250 ps (500 ps), interpolated in the table; -1 when the line is slower than that at
* the window's fast end (0.70*vdd), 2 when it is faster at the slow end (0.40*vdd)
let v250s = vector(32)*0 - 1
foreach sb 0 1 2 3 4 5 6 7 8 10 12 16 18 20 24 28
  foreach tp 250 500
    let tgt = $tp * 1e-12
    let vx = -1
    if stab[$sb*7] < tgt
      let vx = 2
    end
    let i = 0
    while i < 6
      let da = stab[$sb*7+i]
      let db = stab[$sb*7+i+1]
      if da >= tgt
        if db <= tgt
          let vx = 0.40 + 0.05*i + (da - tgt)/(da - db)*0.05
        end
      end
      let i = i + 1
    end
    echo "v{$tp}_s{$sb}_frac = $&vx"
    if $tp = 250
      let v250s[$sb] = vx
    end
  end
end

* ---- sub-band steps at the 4.0 GHz point -------------------------------------------------
* For each S = 0..8 whose line holds 250 ps inside the window: the line with every cell at
* S - 1, S and S + 1, each at vctrl = v250_s<S>_frac * vdd (single rising edge):
* stepup_s<S>_pct = (D(S+1) - D(S)) / D(S), stepdn_s<S>_pct = (D(S) - D(S-1)) / D(S-1),
* a sub-band step as a share of a cell's delay at the 4.0 GHz lock point of the code 8S;
* subband_step_all_pct the largest of them; subband_step_max_pct the larger of the two at
* the start code's sub-band lss (below), or, when its line does not hold 250 ps inside the
* window, at the nearest sub-band below it that does (the loop that starts there locks
* beyond the window's fast end, and drift tracking steps it down towards that sub-band):
* the steps that the 4.0 GHz lock code and one drift step either way meet
let lss = 2
let smax = 0
let dstp = vector(3)*0
let sup = vector(9)*0
let sdn = vector(9)*0
foreach sb 0 1 2 3 4 5 6 7 8
  let vx = v250s[$sb]
  if vx >= 0.40
    if vx <= 0.70
      alterparam vcf = $&vx
      let j = 0
      while j < 3
        let sj = $sb - 1 + j
        if sj >= 0
          let bit0 = sj % 2
          let bit1 = floor(sj / 2) % 2
          let bit2 = floor(sj / 4) % 2
          let bit3 = floor(sj / 8) % 2
          alterparam bb0 = $&bit0
          alterparam bb1 = $&bit1
          alterparam bb2 = $&bit2
          alterparam bb3 = $&bit3
          alterparam bb4 = 0
          reset
          tran 1p 500p 0 2.5p
          meas tran dq trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
          let const.npts = const.npts + length(time)
          let const.dstp[const.j] = dq
          destroy
          setplot const
        end
        let j = j + 1
      end
      let su = (dstp[2] - dstp[1])/dstp[1]*100
      let sup[$sb] = su
      echo "stepup_s{$sb}_pct = $&su"
      if su > smax
        let smax = su
      end
      if $sb > 0
        let sd = (dstp[1] - dstp[0])/dstp[0]*100
        let sdn[$sb] = sd
        echo "stepdn_s{$sb}_pct = $&sd"
        if sd > smax
          let smax = sd
        end
      end
    end
  end
end
echo "subband_step_all_pct = $&smax"
let sl = lss
let slock = -1
while sl >= 0
  if v250s[sl] >= 0.40
    if v250s[sl] <= 0.70
      let slock = sl
      break
    end
  end
  let sl = sl - 1
end
let slmax = 0
if slock >= 0
  let slmax = sup[slock]
  if sdn[slock] > slmax
    let slmax = sdn[slock]
  end
end
echo "subband_lock_s = $&slock"
echo "subband_step_max_pct = $&slmax"

* ---- the L_START line at 4.0 GHz: every cell at sub-band lss (the start code 8 lss) ------
* lstart_tap<K>_4g_ps, lstart_tap_dev_4g_pct: the eight tap spacings (5th edge) with a
* 4.0 GHz clock at vctrl = v250_s<lss>_frac * vdd (0.70 when the line is slower than 250 ps
* there, 0.40 when faster), the largest |spacing - mean| / mean; lstart_line_4g_ps their sum
let vx = v250s[lss]
if vx < 0.40
  let vx = 0.70
end
if vx > 0.70
  let vx = 0.40
end
alterparam vcf = $&vx
alterparam bb0 = 0
alterparam bb1 = 1
alterparam bb2 = 0
alterparam bb3 = 0
alterparam bb4 = 0
alterparam per = 250p
alterparam pw = 106p
reset
tran 1p 1.6n 0 2p
let const.npts = const.npts + length(time)
meas tran tt0 when v(p0)=$&vh rise=5
meas tran tt1 when v(p1)=$&vh rise=5
meas tran tt2 when v(p2)=$&vh rise=5
meas tran tt3 when v(p3)=$&vh rise=5
meas tran tt4 when v(p4)=$&vh rise=5
meas tran tt5 when v(p5)=$&vh rise=5
meas tran tt6 when v(p6)=$&vh rise=5
meas tran tt7 when v(p7)=$&vh rise=5
meas tran tt8 when v(p8)=$&vh rise=5
let const.tsp[0] = tt1 - tt0
let const.tsp[1] = tt2 - tt1
let const.tsp[2] = tt3 - tt2
let const.tsp[3] = tt4 - tt3
let const.tsp[4] = tt5 - tt4
let const.tsp[5] = tt6 - tt5
let const.tsp[6] = tt7 - tt6
let const.tsp[7] = tt8 - tt7
destroy
setplot const
let tmean = mean(tsp)
let tdev = 0
let k = 0
while k < 8
  let e = abs(tsp[k] - tmean)/tmean*100
  let sk = tsp[k]*1e12
  set ks = "$&k"
  echo "lstart_tap{$ks}_4g_ps = $&sk"
  if e > tdev
    let tdev = e
  end
  let k = k + 1
end
let tsum = tmean*8e12
echo "lstart_v_frac = $&vx"
echo "lstart_line_4g_ps = $&tsum"
echo "lstart_tap_dev_4g_pct = $&tdev"
alterparam per = 10n
alterparam pw = 5n

* ---- line supply with a 4.0 GHz clock at the 250 ps point ------------------------------
if p250b < 0
  let p250b = 0
  let p250v = 0.70
end
let bit0 = p250b % 2
let bit1 = floor(p250b / 2) % 2
let bit2 = floor(p250b / 4) % 2
alterparam bb0 = 0
alterparam bb1 = 0
alterparam bb2 = $&bit0
alterparam bb3 = $&bit1
alterparam bb4 = $&bit2
alterparam vcf = $&p250v
alterparam per = 250p
alterparam pw = 106p
reset
tran 1p 1.6n 0 2p
meas tran iav avg i(vdd) from=0.6n to=1.6n
let const.npts = const.npts + length(time)
let const.iav4 = iav
meas tran tt0 when v(p0)=$&vh rise=5
meas tran tt1 when v(p1)=$&vh rise=5
meas tran tt2 when v(p2)=$&vh rise=5
meas tran tt3 when v(p3)=$&vh rise=5
meas tran tt4 when v(p4)=$&vh rise=5
meas tran tt5 when v(p5)=$&vh rise=5
meas tran tt6 when v(p6)=$&vh rise=5
meas tran tt7 when v(p7)=$&vh rise=5
meas tran tt8 when v(p8)=$&vh rise=5
let const.tsp[0] = tt1 - tt0
let const.tsp[1] = tt2 - tt1
let const.tsp[2] = tt3 - tt2
let const.tsp[3] = tt4 - tt3
let const.tsp[4] = tt5 - tt4
let const.tsp[5] = tt6 - tt5
let const.tsp[6] = tt7 - tt6
let const.tsp[7] = tt8 - tt7
destroy
setplot const
let idd4 = -iav4*1e6
let pw4 = idd4*vddv
echo "line_idd_4g_ua = $&idd4"
echo "line_power_4g_uw = $&pw4"
* tap spacing at the 250 ps point, no mismatch: the largest |spacing - mean| / mean
let tmean = mean(tsp)
let tdev = 0
let k = 0
while k < 8
  let e = abs(tsp[k] - tmean)/tmean*100
  let sk = tsp[k]*1e12
  set ks = "$&k"
  echo "tap{$ks}_4g_ps = $&sk"
  if e > tdev
    let tdev = e
  end
  let k = k + 1
end
let tsum = tmean*8e12
echo "line_4g_ps = $&tsum"
echo "tap_dev_4g_pct = $&tdev"
echo "tran_points = $&npts"
rusage all
* the deck's CPU time (the ngspice process's rusage), printed as cpu_s
shell sh $ROOT/benches/cpu.sh
.endc
.end
