Dotap block bench: cp (cells/cp.sp): pump currents over the window, icp, rst park, net charge with the pfd
* ---------------------------------------------------------------------------------------
* Run (from /work/main, one corner a run; the dev config lists cells pfd, cp, vwin with
* schematic = "cells/{cell}.sp" and this deck as bench "cp"):
*   signoff sim DEV.toml cp --corner tt      (then ss_hot, ss_cold, ff_hot, ff_cold)
* Two pump instances, each on its own copy of the supply:
*   Xcpd (supply vddd): inputs up, dn, rst from DC sources, vctrl held by the source Vc.
*   Xcpt (supply vddt): up, dn from a pfd (cells/pfd.sp, supply vddp; each pfd output also
*       loaded by {0.5f*cscale}, a kit DFF pin, and cnet); vctrl held through an ideal
*       switch S1 (on while rstt is low, 1 mOhm) by the source Vct, or, with rstt high, left
*       on the ideal filter capacitor CF {200f*cscale} alone (the park test).
* Figures (name = number; currents positive into vctrl for leakage, magnitudes otherwise):
*   iup_i<I>_v<P>_ua, idn_i<I>_v<P>_ua   Iup (up high, dn low) and Idn (dn high, up low),
*       rst low, at icp = I uA (10 15 20 30 40) and vctrl = P/100 * vdd (40 45 .. 70)
*   mm_i<I>_v<P>_pct   mismatch 2 (Iup - Idn) / (Iup + Idn)
*   idd_i<I>_ua        pump supply current with both switches off (the references)
*   lk_v<P>_pa         net current into vctrl with up = dn = rst low, icp = 20u
*   ipark_ua           current into vctrl with rst high at vctrl = 0.55*vdd (NPRS)
*   irst_gate_na       current into vctrl with rst, up and dn all high, vctrl = vdd (the
*       pump currents gated off by rst; NPRS carries nothing at vdd)
*   t_park90_ps, t_park99_ps   rst rising (50 %) to vctrl at 90 % and 99 % of vdd, from
*       0 V on CF alone
*   q_<F>g_v<P>_o<O>_fc   net charge into vctrl per cycle, pfd driving the pump, ref and fb
*       ideal clocks at F GHz (4 or 2), 18.75 ps 0-100 % edges, fb later than ref by O ps
*       (0 or 2), vctrl held at P/100 * vdd (40 55 70); mean of 4 cycles (4 GHz) or 2
*       cycles (2 GHz) after 3 (2) cycles of settling
*   es_<F>g_v<P>_ps     e_s = q_..._o0 / Icp (Icp = (Iup + Idn)/2 at that vctrl, icp = 20u):
*       the static phase error that the pump and the detector make together (positive:
*       up wins at zero offset, so the loop locks with fb that much ahead of ref)
*   lock_4g_v<P>_ps     the offset t(fb) - t(ref) at which the net charge is zero, from
*       the two offsets' charges (linear): about -es_4g_v<P>_ps
*   tran_points         time points of all transients; then rusage (CPU time)
* Time step: at most 0.25 ps in the charge runs, 1 ps in the park run.
* ---------------------------------------------------------------------------------------
.include cells/pfd.sp
.include cells/cp.sp

.param icpv=20u vhf=0.55 off=0 per=250p td0=300p tr=18.75p trst=100n
.options method=trap

* --- DC instance ---
Vddd vddd 0 {vdd}
Vup upd 0 dc 0
Vdn dnd 0 dc 0
Vrst rstd 0 dc 0
Vc vcd 0 dc {0.55*vdd}
Xcpd upd dnd rstd vcd vddd 0 cp icp={icpv}

* --- pfd-driven instance ---
Vddp vddp 0 {vdd}
Vddt vddt 0 {vdd}
Vref ref 0 pulse(0 {vdd} {td0} {tr} {tr} {per/2-tr} {per})
Vfb fb 0 pulse(0 {vdd} {td0+off} {tr} {tr} {per/2-tr} {per})
Ven en 0 pwl(0 0 150p 0 170p {vdd})
Vrt rstt 0 pwl(0 0 {trst} 0 {trst+20p} {vdd})
Xpfd ref fb en upt dnt vddp 0 pfd
CLU upt 0 {0.5f*cscale}
CLD dnt 0 {0.5f*cscale}
Xcpt upt dnt rstt vct vddt 0 cp icp={icpv}
Vct vch 0 {vhf*vdd}
* S1 is on while -v(rstt) > -vdd/2, i.e. while rstt is low
S1 vct vch 0 rstt swhold
.model swhold sw vt={-0.5*vdd} vh=0 ron=1m roff=1e16
CF vct 0 {200f*cscale}
Cn_upt upt 0 {cnet}
Cn_dnt dnt 0 {cnet}
Cn_vch vch 0 {cnet}

.control
set width=250
setplot const
* vectors that later lines assign as const.<name> must exist first
let vddv = 0
let iuu = 0
let idd = 0
let lk = 0
let ipk = 0
let irg = 0
let qc = 0
op
let const.vddv = v(vddd)
destroy
setplot const
let vh = vddv/2
let npts = 0
let iu20 = vector(7)*0
let id20 = vector(7)*0

* ---- DC: Iup, Idn against vctrl and icp ----
foreach ic 10 15 20 30 40
  let icv = $ic * 1e-6
  alterparam icpv = $&icv
  reset
  op
  let iq = -i(vddd)*1e6
  echo "idd_i{$ic}_ua = $&iq"
  destroy
  setplot const
  let vi = 0
  foreach v 40 45 50 55 60 65 70
    let vcv = $v/100*const.vddv
    alter vc dc = $&vcv
    alter vup dc = $&const.vddv
    alter vdn dc = 0
    op
    let const.iuu = i(vc)*1e6
    destroy
    setplot const
    alter vup dc = 0
    alter vdn dc = $&vddv
    op
    let const.idd = -i(vc)*1e6
    destroy
    setplot const
    if $ic = 20
      alter vdn dc = 0
      op
      let const.lk = i(vc)*1e12
      destroy
      setplot const
      echo "lk_v{$v}_pa = $&lk"
      let iu20[vi] = iuu
      let id20[vi] = idd
    end
    alter vdn dc = 0
    let mm = 200*(iuu-idd)/(iuu+idd)
    echo "iup_i{$ic}_v{$v}_ua = $&iuu"
    echo "idn_i{$ic}_v{$v}_ua = $&idd"
    echo "mm_i{$ic}_v{$v}_pct = $&mm"
    let vi = vi + 1
  end
end

* ---- DC: rst ----
alterparam icpv = 20u
reset
let vcv = 0.55*vddv
alter vc dc = $&vcv
alter vrst dc = $&vddv
op
let const.ipk = i(vc)*1e6
destroy
setplot const
echo "ipark_ua = $&ipk"
alter vc dc = $&vddv
alter vup dc = $&vddv
alter vdn dc = $&vddv
op
let const.irg = i(vc)*1e9
destroy
setplot const
echo "irst_gate_na = $&irg"

* ---- park: rst rises at 100 ps, vctrl from 0 V on CF alone ----
alterparam vhf = 0
alterparam trst = 100p
alterparam td0 = 10n
reset
tran 1p 3n 0 1p
let v90 = 0.9*const.vddv
let v99 = 0.99*const.vddv
meas tran tp90 trig v(rstt) val=$&const.vh rise=1 targ v(vct) val=$&v90 rise=1
meas tran tp99 trig v(rstt) val=$&const.vh rise=1 targ v(vct) val=$&v99 rise=1
let const.npts = const.npts + length(time)
let t90 = tp90*1e12
let t99 = tp99*1e12
echo "t_park90_ps = $&t90"
echo "t_park99_ps = $&t99"
destroy
setplot const
alterparam trst = 100n
alterparam td0 = 300p

* ---- net charge per cycle, pfd driving the pump, vctrl held ----
let qz = vector(3)*0
let vi = 0
foreach v 40 55 70
  let vf = $v/100
  alterparam vhf = $&vf
  foreach o 0 2
    let ofs = $o*1e-12
    alterparam off = $&ofs
    alterparam per = 250p
    reset
    tran 0.1p 2.1n 0 0.25p
    meas tran qq integ i(vct) from=1000p to=2000p
    let const.npts = const.npts + length(time)
    let const.qc = qq/4
    let qf = qq/4*1e15
    echo "q_4g_v{$v}_o{$o}_fc = $&qf"
    destroy
    setplot const
    if $o = 0
      let qz[vi] = qc
      let iav = (iu20[(3*vi)] + id20[(3*vi)])/2*1e-6
      let es = qc/iav*1e12
      echo "es_4g_v{$v}_ps = $&es"
    else
      let sl = (qc - qz[vi])/2e-12
      let lk = -qz[vi]/sl*1e12
      echo "lock_4g_v{$v}_ps = $&lk"
    end
  end
  alterparam off = 0
  alterparam per = 500p
  reset
  tran 0.1p 2.3n 0 0.25p
  meas tran qq integ i(vct) from=1250p to=2250p
  let const.npts = const.npts + length(time)
  let const.qc = qq/2
  let qf = qq/2*1e15
  echo "q_2g_v{$v}_o0_fc = $&qf"
  destroy
  setplot const
  let iav = (iu20[(3*vi)] + id20[(3*vi)])/2*1e-6
  let es = qc/iav*1e12
  echo "es_2g_v{$v}_ps = $&es"
  let vi = vi + 1
end
echo "tran_points = $&npts"
rusage time
rusage all
.endc
.end
