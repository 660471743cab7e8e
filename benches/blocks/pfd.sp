Dotap block bench: pfd (cells/pfd.sp) alone, pulse widths against input offset, delays, en
* ---------------------------------------------------------------------------------------
* Run (from /work/main, one corner a run; the dev config lists cells pfd, cp, vwin with
* schematic = "cells/{cell}.sp" and this deck as bench "pfd"):
*   signoff sim DEV.toml pfd --corner tt      (then ss_hot, ss_cold, ff_hot, ff_cold)
* Stimulus: ref and fb ideal 4.0 GHz clocks, 18.75 ps 0-100 % edges, fb delayed by the
* offset (offset = t(fb) - t(ref); positive: ref first, up should be the longer pulse).
* en low for the first 150 ps (resets the flops), then high.
* Loads: up and dn each drive one 2/2-fin rvt inverter (on its own supply vld, so it is not
* counted in the pfd's supply current), {0.5f*cscale} (a kit DFF pin) and {cnet}.
* Figures (name = number), each at the 5th rising edge of ref (1.3 ns), 50 % to 50 %:
*   w_up_<o>_ps, w_dn_<o>_ps, w_diff_<o>_ps   up and dn widths and up - dn at offset <o>,
*       o = m60 m20 m10 m2 m1 m0p5 z p0p5 p1 p2 p10 p20 p60 (m = minus, z = zero, ps)
*   t_on_up_ps, t_on_dn_ps     the widths at zero offset (both pulse together for t_on)
*   imb_ps                     up - dn at zero offset (the detector's own phase offset)
*   gain_1ps, gain_2ps         slope of up - dn against offset through +-1 and +-2 ps
*   gain_0p5ps                 the same through +-0.5 ps (1.0 = no dead zone)
*   d_ref_up_ps, d_fb_dn_ps    delay ref -> up and fb -> dn rising, at zero offset
*   idd_4g_ua                  mean pfd supply current at 4 GHz, zero offset
*   en_up_off_ps               delay from en falling (while up is high) to up falling
*   en_max_up_frac, en_max_dn_frac   largest up, dn (as a fraction of vdd) from 1.45 to
*       2.3 ns (en fell at 1.34 ns), with both clocks running (en low holds the reset)
*   tran_points                time points of all transients; then rusage (CPU time)
* Time step: at most 0.25 ps.
* ---------------------------------------------------------------------------------------
.include cells/pfd.sp

.param off=0 ten=10n td0=300p per=250p tr=18.75p
.options method=trap

Vdd vdd 0 {vdd}
Vld vld 0 {vdd}
Vref ref 0 pulse(0 {vdd} {td0} {tr} {tr} {per/2-tr} {per})
Vfb fb 0 pulse(0 {vdd} {td0+off} {tr} {tr} {per/2-tr} {per})
Ven en 0 pwl(0 0 150p 0 170p {vdd} {ten} {vdd} {ten+20p} 0)

Xpfd ref fb en up dn vdd 0 pfd

* loads: one 2/2-fin inverter, a DFF pin and cnet on each output
NLUP upl up vld vld pmos_rvt l=20n nfin=2
NLUN upl up 0 0 nmos_rvt l=20n nfin=2
NLDP dnl dn vld vld pmos_rvt l=20n nfin=2
NLDN dnl dn 0 0 nmos_rvt l=20n nfin=2
CLU up 0 {0.5f*cscale}
CLD dn 0 {0.5f*cscale}
Cn_up up 0 {cnet}
Cn_dn dn 0 {cnet}
Cn_upl upl 0 {cnet}
Cn_dnl dnl 0 {cnet}

.control
set width=250
op
setplot const
let vddv = op1.v(vdd)
let vh = vddv/2
destroy op1
let npts = 0
let offs = vector(13)*0
let offs[0] = -60
let offs[1] = -20
let offs[2] = -10
let offs[3] = -2
let offs[4] = -1
let offs[5] = -0.5
let offs[6] = 0
let offs[7] = 0.5
let offs[8] = 1
let offs[9] = 2
let offs[10] = 10
let offs[11] = 20
let offs[12] = 60
let wup = vector(13)*0
let wdn = vector(13)*0
let k = 0
foreach o m60 m20 m10 m2 m1 m0p5 z p0p5 p1 p2 p10 p20 p60
  let ofs = const.offs[const.k]*1e-12
  alterparam off = $&ofs
  reset
  tran 0.1p 1.8n 0 0.25p
  meas tran wu trig v(up) val=$&vh rise=5 targ v(up) val=$&vh fall=5
  meas tran wd trig v(dn) val=$&vh rise=5 targ v(dn) val=$&vh fall=5
  let const.npts = const.npts + length(time)
  let const.wup[const.k] = wu*1e12
  let const.wdn[const.k] = wd*1e12
  let wupp = wu*1e12
  let wdp = wd*1e12
  let wdf = (wu-wd)*1e12
  echo "w_up_{$o}_ps = $&wupp"
  echo "w_dn_{$o}_ps = $&wdp"
  echo "w_diff_{$o}_ps = $&wdf"
  if const.k = 6
    meas tran dru trig v(ref) val=$&vh rise=5 targ v(up) val=$&vh rise=5
    meas tran dfd trig v(fb) val=$&vh rise=5 targ v(dn) val=$&vh rise=5
    meas tran iav avg i(vdd) from=800p to=1800p
    let drp = dru*1e12
    let dfp = dfd*1e12
    let iua = -iav*1e6
    echo "d_ref_up_ps = $&drp"
    echo "d_fb_dn_ps = $&dfp"
    echo "idd_4g_ua = $&iua"
  end
  destroy
  setplot const
  let k = k + 1
end
let ton_u = wup[6]
let ton_d = wdn[6]
let imb = wup[6] - wdn[6]
let g05 = ((wup[7]-wdn[7]) - (wup[5]-wdn[5]))/1.0
let g1 = ((wup[8]-wdn[8]) - (wup[4]-wdn[4]))/2.0
let g2 = ((wup[9]-wdn[9]) - (wup[3]-wdn[3]))/4.0
echo "t_on_up_ps = $&ton_u"
echo "t_on_dn_ps = $&ton_d"
echo "imb_ps = $&imb"
echo "gain_0p5ps = $&g05"
echo "gain_1ps = $&g1"
echo "gain_2ps = $&g2"

* ---- en: falls at 1.34 ns, while up is high (offset +60 ps), clocks keep running ------
alterparam off = 60p
alterparam ten = 1.34n
reset
tran 0.1p 2.3n 0 0.25p
meas tran enu trig v(en) val=$&const.vh fall=1 targ v(up) val=$&const.vh fall=5
meas tran mxu max v(up) from=1.45n to=2.3n
meas tran mxd max v(dn) from=1.45n to=2.3n
let const.npts = const.npts + length(time)
let enp = enu*1e12
let mu = mxu/const.vddv
let md = mxd/const.vddv
echo "en_up_off_ps = $&enp"
echo "en_max_up_frac = $&mu"
echo "en_max_dn_frac = $&md"
destroy
setplot const
echo "tran_points = $&npts"
rusage time
rusage all
.endc
.end
