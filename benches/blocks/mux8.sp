Dotap mux8 bench: tap multiplexer and output buffer, delay from every tap, select stepping
* ---------------------------------------------------------------------------------------
* Circuit: eight ideal taps p0..p7 -> mux8 (cells/mux8.sp) -> obuf (cells/obuf.sp) -> clk_out
* with {20f*cscale} and the tree fixture's first inverter (rvt 2 + 2 fins) on it, as at
* the level above (cells/dotap.sp, benches/loop.sp) when the figures of cells/mux8.sp and
* cells/obuf.sp were measured. The fixture has since been rebuilt (benches/tree.sp): its
* first inverter is now slvt 6 n + 8 p fins, a heavier load on clk_out; this bench still
* models the earlier one and its figures are not re-measured.
* Taps: eight ideal sources at {fin_ghz} GHz, T/8 apart (15 ps ramps), each through a
* driver inverter (rvt 1 + 1 fins: a tap is a cell's output, not an ideal edge) onto p<k>.
* Each p<k> carries what cells/vcdl.sp's header lists for a tap: the mux8 tap input
* inverter (inside mux8), the next cell's input (a slvt 2 + 2 fin inverter stand-in for
* dly_cell's stage-1 gates), one detector (dummy) input inverter (rvt 1-fin pmos, 2-fin
* nmos), and {cnet}. The drivers and loads sit on their own supply vld.
* Select: s2 s1 s0 change once every 8 input periods (the logic clock clk_in/8), by +1
* through 0 1 2 3 4 5 6 7 0 (dwells 0..8) and then by -1 through 7 6 ... 0 (dwells
* 9..16); dwell n starts at t0 + (8n + f_n) T with f_n = (0.37 n mod 1), so the changes
* fall at 16 different phases of the taps; 10 ps ramps, all bits at once.
* Supplies ramp in 50 ps and the run starts from zero (uic): the flops' clock is the taps.
* What it prints (name = number):
*   d_tap<k>_out_ps, d_tap<k>_out_fall_ps   delay from p<k> (50 %) to clk_out (50 %), rising
*                  and falling, with sel = k held (dwell k, 5th period)
*   d_tap<k>_mo_ps  the same to mux8's output (mo, obuf's input)
*   d_out_min_ps, d_out_max_ps, d_out_spread_ps, d_out_fall_spread_ps   over the 8 taps
*   edges_up, edges_up_expected   rising edges of clk_out (50 %) over the eight +1 steps,
*                  from dwell 0 to dwell 8: 64 input periods, and the output slips one period
*                  over a full turn of +1 steps, so 63 are expected
*   edges_down, edges_down_expected   the same over the eight -1 steps: 65 expected
*   high_min_ps, low_min_ps, pulse_min_ps   narrowest high and low pulse of clk_out (50 %)
*                  over both sweeps; a clean -1 step narrows one pulse to 3T/8, so
*                  3T/8 = 93.75 ps at 4 GHz (187.5 ps at 2 GHz) less the duty error is
*                  expected, and a cut edge shows as a far narrower pulse
*   period_min_ps, period_max_ps   shortest and longest period of clk_out: T -+ T/8 expected
*   rises_clk_out_20, _80, rises_mo_20, _80, rises_expected   rising crossings of 20 % and
*                  80 % of vdd at clk_out and at mo over both sweeps: a runt crosses one level
*                  and not the other (128 expected)
*   clk_out_rise_2080_ps, clk_out_fall_2080_ps   20-80 % edges of clk_out (sel = 0)
*   d_retime_step<n>_ps   for each of the 16 steps, the 50 % crossing of the flop output
*                  that changes (g<b> in mux8) after the falling edge of p<k+1 mod 8>, k the
*                  old tap (the flops' clock edge, the last before it)
*   d_retime_up_max_ps, retime_window_up_ps   the largest over the +1 steps (1..8), and 3T/8:
*                  a +1 step must move its gates before p<k>'s next edge reaches the tree,
*                  3T/8 after the clock edge plus the input inverter's delay (cells/mux8.sp)
*   d_retime_down_max_ps   the largest over the -1 steps (9..16): no bound (safe at any time)
*   retime_slack_up_min_ps   the least, over the +1 steps, of the time from that crossing to
*                  the next falling 50 % crossing of a<k> (inside mux8, the old tap's input
*                  inverter output) after the clocking edge: where a<k> and a<k+1> first differ
*                  again, so the +1 step's own deadline, input inverter included
*   d_sw_up_max_ps   the largest, over the +1 steps, of d_retime less the old tap's input
*                  inverter delay (p<k>'s next rise after the clocking edge to a<k>'s fall, 50 %):
*                  the switch's delay in the taps' own time, the model's mux8 retiming constant
*                  (model/core.py MUX8_D_SW_PS)
*   tran_points; rusage time (ngspice's counts, after the transient and at the end); cpu_s,
*                  the ngspice process's CPU time (rusage, benches/cpu.sh)
* Command (from /work/main), with a dev config that lists cells mux8 and obuf and this deck
* as bench mux8:  signoff sim DEV.toml mux8 --corner CORNER [--at fin_ghz=2.0]
* Step: 1 ps at most (trap).
* ---------------------------------------------------------------------------------------
.param fin_ghz=4
.param tper={1n/fin_ghz}
.param t0=100p
.param tsr=10p
.param trise=15p
.param tstop={t0+136*tper}
.csparam tstop={tstop}
.csparam tper={tper}
.csparam t0={t0}
.csparam fin_ghz={fin_ghz}
.csparam vsup={vdd}
.options method=trap

Vdd vdd 0 pwl(0 0 50p {vdd})
Vld vld 0 pwl(0 0 50p {vdd})

* ideal taps: eight sources T/8 apart (inverted), each through a driver inverter onto p<k>
Vt0 pd0 0 pulse({vdd} 0 {t0+0*tper/8} {trise} {trise} {tper/2-trise} {tper})
Vt1 pd1 0 pulse({vdd} 0 {t0+1*tper/8} {trise} {trise} {tper/2-trise} {tper})
Vt2 pd2 0 pulse({vdd} 0 {t0+2*tper/8} {trise} {trise} {tper/2-trise} {tper})
Vt3 pd3 0 pulse({vdd} 0 {t0+3*tper/8} {trise} {trise} {tper/2-trise} {tper})
Vt4 pd4 0 pulse({vdd} 0 {t0+4*tper/8} {trise} {trise} {tper/2-trise} {tper})
Vt5 pd5 0 pulse({vdd} 0 {t0+5*tper/8} {trise} {trise} {tper/2-trise} {tper})
Vt6 pd6 0 pulse({vdd} 0 {t0+6*tper/8} {trise} {trise} {tper/2-trise} {tper})
Vt7 pd7 0 pulse({vdd} 0 {t0+7*tper/8} {trise} {trise} {tper/2-trise} {tper})
.subckt bmux_tapdrv pd p vdd vss
* driver: a 1 + 1 fin rvt inverter (a tap is a starved inverter's output; its edge is slow)
Ndn p pd vss vss nmos_rvt l=20n nfin=1
Ndp p pd vdd vdd pmos_rvt l=20n nfin=1
* loads that vcdl.sp lists on a tap, besides the mux8 input inverter (inside mux8):
*   the next cell's input (dly_cell stage-1 gates, slvt 2 + 2 fins)
Nln nx p vss vss nmos_slvt l=20n nfin=2
Nlp nx p vdd vdd pmos_slvt l=20n nfin=2
*   a detector (dummy) input inverter, rvt 1-fin pmos, 2-fin nmos
Nqn nq p vss vss nmos_rvt l=20n nfin=2
Nqp nq p vdd vdd pmos_rvt l=20n nfin=1
Cp p vss {cnet}
Cnx nx vss {cnet}
Cnq nq vss {cnet}
.ends bmux_tapdrv
Xd0 pd0 p0 vld 0 bmux_tapdrv
Xd1 pd1 p1 vld 0 bmux_tapdrv
Xd2 pd2 p2 vld 0 bmux_tapdrv
Xd3 pd3 p3 vld 0 bmux_tapdrv
Xd4 pd4 p4 vld 0 bmux_tapdrv
Xd5 pd5 p5 vld 0 bmux_tapdrv
Xd6 pd6 p6 vld 0 bmux_tapdrv
Xd7 pd7 p7 vld 0 bmux_tapdrv
Vs0 s0 0 pwl(0 0 {t0+8.37*tper} {0*vdd} {t0+8.37*tper+tsr} {1*vdd} {t0+16.74*tper} {1*vdd} {t0+16.74*tper+tsr} {0*vdd} {t0+24.11*tper} {0*vdd} {t0+24.11*tper+tsr} {1*vdd} {t0+32.48*tper} {1*vdd} {t0+32.48*tper+tsr} {0*vdd} {t0+40.85*tper} {0*vdd} {t0+40.85*tper+tsr} {1*vdd} {t0+48.22*tper} {1*vdd} {t0+48.22*tper+tsr} {0*vdd} {t0+56.59*tper} {0*vdd} {t0+56.59*tper+tsr} {1*vdd} {t0+64.96*tper} {1*vdd} {t0+64.96*tper+tsr} {0*vdd} {t0+72.33*tper} {0*vdd} {t0+72.33*tper+tsr} {1*vdd} {t0+80.70*tper} {1*vdd} {t0+80.70*tper+tsr} {0*vdd} {t0+88.07*tper} {0*vdd} {t0+88.07*tper+tsr} {1*vdd} {t0+96.44*tper} {1*vdd} {t0+96.44*tper+tsr} {0*vdd} {t0+104.81*tper} {0*vdd} {t0+104.81*tper+tsr} {1*vdd} {t0+112.18*tper} {1*vdd} {t0+112.18*tper+tsr} {0*vdd} {t0+120.55*tper} {0*vdd} {t0+120.55*tper+tsr} {1*vdd} {t0+128.92*tper} {1*vdd} {t0+128.92*tper+tsr} {0*vdd})
Vs1 s1 0 pwl(0 0 {t0+16.74*tper} {0*vdd} {t0+16.74*tper+tsr} {1*vdd} {t0+32.48*tper} {1*vdd} {t0+32.48*tper+tsr} {0*vdd} {t0+48.22*tper} {0*vdd} {t0+48.22*tper+tsr} {1*vdd} {t0+64.96*tper} {1*vdd} {t0+64.96*tper+tsr} {0*vdd} {t0+72.33*tper} {0*vdd} {t0+72.33*tper+tsr} {1*vdd} {t0+88.07*tper} {1*vdd} {t0+88.07*tper+tsr} {0*vdd} {t0+104.81*tper} {0*vdd} {t0+104.81*tper+tsr} {1*vdd} {t0+120.55*tper} {1*vdd} {t0+120.55*tper+tsr} {0*vdd})
Vs2 s2 0 pwl(0 0 {t0+32.48*tper} {0*vdd} {t0+32.48*tper+tsr} {1*vdd} {t0+64.96*tper} {1*vdd} {t0+64.96*tper+tsr} {0*vdd} {t0+72.33*tper} {0*vdd} {t0+72.33*tper+tsr} {1*vdd} {t0+104.81*tper} {1*vdd} {t0+104.81*tper+tsr} {0*vdd})

Xmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 mo vdd 0 mux8
Xob mo clk_out vdd 0 obuf
Cload clk_out 0 {20f*cscale}
* the tree fixture's first inverter (rvt 2 + 2 fins) on clk_out, on its own supply
Ntn tr1 clk_out 0 0 nmos_rvt l=20n nfin=2
Ntp tr1 clk_out vld vld pmos_rvt l=20n nfin=2
Ctr1 tr1 0 {cnet}
Cmo mo 0 {cnet}

.control
set noaskquit
tran 1p $&tstop 0 1p uic
rusage time
let vh = 0.5*vsup
let vlo = 0.2*vsup
let vhi = 0.8*vsup
let tp = tper
let tz = t0
echo "fin_ghz = $&fin_ghz"
* ---- delay from each tap to mo and to clk_out, up sweep dwell k (sel = k), 5th period
let k = 0
let dmax = 0
let dmin = 1
let fmax = 0
let fmin = 1
while k < 8
  let tq = tz + (8*k+5)*tp + k*tp/8 - tp/16
  meas tran tpr when v(p$&k)=$&vh rise=1 td=$&tq
  meas tran tmr when v(mo)=$&vh rise=1 td=$&tpr
  meas tran tor when v(clk_out)=$&vh rise=1 td=$&tpr
  let tq2 = tpr + tp/4
  meas tran tpf when v(p$&k)=$&vh fall=1 td=$&tq2
  meas tran tof when v(clk_out)=$&vh fall=1 td=$&tpf
  let dr = (tor - tpr)*1e12
  let dm = (tmr - tpr)*1e12
  let df = (tof - tpf)*1e12
  set kk = "$&k"
  echo "d_tap{$kk}_out_ps = $&dr"
  echo "d_tap{$kk}_mo_ps = $&dm"
  echo "d_tap{$kk}_out_fall_ps = $&df"
  if dr > dmax
    let dmax = dr
  end
  if dr < dmin*1e12
    let dmin = dr/1e12
  end
  if df > fmax
    let fmax = df
  end
  if df < fmin*1e12
    let fmin = df/1e12
  end
  if k = 0
    let d0 = tor - tpr
  end
  let k = k + 1
end
let dmin = dmin*1e12
let fmin = fmin*1e12
let dspread = dmax - dmin
let fspread = fmax - fmin
echo "d_out_min_ps = $&dmin"
echo "d_out_max_ps = $&dmax"
echo "d_out_spread_ps = $&dspread"
echo "d_out_fall_spread_ps = $&fspread"
* ---- edges over the sweeps: up (0..7 and 7 -> 0, eight +1 steps), down (eight -1 steps)
let ta = tz + 4*tp + d0 + tp/4
let tb = tz + 68*tp + d0 + tp/4
let tc = tz + 132*tp + d0 + tp/4
* walk the edges of clk_out at 50 %: count rises in each window, narrowest high and low
* pulse, shortest and longest period
let tcur = ta
let nup = 0
let ndn = 0
let hmin = 1
let lmin = 1
let pmin = 1
let pmax = 0
let tlr = 0
let tlf = 0
let go = 1
let guard = 0
while go > 0
  let guard = guard + 1
  if guard > 400
    let go = 0
  end
  let tx = -1
  meas tran tx when v(clk_out)=$&vh rise=1 td=$&tcur
  if tx < tcur
    let go = 0
  else
    if tx > tc
      let go = 0
    else
      if tx <= tb
        let nup = nup + 1
      else
        let ndn = ndn + 1
      end
      if tlf > 0
        let w = tx - tlf
        if w < lmin
          let lmin = w
        end
      end
      if tlr > 0
        let w = tx - tlr
        if w < pmin
          let pmin = w
        end
        if w > pmax
          let pmax = w
        end
      end
      let tlr = tx
      let ty = -1
      meas tran ty when v(clk_out)=$&vh fall=1 td=$&tx
      if ty < tx
        let go = 0
      else
        let w = ty - tx
        if w < hmin
          let hmin = w
        end
        let tlf = ty
        let tcur = ty
      end
    end
  end
end
let nexpup = 63
let nexpdn = 65
echo "edges_up = $&nup"
echo "edges_up_expected = $&nexpup"
echo "edges_down = $&ndn"
echo "edges_down_expected = $&nexpdn"
let hmin = hmin*1e12
let lmin = lmin*1e12
let pmin = pmin*1e12
let pmax = pmax*1e12
let wmin = hmin
if lmin < hmin
  let wmin = lmin
end
echo "high_min_ps = $&hmin"
echo "low_min_ps = $&lmin"
echo "pulse_min_ps = $&wmin"
echo "period_min_ps = $&pmin"
echo "period_max_ps = $&pmax"
* ---- runt check: rising crossings at 20 % and 80 % of vdd over both windows, at clk_out
* and at the mux output mo (a runt crosses one level and not the other)
foreach nd clk_out mo
  foreach lv 20 80
    let vl = $lv*vsup/100
    let tcur = ta
    let cnt = 0
    let go = 1
    let guard = 0
    while go > 0
      let guard = guard + 1
      if guard > 400
        let go = 0
      end
      let tx = -1
      meas tran tx when v($nd)=$&vl rise=1 td=$&tcur
      if tx < tcur
        let go = 0
      else
        if tx > tc
          let go = 0
        else
          let cnt = cnt + 1
          let tcur = tx + 1p
        end
      end
    end
    echo "rises_{$nd}_{$lv} = $&cnt"
  end
end
let nexp = 128
echo "rises_expected = $&nexp"
* ---- retiming: for every step, the 50 % crossing of the flop output that changes (g<b>
* inside mux8) after the clocking edge, the falling edge of p<k+1 mod 8> (k the old tap),
* the last one before it. A +1 step must move its gates within 3T/8 of that edge (before
* p<k>'s next edge; plus the input inverter's delay); a -1 step is safe at any time.
let umax = 0
let dmx = 0
let smin = 1000
let dswmax = -1000
let tq = tz + 8.37*tp
meas tran tgx when v(xmux.g0)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p1)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step1_ps = $&drp"
if drp > umax
  let umax = drp
end
meas tran tdl when v(xmux.a0)=$&vh fall=1 td=$&tcx
let sl = (tdl - tgx)*1e12
if sl < smin
  let smin = sl
end
let tq = tcx + 1p
meas tran tpr when v(p0)=$&vh rise=1 td=$&tq
meas tran taf when v(xmux.a0)=$&vh fall=1 td=$&tpr
let dsw = drp - (taf - tpr)*1e12
if dsw > dswmax
  let dswmax = dsw
end
let tq = tz + 16.74*tp
meas tran tgx when v(xmux.g1)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p2)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step2_ps = $&drp"
if drp > umax
  let umax = drp
end
meas tran tdl when v(xmux.a1)=$&vh fall=1 td=$&tcx
let sl = (tdl - tgx)*1e12
if sl < smin
  let smin = sl
end
let tq = tcx + 1p
meas tran tpr when v(p1)=$&vh rise=1 td=$&tq
meas tran taf when v(xmux.a1)=$&vh fall=1 td=$&tpr
let dsw = drp - (taf - tpr)*1e12
if dsw > dswmax
  let dswmax = dsw
end
let tq = tz + 24.11*tp
meas tran tgx when v(xmux.g0)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p3)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step3_ps = $&drp"
if drp > umax
  let umax = drp
end
meas tran tdl when v(xmux.a2)=$&vh fall=1 td=$&tcx
let sl = (tdl - tgx)*1e12
if sl < smin
  let smin = sl
end
let tq = tcx + 1p
meas tran tpr when v(p2)=$&vh rise=1 td=$&tq
meas tran taf when v(xmux.a2)=$&vh fall=1 td=$&tpr
let dsw = drp - (taf - tpr)*1e12
if dsw > dswmax
  let dswmax = dsw
end
let tq = tz + 32.48*tp
meas tran tgx when v(xmux.g2)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p4)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step4_ps = $&drp"
if drp > umax
  let umax = drp
end
meas tran tdl when v(xmux.a3)=$&vh fall=1 td=$&tcx
let sl = (tdl - tgx)*1e12
if sl < smin
  let smin = sl
end
let tq = tcx + 1p
meas tran tpr when v(p3)=$&vh rise=1 td=$&tq
meas tran taf when v(xmux.a3)=$&vh fall=1 td=$&tpr
let dsw = drp - (taf - tpr)*1e12
if dsw > dswmax
  let dswmax = dsw
end
let tq = tz + 40.85*tp
meas tran tgx when v(xmux.g0)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p5)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step5_ps = $&drp"
if drp > umax
  let umax = drp
end
meas tran tdl when v(xmux.a4)=$&vh fall=1 td=$&tcx
let sl = (tdl - tgx)*1e12
if sl < smin
  let smin = sl
end
let tq = tcx + 1p
meas tran tpr when v(p4)=$&vh rise=1 td=$&tq
meas tran taf when v(xmux.a4)=$&vh fall=1 td=$&tpr
let dsw = drp - (taf - tpr)*1e12
if dsw > dswmax
  let dswmax = dsw
end
let tq = tz + 48.22*tp
meas tran tgx when v(xmux.g1)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p6)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step6_ps = $&drp"
if drp > umax
  let umax = drp
end
meas tran tdl when v(xmux.a5)=$&vh fall=1 td=$&tcx
let sl = (tdl - tgx)*1e12
if sl < smin
  let smin = sl
end
let tq = tcx + 1p
meas tran tpr when v(p5)=$&vh rise=1 td=$&tq
meas tran taf when v(xmux.a5)=$&vh fall=1 td=$&tpr
let dsw = drp - (taf - tpr)*1e12
if dsw > dswmax
  let dswmax = dsw
end
let tq = tz + 56.59*tp
meas tran tgx when v(xmux.g0)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p7)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step7_ps = $&drp"
if drp > umax
  let umax = drp
end
meas tran tdl when v(xmux.a6)=$&vh fall=1 td=$&tcx
let sl = (tdl - tgx)*1e12
if sl < smin
  let smin = sl
end
let tq = tcx + 1p
meas tran tpr when v(p6)=$&vh rise=1 td=$&tq
meas tran taf when v(xmux.a6)=$&vh fall=1 td=$&tpr
let dsw = drp - (taf - tpr)*1e12
if dsw > dswmax
  let dswmax = dsw
end
let tq = tz + 64.96*tp
meas tran tgx when v(xmux.g2)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p0)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step8_ps = $&drp"
if drp > umax
  let umax = drp
end
meas tran tdl when v(xmux.a7)=$&vh fall=1 td=$&tcx
let sl = (tdl - tgx)*1e12
if sl < smin
  let smin = sl
end
let tq = tcx + 1p
meas tran tpr when v(p7)=$&vh rise=1 td=$&tq
meas tran taf when v(xmux.a7)=$&vh fall=1 td=$&tpr
let dsw = drp - (taf - tpr)*1e12
if dsw > dswmax
  let dswmax = dsw
end
let tq = tz + 72.33*tp
meas tran tgx when v(xmux.g2)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p1)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step9_ps = $&drp"
if drp > dmx
  let dmx = drp
end
let tq = tz + 80.70*tp
meas tran tgx when v(xmux.g0)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p0)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step10_ps = $&drp"
if drp > dmx
  let dmx = drp
end
let tq = tz + 88.07*tp
meas tran tgx when v(xmux.g1)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p7)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step11_ps = $&drp"
if drp > dmx
  let dmx = drp
end
let tq = tz + 96.44*tp
meas tran tgx when v(xmux.g0)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p6)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step12_ps = $&drp"
if drp > dmx
  let dmx = drp
end
let tq = tz + 104.81*tp
meas tran tgx when v(xmux.g2)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p5)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step13_ps = $&drp"
if drp > dmx
  let dmx = drp
end
let tq = tz + 112.18*tp
meas tran tgx when v(xmux.g0)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p4)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step14_ps = $&drp"
if drp > dmx
  let dmx = drp
end
let tq = tz + 120.55*tp
meas tran tgx when v(xmux.g1)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p3)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step15_ps = $&drp"
if drp > dmx
  let dmx = drp
end
let tq = tz + 128.92*tp
meas tran tgx when v(xmux.g0)=$&vh cross=1 td=$&tq
let tq = tgx - tp
meas tran tcx when v(p2)=$&vh fall=1 td=$&tq
let drp = (tgx - tcx)*1e12
echo "d_retime_step16_ps = $&drp"
if drp > dmx
  let dmx = drp
end
let rwin = 3*tp/8*1e12
echo "d_retime_up_max_ps = $&umax"
echo "d_retime_down_max_ps = $&dmx"
echo "retime_window_up_ps = $&rwin"
echo "retime_slack_up_min_ps = $&smin"
echo "d_sw_up_max_ps = $&dswmax"
* ---- edge at clk_out (20-80 %), steady tap 0 in dwell 0
let tq = tz + 3*tp
meas tran tr20 when v(clk_out)=$&vlo rise=1 td=$&tq
meas tran tr80 when v(clk_out)=$&vhi rise=1 td=$&tq
meas tran tf80 when v(clk_out)=$&vhi fall=1 td=$&tq
meas tran tf20 when v(clk_out)=$&vlo fall=1 td=$&tq
let er = (tr80 - tr20)*1e12
let ef = (tf20 - tf80)*1e12
echo "clk_out_rise_2080_ps = $&er"
echo "clk_out_fall_2080_ps = $&ef"
let npts = length(time)
echo "tran_points = $&npts"
rusage time
shell sh $ROOT/benches/cpu.sh
.endc
.end
