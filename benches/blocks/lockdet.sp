Dotap design bench: the lock detector's window (pfd + dotap_lockwin) and the harmonic detector (dotap_hdet) on the line
* Two parts in one netlist, run one after the other, each on its own supply: the part that
* is not run has its supply at 0 V, so that its nodes sit at 0 V (the pfd held static has
* nodes with no DC path, and with it powered the operating point of part B failed at
* ss_cold). Part A runs from uic with its supply vdda ramped over 50 ps (as the skew
* decision's bench), part B from the operating point (as the line bench).
*
* Part A, the window tau_w. The main detector (pfd) with the decision flops of
* cells/dotap.sp on its outputs: the lag flop (div8_ff, d = up, ck = dn, and its kit
* inverter) and dotap_lockwin (lag_w, lead_w), each of up and dn also loaded by a 2 + 2-fin
* inverter (the pump's input stand-in) and {cnet}. ref is an ideal 4.0 GHz clock, fb an
* ideal clock of period T + 1 ps, so that the offset x = t(fb) - t(ref) of comparison n
* is -30 + n ps: one transient sweeps x from -30 to +31 ps in 1 ps steps (62
* comparisons, the first two a warm-up), each decision read 0.6 T after its ref edge.
* Edges 15 ps 10-90 % (18.75 ps 0-100 %). Integration: gear (trap stopped the line bench
* with this flop on p4b, docs/failures/line_bench_p4b_flop.md).
*   lagw_x<N>, leadw_x<N>, lag_x<N>  (N = x + 100) the three flags at offset x
*   tau_lag_ps    the least x from which lag_w reads 1 to the end of the sweep: lag_w is 1
*                 when ref (p0) came at least tau_lag_ps first (and 0 at tau_lag_ps - 1,
*                 so the threshold lies in [tau_lag_ps - 1, tau_lag_ps))
*   tau_lead_ps   minus the largest x up to which lead_w reads 1 from the start: lead_w is
*                 1 when fb (p8) came at least tau_lead_ps first (threshold in
*                 [tau_lead_ps - 1, tau_lead_ps) likewise)
*   tau_w_ps      their mean; win_asym_ps = tau_lag_ps - tau_lead_ps
*   lag_x0_ps     the least x from which lag (unwindowed) reads 1
*   chain_ps      up -> u4 (the window chain's four inverters, rising, vdd/2) at x = 0;
*                 tau_lag_ps - chain_ps is the flop's own part (setup) of the window
*   win_ok        1 when both flags read 0 inside (-tau_lead, tau_lag), each flag is a
*                 single step in the sweep, and never both 1
* Part B, hdet on the line: the line (cells/vcdl.sp, all cells at one band, the bias of
* cells/bias.sp at a set vctrl, the level-above loads of benches/line.sp) with
* dotap_hdet on p4b, d = the input clock. For a target delay Dt (250 and 500 ps) the deck
* finds the line's setting: the lowest band whose delay at vctrl = 0.40*vdd reaches Dt,
* then vctrl by the secant rule (single rising edges from the operating point, as the line
* bench measures its table) until |D - Dt| < 0.2 ps. Then a clock of period T runs for
* ncyc periods and the last samples are read. Three cases:
*   c1: Dt = 250 ps, 4.0 GHz (one period)      expect hdet = 1
*   c2: Dt = 500 ps, 2.0 GHz (one period)      expect hdet = 1
*   c3: Dt = 500 ps, 4.0 GHz (two periods)     expect hdet = 0
*   hd_c<K>         hdet after the last sample (1 or 0); hd_c<K>_ok 1 when the last three
*                   samples all read the expected value
*   band_c<K>, vc_c<K>_frac   the band and vctrl/vdd that hold Dt
*   d_c<K>_ps       p0 -> p8 of the last measured edge in the clocked run (the delay that
*                   the sample saw, rising edges)
*   ph_c<K>         the sample instant (p4b's rising edge at vdd/2) as a phase of the
*                   input period, 0 at clk_in's rising edge (vdd/2), 0.5 at its fall
*   margin_c<K>_ps  the time from the sample instant to the nearer of clk_in's edges
*                   (vdd/2); the flop's own setup is not subtracted (chain_ps and
*                   tau_lag_ps above give its size on the window flops)
*   hdet_ok         1 when c1, c2 and c3 all read as expected
* cpu_s: the run's CPU time (the ngspice process's rusage, benches/cpu.sh), printed at the end.
* Run: signoff sim benches/blocks/blocks.toml lockdet --corner C. A design bench.
.include cells/vcdl.sp
.include cells/dotap.sp
* div8_ff (the TSPC flop of the decision and window flops) comes with the cell div8
.include cells/div8.sp

.param tper=250p tedge=18.75p ta0=0.5n ten=0.3n pa=1 pb=1
.param vcf=0.55 bb0=0 bb1=0 bb2=0 pw=5n per=10n tin=20p
* part A's supply (and its stand-ins'), part B's supply, part B's stand-ins' supply
Vdda vdda 0 pwl(0 0 50p {vdd*pa})
Vdd vdd 0 {vdd*pb}
Vld vld 0 {vdd*pb}

* ---- part A: pfd and the window flops ---------------------------------------------------
Vr ref 0 pulse(0 {vdd*pa} {ta0} {tedge} {tedge} {tper/2-tedge} {tper})
Vf fb 0 pulse(0 {vdd*pa} {ta0-30p} {tedge} {tedge} {tper/2-tedge} {tper+1p})
Ven en 0 pwl(0 0 {ten} 0 {ten+20p} {vdd*pa})
Xpd ref fb en up dn vdda 0 pfd
Xlag dn up lag_b vdda 0 div8_ff
Xlagi 0 vdda lag_b lag INVx1_ASAP7_75t_R
Xlw up dn lag_w lead_w vdda 0 dotap_lockwin cw=0
* pump input stand-ins on up and dn
NPUN pu up 0 0 nmos_rvt l=20n nfin=2
NPUP pu up vdda vdda pmos_rvt l=20n nfin=2
NPDN pd dn 0 0 nmos_rvt l=20n nfin=2
NPDP pd dn vdda vdda pmos_rvt l=20n nfin=2
Cn_ref ref 0 {cnet}
Cn_fb fb 0 {cnet}
Cn_en en 0 {cnet}
Cn_up up 0 {cnet}
Cn_dn dn 0 {cnet}
Cn_pu pu 0 {cnet}
Cn_pd pd 0 {cnet}
Cn_lag_b lag_b 0 {cnet}
Cn_lag lag 0 {cnet}
Cn_lag_w lag_w 0 {cnet}
Cn_lead_w lead_w 0 {cnet}

* ---- part B: the line, its loads, and the harmonic detector -----------------------------
Vc vctrl 0 {vcf*vdd*pb}
Vb0 b0 0 {bb0*vdd*pb}
Vb1 b1 0 {bb1*vdd*pb}
Vb2 b2 0 {bb2*vdd*pb}
Vin in 0 pulse(0 {vdd*pb} {tin} {tedge} {tedge} {pw} {per})
Xbias vctrl vbn vbp vdd 0 bias
Xline in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b vbn vbp b0 b1 b2 b0 b1 b2 b0 b1 b2 b0 b1 b2 b0 b1 b2
+ b0 b1 b2 b0 b1 b2 b0 b1 b2 vdd 0 vcdl
Xhd in p4b hdet vdd 0 dotap_hdet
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
let tp = 250e-12
let ncmp = 62
* every figure that outlives a transient's plot is made here, in the const plot, first
let vh = 0
let lw = vector(62)*0
let ld = vector(62)*0
let lg = vector(62)*0
let chain = 0
let d40 = 0
let db = 0
let dnv = 0
let okc = 0
let hv = 0
let ph = 0
let mgp = 0
let drp = 0
* ================= part A: one sweep of x from -30 to +31 ps in 1 ps steps ===============
* part B unpowered
alterparam pb = 0
alterparam pa = 1
reset
let tsa = 0.5e-9 + ncmp*(tp + 1e-12)
tran 0.5p $&tsa 0 1p uic
let vh = v(vdda)[length(time)-1]/2
let const.vh = vh
let n = 0
while n lt ncmp
  let tr = 0.5e-9 + n*tp + 0.6*tp
  meas tran a1 find v(lag_w) at=$&tr
  meas tran a2 find v(lead_w) at=$&tr
  meas tran a3 find v(lag) at=$&tr
  let const.lw[n] = a1 gt vh
  let const.ld[n] = a2 gt vh
  let const.lg[n] = a3 gt vh
  let n = n + 1
end
* the chain's delay at the comparison at x = 0 (n = 30)
let t42 = 0.5e-9 + 30*tp - 10e-12
meas tran tup when v(up)=$&vh rise=1 from=$&t42
meas tran tu2 when v(xlw.u4)=$&vh rise=1 from=$&t42
let chain = (tu2 - tup)*1e12
let const.chain = chain
destroy
setplot const
let n = 2
while n lt 62
  let xi = n - 30 + 100
  let v1 = lw[n]
  let v2 = ld[n]
  let v3 = lg[n]
  echo "lagw_x{$&xi} = $&v1"
  echo "leadw_x{$&xi} = $&v2"
  echo "lag_x{$&xi} = $&v3"
  let n = n + 1
end
* thresholds: lag_w from the end backwards, lead_w from the start forwards
let n = 61
let tlag = 999
while n ge 2
  if lw[n] gt 0.5
    let tlag = n - 30
  else
    break
  end
  let n = n - 1
end
let n = 2
let tlead = 999
while n lt 62
  if ld[n] gt 0.5
    let tlead = -(n - 30)
  else
    break
  end
  let n = n + 1
end
let n = 61
let tlg0 = 999
while n ge 2
  if lg[n] gt 0.5
    let tlg0 = n - 30
  else
    break
  end
  let n = n - 1
end
* win_ok: each flag one step, never both 1
let nstep = 0
let nboth = 0
let n = 3
while n lt 62
  if lw[n] ne lw[n-1]
    let nstep = nstep + 1
  end
  if ld[n] ne ld[n-1]
    let nstep = nstep + 1
  end
  if lw[n] + ld[n] gt 1.5
    let nboth = nboth + 1
  end
  let n = n + 1
end
let wok = (nstep eq 2) * (nboth eq 0) * (tlag lt 900) * (tlead lt 900)
let tauw = (tlag + tlead)/2
let asym = tlag - tlead
echo "tau_lag_ps = $&tlag"
echo "tau_lead_ps = $&tlead"
echo "tau_w_ps = $&tauw"
echo "win_asym_ps = $&asym"
echo "lag_x0_ps = $&tlg0"
echo "chain_ps = $&chain"
echo "win_ok = $&wok"

* ================= part B: hdet on the line =============================================
* part A unpowered
alterparam pa = 0
alterparam pb = 1
let dtg = vector(3)
let dtg[0] = 250e-12
let dtg[1] = 500e-12
let dtg[2] = 500e-12
let ftp = vector(3)
let ftp[0] = 250e-12
let ftp[1] = 500e-12
let ftp[2] = 250e-12
let xpv = vector(3)
let xpv[0] = 1
let xpv[1] = 1
let xpv[2] = 0
let allok = 1
let bsel = 0
let vsel = 0.55
let c = 0
while c lt 3
  let dt = dtg[c]
  * ---- the line's setting for Dt (c2 and c3 share it) ----
  if c lt 2
    alterparam pw = 5n
    alterparam per = 10n
    alterparam tin = 20p
    let b = 0
    let bsel = -1
    while b lt 8
      let bit0 = b % 2
      let bit1 = floor(b / 2) % 2
      let bit2 = floor(b / 4) % 2
      alterparam bb0 = $&bit0
      alterparam bb1 = $&bit1
      alterparam bb2 = $&bit2
      alterparam vcf = 0.40
      reset
      let ts = dt*3 + 200e-12
      tran 1p $&ts 0 2p
      meas tran d40 trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
      let const.d40 = d40
      destroy
      setplot const
      if d40 ge dt
        let bsel = b
        break
      end
      let b = b + 1
    end
    if bsel lt 0
      let bsel = 7
    end
    * secant on vctrl from 0.40 (slow) and 0.70 (fast) times vdd
    let va = 0.40
    let da = d40
    let vb = 0.70
    alterparam vcf = 0.70
    reset
    tran 1p $&ts 0 2p
    meas tran d70 trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
    let const.db = d70
    destroy
    setplot const
    let it = 0
    let vsel = vb
    let dsel = db
    while it lt 8
      let vn = vb + (dt - db)*(vb - va)/(db - da)
      if vn gt 0.95
        let vn = 0.95
      end
      if vn lt 0.30
        let vn = 0.30
      end
      alterparam vcf = $&vn
      reset
      tran 1p $&ts 0 2p
      meas tran dn1 trig v(p0) val=$&vh rise=1 targ v(p8) val=$&vh rise=1
      let const.dnv = dn1
      destroy
      setplot const
      let va = vb
      let da = db
      let vb = vn
      let db = dnv
      let vsel = vn
      let dsel = dnv
      if abs(dnv - dt) lt 0.2e-12
        break
      end
      let it = it + 1
    end
  end
  * ---- the clocked run: ncyc periods of T, the line at (bsel, vsel) ----
  let tq = ftp[c]
  let pwv = tq/2 - 18.75e-12
  alterparam per = $&tq
  alterparam pw = $&pwv
  alterparam tin = 20p
  alterparam vcf = $&vsel
  let ncyc = 12
  let tsc = 20e-12 + ncyc*tq + 2*dt
  reset
  tran 1p $&tsc 0 2p
  * the sample instants: p4b's rising edges; the last three that end 0.45 T before the run
  let tend = tsc - 0.5*tq
  meas tran tlast when v(p4b)=$&vh rise=LAST to=$&tend
  let okc = 1
  let hv = 0
  let j = 2
  while j ge 0
    let tfr = tlast - j*tq - 0.5*tq
    meas tran tsj when v(p4b)=$&vh rise=1 from=$&tfr
    let trd = tsj + 0.45*tq
    meas tran hj find v(hdet) at=$&trd
    let hv = hj gt vh
    if hv ne xpv[c]
      let okc = 0
    end
    let j = j - 1
  end
  * the delay seen: p0 -> p8 of a rising edge that left p0 about dt before the last sample
  let tfr0 = tlast - dt - tq
  meas tran tp0 when v(p0)=$&vh rise=1 from=$&tfr0
  let tfr8 = tp0 + dt - 0.5*tq
  meas tran tp8 when v(p8)=$&vh rise=1 from=$&tfr8
  let dr8 = tp8 - tp0
  * the sample's phase: clk_in crosses vdd/2 rising at tin + tedge/2 + k*T
  let x0 = tlast - 20e-12 - 18.75e-12/2
  let ph = x0/tq - floor(x0/tq)
  let mg = ph
  if abs(ph - 0.5) lt mg
    let mg = abs(ph - 0.5)
  end
  if 1 - ph lt mg
    let mg = 1 - ph
  end
  let mgp = mg*tq*1e12
  let const.okc = okc
  let const.hv = hv
  let const.ph = ph
  let const.mgp = mgp
  let const.drp = dr8*1e12
  destroy
  setplot const
  let allok = allok*okc
  let ci = c + 1
  echo "hd_c{$&ci} = $&hv"
  echo "hd_c{$&ci}_ok = $&okc"
  echo "band_c{$&ci} = $&bsel"
  echo "vc_c{$&ci}_frac = $&vsel"
  echo "d_c{$&ci}_ps = $&drp"
  echo "ph_c{$&ci} = $&ph"
  echo "margin_c{$&ci}_ps = $&mgp"
  let c = c + 1
end
echo "hdet_ok = $&allok"
rusage time
shell sh $ROOT/benches/cpu.sh
.endc
.end
