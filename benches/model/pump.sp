Dotap model bench: pump currents against vctrl, the bias's outputs, and the park
* Filled by model/measure.py. Xcp (cells/cp.sp, m = 8) with its own bias Xb on the same vctrl
* (held by Vct), as in cells/dotap.sp: dc sweeps of vctrl from @V1@ to @V2@ of vdd with up high
* (Iup, sourced into vctrl) and with dn high (Idn, sunk), and vbn, vbp of the bias (the up
* sweep). The park: a second pump and bias (Xcp2, Xb2) with rst stepping high at 100 ps and
* vctrl on the filter capacitor (@CF@ F x cscale, cells/dotap.sp's Cf, read from it by
* model/measure.py) and its wire load {cnet}, from 0.40 vdd (.ic).
@HEADER@
@NETLIST@
.options itl1=1000
Vdd vdd 0 {vdd}
Vup up 0 dc 0
Vdn dn 0 dc 0
Vrs rst 0 dc 0
Xcp up dn rst vct vbp vdd 0 cp m=8
Xb vct vbn vbp vdd 0 bias
Vct vct 0 {0.55*vdd}
Vrs2 rst2 0 pwl(0 0 100p 0 120p {vdd})
Xcp2 0 0 rst2 vpk vbp2 vdd 0 cp m=8
Xb2 vpk vbn2 vbp2 vdd 0 bias
Cf vpk 0 {@CF@*cscale}
Cn_vpk vpk 0 {cnet}
Cn_vbn vbn 0 {cnet}
Cn_vbp vbp 0 {cnet}
Cn_vbn2 vbn2 0 {cnet}
Cn_vbp2 vbp2 0 {cnet}
.ic v(vpk)={0.40*vdd}
.control
set width=250
op
setplot const
let vddv = op1.v(vdd)
destroy op1
let v1 = @V1@*vddv
let v2 = @V2@*vddv
let vs = 0.05*vddv
let v2 = v2 + 0.01*vs
alter vup dc = $&vddv
dc vct $&v1 $&v2 $&vs
let n = length(v(vct))
echo "pump_points_up = $&n"
let iu = i(vct)*1e6
let vbnv = v(vbn)
let vbpv = v(vbp)
let k = 0
while k < n
  set ks = "$&k"
  let a = iu[k]
  echo "pump_up_i{$ks}_ua = $&a"
  let a = vbnv[k]
  echo "bias_vbn_i{$ks}_v = $&a"
  let a = vbpv[k]
  echo "bias_vbp_i{$ks}_v = $&a"
  let k = k + 1
end
destroy
setplot const
alter vup dc = 0
alter vdn dc = $&vddv
dc vct $&v1 $&v2 $&vs
let n = length(v(vct))
echo "pump_points_dn = $&n"
let id = -i(vct)*1e6
let k = 0
while k < n
  set ks = "$&k"
  let a = id[k]
  echo "pump_dn_i{$ks}_ua = $&a"
  let k = k + 1
end
destroy
setplot const
alter vdn dc = 0
tran 1p 4n 0 2p
set wr_singlescale
set wr_vecnames
wrdata pump_park.dat v(vpk)
echo "park_trst_s = 110e-12"
rusage time
.endc
.end
