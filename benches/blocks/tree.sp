Dotap design bench: the tile-tree fixture (benches/tree.sp) at tree_ps = 100, 200, 300, 400
* Each tree is the chain that benches/loop.sp instantiates for it: tree8 (100 ps), tree12
* (200), tree16 (300) and tree (20 stages, 400), all four in one run, each on its own copy
* of the drive below from the one source.
* Prints, for each tree (T = 100, 200, 300, 400):
*   tree<T>_edges_missing   rising plus falling edges at out missing from the last 4 input
*                           periods (0 when all 8 arrive); when any is missing, the deck
*                           says so in plain words and measures no delay for that tree
*   tree<T>_swing_pct       out's swing (largest less least value) over the last 4
*                           periods, % of vdd
*   tree<T>_rise_ps, tree<T>_fall_ps   the delay from in to out at 50 % of vdd (4th edge)
*   tree<T>_out_rise_2080_ps, tree<T>_out_fall_2080_ps   out's 20-80 % edges
* Each fixture's in (node a<T> here) is driven exactly as clk_out is in the loop
* (benches/loop.sp, cells/dotap.sp): an ideal source at fin_ghz (4.0 GHz unless
* --at fin_ghz=V) with 18.75 ps 0-100 % edges (15 ps 10-90 %, tedge as in benches/loop.sp)
* into the IP's output buffer cells/obuf.sp (in out vdd vss; 3, 8, 20, 48 fins), whose out
* a<T> carries {20f*cscale} as clk_out does in cells/dotap.sp. In the loop obuf is fed by
* mux8 rather than an ideal source; its edge at clk_out is set mostly by its own taper
* (figures in cells/obuf.sp's header). Every local net has {cnet} (on a<T> that is 0.15 fF
* beside the 20 fF); delays are measured from a<T> at 50 % of vdd.
* Limit: the delays are counted from the first edge (4th edge of a<T> to 4th edge of the tree's out). A
* chain that lost only its first pulse, out of the settled start, would report a delay one
* period too long with no edge missing in the last 4 periods; the fixture's margin
* against that is in benches/tree.sp's header, and its figures there follow a straight
* trend in tps at every corner (no step of one period).
* At tt ngspice finds the operating point by source stepping, after gmin stepping fails
* (its run log says so); the other corners need neither.
* Run: signoff sim benches/blocks/blocks.toml tree --corner tt (2.0 GHz: add
* --at fin_ghz=2.0). A design bench, not a sign-off row. Figures: in benches/tree.sp's
* header. Cost: 144 transistors (four copies of obuf's 8; the chains' 16, 24, 32 and 40),
* one run of 9.6 input periods with steps of 2 ps at most: 4.8 to 7.9 CPU s (cpu_s, the
* deck's last line, benches/cpu.sh; runs /work/runs/loop/treeb_C).
.include cells/obuf.sp
.include benches/tree.sp
.param fin_ghz=4.0
.param tper={1n/fin_ghz}
.param tedge=18.75p
.csparam per_s={tper}
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p {tedge} {tedge} {tper/2-tedge} {tper})
Cnin in 0 {cnet}
* one drive per tree: obuf into 20 fF as clk_out in cells/dotap.sp, then the tree's chain
Xob100 in a100 vdd 0 obuf
Xob200 in a200 vdd 0 obuf
Xob300 in a300 vdd 0 obuf
Xob400 in a400 vdd 0 obuf
Cl100 a100 0 {20f*cscale}
Cl200 a200 0 {20f*cscale}
Cl300 a300 0 {20f*cscale}
Cl400 a400 0 {20f*cscale}
Cna100 a100 0 {cnet}
Cna200 a200 0 {cnet}
Cna300 a300 0 {cnet}
Cna400 a400 0 {cnet}
Xt100 a100 o100 vdd 0 tree8 tps=100
Xt200 a200 o200 vdd 0 tree12 tps=200
Xt300 a300 o300 vdd 0 tree16 tps=300
Xt400 a400 o400 vdd 0 tree tps=400
.control
let tstop = 100e-12 + 9.6*per_s
let tfrom = tstop - 4*per_s
tran 1p $&tstop 0 2p
let vh = 0.5*v(vdd)[0]
let vlo = 0.2*v(vdd)[0]
let vhi = 0.8*v(vdd)[0]
let n = length(time)
let inwin = time[1,n-1] ge tfrom
foreach t 100 200 300 400
  let above = v(o{$t}) gt vh
  let step = above[1,n-1] - above[0,n-2]
  let nr = floor(mean((step gt 0)*inwin)*(n-1) + 0.5)
  let nf = floor(mean((step lt 0)*inwin)*(n-1) + 0.5)
  let miss = (4 - nr) + (4 - nf)
  echo "tree{$t}_edges_missing = $&miss"
  meas tran vmax max v(o{$t}) from=$&tfrom to=$&tstop
  meas tran vmin min v(o{$t}) from=$&tfrom to=$&tstop
  let swp = 100*(vmax - vmin)/v(vdd)[0]
  echo "tree{$t}_swing_pct = $&swp"
  if miss > 0
    echo "tree{$t}: only $&nr rising and $&nf falling edges of 4 reached out in the last 4 periods; no delay measured"
  else
    meas tran dr trig v(a{$t}) val=$&vh rise=4 targ v(o{$t}) val=$&vh rise=4
    meas tran df trig v(a{$t}) val=$&vh fall=4 targ v(o{$t}) val=$&vh fall=4
    meas tran er trig v(o{$t}) val=$&vlo rise=4 targ v(o{$t}) val=$&vhi rise=4
    meas tran ef trig v(o{$t}) val=$&vhi fall=4 targ v(o{$t}) val=$&vlo fall=4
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
* the deck's CPU time (the ngspice process's rusage), printed as cpu_s
shell sh $ROOT/benches/cpu.sh
.endc
.end
