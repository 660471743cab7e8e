Dotap design bench: the first cut of the skew decision (a kit flop on the pfd outputs), kept to show why it was replaced
* The first cut's skew detector: pfd (ref = clk, fb = ret), en re-armed
* half a period before the compared edges, decision flop DFFHQNx1 (D = up, CLK = dn) and its
* output inverter. ref and
* fb are ideal 4.0 GHz clocks with 15 ps 10-90 % edges; fb leads or lags ref by x.
* For x from -40 to +60 ps in 2 ps steps it prints late_x<N> (N = x + 100; 1 when the return edge was
* judged after the input edge) and theta_ps: the least x for which late reads 1, the
* detector's threshold (0 for a perfect detector; the controller's tap choice puts the
* return edge between theta and theta + one tap after the input edge; 999: late never
* stayed 1 up to the end of the sweep).
* Run: signoff sim benches/blocks/blocks.toml skewdet_pfd --corner tt. A design bench.
.param x=0 tper=250p tedge=18.75p
Vdd vdd 0 pwl(0 0 50p {vdd})
Vr clk 0 pulse(0 {vdd} {1n} {tedge} {tedge} {tper/2-tedge} {tper})
Vf ret 0 pulse(0 {vdd} {1n+x} {tedge} {tedge} {tper/2-tedge} {tper})
* en: low until half a period before the 3rd compared edge pair, then high (the IP's en_s)
Ven en 0 pwl(0 0 {1n+2*tper-tper/2} 0 {1n+2*tper-tper/2+20p} {vdd})
Xpd clk ret en up dn vdd 0 pfd
Cnlb late_b 0 {cnet}
.include benches/blocks/skewdet_pfdflop.inc
Cn_up up 0 {cnet}
Cn_dn dn 0 {cnet}
Cn_lb late_b 0 {cnet}
Cn_lt late 0 {cnet}
Cn_clk clk 0 {cnet}
Cn_ret ret 0 {cnet}
Cn_en en 0 {cnet}
.options method=gear
.control
let thr = 999
let found = 0
let xv = -40
while xv <= 60
  let xs = xv*1e-12
  alterparam x = $&xs
  reset
  tran 0.5p 2.6n 0 2p uic
  let vh = 0.5*v(vdd)[length(v(vdd))-1]
  let lv = 0
  if v(late)[length(time)-1] > vh
    let lv = 1
  end
  let xi = xv + 100
  echo "late_x{$&xi} = $&lv"
  if lv > 0
    if found = 0
      let thr = xv
      let found = 1
    end
  else
    let found = 0
  end
  destroy
  let xv = xv + 2
end
echo "theta_ps = $&thr"
rusage time
.endc
.end
