Dotap mux8 bench (draft)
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
let vh = 0.5*v(vdd)[0]
let vlo = 0.2*v(vdd)[0]
let vhi = 0.8*v(vdd)[0]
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
    let vl = $lv*v(vdd)[0]/100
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
.endc
.end
