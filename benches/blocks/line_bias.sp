Dotap line block deck: operating points of the bias generator (cells/bias.sp)
* ---------------------------------------------------------------------------------------
* What it prints (name = number), at vctrl = P/100 * vdd, P = 40 55 70:
*   iref_v<P>_ua   reference current Iref out of the pmos diode NB2 (= ictl + i0)
*   ictl_v<P>_ua   current of NB1 (the voltage on its degeneration resistor RS over RS)
*   i0_v<P>_ua     offset current of RB0 (vbp over RB0)
*   vbn_v<P>_v, vbp_v<P>_v   the starving gate voltages (vbp against vss)
*   vsgp_v<P>_v    vdd - vbp, the pmos starving devices' gate drive
*   ibias_v<P>_ua  supply current of the bias generator alone (Iref in NB2, its mirror
*                  NB3 -> NB4)
* The bias sees only gates at the level above (no DC load), so it stands alone here, with
* {cnet} on vbn and vbp. Operating points only: about one second of CPU.
* Run (a development configuration, e.g. dev.toml, that includes signoff/dotap.limits.toml,
* lists cells = ["dly_cell", "bias"] with schematic = "cells/{cell}.sp", and one
* [[bench]] name = "line_bias", deck = "benches/blocks/line_bias.sp"), from the project's
* root:  signoff sim dev.toml line_bias --corner tt
* ---------------------------------------------------------------------------------------
.param vcf=0.70
Vdd vdd 0 {vdd}
Vc vctrl 0 {vcf*vdd}
Xbias vctrl vbn vbp vdd 0 bias
* the corner's rscale as a voltage, to turn the resistor voltages into currents
Brs rsv 0 v={rscale}
Cn_vctrl vctrl 0 {cnet}
Cn_vbn vbn 0 {cnet}
Cn_vbp vbp 0 {cnet}
Cn_rsv rsv 0 {cnet}

.control
set width=250
foreach v 40 55 70
  let vf = $v / 100
  alterparam vcf = $&vf
  reset
  op
  let vddv = v(vdd)
  let ictl = v(xbias.sb)/(40e3*v(rsv))*1e6
  let i0 = v(vbp)/(300e3*v(rsv))*1e6
  let iref = ictl + i0
  let vbnv = v(vbn)
  let vbpv = v(vbp)
  let vsgp = vddv - vbpv
  let ib = -i(vdd)*1e6
  echo "iref_v{$v}_ua = $&iref"
  echo "ictl_v{$v}_ua = $&ictl"
  echo "i0_v{$v}_ua = $&i0"
  echo "vbn_v{$v}_v = $&vbnv"
  echo "vbp_v{$v}_v = $&vbpv"
  echo "vsgp_v{$v}_v = $&vsgp"
  echo "ibias_v{$v}_ua = $&ib"
  destroy
end
rusage all
.endc
.end
