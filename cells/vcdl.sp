* vcdl: the Dotap delay line (a level above the leaf cells; .include'd by benches and by
* cells/dotap.sp, never a signoff cell).
*
* Ports: in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp band0 ... band23
*        vdd vss
*   in       clk_in
*   p0..p8   taps; the loop holds p8 - p0 at one input period, so a tap is T/8
*   p1b      the detector dummy inverter's output on p1 (dd1, inverted p1): the level above
*            clocks one kit flop from it (clock pin about 0.5 fF), so that no flop clock
*            sits on a tap. Its wire load {cnet} is here, like the other dummies' outputs
*            (the line bench and the line block decks used to add it themselves)
*   p4b      the same on p4 (dd4, inverted p4); {cnet} here as on p1b. The level above
*            leaves it unloaded since the harmonic detector reads dd2, dd3, dd6, dd7 (its
*            first cut sampled clk_in on p4b's rising edge)
*   dd2 dd3 dd6 dd7   the detector dummies' outputs on p2, p3, p6, p7 (inverted taps): the
*            harmonic detector's inputs at the level above (dotap_hdet of cells/dotap.sp:
*            one 1-fin and one 2-fin gate on each, alike); {cnet} here
*   mdum     the mux dummy inverter's output on p8 (inverted p8): the harmonic detector's
*            reference (one 1 + 1-fin inverter at the level above); {cnet} here
*   vbn vbp  from cells/bias.sp
*   band     cell k takes b2 b1 b0 = band[3k+2] band[3k+1] band[3k]
*
* Topology
*   Xin    input stage: a dly_cell from in to p0, with cell 0's band bits, so that p0 has
*          the same edge as every other tap (a full-swing buffer would give p0 a sharper
*          edge and cell 0 a different delay; not measured). Its delay lies outside
*          p0..p8: about one tap (28.4 ps at band 0, vctrl = 0.447*vdd, 4.0 GHz: p0's 5th
*          rising edge at vdd/2 against the ideal input's, block deck line_taps at tt).
*   X0..X7 the eight delay cells, p0 -> p8.
*   Xdum   dummy dly_cell on p8 (cell 7's band bits, as its neighbour would have), output
*          pdum loaded by {cnet} only: p8 sees a next cell's input like p0..p7.
*   NMDN/NMDP  dummy mux input on p8: an inverter (rvt, l=20n, 2-fin pmos, 2-fin nmos),
*          output mdum with {cnet}, like the mux8 tap input inverter that each of p0..p7
*          drives at the level above.
*   NDNk/NDPk (k = 1..7)  detector-input dummies: each of p1..p7 drives an inverter of rvt
*          1-fin pmos and 2-fin nmos, like the main phase detector's input inverter that p0
*          (ref) and p8 (fb) drive at the level above. The one on p1 drives the port p1b,
*          the one on p4 the port p4b; those on p2, p3, p5..p7 drive local nets dd2, dd3,
*          dd5..dd7 with {cnet}.
*
* Loads each tap sees (inside vcdl, and what the level above must add, no more):
*   p0:    X0's input | mux8 tap input inverter (2+2 fins), main detector ref inverter
*          (1+2 fins)
*   p1:    X1's input, dd1 inverter (1+2 fins, output p1b: port, {cnet}) | mux8 tap input
*          inverter; the level above loads p1b with one kit flop clock pin
*   p2..p7: next cell's input, detector dummy inverter (1+2 fins, output {cnet}; on p4 the
*          output is p4b, port) | mux8 tap input inverter; the level above loads p4b with
*          one TSPC flop clock (four 2-fin gates)
*   p8:    Xdum's input, mux dummy inverter NMDN/NMDP (2+2 fins, output {cnet}) | main
*          detector fb inverter (1+2 fins)
*   and {cnet} on every tap. Nothing else may touch a tap. Block deck line_taps at tt
*   (benches/blocks/line_taps.sp, the line bench's netlist at 4.0 GHz, band 0,
*   vctrl = 0.447*vdd, tap spacing about 31 ps; its command is in its header): 0.1 fF more
*   on p4 slows the cell that drives it (p3 -> p4) by 2.24 ps (7.2 %), 0.5 fF by 11.20 ps
*   (36.0 %).
*   The load on p1b reaches p1 only through dd1's gate-drain capacitance. Block deck
*   line_taps at tt, band 1, vctrl = 0.54*vdd, 4.0 GHz, p1b loaded by the 0.5 fF flop
*   stand-in and {cnet}, then +0.5 fF, then +1.0 fF: the spacing p0 -> p1 reads 33.125 /
*   33.112 / 33.092 ps and p1 -> p2 33.012 / 32.940 / 32.913 ps, so 0.5 fF more on p1b
*   moves p1's neighbouring spacings by at most 0.07 ps (0.22 %). The kit flop's clock pin
*   value (about 0.5 fF) is the level above's figure, not measured here.
*   Tap spacings with no mismatch (line bench at the 250 ps point, 4.0 GHz,
*   tap_dev_4g_pct, the largest |spacing - mean| / mean, `signoff sim signoff/dotap.toml
*   line --corner C`), before p4b drove the harmonic detector's flop: 1.40 % tt, 0.88 %
*   ss_hot, 0.79 % ss_cold, 1.57 % ff_hot, 1.58 % ff_cold. The spacing error with mismatch
*   over the 30 seeds is not measured.
*   p4b's load: the line bench at tt with p4b as before (dd4 with {cnet} only) and with the
*   flop's clock pin on it (0.32 fF, benches/line.sp): p3 -> p4 31.135 -> 31.113 ps,
*   p4 -> p5 30.835 -> 30.531 ps (the others within 0.06 ps), tap_dev_4g_pct 1.40 -> 1.87 %
*   (p4 -> p5 the outlier, -1.87 %); min_delay_ps 165.55 -> 165.34, max_delay_ps 1043.36
*   -> 1043.03, band_overlap_pct 54.56 -> 54.49 (rows range_fast, range_slow and
*   band_overlap hold), v250_frac 0.4470 -> 0.4464. The other corners are not rerun.
*
* Devices: 10 x 14 (cells) + 2 (mux dummy inverter) + 14 (detector dummies) = 156
* transistors.
.subckt vcdl in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp band0
+ band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ band15 band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26
+ band27 band28 band29 band30 band31 band32 band33 band34 band35 band36 band37 band38
+ band39 vdd vss
Xin  in p0 vbn vbp band0 band1 band2 band3 band4 vdd vss dly_cell
X0   p0 p1 vbn vbp band0 band1 band2 band3 band4 vdd vss dly_cell
X1   p1 p2 vbn vbp band5 band6 band7 band8 band9 vdd vss dly_cell
X2   p2 p3 vbn vbp band10 band11 band12 band13 band14 vdd vss dly_cell
X3   p3 p4 vbn vbp band15 band16 band17 band18 band19 vdd vss dly_cell
X4   p4 p5 vbn vbp band20 band21 band22 band23 band24 vdd vss dly_cell
X5   p5 p6 vbn vbp band25 band26 band27 band28 band29 vdd vss dly_cell
X6   p6 p7 vbn vbp band30 band31 band32 band33 band34 vdd vss dly_cell
X7   p7 p8 vbn vbp band35 band36 band37 band38 band39 vdd vss dly_cell
* dummies after p8: next cell input and mux tap input inverter
Xdum p8 pdum vbn vbp band35 band36 band37 band38 band39 vdd vss dly_cell
NMDN mdum p8 vss vss nmos_rvt l=20n nfin=2
NMDP mdum p8 vdd vdd pmos_rvt l=20n nfin=2
* detector-input dummies on p1..p7 (p0 and p8 drive the real detector); dd1 drives p1b,
* dd4 drives p4b
NDP1 p1b p1 vdd vdd pmos_rvt l=20n nfin=1
NDN1 p1b p1 vss vss nmos_rvt l=20n nfin=2
NDP2 dd2 p2 vdd vdd pmos_rvt l=20n nfin=1
NDN2 dd2 p2 vss vss nmos_rvt l=20n nfin=2
NDP3 dd3 p3 vdd vdd pmos_rvt l=20n nfin=1
NDN3 dd3 p3 vss vss nmos_rvt l=20n nfin=2
NDP4 p4b p4 vdd vdd pmos_rvt l=20n nfin=1
NDN4 p4b p4 vss vss nmos_rvt l=20n nfin=2
NDP5 dd5 p5 vdd vdd pmos_rvt l=20n nfin=1
NDN5 dd5 p5 vss vss nmos_rvt l=20n nfin=2
NDP6 dd6 p6 vdd vdd pmos_rvt l=20n nfin=1
NDN6 dd6 p6 vss vss nmos_rvt l=20n nfin=2
NDP7 dd7 p7 vdd vdd pmos_rvt l=20n nfin=1
NDN7 dd7 p7 vss vss nmos_rvt l=20n nfin=2
* wire load on every local net (the ports are loaded by the level above)
Cn_pdum pdum vss {cnet}
Cn_mdum mdum vss {cnet}
Cn_p1b p1b vss {cnet}
Cn_dd2 dd2 vss {cnet}
Cn_dd3 dd3 vss {cnet}
Cn_p4b p4b vss {cnet}
Cn_dd5 dd5 vss {cnet}
Cn_dd6 dd6 vss {cnet}
Cn_dd7 dd7 vss {cnet}
.ends vcdl
