Dotap model bench: the tap -> clk_out path (mux8, obuf, 20 fF), the tree and the divider's delay
* Filled by model/measure.py. Ideal taps tp0..tp7 (4.0 GHz, 15 ps 10-90 %, spaced T/8),
* select 0 (p0), mux8 -> obuf -> clk_out with {20f*cscale}, as in cells/dotap.sp; div8 on an
* ideal 4.0 GHz clock dclk. Both go to blocks_path.dat; model/measure.py takes the tap ->
* clk_out delay (rising, vdd/2) and clk -> clk_lg (rising), the median of the last edges.
* The tree: the loop bench's tile-tree fixture (benches/tree.sp, tps = @TPS@) on clk_out, as
* the loop bench drives it (cells/obuf.sp, 20 fF on clk_out): clk_out -> tret rising (vdd/2),
* the tree's delay at this corner (the fixture is an inverter chain set to tps at tt only).
* The supply ramps over 50 ps and the run starts from zero (uic), as the mux8 and div8 block
* benches do: the operating point of the flops does not converge.
@HEADER@
@NETLIST@
Vdd vdd 0 pwl(0 0 50p {vdd})
Vt0 tp0 0 pulse(0 {vdd} 300p 18.75p 18.75p 106.25p 250p)
Vt1 tp1 0 pulse(0 {vdd} 331.25p 18.75p 18.75p 106.25p 250p)
Vt2 tp2 0 pulse(0 {vdd} 362.5p 18.75p 18.75p 106.25p 250p)
Vt3 tp3 0 pulse(0 {vdd} 393.75p 18.75p 18.75p 106.25p 250p)
Vt4 tp4 0 pulse(0 {vdd} 425p 18.75p 18.75p 106.25p 250p)
Vt5 tp5 0 pulse(0 {vdd} 456.25p 18.75p 18.75p 106.25p 250p)
Vt6 tp6 0 pulse(0 {vdd} 487.5p 18.75p 18.75p 106.25p 250p)
Vt7 tp7 0 pulse(0 {vdd} 518.75p 18.75p 18.75p 106.25p 250p)
Xmux tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 0 0 0 mo vdd 0 mux8
Xob mo clk_out vdd 0 obuf
Cload clk_out 0 {20f*cscale}
.include @ROOT@/benches/tree.sp
Xtr clk_out tret vdd 0 tree tps=@TPS@
Cn_mo mo 0 {cnet}
Vdc dclk 0 pulse(0 {vdd} 300p 18.75p 18.75p 106.25p 250p)
Xdv dclk clk_lg vdd 0 div8
Cn_lg clk_lg 0 {cnet}
.options method=gear
.tran 0.5p 4.6n 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata blocks_path.dat v(tp0) v(clk_out) v(dclk) v(clk_lg) v(tret)
rusage time
.endc
.end
