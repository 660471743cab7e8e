* obuf: Dotap output buffer, the tile tree's root
*
* Ports: in out vdd vss
*   in    mux8's output (the selected tap, same sense)
*   out   clk_out: {20f*cscale} at the level above (cells/dotap.sp) and the tree fixture's
*         first inverter in the benches (slvt 6 n + 8 p fins since the fixture was rebuilt,
*         benches/tree.sp; the figures below were measured with the earlier fixture's
*         rvt 2 + 2 fin inverter, a lighter load, and are not re-measured)
*
* Topology: four inverters in a chain, so out follows in (no inversion): in -> a -> b -> c
*   -> out.
* Sizes and their reasons (rvt, l=20n, equal pmos and nmos fins, as mux8's inverters):
*   3, 8, 20, 48 fins: a taper of about 2.5 a stage from mux8's 2 + 2 output inverter to
*   the 20 fF load, so that each stage sees a few times its own input capacitance and the
*   edge at clk_out stays near the inner edges (other tapers and stage counts not measured).
*   Rvt like the rest of the signal path; a 5th or 6th stage would add delay, which the tap
*   search absorbs, but also supply sensitivity (not measured).
*   Every local net carries {cnet} to vss.
* Devices: 8 transistors.
*
* Figures (benches/blocks/mux8.sp, which drives obuf from mux8 into {20f*cscale} and the
*   tree fixture's first inverter; command in cells/mux8.sp's header): obuf's delay is
*   d_tap<k>_out_ps - d_tap<k>_mo_ps (mux8's output to clk_out, rising, mean of the 8
*   taps), the edge is clk_out's 20-80 % (clk_out_rise_2080_ps / clk_out_fall_2080_ps):
*   corner   GHz  delay ps   edge 20-80 % rise / fall ps
*   tt       4.0   28.0           8.64 /  7.18
*   tt       2.0   27.9           8.63 /  7.18
*   ss_hot   4.0   39.5          14.61 / 11.38
*   ss_cold  4.0   36.2          12.80 / 10.36
*   ff_hot   4.0   23.3           6.22 /  5.33
*   ff_cold  4.0   21.3           5.44 /  4.78
*
.subckt obuf in out vdd vss
Nn1 a in vss vss nmos_rvt l=20n nfin=3
Np1 a in vdd vdd pmos_rvt l=20n nfin=3
Nn2 b a vss vss nmos_rvt l=20n nfin=8
Np2 b a vdd vdd pmos_rvt l=20n nfin=8
Nn3 c b vss vss nmos_rvt l=20n nfin=20
Np3 c b vdd vdd pmos_rvt l=20n nfin=20
Nn4 out c vss vss nmos_rvt l=20n nfin=48
Np4 out c vdd vdd pmos_rvt l=20n nfin=48
Ca a vss {cnet}
Cb b vss {cnet}
Cc c vss {cnet}
.ends obuf
