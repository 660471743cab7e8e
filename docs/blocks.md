# Dotap: the project's block page

The starting interface of every block is the specification's block list (blocks and
ports). This page records each port that had to change, with its reason, and the
conventions that the blocks share.

## Conventions

- Control polarity: vctrl high means more current and a shorter delay. The control
  window runs from 0.40 * vdd (the slow end; vwin's `lo` below it) to 0.70 * vdd (the
  fast end; `hi` above it). cp's rst parks vctrl at vdd, above the window's fast end.
- pfd: `up` when ref's rising edge comes first (the line is too slow, D > T), `dn` when
  fb's does. cp: `up` sources current into vctrl (faster), `dn` sinks it.
- Band code L (0 to 248) of the line (issue 14, part 2): with s = floor(L/8) and r = L mod 8,
  cells 0 .. r-1 take sub-band s + 1 and the others sub-band s; cell k takes
  band[5k+4:5k] (band[5k] its b0). A cell's sub-band is b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4
  (0 to 31, 0 the fastest): b0 and b1 are varactor bits (one and two units), b2, b3, b4
  the capacitor bits that were the band bits b0, b1, b2 before, so that sub-band 4c is the
  band c of before and of the line bench's rows. The sum of the eight cells' sub-bands is
  L; L = 0 is the fastest line, L = 248 the slowest (the band limit, 56 before). Why:
  cells/vcdl.sp's header (the code table) and cells/dly_cell.sp's (the sizes).
- fb_in, the tile tree's return edge: the skew decisions `late` and `over` hold their
  thresholds (-T/16 and +3T/32, within their stated errors) and the tap search its bound
  (the return edge within +-(T/16 + 2.25 ps) of the input edge) for a return edge at
  fb_in as fast as the tree fixture's: benches/tree.sp's last stage, 28 n + 32 p slvt
  fins into the 20 fF, gives 9.7 to 9.9 ps rising 20-80 % at tt and 15.7 to 16.0 ps at
  ss_hot. The tile tree's last stage must drive fb_in's rising edge at least as fast as
  the fixture's: a slower return edge moves the thresholds earlier and the chosen tap's
  return edge with them, so that with a standard-cell leaf driver the bound fails (why:
  cells/dotap.sp's header, the skew decision).

## Port changes

| Block | Specification's ports | Project's ports | Reason |
|---|---|---|---|
| dly_cell | in out vbn vbp b0 b1 b2 vdd vss | in out vbn vbp b0 b1 b2 b3 b4 vdd vss | Issue 14, part 2: five band bits a cell in place of three, so that one cell's step is a quarter of a band and the loop can lock at 4.0 GHz with every cell in one sub-band (the band code of before, 4, put cells 0 to 3 one band, a delay ratio of about 1.32, above cells 4 to 7: taps about +13 / -12 % off T/8 with no mismatch). b0 and b1 are pmos varactors (gate on mid and on out, source and drain on the bit line: no new local net), b2, b3, b4 the capacitor bits b0, b1, b2 of before; a high bit is more load, as before. The skew decisions' half cells (dotap_skewhc, dotap_skewov of cells/dotap.sp) take cell 1's and cell 5's five bits (band[9:5], band[29:25]). Sizes and figures: cells/dly_cell.sp's header. |
| pfd | ref fb up dn vdd vss | ref fb en up dn vdd vss | `en` low holds both flops in reset. The main detector leaves reset just after a rising edge of p1 (its enable flop in cells/dotap.sp retimes the controller's `pd_rst`), so the first edge that it sees is the line's own while the line is faster than one period, and it pairs the line's edge n with the input's edge n+1 (no false pairing at start-up; "The delay-locked loop's equations", harmonic and false lock). The skew detector is not a pfd (departures, below). |
| cp | up dn rst vctrl vdd vss | up dn rst vctrl vbp vdd vss | `vbp` is the bias's pmos starving gate (cells/bias.sp): the pump's reference is a pmos mirror of the bias's reference current (m = 8 times it) in place of a resistor from vdd, so the pump current follows the line's current and the loop gain g = I*|K|/CF stays nearly the same wherever in the control window the loop sits and at every corner (blocks.md's bias row allows the bias to bias the pump). |
| dotap (level above) | clk_in fb_in clk_out clk_lg ... vdd vss | clk_in fb_in clk_out clk_lg lag late over vc_hi vc_lo hdet lag_w lead_w cp_rst pd_rst band0..band39 s0 s1 s2 vdd vss | `late` and `over` (to the logic) are the two skew decisions, each clk_in's level sampled at the tree's return edge with a threshold on the line's own bias and bands: `late` 1 when the return edge comes later than -T/16 after the input edge (dotap_skewhc: the return edge delayed by a half cell), `over` 1 when it comes later than +3T/32 (dotap_skewov: the input edge delayed by one and a half half cells), both thresholds for a return edge at fb_in as fast as the tree fixture's (Conventions, fb_in); the tap search takes the first tap at which `late` turns 0 -> 1, and in lock the controller steps the tap by one when the return edge leaves the window [-T/16, +3T/32) between them (issue 13, part 3; `over` came in right after `late`). `pd_rst` (from the logic, high: the main detector held in reset) is the detector's reset apart from the pump's park `cp_rst`, so that the detector runs while vctrl is parked: the controller's park scan reads `lag` there to choose the band, and it re-arms the detector whenever it lowers the band from a state where the line was slower than one period. `hdet`, `lag_w` and `lead_w` (to the logic) are the harmonic detector (the taps' detector dummies dd2, dd3, dd6, dd7 read at p8's rise plus an offset, the pattern "p2, p3 low, p6, p7 high" ANDed: 1 when the line spans one period, 0 at every other delay that the clocked line holds; its first cut, clk_in sampled at p4's falling edge, read 1 at three periods) and the lock detector's window (`up` or `dn` delayed by the window tau_w and sampled at the other's rising edge: `lag_w` 1 when p0's edge came more than tau_w before p8's, `lead_w` the mirror; neither: the error is inside +-tau_w); subcircuits dotap_hdet and dotap_lockwin of cells/dotap.sp. |
| dotap_ctrl (logic) | in lag late vc_hi vc_lo; out band[23:0] sel[2:0] cp_rst locked lol; reg_we reg_addr[3:0] reg_wdata[7:0] reg_rdata[7:0] | the same, and in `over` (right after `late`) `hdet` `lag_w` `lead_w`, out `pd_rst`; out band[39:0] in place of band[23:0]; reg_addr[4:0] in place of reg_addr[3:0] | band[39:0] (issue 14, part 2): five bits a cell, cell k takes band[5k+4:5k], as dly_cell's row above; drift tracking still changes one cell a step. reg_addr[4:0] (issue 14, part 2): the band code takes 8 bits (0 to 248), so the registers that hold one (FBAND, LSTART, BAND) have no bits left for the fields that shared them; RETRY, which shared LSTART, moved to its own register at 0x10, past the sixteen addresses of a 4-bit address (docs/registers.md, "What moved with the band code of 8 bits"; 0x11 to 0x1F read 0). The main detector's reset, as above. `over`: the second skew decision, synchronised as `late` (one rising-edge flop of clk_lg), for tap tracking in lock (rtl/README.md). cp_rst and pd_rst are each a flop ORed with !rst_n, so that the analog loop starts acquiring when rst_n rises, while the logic's own reset synchroniser counts its two cycles (rtl/README.md). `hdet`: harmonic detection (a line held at two periods reads 0; the controller leaves such a lock and re-acquires). `lag_w`, `lead_w`: the lock detector's window (`locked` needs successive in-window samples, and successive out-of-window samples lose the lock). |
| vcdl (level above) | in p0 ... p8 vbn vbp band[23:0] vdd vss | in p0 ... p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp band[39:0] vdd vss | `p1b` is the output of the detector-input dummy inverter on p1, brought out so that the main detector's enable flop (cells/dffn.sp, a hand-written falling-edge flop in place of the kit's DFFLQNx1 with its clock pin of about 0.5 fF) is clocked from p1 without sitting on a tap: on a tap alone that pin would slow the cell that drives it by about a third (the tap-load figure of cells/vcdl.sp's header). The falling edge of p1b is p1's rising edge. `p4b` is the same dummy's output on p4 (dd4); it clocked the first cut of the harmonic detector and is now unloaded. `dd2`, `dd3`, `dd6`, `dd7` (the same dummies on p2, p3, p6, p7) and `mdum` (the mux dummy inverter's output on p8) are the harmonic detector's inputs and reference (dotap_hdet of cells/dotap.sp: one 1-fin and one 2-fin gate on each dummy, one 1 + 1-fin inverter on mdum), so that it touches no tap: a tap sees its load only through the dummy's gate-drain capacitance. |

## Departures from the specification's block list

| Specification | Project | Reason |
|---|---|---|
| "a second identical detector comparing the tree's return edge with the input" (a pfd with a decision flop, D = up, CLK = dn) | two sampling decisions in cells/dotap.sp, each clk_in's level sampled by a TSPC flop at the return edge: dotap_skewhc (`late`, the return edge delayed by a half cell on the line's bias, threshold -T/16) and dotap_skewov (`over`, the input edge delayed by one and a half half cells, threshold +3T/32) | The pfd's dn is a pulse of its reset time (37 ps at tt); a kit flop clocked by it read 0 for every offset from -40 to +60 ps (benches/blocks/skewdet_pfd.sp). A sampling decision has full-width clock and data. The first one, dotap_skewdec (the return edge delayed by two inverters), had a fixed threshold of about -16 ps, half a tap only at 4.0 GHz; the half-cell thresholds follow T at 2.0, 3.0 and 4.0 GHz (benches/blocks/skewdet.sp; issue 13, part 3). docs/failures/skew_decision_pulse.md, docs/failures/skew_threshold_fixed.md. |
