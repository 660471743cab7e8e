Dotap design bench: the tile-tree fixture (benches/tree.sp) at tree_ps = 100, 200, 300, 400
* Prints tree<T>_rise_ps and tree<T>_fall_ps: the delay from in to out at 50 % of vdd, for
* each tree, with in driven as in the loop bench (an inverter of 6 + 6 fins into 20 fF, as
* obuf drives clk_out) at 4.0 GHz with 15 ps edges. Run: signoff sim benches/blocks/blocks.toml
* tree --corner tt. A design bench, not a sign-off row.
.include benches/tree.sp
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p 18.75p 18.75p 106.25p 250p)
Xb in a0 vdd 0 tree_inv nf=6
Cl a0 0 {20f*cscale}
Cna0 a0 0 {cnet}
Cnin in 0 {cnet}
.param tp=100
Xt a0 out vdd 0 tree tps={tp}
.control
foreach t 100 200 300 400
  alterparam tp = $t
  reset
  tran 1p 2.5n 0 2p
  let vh = 0.5*v(vdd)[0]
  meas tran dr trig v(a0) val=$&vh rise=4 targ v(out) val=$&vh rise=4
  meas tran df trig v(a0) val=$&vh fall=4 targ v(out) val=$&vh fall=4
  let drp = dr*1e12
  let dfp = df*1e12
  echo "tree{$t}_rise_ps = $&drp"
  echo "tree{$t}_fall_ps = $&dfp"
end
rusage time
.endc
.end
