* div8: TSPC divide-by-8 of clk_in, the logic clock clk_lg (250 to 500 MHz from 2.0 to 4.0 GHz).
*
* Ports: clk out vdd vss
*   clk   the input clock clk_in (ideal in every bench); its load here is the clock gates of
*         two flops, 4 gates of 2 fins each per flop: 16 fins (rvt, l=20n)
*   out   clk_lg: the controller's clock (d_cosim input, no load) and {cnet}. The first cut
*         also drove the D pin of a kit flop Xens (DFFLQNx1, clocked by clk_in's falling
*         edge; the skew detector's re-arm) from it; that flop is no longer in
*         cells/dotap.sp, and the figures below were measured with its pin as the load, one
*         pin more than out drives now
*
* Topology
*   One flop kind, div8_ff: the 9-transistor positive-edge TSPC flop (true single-phase
*   clock, after Yuan and Svensson, "High-speed CMOS circuit technique", IEEE JSSC 1989):
*   a p-type clocked input stage (a = !d while ck is low), a precharged n stage (b high
*   while ck is low, b = !a when ck rises) and a clocked output stage (q = !b while ck is
*   high). It inverts: q takes !d at ck's rising edge.
*   - Three toggles X1..X3 (d tied to q, so q toggles at every rising edge of its ck), in a
*     ripple chain clk -> q1 -> q2 -> q3: 2^3 = 8. Each stage is clocked by the previous
*     q directly (no inverter between stages; the count direction does not matter).
*   - Retimer XR: a fourth div8_ff on clk with d = q3, then a static 2/2-fin inverter to
*     out. Why: the draft took out from the end of the ripple chain, 100 ps (rising) after
*     clk's rising edge at tt and 124 ps at ss_cold, 4.0 GHz: 0.7 ps before clk's falling
*     edge, where the first cut's Xens flop sampled clk_lg (the draft of commit 4a20185 in the same
*     bench, its d_rise_ps and fall_margin_ps = 0.7 ps). Retimed, out follows clk's
*     rising edge by one flop and one inverter at every corner, and the ripple delay only
*     has to fit in one input period (retime_slack_ps below).
*   - Why toggles and not a synchronous or Johnson counter: a ripple chain of toggles has
*     no unused state (every q1 q2 q3 is a count), so it divides by 8 from whatever state
*     the power-up leaves, with no correcting logic; a 4-flop Johnson counter has a second,
*     illegal 8-state cycle, and a synchronous counter needs gating at clk's rate.
*   - out is a static inverter so that the kit flop's sampling and clk's falling edge do
*     not act on a dynamic node (the retimer's q floats while clk is low).
*   Dynamic nodes and no keepers: a, b, q of each flop are held by charge for up to half a
*   period of that flop's clock; the longest is q3 with q2 low, 2 input periods (1 ns at
*   2 GHz). The draft's cross-coupled keeper and q inverter on every stage are gone
*   (41 -> 38 transistors and a faster chain: q3 66 ps after clk at ss_cold, 4 GHz, where
*   the draft's q3 plus its output inverter took 124 ps);
*   the bench shows the charge holds at the hot corners at 2.0 GHz and, for margin, at
*   1.0 GHz (twice the hold time) at ff_hot and ss_hot.
*   Resistors: 1 GOhm (x rscale) from every inner node and q of every flop to vss. They
*   give the dynamic nodes a DC path, so that a DC operating point (.op, .noise) with clk
*   static converges: without them this netlist's operating point at tt failed (gmin and
*   source stepping, at x1; a scratch run, not in a committed deck); with them the bench's
*   op converges at every corner (op_out_frac). In the transient they draw at most
*   vdd / (0.8 GOhm) = 0.92 nA (ff), a droop of about 2 mV/ns on a 0.5 fF node (arithmetic,
*   not measured alone); they cost no time step.
*   Start-up: from uic (every node at 0 V) and the 50 ps supply ramp the first output
*   period is already 8 input periods at every corner (first_per_t below).
*
* Sizes and their reasons (all rvt, l=20n: the lowest-leakage of rvt, lvt, slvt,
* for the dynamic nodes; minimum length for speed)
*   flops: 2 fins on every device but the input stage's nmos (1 fin), which alone pulls a
*   down against the two series pmos of 2 fins (the draft's sizes, kept: with them every
*   flop toggles at 7.0 GHz, the highest frequency tried, at every corner). Smaller fins
*   were not tried (fins do not change the simulation's cost; the device count does).
*   output inverter 2/2 fins: drives the kit flop's D pin (about 0.5 fF) and {cnet}.
*
* Devices: 38 transistors (4 flops x 9 + 2), 24 resistors of 1 GOhm, 25 {cnet}.
*
* Measured: benches/blocks/div8.sp, run from /work/main with a dev config that lists the
* cell div8 (schematic = "cells/{cell}.sp") and that deck as bench div8:
*   signoff sim DEV.toml div8 --corner CORNER --at fin_ghz=F
* Load on out: one kit DFFLQNx1 D pin clocked by clk (the first cut's Xens, now gone) and
* cnet.
* Delays 50 % to 50 % from clk's rising edge; fall_margin = T/2 - the later out edge, i.e.
* the time from out's edge to clk's falling edge (where Xens samples); slack = T - ripple.
*   corner   F    period   duty     d_rise  d_fall  margin  ripple r/f  slack   idd   fmax  CPU
*            GHz  (T)      %        ps      ps      ps      ps          ps      uA    GHz   s
*   tt       2.0  8.000    50.17    16.2    23.1    226.9   53.7/44.0   446.3   7.16  >=7   118
*   tt       4.0  8.000    50.34    16.2    22.9    102.1   53.4/43.8   196.6   14.2  >=7    87
*   ss_hot   2.0  8.000    50.25    20.4    30.2    219.8   72.2/58.7   427.8   6.64  >=7   132
*   ss_hot   4.0  8.000    50.48    20.4    30.0     95.0   71.6/58.3   178.4   13.2  >=7   104
*   ss_cold  2.0  8.000    50.22    19.8    28.4    221.6   66.6/54.4   433.4   6.43  >=7   115
*   ss_cold  4.0  8.000    50.42    19.8    28.2     96.8   66.2/54.2   183.8   12.8  >=7    82
*   ff_hot   2.0  8.000    50.15    13.7    19.6    230.4   46.0/37.6   454.0   8.24  >=7    95
*   ff_hot   4.0  8.000    50.29    13.7    19.5    105.5   45.7/37.4   204.3   16.4  >=7    95
*   ff_cold  2.0  8.000    50.13    13.4    18.4    231.6   42.6/35.0   457.4   7.93  >=7   105
*   ff_cold  4.0  8.000    50.25    13.4    18.3    106.7   42.3/34.8   207.7   15.8  >=7    94
*   ff_hot   1.0  8.000    50.07    13.7    19.7    480.3   46.2/37.7   953.8   4.15  >=7   151
*   ss_hot   1.0  8.000    50.13    20.4    30.4    469.6   72.7/59.0   927.3   3.35  >=7   159
*   period: all six periods after 24 input cycles within 8 +- 0.00001 T (per_min_t,
*   per_max_t) and count_ratio = 8 at every point; the first output period after start-up
*   (first_per_t) within 8 + 0.0002 T at every point; QN of the Xens stand-in also 8.000 T
*   (qn_per_*), so Xens samples clean edges. fmax: div_ok = 1 at 4, 5, 6 and 7 GHz at every
*   corner (7 GHz is the highest tried, so fmax >= 7 GHz). CPU: the bench's Total elapsed
*   time (rusage), op + 5 transients, the kit flop included.
.subckt div8_ff ck d q vdd vss
Np1 x1 d vdd vdd pmos_rvt l=20n nfin=2
Np2 a ck x1 vdd pmos_rvt l=20n nfin=2
Nn1 a d vss vss nmos_rvt l=20n nfin=1
Np3 b ck vdd vdd pmos_rvt l=20n nfin=2
Nn2 b a y2 vss nmos_rvt l=20n nfin=2
Nn3 y2 ck vss vss nmos_rvt l=20n nfin=2
Np4 q b vdd vdd pmos_rvt l=20n nfin=2
Nn4 q ck y3 vss nmos_rvt l=20n nfin=2
Nn5 y3 b vss vss nmos_rvt l=20n nfin=2
Cx1 x1 vss {cnet}
Ca a vss {cnet}
Cb b vss {cnet}
Cy2 y2 vss {cnet}
Cy3 y3 vss {cnet}
Cq q vss {cnet}
Rx1 x1 vss {1e9*rscale}
Ra a vss {1e9*rscale}
Rb b vss {1e9*rscale}
Ry2 y2 vss {1e9*rscale}
Ry3 y3 vss {1e9*rscale}
Rq q vss {1e9*rscale}
.ends div8_ff
.subckt div8 clk out vdd vss
* three toggles (D = Q): a ripple counter clk -> q1 -> q2 -> q3
X1 clk q1 q1 vdd vss div8_ff
X2 q1 q2 q2 vdd vss div8_ff
X3 q2 q3 q3 vdd vss div8_ff
* retimer on clk, then a static output inverter
XR clk q3 qr vdd vss div8_ff
Non out qr vss vss nmos_rvt l=20n nfin=2
Nop out qr vdd vdd pmos_rvt l=20n nfin=2
Cout out vss {cnet}
.ends div8
