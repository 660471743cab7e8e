Dotap design bench: the lock detector's window (pfd + dotap_lockwin)
* Part A only: its part B measured the first cut of the harmonic detector (clk_in sampled
* at p4b's rise), which is gone; benches/blocks/hdet.sp measures its successor. Runs from
* uic with its supply vdda ramped over 50 ps (as the skew decision's bench).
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
* cpu_s: the run's CPU time (rusage), printed at the end.
* Run: signoff sim benches/blocks/blocks.toml lockdet --corner C. A design bench.
.include cells/vcdl.sp
.include cells/dotap.sp
* div8_ff (the TSPC flop of the decision and window flops) comes with the cell div8
.include cells/div8.sp

.param tper=250p tedge=18.75p ta0=0.5n ten=0.3n pa=1 pb=1
* part A's supply (and its stand-ins')
Vdda vdda 0 pwl(0 0 50p {vdd*pa})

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

rusage time
shell sh $ROOT/benches/cpu.sh
.endc
.end
