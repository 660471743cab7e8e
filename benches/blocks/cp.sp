Dotap block bench: cp (cells/cp.sp) and its bias: pump currents against Iref, m, rst park, net charge with the pfd
* ---------------------------------------------------------------------------------------
* Run, from the project's root, one corner a run (benches/blocks/blocks.toml lists the
* leaf cells with schematic = "cells/{cell}.sp" and this deck as bench "cp"):
*   signoff sim benches/blocks/blocks.toml cp --corner tt --out build/cp_tt
*   (then ss_hot, ss_cold, ff_hot, ff_cold, each with its own --out folder)
* One pump Xcp (supply vddt) with its own bias generator Xb (supply vddb) on its vctrl, as
* in the IP (cells/dotap.sp), so the pump current follows vctrl; the pfd (cells/pfd.sp) on
* vddp: three supplies, so that no block's current is counted as another's.
*   Inputs: up and dn of the pump reach it through ideal selector switches (1 mOhm on,
*       1e16 Ohm off), either from the pfd (mode pfdon = 1; each pfd output also loaded by
*       {0.5f*cscale}, a kit DFF pin, and cnet) or from the DC sources Vup, Vdn (pfdon = 0;
*       the pfd then has no supply). rst from Vrt plus Vrd.
*   vctrl: held by the source Vct through the ideal switch S1 (on while hold is high), or,
*       with hold low, left on the ideal filter capacitor CF {200f*cscale} alone (the park
*       test). The bias's gate on vctrl is in every current below (its gate current is some
*       0.01 to 0.15 pA in sizing runs).
* Figures (name = number; currents positive into vctrl for leakage, magnitudes otherwise),
* at vctrl = P/100 * vdd:
*   iref_v<P>_ua        the bias's reference current Iref (the current of its pmos diode NB2),
*       as the sum of its two DC paths, V(sb)/RS + V(vbp)/RB0 (RS = 40k, RB0 = 300k, x rscale),
*       with up high
*   iup_v<P>_ua, idn_v<P>_ua   Iup (up high, dn low) and Idn (dn high, up low), rst low,
*       P = 40 45 .. 70 and (idn only) 95; the pump's m at its default, 8
*   ratio_v<P>          (Iup + Idn) / 2 / Iref
*   mm_v<P>_pct         mismatch 2 (Iup - Idn) / (Iup + Idn)
*   iup_m<M>_v<P>_ua, idn_m<M>_v<P>_ua, ratio_m<M>_v<P>, mm_m<M>_v<P>_pct   the same at
*       m = M (6 and 10)
*   vsd_nref_v<P>_mv    vdd - V(gnc), the drain-source voltage of the reference source NREF
*       (up high), P = 40 70, and P = 95 with dn high
*   vsd_npsw_, vsd_npm_, vsd_npc_v<P>_mv   the up stack's drain-source voltages, up high
*   vds_nnsw_, vds_nnm_, vds_nnc_v<P>_mv   the dn stack's, dn high; P = 40 70
*   idd_off_ua          pump supply current with both switches off at 0.55*vdd (the
*       reference NREF and the nmos copy branch)
*   lk_v<P>_pa          net current into vctrl with up = dn = rst low, P = 40 55 70
*   ipark_ua            current into vctrl with rst high at vctrl = 0.55*vdd (the park
*       divider, toward its 0.72*vdd)
*   irst_gate_na        the pump's own current into vctrl with rst high, at 0.55*vdd: the
*       current with up and dn high less that with them low (the divider's cancels)
*   park_frac           vctrl / vdd where the park holds it (8 ns after rst rises, on CF)
*   t_park90_ps, t_park99_ps   rst rising (50 %) to vctrl at 90 % and 99 % of that value,
*       from 0 V on CF alone
*   q_<F>g_v<P>_o<O>_fc   net charge into vctrl per cycle, pfd driving the pump, ref and fb
*       ideal clocks at F GHz (4 or 2), 18.75 ps 0-100 % edges, fb later than ref by O ps
*       (0 or 2), vctrl held at P/100 * vdd (40 55 70); mean of the 4 cycles (4 GHz) or 2
*       cycles (2 GHz) from 2.0 ns (2.25 ns) on: the first 1.7 ns settle the mirror gates
*       (in sizing runs the 1.0 to 2.0 ns window read up to 0.003 fC a cycle lower)
*   es_<F>g_v<P>_ps     e_s = q_..._o0 / Icp (Icp = (Iup + Idn)/2 at that vctrl, m = 8):
*       the static phase error that the pump and the detector make together (positive:
*       up wins at zero offset, so the loop locks with fb that much ahead of ref)
*   lock_<F>g_v<P>_ps   the offset t(fb) - t(ref) at which the net charge is zero, from
*       the two offsets' charges (linear): about -es_<F>g_v<P>_ps
*   es_4g_m<M>_v<P>_ps  e_s at 4 GHz, zero offset, at m = M (6 and 10)
*   wsw_up_ps, wsw_dn_ps   at 4 GHz, 0.55*vdd, zero offset: time the up switch's gate upb
*       spends below vdd/2 and the dn switch's gate dnsw above vdd/2 (8th comparison)
*   vbp_pp_mv, vbn_pp_mv   in the same run, peak-to-peak of the bias's outputs vbp and vbn
*       from 2.0 to 3.0 ns: the pump's switching seen by the line's starving gates through
*       NREF (here vbp and vbn carry only the bias's CD1, CD2 and cnet, no line)
*   tran_points         time points of all transients; then rusage (its total elapsed time
*       is the run's CPU time: one thread)
*   failed_runs         DC sweeps that returned fewer points than asked and transients that
*       stopped before their end (an aborted ngspice run can still exit 0): 0 when every
*       figure above was measured; a failed run prints none of its figures
* DC figures come from dc sweeps (each point starts from the previous one), not from
* separate operating points. Time step: at most 0.25 ps in the charge runs, 1 ps in the
* park run. Solver: itl1 = 1000 (DC iterations before gmin and source stepping): with the
* default (100) the transient's initial point failed at ss_cold in sizing runs.
* ---------------------------------------------------------------------------------------
.include cells/pfd.sp
.include cells/bias.sp
.include cells/cp.sp

.param mv=8 pfdon=0 vhf=0.55 off=0 per=250p td0=300p tr=18.75p trst=100n
.options method=trap itl1=1000

* the corner's rscale as a voltage, to turn the bias's resistor voltages into currents
Brs rsv 0 v={rscale}

Vddt vddt 0 {vdd}
Vddb vddb 0 {vdd}
* the pfd's supply: off in the DC figures (pfdon = 0), and ramped up over the first 50 ps of
* a transient (en low until 150 ps): the transient's initial point then has the pfd's
* dynamic nodes at 0 V (with the pfd powered and in reset some of them float at DC)
Vddp vddp 0 pwl(0 0 50p {pfdon*vdd})
* mode: md high = pfd drives the pump
Vmd md 0 {pfdon*vdd}
.model swsel sw vt={0.5*vdd} vh=0 ron=1m roff=1e16
.model swinv sw vt={-0.5*vdd} vh=0 ron=1m roff=1e16
* DC inputs
Vup upd 0 dc 0
Vdn dnd 0 dc 0
* pfd
Vref ref 0 pulse(0 {vdd} {td0} {tr} {tr} {per/2-tr} {per})
Vfb fb 0 pulse(0 {vdd} {td0+off} {tr} {tr} {per/2-tr} {per})
Ven en 0 pwl(0 0 150p 0 170p {pfdon*vdd})
Xpfd ref fb en upt dnt vddp 0 pfd
CLU upt 0 {0.5f*cscale}
CLD dnt 0 {0.5f*cscale}
* selectors (Sx2 on while md is low)
Su1 upc upt md 0 swsel
Su2 upc upd 0 md swinv
Sd1 dnc dnt md 0 swsel
Sd2 dnc dnd 0 md swinv
* rst: the step of the park test (Vrt) plus a DC level (Vrd) for the DC figures; the hold
* of vctrl (S1 on while hold is high)
Vrt rst1 0 pwl(0 0 {trst} 0 {trst+20p} {vdd})
Vrd rst rst1 dc 0
Vhd hold 0 pwl(0 {vdd} {trst} {vdd} {trst+20p} 0)
Xcp upc dnc rst vct vbp vddt 0 cp m={mv}
Xb vct vbn vbp vddb 0 bias
Vct vch 0 {vhf*vdd}
S1 vct vch hold 0 swsel
CF vct 0 {200f*cscale}
Cn_upt upt 0 {cnet}
Cn_dnt dnt 0 {cnet}
Cn_vch vch 0 {cnet}
Cn_vbn vbn 0 {cnet}
Cn_vbp vbp 0 {cnet}
Cn_rsv rsv 0 {cnet}

.control
set width=250
setplot const
* vectors that later lines assign as const.<name> must exist first
let vddv = 0
let rsc = 1
let nfail = 0
let npts = 0
let okn = 0
let iuv = vector(7)*0
let idv = vector(7)*0
let irv = vector(7)*0
let lkv = vector(7)*0
let nrv = vector(7)*0
let swv = vector(7)*0
let mnv = vector(7)*0
let csv = vector(7)*0
let nswv = vector(7)*0
let nmv = vector(7)*0
let ncv = vector(7)*0
let iddo = 0
let i95 = 0
let nr95 = 0
let ipk = 0
let irg = 0
let qc = 0
let qok = 0
let t90 = 0
let t99 = 0
let pkf = 0
let wu = 0
let wd = 0
let vbpr = 0
let vbnr = 0
op
let const.vddv = v(vddt)
let const.rsc = v(rsv)
destroy
setplot const
let vh = vddv/2
* Iup, Idn at 0.40, 0.55, 0.70 * vdd for m = 8, 6, 10 (index 3*mi + k), for e_s
let iuq = vector(9)*0
let idq = vector(9)*0
let v1 = 0.40*vddv
let v2 = 0.70*vddv
let vs = 0.05*vddv

* ---- DC: Iup, Idn, Iref against vctrl (dc sweeps of Vct), for m = 8, 6, 10 ----
let mi = 0
foreach mm 8 6 10
  alterparam mv = $mm
  reset
  * up high
  alter vup dc = $&const.vddv
  alter vdn dc = 0
  let const.okn = 0
  dc vct $&const.v1 $&const.v2 $&const.vs
  let const.okn = length(v(vct))
  if const.okn = 7
    let const.iuv = i(vct)*1e6
    let const.irv = (v(xb.sb)/(40e3*const.rsc) + v(vbp)/(300e3*const.rsc))*1e6
    let const.nrv = (v(vddt) - v(xcp.gnc))*1e3
    let const.swv = (v(vddt) - v(xcp.yu2))*1e3
    let const.mnv = (v(xcp.yu2) - v(xcp.yu1))*1e3
    let const.csv = (v(xcp.yu1) - v(vct))*1e3
  else
    let const.nfail = const.nfail + 1
  end
  destroy
  setplot const
  let oku = okn
  * dn high
  alter vup dc = 0
  alter vdn dc = $&const.vddv
  let const.okn = 0
  dc vct $&const.v1 $&const.v2 $&const.vs
  let const.okn = length(v(vct))
  if const.okn = 7
    let const.idv = -i(vct)*1e6
    let const.nswv = v(xcp.xd2)*1e3
    let const.nmv = (v(xcp.xd1) - v(xcp.xd2))*1e3
    let const.ncv = (v(vct) - v(xcp.xd1))*1e3
  else
    let const.nfail = const.nfail + 1
  end
  destroy
  setplot const
  let okd = okn
  alter vdn dc = 0
  * both off (m = 8): leakage into vctrl and the pump's own supply current
  if $mm = 8
    let const.okn = 0
  dc vct $&const.v1 $&const.v2 $&const.vs
    let const.okn = length(v(vct))
    if const.okn = 7
      let const.lkv = i(vct)*1e12
      let idt = i(vddt)
      let const.iddo = -idt[3]*1e6
    else
      let const.nfail = const.nfail + 1
    end
    destroy
    setplot const
    if okn = 7
      let a = lkv[0]
      echo "lk_v40_pa = $&a"
      let a = lkv[3]
      echo "lk_v55_pa = $&a"
      let a = lkv[6]
      echo "lk_v70_pa = $&a"
      echo "idd_off_ua = $&iddo"
    end
    if oku = 7
      foreach pp 40 70
        let k = ($pp - 40)/5
        let a = nrv[k]
        echo "vsd_nref_v{$pp}_mv = $&a"
        let a = swv[k]
        echo "vsd_npsw_v{$pp}_mv = $&a"
        let a = mnv[k]
        echo "vsd_npm_v{$pp}_mv = $&a"
        let a = csv[k]
        echo "vsd_npc_v{$pp}_mv = $&a"
      end
    end
    if okd = 7
      foreach pp 40 70
        let k = ($pp - 40)/5
        let a = nswv[k]
        echo "vds_nnsw_v{$pp}_mv = $&a"
        let a = nmv[k]
        echo "vds_nnm_v{$pp}_mv = $&a"
        let a = ncv[k]
        echo "vds_nnc_v{$pp}_mv = $&a"
      end
    end
  end
  if oku = 7
    if okd = 7
      let iuq[(3*mi)] = iuv[0]
      let iuq[(3*mi + 1)] = iuv[3]
      let iuq[(3*mi + 2)] = iuv[6]
      let idq[(3*mi)] = idv[0]
      let idq[(3*mi + 1)] = idv[3]
      let idq[(3*mi + 2)] = idv[6]
      let k = 0
      foreach v 40 45 50 55 60 65 70
        let iuu = iuv[k]
        let idd = idv[k]
        let irf = irv[k]
        let mmp = 200*(iuu-idd)/(iuu+idd)
        let rat = (iuu+idd)/2/irf
        if $mm = 8
          echo "iref_v{$v}_ua = $&irf"
          echo "iup_v{$v}_ua = $&iuu"
          echo "idn_v{$v}_ua = $&idd"
          echo "ratio_v{$v} = $&rat"
          echo "mm_v{$v}_pct = $&mmp"
        else
          echo "iup_m{$mm}_v{$v}_ua = $&iuu"
          echo "idn_m{$mm}_v{$v}_ua = $&idd"
          echo "ratio_m{$mm}_v{$v} = $&rat"
          echo "mm_m{$mm}_v{$v}_pct = $&mmp"
        end
        let k = k + 1
      end
    end
  end
  let mi = mi + 1
end

* ---- DC, m = 8: down current near the park, dn high, vctrl swept on to 0.95*vdd ----
alterparam mv = 8
reset
let v3 = 0.95*vddv
alter vup dc = 0
alter vdn dc = $&vddv
let const.okn = 0
dc vct $&const.v1 $&const.v3 $&const.vs
let const.okn = length(v(vct))
if const.okn = 12
  let ict = i(vct)
  let vnr = v(vddt) - v(xcp.gnc)
  let const.i95 = -ict[11]*1e6
  let const.nr95 = vnr[11]*1e3
else
  let const.nfail = const.nfail + 1
end
destroy
setplot const
alter vdn dc = 0
if okn = 12
  echo "idn_v95_ua = $&i95"
  echo "vsd_nref_v95_mv = $&nr95"
end

* ---- DC: rst, swept up from low by Vrd (in series with Vrt) ----
* rst high at vctrl = 0.55*vdd, up = dn = 0: the park current
let vcv = 0.55*vddv
let rs1 = vddv/10
alter vct dc = $&vcv
let const.okn = 0
dc vrd 0 $&vddv $&rs1
let const.okn = length(v(vct))
if const.okn = 11
  let ict = i(vct)
  let const.ipk = ict[10]*1e6
else
  let const.nfail = const.nfail + 1
end
destroy
setplot const
if okn = 11
  echo "ipark_ua = $&ipk"
end
* rst, up and dn high at vctrl = 0.55*vdd, less the same with up and dn low: the pump
* currents that rst gates off (the park divider's current is in both and cancels)
alter vup dc = $&vddv
alter vdn dc = $&vddv
let const.okn = 0
dc vrd 0 $&vddv $&rs1
let const.okn = length(v(vct))
if const.okn = 11
  let ict = i(vct)
  let const.irg = (ict[10]*1e6 - const.ipk)*1e3
else
  let const.nfail = const.nfail + 1
end
destroy
setplot const
if okn = 11
  echo "irst_gate_na = $&irg"
end
alter vup dc = 0
alter vdn dc = 0

* ---- park: rst rises at 100 ps, vctrl from 0 V on CF alone ----
* park_frac: vctrl / vdd at the end (8 ns), where the divider holds it; t_park90_ps and
* t_park99_ps: rst rising (50 %) to vctrl at 90 % and 99 % of that final value
alterparam vhf = 0
alterparam trst = 100p
alterparam td0 = 10n
reset
let const.qok = 0
tran 1p 8n 0 2p
let const.qok = time[length(time)-1]/8e-9
let vfin = v(vct)[length(time)-1]
let const.pkf = vfin/const.vddv
let v90 = 0.9*vfin
let v99 = 0.99*vfin
meas tran tp90 trig v(rst) val=$&const.vh rise=1 targ v(vct) val=$&v90 rise=1
meas tran tp99 trig v(rst) val=$&const.vh rise=1 targ v(vct) val=$&v99 rise=1
let const.npts = const.npts + length(time)
let const.t90 = tp90*1e12
let const.t99 = tp99*1e12
destroy
setplot const
if qok > 0.999
  echo "park_frac = $&pkf"
  echo "t_park90_ps = $&t90"
  echo "t_park99_ps = $&t99"
else
  let nfail = nfail + 1
end
alterparam trst = 100n
alterparam td0 = 300p
alterparam vhf = 0.55

* ---- net charge per cycle, pfd driving the pump, vctrl held, m = 8 ----
alterparam pfdon = 1
let vi = 0
foreach v 40 55 70
  let vf = $v/100
  alterparam vhf = $&vf
  let iav = (iuq[vi] + idq[vi])/2*1e-6
  foreach f 4 2
    let qz = 0
    let qzok = 0
    foreach o 0 2
      let ofs = $o*1e-12
      alterparam off = $&ofs
      if $f = 4
        alterparam per = 250p
        reset
        let const.qok = 0
        tran 0.1p 3.1n 0 0.25p
        let const.qok = time[length(time)-1]/3.1e-9
        meas tran qq integ i(vct) from=2000p to=3000p
        let const.qc = qq/4
        if $v = 55
          if $o = 0
            meas tran tuf when v(xcp.upb)=$&const.vh fall=8
            meas tran tur when v(xcp.upb)=$&const.vh rise=8
            meas tran tdr when v(xcp.dnsw)=$&const.vh rise=8
            meas tran tdf when v(xcp.dnsw)=$&const.vh fall=8
            let const.wu = (tur - tuf)*1e12
            let const.wd = (tdf - tdr)*1e12
            meas tran vbpp pp v(vbp) from=2000p to=3000p
            meas tran vbnp pp v(vbn) from=2000p to=3000p
            let const.vbpr = vbpp*1e3
            let const.vbnr = vbnp*1e3
          end
        end
      else
        alterparam per = 500p
        reset
        let const.qok = 0
        tran 0.1p 3.3n 0 0.25p
        let const.qok = time[length(time)-1]/3.3e-9
        meas tran qq integ i(vct) from=2250p to=3250p
        let const.qc = qq/2
      end
      let const.npts = const.npts + length(time)
      destroy
      setplot const
      if qok > 0.999
        let qf = qc*1e15
        echo "q_{$f}g_v{$v}_o{$o}_fc = $&qf"
        if $v = 55
          if $f = 4
            if $o = 0
              echo "wsw_up_ps = $&wu"
              echo "wsw_dn_ps = $&wd"
              echo "vbp_pp_mv = $&vbpr"
              echo "vbn_pp_mv = $&vbnr"
            end
          end
        end
        if $o = 0
          let qz = qc
          let qzok = 1
          let es = qc/iav*1e12
          echo "es_{$f}g_v{$v}_ps = $&es"
        else
          if qzok = 1
            let sl = (qc - qz)/2e-12
            let lck = -qz/sl*1e12
            echo "lock_{$f}g_v{$v}_ps = $&lck"
          end
        end
      else
        let nfail = nfail + 1
      end
    end
  end
  let vi = vi + 1
end
alterparam off = 0
alterparam per = 250p

* ---- e_s at 4 GHz, zero offset, at m = 6 and 10 ----
let mi = 1
foreach mm 6 10
  alterparam mv = $mm
  let k = 0
  foreach v 40 55 70
    let vf = $v/100
    alterparam vhf = $&vf
    reset
    let const.qok = 0
    tran 0.1p 3.1n 0 0.25p
    let const.qok = time[length(time)-1]/3.1e-9
    meas tran qq integ i(vct) from=2000p to=3000p
    let const.qc = qq/4
    let const.npts = const.npts + length(time)
    destroy
    setplot const
    if qok > 0.999
      let iav = (iuq[(3*mi + k)] + idq[(3*mi + k)])/2*1e-6
      let es = qc/iav*1e12
      echo "es_4g_m{$mm}_v{$v}_ps = $&es"
    else
      let nfail = nfail + 1
    end
    let k = k + 1
  end
  let mi = mi + 1
end
echo "tran_points = $&npts"
echo "failed_runs = $&nfail"
rusage time
rusage all
.endc
.end
