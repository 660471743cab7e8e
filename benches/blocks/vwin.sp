Dotap block bench: vwin (cells/vwin.sp): window thresholds, hysteresis and supply current
* ---------------------------------------------------------------------------------------
* Run (from /work/main, one corner a run; the dev config lists cells pfd, cp, vwin with
* schematic = "cells/{cell}.sp" and this deck as bench "vwin"):
*   signoff sim DEV.toml vwin --corner tt      (then ss_hot, ss_cold, ff_hot, ff_cold)
* Stimulus: vctrl from an ideal source, held at 0.30*vdd for 10 ns, ramped to 0.80*vdd and
* back to 0.30*vdd. Outputs hi, lo carry {cnet} only (the controller's ADC bridge).
* Figures (name = number; thresholds as the vctrl at which the output crosses vdd/2):
*   idd_static_ua        supply current at vctrl = 0.55*vdd on the slow ramp (rising;
*                        no output switches near it, so it is the static current)
*   hi_rise_v, hi_fall_v, lo_fall_v, lo_rise_v   thresholds in volts, slow ramp (1 mV/ns,
*       trap, at most 5 ps a step; gear at 1 ns a step stopped with "timestep too small"
*       at xwin.r70 when lo switched, at tt)
*   hi_rise_frac ...     the same as fractions of vdd
*   hi_hys_mv, lo_hys_mv hysteresis (rising minus falling threshold)
*   idd_mean_ua          mean supply current over the slow ramp
*   f_hi_rise_v, f_hi_fall_v, f_lo_fall_v, f_lo_rise_v   the same at 10 mV/ns (trap, at
*       most 5 ps a step, as in the loop bench) (the comparators' delay adds to it)
*   tran_points          time points of all transients; then rusage (CPU time)
* ---------------------------------------------------------------------------------------
.include cells/vwin.sp

.param slope=1e6
.options method=trap

Vdd vdd 0 {vdd}
Vc vctrl 0 pwl(0 {0.3*vdd} 10n {0.3*vdd} {10n+0.5*vdd/slope} {0.8*vdd} {10n+vdd/slope} {0.3*vdd} {20n+vdd/slope} {0.3*vdd})
Xwin vctrl hi lo vdd 0 vwin
Cn_hi hi 0 {cnet}
Cn_lo lo 0 {cnet}

.control
set width=250
setplot const
let vddv = 0
op
let const.vddv = v(vdd)
destroy
setplot const
let vh = vddv/2
let npts = 0

* ---- slow ramp, 1 mV/ns ----
let tend = 20e-9 + vddv/1e6
tran 1p $&tend 0 5p
meas tran hr find v(vctrl) when v(hi)=$&const.vh rise=1
meas tran hf find v(vctrl) when v(hi)=$&const.vh fall=1
meas tran lf find v(vctrl) when v(lo)=$&const.vh fall=1
meas tran lr find v(vctrl) when v(lo)=$&const.vh rise=1
meas tran iav avg i(vdd) from=0 to=$&const.tend
let const.npts = const.npts + length(time)
let vv = const.vddv
let a1 = hr/vv
let a2 = hf/vv
let a3 = lf/vv
let a4 = lr/vv
let hh = (hr-hf)*1000
let hl = (lf-lr)*1000
let im = -iav*1e6
echo "hi_rise_v = $&hr"
echo "hi_fall_v = $&hf"
echo "lo_fall_v = $&lf"
echo "lo_rise_v = $&lr"
echo "hi_rise_frac = $&a1"
echo "hi_fall_frac = $&a2"
echo "lo_fall_frac = $&a3"
echo "lo_rise_frac = $&a4"
echo "hi_hys_mv = $&hh"
echo "lo_hys_mv = $&hl"
echo "idd_mean_ua = $&im"
* supply current at 0.55*vdd: the ramp passes 0.55*vdd rising at 10 ns + 0.25*vdd/slope
let tq = 10e-9 + 0.25*const.vddv/1e6
meas tran iq find i(vdd) at=$&tq
let iqs = -iq*1e6
echo "idd_static_ua = $&iqs"
destroy
setplot const

* ---- fast ramp, 10 mV/ns, trap, 5 ps step ----
alterparam slope = 1e7
reset
let tend = 20e-9 + vddv/1e7
tran 1p $&tend 0 5p
meas tran hr find v(vctrl) when v(hi)=$&const.vh rise=1
meas tran hf find v(vctrl) when v(hi)=$&const.vh fall=1
meas tran lf find v(vctrl) when v(lo)=$&const.vh fall=1
meas tran lr find v(vctrl) when v(lo)=$&const.vh rise=1
let const.npts = const.npts + length(time)
echo "f_hi_rise_v = $&hr"
echo "f_hi_fall_v = $&hf"
echo "f_lo_fall_v = $&lf"
echo "f_lo_rise_v = $&lr"
destroy
setplot const
echo "tran_points = $&npts"
rusage time
rusage all
.endc
.end
