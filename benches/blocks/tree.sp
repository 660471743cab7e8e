Dotap design bench: the tile-tree fixture (benches/tree.sp) at tree_ps = 100, 200, 300, 400
* Prints, for each tree (T = 100, 200, 300, 400):
*   tree<T>_edges_missing   rising plus falling edges at out missing from the last 4 input
*                           periods (0 when all 8 arrive); when any is missing, the deck
*                           says so in plain words and measures no delay for that tree
*   tree<T>_swing_pct       out's swing (largest less least value) over the last 4
*                           periods, % of vdd
*   tree<T>_rise_ps, tree<T>_fall_ps   the delay from in to out at 50 % of vdd (4th edge)
*   tree<T>_out_rise_2080_ps, tree<T>_out_fall_2080_ps   out's 20-80 % edges
* The fixture's in (node a0 here) is driven exactly as clk_out is in the loop
* (benches/loop.sp, cells/dotap.sp): an ideal source at fin_ghz (4.0 GHz unless
* --at fin_ghz=V) with 18.75 ps 0-100 % edges (15 ps 10-90 %, tedge as in benches/loop.sp)
* into the IP's output buffer cells/obuf.sp (in out vdd vss; 3, 8, 20, 48 fins), whose out
* a0 carries {20f*cscale} as clk_out does in cells/dotap.sp. In the loop obuf is fed by
* mux8 rather than an ideal source; its edge at clk_out is set mostly by its own taper
* (figures in cells/obuf.sp's header). Every local net has {cnet} (on a0 that is 0.15 fF
* beside the 20 fF); delays are measured from a0 at 50 % of vdd.
* Limit: the delays are counted from the first edge (4th edge of a0 to 4th edge of out). A
* chain that lost only its first pulse, out of the settled start, would report a delay one
* period too long with no edge missing in the last 4 periods; the fixture's margin
* against that is in benches/tree.sp's header, and its figures there follow a straight
* trend in tps at every corner (no step of one period).
* At tt ngspice finds the operating point by source stepping, after gmin stepping fails
* (its run log says so); the other corners need neither.
* Run: signoff sim benches/blocks/blocks.toml tree --corner tt (2.0 GHz: add
* --at fin_ghz=2.0). A design bench, not a sign-off row. Figures: in benches/tree.sp's
* header. Cost: 48 transistors (obuf's 8, the fixture's 40), 4 runs of 9.6 input periods
* with steps of 2 ps at most (1369 time steps each at 4.0 GHz, 2579 at 2.0 GHz); ngspice
* prints its analysis time (2.6 s at tt, 3.3 s at ss_hot and 2.0 GHz).
.include cells/obuf.sp
.include benches/tree.sp
.param fin_ghz=4.0
.param tper={1n/fin_ghz}
.param tedge=18.75p
.csparam per_s={tper}
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p {tedge} {tedge} {tper/2-tedge} {tper})
Xob in a0 vdd 0 obuf
Cload a0 0 {20f*cscale}
Cna0 a0 0 {cnet}
Cnin in 0 {cnet}
.param tp=100
Xt a0 out vdd 0 tree tps={tp}
.control
let tstop = 100e-12 + 9.6*per_s
let tfrom = tstop - 4*per_s
foreach t 100 200 300 400
  alterparam tp = $t
  reset
  tran 1p $&tstop 0 2p
  let vh = 0.5*v(vdd)[0]
  let vlo = 0.2*v(vdd)[0]
  let vhi = 0.8*v(vdd)[0]
  let n = length(time)
  let above = v(out) gt vh
  let step = above[1,n-1] - above[0,n-2]
  let inwin = time[1,n-1] ge tfrom
  let nr = floor(mean((step gt 0)*inwin)*(n-1) + 0.5)
  let nf = floor(mean((step lt 0)*inwin)*(n-1) + 0.5)
  let miss = (4 - nr) + (4 - nf)
  echo "tree{$t}_edges_missing = $&miss"
  meas tran vmax max v(out) from=$&tfrom to=$&tstop
  meas tran vmin min v(out) from=$&tfrom to=$&tstop
  let swp = 100*(vmax - vmin)/v(vdd)[0]
  echo "tree{$t}_swing_pct = $&swp"
  if miss > 0
    echo "tree{$t}: only $&nr rising and $&nf falling edges of 4 reached out in the last 4 periods; no delay measured"
  else
    meas tran dr trig v(a0) val=$&vh rise=4 targ v(out) val=$&vh rise=4
    meas tran df trig v(a0) val=$&vh fall=4 targ v(out) val=$&vh fall=4
    meas tran er trig v(out) val=$&vlo rise=4 targ v(out) val=$&vhi rise=4
    meas tran ef trig v(out) val=$&vhi fall=4 targ v(out) val=$&vlo fall=4
    let drp = dr*1e12
    let dfp = df*1e12
    let erp = er*1e12
    let efp = ef*1e12
    echo "tree{$t}_rise_ps = $&drp"
    echo "tree{$t}_fall_ps = $&dfp"
    echo "tree{$t}_out_rise_2080_ps = $&erp"
    echo "tree{$t}_out_fall_2080_ps = $&efp"
  end
end
rusage time
.endc
.end
