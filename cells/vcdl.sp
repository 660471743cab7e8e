* vcdl: the Dotap delay line (a level above the leaf cells; .include'd by benches and by
* cells/dotap.sp, never a signoff cell).
*
* Ports: in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp band0 ... band39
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
*   band     cell k takes b4 b3 b2 b1 b0 = band[5k+4] ... band[5k] (issue 14: five bits a cell,
*            three before); b0, b1 the varactor bits, b2..b4 the capacitor bits
*            (cells/dly_cell.sp). The code table is below.
*
*
* Band code and the code table (issue 14, part 2)
*   Band code L = 0..248: s = L / 8, r = L % 8; cells 0..r-1 take sub-band s + 1, the others
*   sub-band s (the controller's convention, rtl/README.md). A code 8s puts every cell in one
*   sub-band, so the eight taps are equal but for mismatch and the loads' small differences;
*   one drift step (8s +- 1) moves one cell by one sub-band step (cells/dly_cell.sp's
*   header: 4.7 to 7.2 % of a cell's delay at the 4.0 GHz lock point, so that cell's tap
*   lies about that much off T/8, the others about an eighth of it the other way).
*   Line bench tables (benches/line.sp: every cell at sub-band s, vctrl from 0.70 to
*   0.40 * vdd), per code 8s: D.70 and D.40 the line delay (ps) at the window's ends
*   (d_b<c>_v70/v40_ps for s = 4c, d_s<s>_v70/v40_ps for the others), v250 and v500 vctrl/vdd
*   where the line spans one period of 4.0 GHz (250 ps) and of 2.0 GHz (500 ps), from the
*   table (v250_s<s>_frac, v500_s<s>_frac); "-": slower than that at the fast end; "fast":
*   faster at the slow end. Runs /work/runs/s7/L/line3_C for tt and ss_cold, line2_C for
*   ss_hot, ff_hot, ff_cold (the cell before RV0/RV1, docs/failures: "Varactor with drain and
*   source on one node"; at ss_cold, where both ran, every delay that both measured agrees
*   within 0.05 ps):
*     L    s            tt                     ss_hot                   ss_cold                  ff_hot                   ff_cold        
*             D.70  D.40  v250  v500   D.70  D.40  v250  v500   D.70  D.40  v250  v500   D.70  D.40  v250  v500   D.70  D.40  v250  v500 
*     0    0   177   303 0.477 fast    232   357 0.615 fast    212   375 0.577 fast    158   244 fast  fast    143   252 0.403 fast 
*     8    1   187   322 0.504 fast    244   377 0.670 fast    223   396 0.609 fast    169   262 0.423 fast    153   271 0.430 fast 
*    16    2   198   341 0.533 fast    256   395   -   fast    233   416 0.641 fast    181   281 0.454 fast    163   291 0.454 fast 
*    24    3   209   360 0.563 fast    268   415   -   fast    245   437 0.681 fast    193   299 0.488 fast    174   310 0.481 fast 
*    32    4   230   405 0.630 fast    307   485   -   fast    279   513   -   0.410   202   317 0.518 fast    182   329 0.502 fast 
*    40    5   242   425 0.668 fast    320   505   -   0.405   291   534   -   0.425   213   335 0.553 fast    192   349 0.530 fast 
*    48    6   252   444   -   fast    332   524   -   0.422   301   554   -   0.437   225   354 0.594 fast    203   369 0.557 fast 
*    56    7   264   464   -   fast    345   544   -   0.440   313   575   -   0.450   237   373 0.639 fast    214   388 0.586 fast 
*    64    8   288   513   -   0.410   395   631   -   0.514   361   675   -   0.512   243   385 0.668 fast    221   404 0.606 fast 
*    80   10   310   552   -   0.437   420   669   -   0.549   383   716   -   0.539   267   422   -   fast    242   443 0.674 fast 
*    96   12   347   621   -   0.483   477   766   -   0.649   437   824   -   0.607   289   460   -   fast    263   485   -   fast 
*   128   16   408   733   -   0.560   575   927   -     -     533  1011   -     -     327   521   -   0.419   301   555   -   0.436
*   144   18   430   772   -   0.589   600   965   -     -     555  1052   -     -     351   558   -   0.449   322   594   -   0.461
*   160   20   467   843   -   0.644   659  1063   -     -     611  1161   -     -     374   596   -   0.482   344   637   -   0.487
*   192   24   528   953   -     -     750  1212   -     -     698  1329   -     -     416   664   -   0.543   384   713   -   0.536
*   224   28   588  1063   -     -     834  1348   -     -     776  1480   -     -     463   739   -   0.621   428   795   -   0.591
* tt: run line3_tt, cpu_s 131.7, subband_step_max_pct 5.76 (at s = 2), subband_step_all_pct 10.93, lstart_tap_dev_4g_pct 1.46 at 0.533 vdd (line 249.1 ps)
*   The start code L_START = 16 (every cell at sub-band 2, the band code 4 of before, which
*   spread the same delay over two bands): 250 ps lies inside the window at tt (0.533), ss_cold
*   (0.641), ff_hot (0.454) and ff_cold (0.454); at ss_hot the L = 16 line is 255.6 ps at
*   0.70 * vdd, 2.2 % slower than the period at the window's fast end (before: 254.3 ps at
*   L = 4, 1.7 %), so the loop there locks just above the fast end and drift tracking steps it
*   down by one cell a step, as it did at L = 4: 1.45 ps of line a step at 0.70 * vdd
*   ((255.6 - 244.0) / 8, from the table), so about four steps (L = 12: cells 0..3 at
*   sub-band 2, 4..7 at 1, half a sub-band step, about +-2.7 %, off their mean) bring the
*   line to 250 ps inside the window; not run in the loop here.
*   No code 8s holds 250 ps inside the window at all five corners with margin: ss_hot holds it
*   only at s = 0 (0.615) and s = 1 (0.670), ff_hot only from s = 1 (0.423); L = 8 would hold
*   it everywhere, but 0.021 * vdd from ff_hot's slow end (0.423 ff_hot, 0.430 ff_cold), where
*   the approach's undershoot crossed vc_lo at the band code 3 of before (rtl/README.md,
*   "Start band and harmonic lock"); L = 16 keeps the fast corners at 0.454.
*   The park scan's codes (2.0 GHz, 500 ps), the band codes of before times 4:
*     BAND_FAST 48 (s = 6): 500 ps at 0.422 (ss_hot) and 0.437 * vdd (ss_cold), next to the
*       window's slow end as code 12 was (0.42, 0.45); at 4.0 GHz at tt it is 252 ps at 0.70 *
*       vdd, just above the period (code 12 of before: a period of 4.0 GHz at the fast end).
*     BAND_LONG 80 (s = 10): 500 ps at 0.549 (ss_hot) and 0.539 * vdd (ss_cold), the middle of
*       the window (code 20 of before: 0.55, 0.54); at 4.0 GHz it is slower than the period
*       even at 0.70 * vdd at every corner but ff_cold (tt 310 ps).
*     PROBE 144 (s = 18): at 0.70 * vdd 430 ps at tt (below 500 ps: the probe holds 2.0 GHz,
*       500 ps at 0.589), 555 ps at ss_cold and 600 ps at ss_hot (above 500 ps: a band pick),
*       351 and 322 ps at ff_hot and ff_cold (500 ps at 0.449 and 0.461); code 36 of before:
*       422 ps at tt, 558 at ss_cold, 603 at ss_hot.
*     The acquisition's step after a filtered vc_lo: +32 (one band of before, four sub-bands);
*     the band limit 248 (every cell at sub-band 31).
*   So the interface's first values stand: L_START 16, BAND_FAST 48, BAND_LONG 80, PROBE 144,
*   the +32 step and the limit 248.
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
* Devices: 10 x 18 (cells) + 2 (mux dummy inverter) + 14 (detector dummies) = 196
* transistors (156 with the cell of three band bits).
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
