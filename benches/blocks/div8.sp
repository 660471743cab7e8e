Dotap block bench: div8 (cells/div8.sp) from a 50 ps supply ramp with uic, period, duty, delay, fmax
* ---------------------------------------------------------------------------------------
* Run (from /work/main, one corner a run; the dev config lists the cell div8 with
* schematic = "cells/{cell}.sp" and this deck as bench "div8"):
*   signoff sim DEV.toml div8 --corner tt --at fin_ghz=2.0     (and fin_ghz=4.0;
*   then ss_hot, ss_cold, ff_hot, ff_cold)
* Stimulus as in benches/loop.sp: the supply ramps 0 -> {vdd} in 50 ps, the transient
* starts with uic (every node at 0 V), and the input clock clk is an ideal source at
* {fin_ghz} GHz with 15 ps 10-90 % edges (18.75 ps 0-100 %), low until its first rising
* edge at one input period.
* Loads on out as in cells/dotap.sp: the D pin of one kit flop DFFLQNx1 clocked by clk
* (the skew detector's re-arm flop Xens; its QN is qn, with {cnet}); the controller's
* d_cosim input is no load. out's {cnet} is inside div8.
* Figures (name = number); "edges" are 50 % crossings of vdd, T = 1/fin_ghz:
*   op_out_frac, op_q3_frac   out and q3 / vdd at a DC operating point at full supply with
*                         clk low (Vdd's dc value; the transients use uic and the ramp): the
*                         run is void if it does not converge
*   t_first_rise_ns       time of out's first rising edge after clk's first (at t = T)
*   first_per_t           first output period (rising edge 1 -> 2) in T: start-up
*   per_min_t, per_max_t  least and largest of the six output periods (rise to rise) after
*                         the first 24 input cycles, in T: both 8.000 when it divides by 8
*   count_ratio           input cycles / output rising edges over those 48 cycles
*   duty_min_pct, duty_max_pct   out's high time over its period, same six cycles
*   d_rise_ps, d_fall_ps  delay from clk's rising edge to out's rising (falling) edge, the
*                         clk edge taken as the last one before out's edge (valid while the
*                         delay is under one T)
*   fall_margin_ps        T/2 - max(d_rise, d_fall): time from out's later edge to the
*                         next clk falling edge, where the kit flop samples out
*   ripple_rise_ps, ripple_fall_ps   clk rising -> q3 rising (falling), the ripple counter's
*                         delay to the retimer's D (same rule: under one T)
*   retime_slack_ps       T - the larger ripple delay: time left for the retimer's setup
*   qn_per_min_t, qn_per_max_t   periods of the flop's QN in T (8.000: a clean sample)
*   qn_lag_ps             out rising -> qn falling (one flop delay after the first clk
*                         falling edge: < T when the flop samples out's new level at once)
*   idd_ua                mean supply current over the six cycles
*   div_ok_<f>g           at fin = 4, 5, 6, 7 GHz (separate runs, same start-up): 1 when the
*                         six periods after 24 cycles are all 8.000 T (+-0.01) and the
*                         edge count agrees, else 0
*   fmax_ghz              the highest of 4, 5, 6, 7 GHz at which it and every lower one
*                         divide by 8 (0 if 4 fails)
*   tran_points           time points of all transients; then rusage (CPU time)
* Time step: at most 2 ps (T/125 at 4 GHz, T/71 at 7 GHz).
* ---------------------------------------------------------------------------------------
.include cells/div8.sp

.param fin_ghz=4
.param tper={1n/fin_ghz}
.param tedge=18.75p
.options method=trap
.csparam tp_cs={tper}
.csparam tedge_cs={tedge}

Vdd vdd 0 dc {vdd} pwl(0 0 50p {vdd})
Vin clk 0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})

Xdut clk out vdd 0 div8
Xff 0 vdd clk out qn DFFLQNx1_ASAP7_75t_R
Cn_qn qn 0 {cnet}

.control
set width=250
let npts = 0
* ---- DC operating point at full supply, clk low (the transient below uses uic) ----
op
let opq = v(out)/v(vdd)
let opq3 = v(xdut.q3)/v(vdd)
echo "op_out_frac = $&opq"
echo "op_q3_frac = $&opq3"
setplot const
destroy all
* ---- the run at {fin_ghz} ----
let tp = tp_cs
let tstop = tp*(24 + 8*7)
let t0 = 24*tp
tran 0.5p $&tstop 0 2p uic
let const.npts = const.npts + length(time)
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tfr when v(out)=$&vh rise=1 td=$&tp
meas tran tfr2 when v(out)=$&vh rise=2 td=$&tp
let tfrn = tfr*1e9
let fper = (tfr2 - tfr)/tp
echo "t_first_rise_ns = $&tfrn"
echo "first_per_t = $&fper"
* six periods after t0
let tr = vector(7)
let tf = vector(7)
let tq = vector(7)
let k = 0
while k < 7
  let kk = k + 1
  meas tran tx when v(out)=$&vh rise=$&kk td=$&t0
  let tr[k] = tx
  if k < 6
    meas tran ty when v(out)=$&vh fall=1 td=$&tx
    let tf[k] = ty
  end
  let k = k + 1
end
* the flop's QN: its falling edges after out's first rising edge past t0
let tq0 = tr[0]
let k = 0
while k < 5
  let kk = k + 1
  meas tran tz when v(qn)=$&vh fall=$&kk td=$&tq0
  let tq[k] = tz
  let k = k + 1
end
let per = (tr[1,6] - tr[0,5])/tp
let duty = 100*(tf[0,5] - tr[0,5])/(tr[1,6] - tr[0,5])
let qper = (tq[1,4] - tq[0,3])/tp
let pmin = vecmin(per)
let pmax = vecmax(per)
let dmin = vecmin(duty)
let dmax = vecmax(duty)
let qmin = vecmin(qper)
let qmax = vecmax(qper)
echo "per_min_t = $&pmin"
echo "per_max_t = $&pmax"
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"
echo "qn_per_min_t = $&qmin"
echo "qn_per_max_t = $&qmax"
* edge count over the same 48 cycles
let wn = v(out) gt vh
let nw = length(wn)
let cnt = 0
let tt = time
let a1 = wn[1,nw-1]
let a0 = wn[0,nw-2]
let t1 = tt[1,nw-1]
let ups = a1 gt a0
let inw = (t1 ge t0) and (t1 lt (t0 + 48*tp))
let cnt = mean(ups*inw)*length(ups)
let cratio = 48/cnt
echo "count_ratio = $&cratio"
* delays: clk's 50 % rising edges at tp + tedge/2 + n*tp
let tc0 = tp + 0.5*tedge_cs
let nr = floor((tr[1] - tc0)/tp)
let drise = (tr[1] - tc0 - nr*tp)*1e12
let nf = floor((tf[1] - tc0)/tp)
let dfall = (tf[1] - tc0 - nf*tp)*1e12
echo "d_rise_ps = $&drise"
echo "d_fall_ps = $&dfall"
let dmx = drise
if dfall > drise
  let dmx = dfall
end
let fmarg = 0.5*tp*1e12 - dmx
echo "fall_margin_ps = $&fmarg"
* the ripple: clk -> q3 (the retimer's D), both edges, and the retimer's setup slack
meas tran q3r when v(xdut.q3)=$&vh rise=1 td=$&t0
meas tran q3f when v(xdut.q3)=$&vh fall=1 td=$&t0
let drr = (q3r - tc0 - floor((q3r - tc0)/tp)*tp)*1e12
let drf = (q3f - tc0 - floor((q3f - tc0)/tp)*tp)*1e12
echo "ripple_rise_ps = $&drr"
echo "ripple_fall_ps = $&drf"
let drm = drr
if drf > drr
  let drm = drf
end
let rslack = tp*1e12 - drm
echo "retime_slack_ps = $&rslack"
let qlag = (tq[0] - tr[0])*1e12
echo "qn_lag_ps = $&qlag"
let tend = tr[6]
let tbeg = tr[0]
meas tran iav avg i(vdd) from=$&tbeg to=$&tend
let iua = -iav*1e6
echo "idd_ua = $&iua"
setplot const
destroy all
* ---- the highest input frequency that still divides by 8 ----
let fmax = 0
let fok = 1
foreach f 4 5 6 7
  alterparam fin_ghz = $f
  reset
  let tp = 1e-9/$f
  let tstop = tp*(24 + 8*7)
  let t0 = 24*tp
  tran 0.5p $&tstop 0 2p uic
  let const.npts = const.npts + length(time)
  let vh = 0.5*v(vdd)[length(v(vdd))-1]
  let wn = v(out) gt vh
  let nw = length(wn)
  let tt = time
  let a1 = wn[1,nw-1]
  let a0 = wn[0,nw-2]
  let t1 = tt[1,nw-1]
  let ups = a1 gt a0
  let inw = (t1 ge t0) and (t1 lt (t0 + 48*tp))
  let cnt = mean(ups*inw)*length(ups)
  let ok = 0
  if abs(cnt - 6) < 0.5
    let tr = vector(7)
    let k = 0
    while k < 7
      let kk = k + 1
      meas tran tx when v(out)=$&vh rise=$&kk td=$&t0
      let tr[k] = tx
      let k = k + 1
    end
    let per = (tr[1,6] - tr[0,5])/tp
    let pdev = vecmax(abs(per - 8))
    if pdev < 0.01
      let ok = 1
    end
  end
  echo "div_ok_{$f}g = $&ok"
  if ok = 0
    let const.fok = 0
  end
  if const.fok = 1
    let const.fmax = $f
  end
  setplot const
  destroy all
end
echo "fmax_ghz = $&fmax"
echo "tran_points = $&npts"
rusage time
rusage all
.endc
.end
