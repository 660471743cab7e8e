Dotap design bench: the harmonic detector for every multiple (dotap_hdet) on the line
* The line (cells/vcdl.sp, all cells at one band, the bias of cells/bias.sp at a set vctrl,
* the level-above tap loads of benches/line.sp) with dotap_hdet on vcdl's detector
* dummies dd2, dd3, dd6, dd7 and its mux dummy mdum (inverted p8), vcdl's ports, with ct
* as cells/dotap.sp instantiates it. p1b carries the enable flop's clock stand-in (0.5 fF);
* p4b nothing (as in cells/dotap.sp).
* Cases: the line held at D = r T, r = 0.9, 1, 1.1, 1.5, 2, 2.5, 3, 3.5, 4, 4.4, at 4.0 GHz
* (T = 250 ps) and at 2.0 GHz (T = 500 ps); expected hdet = 1 for r <= 1.1, 0 above.
* A case runs when the line reaches D: D at most the single-edge delay of band 7 at
* vctrl = 0.30*vdd (the lowest vctrl of the search; the window's slow end is 0.40*vdd)
* and at least that of band 0 at 0.70*vdd (the highest vctrl of the search, the window's fast
* end: the operating point failed at ss_cold at 0.75, 0.80 and 0.95*vdd, band 0, scratch
* runs /work/runs/hdet/probe_op*). Setting: the lowest band whose single-edge
* delay at 0.40*vdd reaches D (band 7 below 0.40*vdd beyond it), then vctrl by the secant
* rule on single rising edges until |D_edge - D| < 0.5 % D; then a clock of period T runs
* until the line is full plus 6 periods, and vctrl is corrected by the secant's slope until
* the clocked run's own delay (p0 -> p8, rising, the last edge) is within 0.5 % of D (at
* most five clocked runs: the single-edge slope, then the secant on the clocked runs; vctrl
* down to 0.20*vdd there, since the clocked delay lies below the single-edge one). The last
* three samples are read.
* A case needs the line to pass the clock: a starved cell slower than about a third of the
* period swallows the half-period pulses (at tt, 4.0 GHz, the clocked line's delay rose from
* 2.18 T to 2.31 T as vctrl fell and then the taps from p3 on stopped toggling: run b2_tt of
* the design, case r = 2.5). Each clocked run checks that every tap p0..p8 swings below
* 0.2*vdd and above 0.8*vdd over its last two periods and that p8's last two rises are one
* period apart (within 10 %). When one does not, the case falls
* back to the last setting that passed the clock (if any) and is read there, judged by the r
* that it holds (rm below); each case of higher r at that frequency then takes a single
* clocked run at its single-edge setting (read when it passes the clock, with no vctrl
* correction). When no run passed, the case prints clk_<F>_r<R> = 0 and its setting only:
* the line holds no D near r T with a clock, and no in-window sample (the only one that the
* controller reads hdet on) can occur there.
* Per case (<F> = 4g or 2g, <R> = 100 r):
*   reach_<F>_r<R>     1 when the line reaches D by single edges (else nothing more is
*                      printed for the case)
*   clk_<F>_r<R>       1 when the clocked line passes the clock (above)
*   hd_<F>_r<R>        hdet after the last sample; ok_<F>_r<R> 1 when all three read the
*                      expected value
*   rm_<F>_r<R>        the clocked run's D / T (the r that the samples saw); held_<F>_r<R>
*                      1 when it is within 1 % of r; fallback_<F>_r<R> 1 when read at the
*                      last setting that passed the clock. Every case read is judged by
*                      its rm (expected 1 when rm < 1.2) and counted in hdet_ok; one not
*                      held is also counted in n_not_held
*   band_<F>_r<R>, vc_<F>_r<R>_frac   the setting
*   su_<F>_r<R>_ps     from the last change of the flop's d (pre, vdd/2) to ck's rising
*                      edge (vdd/2) of the last sample; ho_<F>_r<R>_ps from ck to d's next
*                      change; both capped at T/2 (no change within T/2)
*   margin_<F>_r<R>_ps min(su, ho), negative when d's level at ck is not the expected one;
*                      the flop's own aperture (its sampling point lies about 3 to 8 ps
*                      after its clock's mid-swing on the window flops of dotap_lockwin) is
*                      not subtracted
*   dck_<F>_r<R>_ps    p8's rise (vdd/2) to ck's rise: the clock chain's delay
* Summary:
*   hdet_ok            1 when every case read reads right (all three samples), at least one
*                      case is read, and no clocked run or reach run stopped short
*   run_failed_<F>_r<R>   1 when a clocked run of the case stopped before its end (or the
*                      secant's first points are missing): the case fails (hdet_ok = 0)
*   reach_failed       1 when a reach run stopped short (hdet_ok = 0)
*   n_failed_search_runs   single-edge runs of the search that stopped short (ngspice's
*                      "timestep too small", "trouble with node vbp": three at tt in a
*                      design run whose search went up to 0.95*vdd): the secant retries
*                      half-way to its last good point; counted, not a failure, since the
*                      clocked run alone is judged
*   n_failed_clocked_runs  the cases failed so
*   n_cases, n_unreached, n_no_clock, n_not_held   cases read; cases beyond the line's
*                      single-edge reach; cases where the line passed the clock at no
*                      setting tried; cases read whose clocked D missed r by more than 1 %
*   min_margin_ps      the least margin over the cases run
*   acc_lo_<F>, acc_hi_<F>  the accept interval in r that the r = 1 case's margins imply
*                      (equal cells, linear in r): taps 3 and 7 set the low end, at rates
*                      5T/8 and T/8 per unit r, so the pattern holds at least down to
*                      1 - 8 su / (5 T); taps 2 and 6 the high end (6T/8, 2T/8): at least up
*                      to 1 + 8 ho / (6 T). An inner bound of the true interval.
*   cpu_s              the run's CPU time (benches/cpu.sh)
* Integration: gear (trap stopped the line bench with a flop on p4b,
* docs/failures/line_bench_p4b_flop.md); at most a 2 ps step.
* Run: signoff sim benches/blocks/blocks.toml hdet --corner C. A design bench.
.include cells/vcdl.sp
.include cells/dotap.sp
* div8_ff (the detector's flop) comes with the cell div8; inv with the cell inv
.include cells/div8.sp

.param tedge=18.75p vcf=0.55 bb0=0 bb1=0 bb2=0 pw=5n per=10n tin=20p
Vdd vdd 0 {vdd}
Vld vld 0 {vdd}
Vc vctrl 0 {vcf*vdd}
Vb0 b0 0 {bb0*vdd}
Vb1 b1 0 {bb1*vdd}
Vb2 b2 0 {bb2*vdd}
Vin in 0 pulse(0 {vdd} {tin} {tedge} {tedge} {pw} {per})
Xbias vctrl vbn vbp vdd 0 bias
* the band bits b0 b1 b2 (a band c of the line bench's rows) go to each cell's capacitor bits
* b2 b3 b4 (sub-band 4c); the varactor bits b0 b1 are held low
Xline in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp
+ 0 0 b0 b1 b2 0 0 b0 b1 b2
+ 0 0 b0 b1 b2 0 0 b0 b1 b2
+ 0 0 b0 b1 b2 0 0 b0 b1 b2
+ 0 0 b0 b1 b2 0 0 b0 b1 b2
+ vdd 0 vcdl
Xhd dd2 dd3 dd6 dd7 mdum hdet vdd 0 dotap_hdet ct=0.25f
* level-above loads of the taps (as benches/line.sp): mux8 tap inputs on p0..p7, detector
* inputs on p0 and p8, the enable flop's clock pin on p1b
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
Cn_hdet hdet 0 {cnet}

.options method=gear
.control
set width=250
let nc = 20
let rv = vector(20)
let tv = vector(20)
let rl = vector(10)
let rl[0] = 0.9
let rl[1] = 1.0
let rl[2] = 1.1
let rl[3] = 1.5
let rl[4] = 2.0
let rl[5] = 2.5
let rl[6] = 3.0
let rl[7] = 3.5
let rl[8] = 4.0
let rl[9] = 4.4
let i = 0
while i lt 10
  let rv[i] = rl[i]
  let tv[i] = 250e-12
  let rv[i+10] = rl[i]
  let tv[i+10] = 500e-12
  let i = i + 1
end
* single-edge delays by band at 0.30, 0.40 and 0.70 times vdd, measured when first needed
let d30 = vector(8)*0 - 1
let d40 = vector(8)*0 - 1
let d70 = vector(8)*0 - 1
let u30 = vector(8)*0 + 0.30
let u40 = vector(8)*0 + 0.40
let u70 = vector(8)*0 + 0.70
let vh = 0
let dx = 0
let okc = 0
let hv = 0
let tl = 0
let t8 = 0
let t0 = 0
let su = 0
let ho = 0
let pv = 0
let allok = 1
let ncase = 0
let nunr = 0
let nnoc = 0
let nfs = 0
let nfc = 0
let tstopv = 1
let nnoh = 0
let minmg = 1
let acclo = vector(2)
let flim = vector(2)*0
let acchi = vector(2)
* vdd/2 from an operating point
op
let const.vh = v(vdd)/2
destroy
setplot const
* ---- the reach: band 7 at 0.30*vdd and band 0 at 0.70*vdd (single edges) ----
let b = 7
let vx = 0.30
let k = 0
while k lt 2
  let bit0 = b % 2
  let bit1 = floor(b / 2) % 2
  let bit2 = floor(b / 4) % 2
  alterparam bb0 = $&bit0
  alterparam bb1 = $&bit1
  alterparam bb2 = $&bit2
  alterparam pw = 5n
  alterparam per = 10n
  alterparam tin = 20p
  * up to three tries: 4 ps and 2 ps steps, then vctrl moved by 0.01*vdd inwards (a run
  * that stops short, "trouble with node vbp", did so at ff_cold, band 1, 0.70*vdd)
  let ptry = 0
  let dx = -1
  let vpr = vx
  while (ptry lt 3) and (dx lt 0)
    if ptry eq 2
      let vpr = vpr + (0.5 - vx)*0.05
    end
    alterparam vcf = $&vpr
    reset
    let tstopv = 2.4e-9
    if ptry eq 0
      tran 1p 2.4n 0 4p
    else
      tran 1p 2.4n 0 2p
    end
    let dxx = -1
    if time[length(time)-1] gt 0.999*tstopv
      meas tran dxx trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
    end
    let const.dx = dxx
    destroy
    setplot const
    if dx lt 0
      let nfs = nfs + 1
    end
    let ptry = ptry + 1
  end
  if k eq 0
    let d30[7] = dx
    let u30[7] = vpr
  else
    let d70[0] = dx
    let u70[0] = vpr
  end
  let b = 0
  let vx = 0.70
  let k = k + 1
end
let dmaxr = d30[7]*1e12
let dminr = d70[0]*1e12
if (d30[7] lt 0) or (d70[0] lt 0)
  echo "reach_failed = 1"
  let allok = 0
end
echo "reach_max_ps = $&dmaxr"
echo "reach_min_ps = $&dminr"
let c = 0
while c lt nc
  let rr = rv[c]
  let tq = tv[c]
  let dt = rr*tq
  let ri = floor(rr*100 + 0.5)
  if tq lt 300e-12
    let fi = 4
  else
    let fi = 2
  end
  if (dt gt d30[7]) or (dt lt d70[0])
    echo "reach_{$&fi}g_r{$&ri} = 0"
    let nunr = nunr + 1
    let c = c + 1
    continue
  end
  echo "reach_{$&fi}g_r{$&ri} = 1"
  let ts = 1.35*dt + 150e-12
  let tmx = dt/100
  if tmx lt 2e-12
    let tmx = 2e-12
  end
  if tmx gt 5e-12
    let tmx = 5e-12
  end
  alterparam pw = 5n
  alterparam per = 10n
  alterparam tin = 20p
  * ---- the band: the lowest whose delay at 0.40*vdd reaches dt ----
  let b = 0
  let bsel = -1
  while b lt 8
    if d40[b] lt 0
      let bit0 = b % 2
      let bit1 = floor(b / 2) % 2
      let bit2 = floor(b / 4) % 2
      alterparam bb0 = $&bit0
      alterparam bb1 = $&bit1
      alterparam bb2 = $&bit2
      * up to three tries: 4 ps and 2 ps steps, then vctrl moved by 0.01*vdd inwards (a run
      * that stops short, "trouble with node vbp", did so at ff_cold, band 1, 0.70*vdd)
      let ptry = 0
      let dx = -1
      let vpr = 0.40
      while (ptry lt 3) and (dx lt 0)
        if ptry eq 2
          let vpr = vpr + 0.01
        end
        alterparam vcf = $&vpr
        reset
        let tstopv = 2.4e-9
        if ptry eq 0
          tran 1p 2.4n 0 4p
        else
          tran 1p 2.4n 0 2p
        end
        let dxx = -1
        if time[length(time)-1] gt 0.999*tstopv
          meas tran dxx trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
        end
        let const.dx = dxx
        destroy
        setplot const
        if dx lt 0
          let nfs = nfs + 1
        end
        let ptry = ptry + 1
      end
      let d40[b] = dx
      let u40[b] = vpr
    end
    if d40[b] ge dt
      let bsel = b
      break
    end
    let b = b + 1
  end
  * the secant's two first points
  if bsel lt 0
    let bsel = 7
    let va = u40[7]
    let da = d40[7]
    let vb = u30[7]
    let db = d30[7]
  else
    let va = u40[bsel]
    let da = d40[bsel]
    if d70[bsel] lt 0
      let bit0 = bsel % 2
      let bit1 = floor(bsel / 2) % 2
      let bit2 = floor(bsel / 4) % 2
      alterparam bb0 = $&bit0
      alterparam bb1 = $&bit1
      alterparam bb2 = $&bit2
      * up to three tries: 4 ps and 2 ps steps, then vctrl moved by 0.01*vdd inwards (a run
      * that stops short, "trouble with node vbp", did so at ff_cold, band 1, 0.70*vdd)
      let ptry = 0
      let dx = -1
      let vpr = 0.70
      while (ptry lt 3) and (dx lt 0)
        if ptry eq 2
          let vpr = vpr + -0.01
        end
        alterparam vcf = $&vpr
        reset
        let tstopv = 2.4e-9
        if ptry eq 0
          tran 1p 2.4n 0 4p
        else
          tran 1p 2.4n 0 2p
        end
        let dxx = -1
        if time[length(time)-1] gt 0.999*tstopv
          meas tran dxx trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
        end
        let const.dx = dxx
        destroy
        setplot const
        if dx lt 0
          let nfs = nfs + 1
        end
        let ptry = ptry + 1
      end
      let d70[bsel] = dx
      let u70[bsel] = vpr
    end
    let db = d70[bsel]
    let vb = u70[bsel]
  end
  if (da lt 0) or (db lt 0)
    echo "run_failed_{$&fi}g_r{$&ri} = 1"
    let nfc = nfc + 1
    let allok = 0
    let c = c + 1
    continue
  end
  let bit0 = bsel % 2
  let bit1 = floor(bsel / 2) % 2
  let bit2 = floor(bsel / 4) % 2
  alterparam bb0 = $&bit0
  alterparam bb1 = $&bit1
  alterparam bb2 = $&bit2
  let it = 0
  let vsel = vb
  let vov = -1
  while it lt 10
    if vov ge 0
      let vn = vov
      let vov = -1
    else
      let vn = vb + (dt - db)*(vb - va)/(db - da)
    end
    if vn gt 0.70
      let vn = 0.70
    end
    if vn lt 0.30
      let vn = 0.30
    end
    alterparam vcf = $&vn
    reset
    let tstopv = ts
    tran 1p $&ts 0 $&tmx
    let dxx = -1
    if time[length(time)-1] gt 0.999*tstopv
      meas tran dxx trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
    end
    let const.dx = dxx
    destroy
    setplot const
    if dx lt 0
      * the transient stopped short: count it, and try half-way to the last good point
      let nfs = nfs + 1
      let vov = (vn + vb)/2
    else
      let va = vb
      let da = db
      let vb = vn
      let db = dx
      let vsel = vn
      if abs(dx - dt) lt 0.005*dt
        break
      end
    end
    let it = it + 1
  end
  let slope = (vb - va)/(db - da)
  * ---- the clocked runs: the line full, then 6 periods; vctrl corrected on the clocked D ----
  let pwv = tq/2 - 18.75e-12
  alterparam per = $&tq
  alterparam pw = $&pwv
  alterparam tin = 20p
  let nfill = floor(1.125*rr + 1)
  let tsc = 20e-12 + (nfill + 6)*tq
  let tend = tsc - 0.5*tq
  let tmc = 2e-12
  if rr lt 1.2
    let xp = 1
  else
    let xp = 0
  end
  let ic = 0
  let vp = vsel
  let dp = 0
  let vok = -1
  let fb = 0
  let fx = fi/2 - 1
  let lim = flim[fx]
  let dn = 0
  while dn eq 0
    alterparam vcf = $&vsel
    reset
    let tstopv = tsc
    tran 1p $&tsc 0 $&tmc
    let crash = time[length(time)-1] lt 0.999*tstopv
    * the line passes the clock: every tap swings rail to rail over the last two periods,
    * and p8's last two rises are one period apart (within 10 %)
    let tsw = tend - 2*tq
    let swok = 1
    if crash eq 0
      foreach nd p0 p1 p2 p3 p4 p5 p6 p7 p8
        meas tran smx max v($nd) from=$&tsw to=$&tend
        meas tran smn min v($nd) from=$&tsw to=$&tend
        if (smx lt 1.6*vh) or (smn gt 0.4*vh)
          let swok = 0
        end
      end
      if swok eq 1
        meas tran pr1 when v(p8)=$&vh rise=LAST to=$&tend
        let tpr = pr1 - 0.5*tq
        meas tran pr0 when v(p8)=$&vh rise=LAST to=$&tpr
        if abs(pr1 - pr0 - tq) gt 0.1*tq
          let swok = 0
        end
      end
    else
      let swok = 0
      let dcl = 0
      let tlx = tend
      let t8x = tend
      let dn = 1
    end
    if crash eq 1
      let dn = 1
    else
    if swok eq 0
      let dcl = 0
      let tlx = tend
      let t8x = tend
      if (vok lt 0) or (fb eq 1) or (lim eq 1)
        let dn = 1
      else
        * the line stopped passing the clock: back to the last setting that passed it, read
        * there; the cases of higher r at this frequency then take one clocked run each
        destroy
        setplot const
        let fb = 1
        let vsel = vok
        let flim[fx] = 1
        let ic = ic + 1
      end
    else
      let const.vok = vsel
      meas tran tlx when v(xhd.ck)=$&vh rise=LAST to=$&tend
      meas tran t8x when v(p8)=$&vh rise=LAST to=$&tlx
      let tf0 = t8x - dt - 0.5*tq
      meas tran t0x when v(p0)=$&vh rise=1 from=$&tf0
      let dcl = t8x - t0x
      if (abs(dcl - dt) lt 0.005*dt) or (ic ge 4) or (fb eq 1) or (lim eq 1)
        let dn = 1
      else
        let const.dx = dcl
        destroy
        setplot const
        * the next vctrl: the single-edge slope after the first clocked run, then the
        * secant on the clocked runs
        if ic eq 0
          let vn = vsel + (dt - dx)*slope
        else
          let vn = vsel + (dt - dx)*(vsel - vp)/(dx - dp)
        end
        let vp = vsel
        let dp = dx
        let vsel = vn
        if vsel gt 0.70
          let vsel = 0.70
        end
        if vsel lt 0.20
          let vsel = 0.20
        end
        let ic = ic + 1
      end
    end
    end
  end
  let const.crash = crash
  if crash eq 1
    destroy
    setplot const
    echo "run_failed_{$&fi}g_r{$&ri} = 1"
    let nfc = nfc + 1
    let allok = 0
    let c = c + 1
    continue
  end
  let const.okc = swok
  if swok eq 0
    destroy
    setplot const
    let rm = 0
    echo "clk_{$&fi}g_r{$&ri} = 0"
    echo "vc_{$&fi}g_r{$&ri}_frac = $&vsel"
    echo "band_{$&fi}g_r{$&ri} = $&bsel"
    let nnoc = nnoc + 1
    let c = c + 1
    continue
  end
  echo "clk_{$&fi}g_r{$&ri} = 1"
  * ---- the readout of the last clocked run (its plot is current) ----
  * the expected value: that of the r which the clocked line holds (rm, not the target)
  let xpm = (dcl/tq) lt 1.2
  let const.xp = xpm
  let ok1 = 1
  let j = 2
  while j ge 0
    let tfr = tlx - j*tq - 0.5*tq
    meas tran tsj when v(xhd.ck)=$&vh rise=1 from=$&tfr
    let trd = tsj + 0.45*tq
    meas tran hj find v(hdet) at=$&trd
    let hvj = hj gt vh
    if hvj ne xpm
      let ok1 = 0
    end
    let j = j - 1
  end
  * d (pre) around the last sample: its last change before ck and its next after
  let tw1 = tlx - 0.5*tq
  let tw2 = tlx + 0.5*tq
  meas tran pmx1 max v(xhd.pre) from=$&tw1 to=$&tlx
  meas tran pmn1 min v(xhd.pre) from=$&tw1 to=$&tlx
  meas tran pmx2 max v(xhd.pre) from=$&tlx to=$&tw2
  meas tran pmn2 min v(xhd.pre) from=$&tlx to=$&tw2
  meas tran pck find v(xhd.pre) at=$&tlx
  let sux = 0.5*tq
  if (pmx1 gt vh) and (pmn1 lt vh)
    meas tran tbx when v(xhd.pre)=$&vh cross=LAST from=$&tw1 to=$&tlx
    let sux = tlx - tbx
  end
  let hox = 0.5*tq
  if (pmx2 gt vh) and (pmn2 lt vh)
    meas tran tax when v(xhd.pre)=$&vh cross=1 from=$&tlx to=$&tw2
    let hox = tax - tlx
  end
  let const.okc = ok1
  let const.hv = hvj
  let const.su = sux
  let const.ho = hox
  let const.pv = pck gt vh
  let const.tl = tlx
  let const.t8 = t8x
  let const.dx = dcl
  destroy
  setplot const
  let mg = su
  if ho lt mg
    let mg = ho
  end
  if pv ne xp
    let mg = -mg
  end
  let mgp = mg*1e12
  let sup = su*1e12
  let hop = ho*1e12
  let dck = (tl - t8)*1e12
  let rm = dx/tq
  let held = abs(rm - rr) le 0.01*rr
  let allok = allok*okc
  let ncase = ncase + 1
  if mg lt minmg
    let minmg = mg
  end
  if held eq 0
    let nnoh = nnoh + 1
  end
  if ri eq 100
    let acclo[fi/2 - 1] = 1 - 8*su/(5*tq)
    let acchi[fi/2 - 1] = 1 + 8*ho/(6*tq)
  end
  echo "hd_{$&fi}g_r{$&ri} = $&hv"
  echo "ok_{$&fi}g_r{$&ri} = $&okc"
  echo "rm_{$&fi}g_r{$&ri} = $&rm"
  echo "held_{$&fi}g_r{$&ri} = $&held"
  echo "fallback_{$&fi}g_r{$&ri} = $&fb"
  echo "band_{$&fi}g_r{$&ri} = $&bsel"
  echo "vc_{$&fi}g_r{$&ri}_frac = $&vsel"
  echo "su_{$&fi}g_r{$&ri}_ps = $&sup"
  echo "ho_{$&fi}g_r{$&ri}_ps = $&hop"
  echo "margin_{$&fi}g_r{$&ri}_ps = $&mgp"
  echo "dck_{$&fi}g_r{$&ri}_ps = $&dck"
  let c = c + 1
end
let mmp = minmg*1e12
let a3 = acclo[1]
let a4 = acchi[1]
let a1 = acclo[0]
let a2 = acchi[0]
echo "acc_lo_4g = $&a3"
echo "acc_hi_4g = $&a4"
echo "acc_lo_2g = $&a1"
echo "acc_hi_2g = $&a2"
echo "n_cases = $&ncase"
echo "n_unreached = $&nunr"
echo "n_no_clock = $&nnoc"
echo "n_not_held = $&nnoh"
echo "n_failed_search_runs = $&nfs"
echo "n_failed_clocked_runs = $&nfc"
echo "min_margin_ps = $&mmp"
if ncase lt 1
  let allok = 0
end
echo "hdet_ok = $&allok"
rusage all
shell sh $ROOT/benches/cpu.sh
.endc
.end
