# The edge-by-edge model and its parameters

Dotap's loop has a model in Python (model/): each input edge goes through the line's delay,
the detector's error becomes the pump's charge on the filter capacitor, and the real
controller (rtl/dotap_ctrl.sv, Icarus through cocotb) runs each logic cycle on the model's
decisions. model/core.py, model/loop.py and model/tb_loop.py hold the model and its
scenarios; this page says what the model is in words, where each of its numbers comes from,
and what the two signoff benches that use it print.

## The model in words

- **Line.** The delay from p0 to p8 is the sum of the eight cells' delays; cell k runs at
  sub-band s + 1 when k < r and at sub-band s otherwise (band code L = 8s + r, 0 .. 248).
  A cell's sub-band is its five band bits, s = b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4 (0 .. 31, 0
  fastest; cell k takes band[5k+4:5k] of the band word, model/core.py's cell_bands); on
  the line of three bits a cell before issue 14 the same decode held with bands 0 .. 7 and
  codes 0 .. 56, and the model reads either: the decks take a cell's bits from cells/vcdl.sp's
  band ports (24 or 40, core.line_bits), the model from its parameter file's table (8 or 32
  entries a temperature, core.table_bits), and the logic bench's driver fails when the
  controller's band word is of another width. Below, "band" in a table's name is a
  sub-band. A cell's delay comes
  from the corner's table at the temperature, `cell_ps[temp][band][vctrl]`, one eighth of
  the measured p0 -> p8 delay with all eight cells at that band, split into the cell's two
  stages: a rising edge on p_k pulls mid down through the vbn-starved first stage and then
  pulls p_k+1 up through the vbp-starved second stage (cells/dly_cell.sp). The first stage's
  share `n_share[temp][band][vctrl]` is read at u_n (below), the rest at u_p: cell =
  n_share(u_n) cell(u_n) + (1 - n_share(u_p)) cell(u_p), which is the table itself when the
  bias has settled (u_n = u_p = vctrl). The input stage (clk_in -> p0) is the table
  `t_in_ps`, split the same way by `t_in_n_share`, read at the edge's entry. The cells are
  read at the middle of the edge's trip through the line, p0 + D/2 (D the last edge's, or,
  on the first edge of a new band word, D at the entry's bias): the bias moves while an
  edge takes a period to pass the eight cells, and each cell sees the bias of the instant
  the edge passes it, on average the trip's middle. The pump's charges before that instant
  (the charge of the pair that the edge's own p0 closes) come first. The tables span vctrl
  from 0 to vdd, the whole range that vctrl can take in the model (the pump's charge is
  clamped to the rails): a lookup outside them raises (model/core.py's TableRange); nothing
  is extrapolated. Every table is read through a monotone smooth interpolant in vctrl
  (scipy's PCHIP, sampled on a 0.5 mV grid), so that the line's gain K = dD/dvctrl is
  continuous (a linear interpolant makes K jump at every table point), and linearly in
  temperature between the temperatures at which a band is measured (`line.bands`); a band
  read at a temperature outside those raises too.
- **Bias.** The bias's two gates, each as the vctrl at which the static bias gives that gate
  voltage: u_p (vbp) follows vctrl through the pole `bias.tau_p_ps` (vctrl drives NB1, whose
  current sets the pmos diode NB2 on vbp), and u_n (vbn) follows u_p through the pole
  `bias.tau_n_ps` (NB3 mirrors vbp's current into the nmos diode NB4 on vbn): two
  first-order lags in cascade, stepped exactly for vctrl constant between its changes (the
  bias is brought up to time at every pump charge and every input edge). Both poles are
  read at the gate's own level from tables over vctrl (`bias.tau_vctrl`, 0.1 to 0.9 vdd),
  held at the table's end levels beyond them; each model run prints how many bias updates
  read a held end (`tau_held = N` in its log, and in model.loop's result).
- **Detector and pump.** The detector pairs the line's edge n (p8) with the input's edge
  n + 1 (p0); the error is e = D - T. Its pulses last t_on past the later edge, so the net
  charge onto CF in a cycle is I_up (t_on + e-part) less I_dn (t_on + other part), with the
  currents read from the pump's tables at u_p (the pump's reference mirror NREF is on vbp,
  cells/cp.sp), and the fb edge seen
  `pfd.offset_ps` late (the detector's input imbalance); the loop settles where the net
  charge is zero, the static phase error (`pfd.zero_charge_ps` as measured). vctrl moves by
  the charge over the capacitance on vctrl (`cf_ff`, measured: the filter capacitor, its
  wire load, and the gates and drains on vctrl).
- **Loop gain.** In one cycle the error shrinks by the factor 1 - g, g = I |K| / CF with K the
  line's gain dD/dvctrl ("The delay-locked loop's equations", one update a cycle); for that
  first-order loop the bandwidth is g f_in / (2 pi), equal to 1 / (2 pi tau) for the decay's
  time constant tau. The loop here is not first order (the bias's two poles lie inside its
  bandwidth, and it rings), so the rows judge the -3 dB point of the phase transfer measured
  from the per-edge response ("How a phase step's response is measured", below); g f_in /
  (2 pi) and the envelope's decay are printed beside it.
- **Park.** With cp_rst high, vctrl relaxes to `park.v_park` with the time constant
  `park.tau_ps`, and the pump is off.
- **Flags.** vc_hi is 1 above `vwin.v_hi` (falls below `v_hi_fall`), vc_lo 1 below `vwin.v_lo`
  (falls above `v_lo_fall`), each change reaching the controller after its own measured
  delay (`vwin.t_hi_rise_ps`, `t_hi_fall_ps`, `t_lo_rise_ps`, `t_lo_fall_ps`). The decision
  flops' outputs (lag, lag_w, lead_w, hdet, late) change `flop.t_ps` after their sample
  instant. lag is 1 when p0's edge came first. lag_w is 1 when e > +tau_w_lag,
  lead_w when e < -tau_w_lead (the lock window, `win`), e the offset at the detector's
  inputs: the thresholds are measured as such, so the window takes `pfd.offset_ps` back out
  of the model's fb edge (the offset is counted once). The window comparators' thresholds are
  the vctrl at which each decides, and each output follows after its own delay (measured so
  that the delay is counted once, below). hdet (the pattern detector, dotap_hdet of cells/dotap.sp) is 1 when taps 2 and 3 read low and taps 6 and 7 high at p8's rise plus each tap's own measured offset (`hdet.tap2_ps`, `tap3_ps`, `tap6_ps`, `tap7_ps`: the sample instant of each tap's dummy against p8's edge), and changes `hdet.t_ck_ps` + `flop.t_ps` after p8's rise, as the circuit forms it. The two skew decisions, late (dotap_skewhc) and over
  (dotap_skewov), are formed as the circuit forms them: late = 1 when x = t(return edge) -
  t(clk_in edge) > theta_lo, over = 1 when x > theta_hi, each clk_in's level at the return edge
  less its threshold, with theta_lo = -(c_lo + H) and theta_hi = +(c_hi + 1.5 H). H is one
  stage of the half cell on the line's own bias and bands: a quarter of the sum of cells 1
  and 5's delays as the edge reads them (each cell's two stages at u_n and u_p, the band bits
  of the word in force), half of their mean; at lock with the cells equal (L_START = 16,
  every cell at sub-band 2) that is T/16, so theta_lo
  follows -T/16 and theta_hi +3T/32 at every input frequency. c_lo and c_hi are the
  decisions' constants (`skew.c_lo_ps`, `c_hi_ps`), measured at the corner (below). Both
  change `flop.t_ps` after their sample instant and reach the controller through one
  rising-edge flop of clk_lg (core.RISING_FLAGS); over is the flag right after late
  (core.FLAG_NAMES, the controller's port order).
- **Output path and tree.** The return edge is the chosen tap, plus `path.t_mux_obuf_ps`, plus
  the tree's delay: the run's own, or, where it names none, `tree.t_ps`, the loop bench's
  tree fixture (tps = 200 ps) measured at the corner, plus the tree's ramps (below), read at
  the instant the edge leaves clk_out. The logic clock rises `div.t_ps` after every eighth
  input edge.
- **clk_out's pulses: the select retimed as mux8 retimes it** (model/core.py's mux8_output;
  cells/mux8.sp, "Retiming" and "Why the switch cannot cut an edge"). The logic's select
  changes at a rising edge of clk_lg; with tap k in the tree, mux8's flops take it at the
  first falling edge of tap k + 1 after that change, t_ck (the clock tree passes tap k + 1),
  and one level of the tree (the Gray code's) switches from tap k to the new tap s at
  t_sw = t_ck + d_sw. The output is the level of the tap in the tree: p_k(t) before t_sw,
  p_s(t) from t_sw on, so it moves at t_sw only where the two taps' levels differ then, and
  follows tap s's edges after; the next clocking edges are tap s + 1's falls. On taps T/8
  apart with a 50 % duty a -1 step narrows one low pulse to 3T/8 = T/2 - T/8 (to T/8 + d_sw,
  and the high pulse after it to 3T/4 - d_sw, when the switch comes after the new tap's
  rise, T/4 after t_ck), at any d_sw; a +1 step (7 -> 0 included) stretches one period by
  T/8 and narrows nothing while d_sw < 3T/8, and cuts a pulse (a runt of d_sw - 3T/8) beyond
  it (tests/unit/test_mux8_retime.py checks each). d_sw is a parameter of the file,
  mux8.d_sw_ps, measured at each corner by the model bench itself (model/measure.py, scope
  model, runs benches/blocks/mux8.sp on the corner's header and cells netlist; a file
  without it, another scope's, fails the track run rather than take a default): the largest
  over the eight +1 steps of d_retime (the clocking edge's 50 % to the retimed Gray bit's
  50 %) less the old tap's input inverter's delay (p<k>'s rise to a<k>'s fall: the tree
  passes a<k>, so a switch at the gate's crossing meets p<k>'s edge that much later), as
  benches/blocks/mux8.sp prints it (d_sw_up_max_ps; d_retime_up_max_ps; and the margin
  retime_slack_up_min_ps, the gate's crossing to the old tap's next a<k> fall), 4.0 GHz, for
  the mux with a buffer b<k> on each a<k> feeding its clock tree (cells/mux8.sp), runs
  /work/runs/coord/s6/mux8/<corner> (91 to 101 CPU s each, the deck's cpu_s; the same deck
  that the model bench runs at its corner):

  | corner | d_retime, +1 steps (largest) ps | d_sw ps (largest) | margin ps (least) |
  |---|---|---|---|
  | tt | 64.98 | 53.40 | 41.50 |
  | ss_hot | 87.93 | 71.22 | 24.53 |
  | ss_cold | 83.61 | 68.00 | 27.21 |
  | ff_hot | 54.00 | 44.61 | 50.00 |
  | ff_cold | 50.58 | 41.88 | 52.57 |

  (With the mux before the buffers, on a run copy of the bench of main 51ecbf7 with the
  inverter's delay added, runs /work/runs/H/mux8_<corner>: d_sw 66.55, 91.88, 87.98, 54.35,
  50.83 ps, margin 28.33, 3.88, 7.27, 40.29, 43.62 ps.) Not modelled: the
  select's own delay before mux8 (the logic's clock to output, the Gray xors, the flops'
  set-up: it decides which clocking edge takes a change, not the widths); the flops' slow
  resolution when the select changes at the clocking edge (the header's known weakness,
  d_retime up to 158.8 ps on a -1 step at ff_hot with the mux before the buffers, where a -1
  step is safe; on a +1 step it
  would cut a pulse); a d_sw that differs from step to step (the figure is the largest) or
  with the line's own tap edges (the bench drives its taps through 1 + 1 fin inverters); a
  change of more than one tap (more than one Gray level; none in lock). The loop's return
  edge (above) is not retimed: it takes the new tap from the first input edge that enters
  the line after clk_lg's edge. The retimed switch takes it from the first edge whose new
  tap rises after t_sw: that same edge, or, where tap k + 1's clocking fall belongs to the
  edge still in the line (a tap late in the line, whose fall comes after clk_lg's edge
  within the same input cycle), the edge before it; and on a -1 step switched after the new
  tap's rise that edge leaves clk_out at t_sw, d_sw - T/4 late on taps T/8 apart (8.7 ps
  at ss_hot). So at a tap step one return edge can differ from clk_out's by about a tap
  step, which the skew decisions read as one sample.
- **The tree's delay as a function of time.** `Analog.add_tree_ramp(t0_ps, span_ps,
  size_ps)` adds a ramp: from t0_ps (the analog part's time, ps) over span_ps by size_ps,
  linear, held at +size_ps after it (span 0: a step); ramps add up, so any number of
  segments make a profile (+60 ps over 1 us then -60 ps over the next 1 us is two ramps, the
  second from t0 + 1 us). `Analog(..., tree_ramps=[(t0, span, size), ...])` does the same at
  construction, `Analog.tree_at(t)` returns the tree's delay for an edge that reaches the tree
  at t, and `Analog.tree_ramps` lists them as (t0, t0 + span, size). A ramp added while a run
  goes on moves the return edges that reach the tree from then on. `Analog.skew_thresholds(
  band_word, un=None, up=None, temp=None)` returns (theta_lo, theta_hi, H) as the run forms
  them at a bias (default the bias's present state), for a case that places the return edge
  against the decisions.

## How each parameter is measured (model/measure.py, decks in benches/model/)

Every number is measured at the corner of the run, through the corner's header (models,
supply, rscale, cscale, cnet) and the leaf cells' netlist that signoff gives the command.
model/core.py has no defaults: a key missing from the parameter file raises KeyError with
its name. cells/vcdl.sp and cells/dotap.sp are included for the levels above, and its two hand-written
leaf cells (cells/inv.sp, cells/dffn.sp, which stand where the kit's INVx1 and DFFLQNx1 stood)
come with the other leaf cells in the netlist that signoff gives. The decks set
their temperature after the header (`.temp`, which overrides the header's), and the script
checks ngspice's "Doing analysis at TEMP" line of every run against it. Nothing is cached.

Which sub-bands at which temperature (`line.bands`; model/measure.py's line_plan). Every
sub-band at every temperature would be 32 sweeps a temperature, four times the 8 bands of
the line of three bits, and the line decks were already the larger part of the
measurement's CPU; so each bench measures the sub-bands of the codes that its runs visit,
with the controller's codes read from rtl/dotap_ctrl.sv's parameter defaults (L_START 16,
BAND_FAST 48, BAND_LONG 80, PROBE 144, the acquisition's step ACQ_STEP 32):

- bench model, at the corner's temperature (the frequency steps, the bandwidths at 2.0 and
  4.0 GHz, the tracking row): first the sub-bands of the codes within AGREE_CODES (8) of
  L_START (sub-bands 1, 2 and 3: the 4.0 GHz start and lock, and any drift of up to 8 steps
  from it) and of the scan family, each scan code and each one ACQ_STEP above it (48, 80,
  112, 144, 176: sub-bands 6, 10, 14, 18 and 22, the 2.0 GHz acquisition's picks), eight
  sub-bands; then, from that table, a second deck with the sub-bands next to each scan-family
  code whose lock point at 4.0 or 2.0 GHz lies between 0.30 and 0.80 vdd (where the loop
  locks and drift tracking steps: the codes 8 either side of 8s use sub-bands s - 1 .. s + 1);
- bench model, at 0 and 100 C (the ramp at 4.0 GHz from the start code that model/bench.py's
  ramp_start_code picks: the code nearest L_START whose lock point leaves the window over
  the ramp, 20, 11 and 5 on the band code of six bits at ff, tt and ss in the fresh-clone run
  of 654b73f, so up to some 10 sub-bands above L_START's on the finer ladder): a first deck
  with L_START's three sub-bands and every second sub-band from L_START's up 12 above it
  (2, 4, ..., 14: the candidate start codes 8s, which ramp_start_code alone looks at with
  the codes of sub-bands 1 to 3, those measured at both temperatures), and at 0 C, where
  the ramp run starts up and may scan (docs/failures/model_ramp_startup_scan.md), the scan
  family's as well; then, once ramp_start_code has picked the start code on those tables,
  a second deck at each (measure.extend) with the sub-bands of the codes within 8 of it
  (s - 1 .. s + 1 about 8s), where the ramp's drift steps go;
- bench agreement, at the corner's temperature alone: the sub-bands of the codes within
  AGREE_CODES of L_START (1, 2 and 3), where both of its sides start, settle and take the
  4.0 GHz phase step (no park scan at 4.0 GHz; the drift steps one code at a time), with the
  same deck and points as bench model, so that the model it validates is, band for band,
  the rows' model at that temperature (each band's points depend on that band alone);
- scope full (tests/cases/analog_tt.json and analog_ff_cold.json, the logic bench's cases
  at any code and temperature): every sub-band at 0, 25, 50 and 100 C.

A model run that reads a sub-band not measured stops there (TableRange) and the bench fails:
no sub-band is read from another.

| Field | Deck | How |
|---|---|---|
| line.cell_ps, t_in_ps | line.sp, one a temperature | the line bench's circuit (vcdl, bias, the level-above stand-ins) and the harmonic detector's flop's load on p4b; one input pulse a point from the operating point, its falling edge half the line's expected delay after its rising edge (the two edges' spacing at lock), the run stopped once p8 has risen and p4b has risen again; p0 -> p8 rising at vdd/2 over eight cells / 8, and in -> p0; vctrl at 0, 0.2 to 0.8 by 0.05, 0.9 and 1.0 vdd (16 points, the same for both benches and every temperature; PCHIP between them; the delay is flat below 0.2 vdd, where PCHIP through 0 and 0.2 vdd read the former 0.1 vdd point within 1.23 %: "signoff_time, attempt 11") |
| line.n_share, t_in_n_share | line.sp | in the same runs: p3 rising -> x3.mid falling (vdd/2) over p3 -> p4, the share of cell 3's delay in its vbn-starved first stage; in -> xin.mid over in -> p0 for the input stage |
| line.t_in_fall_ps, cell_fall_ps | line.sp | in the same runs, the pulse's falling edge: in -> p0 falling, and p0 -> p4 falling / 4 (hdet's clock is p4's falling edge) |
| line.bands | - | the bands measured at each temperature (above); null entries for the others |
| bias.tau_p_ps, tau_n_ps | blocks.sp | the bias drives the whole line (static) and the pump's reference; at each level 0.1 to 0.9 vdd by 0.1 and at 0.35 vdd, where the poles bend (ten levels; PCHIP through them read the levels 0.45 to 0.75 vdd of the former 14 within 0.73 % at tt, ss_hot and ss_cold: "signoff_time, attempt 11") one transient from the operating point at the level less 0.01 vdd, a step of 0.02 vdd in 5 ps (runs of 6.2 ns, 12.2 ns below 0.4 vdd: at 0.1, 0.2, 0.3 and 0.35): the small-signal response about the level. tau_p = vbp's t63; tau_n = the second pole that, in cascade after tau_p, puts the response at 63 % at vbn's t63 (vbn's response starts flat, as a cascade's does); both checked settled (their last 0.5 ns within 2 % of the step) |
| bias.vbn, vbp | pump.sp | the bias's outputs in the pump's up sweep (they set the agreement deck's start) |
| pump.i_up_ua, i_dn_ua | pump.sp | dc sweeps of vctrl 0 to vdd (by 0.05 vdd) with up (dn) held high, the pump's own bias on the same vctrl, m = 8 |
| cf_ff (cf.*) | cap.sp | the capacitance on vctrl as cells/dotap.sp loads it: Cf (its value read from cells/dotap.sp's parameter cf, times cscale: cf.netlist_ff), its wire load {cnet}, an idle pump's output, the bias's and the window comparator's inputs; the operating point at 0.30 vdd (.ic), an ideal current to 0.5 vdd, then +4 uA for 1 ns and -4 uA for 1 ns: cf_ff = 2 I 0.8 ns / (dv_up - dv_dn) over the middle 0.8 ns of each (the leakage cancels); the run fails unless the test starts within 0.02 vdd of 0.5 vdd (114.2 fF at tt and 97.6 fF at ff_cold against 112.15 and 95.35 fF of Cf and cnet: cap decks of the runs /work/runs/mmeas/t2) |
| pfd.t_on_ps, zero_charge_ps, offset_ps | pfd.sp | two detectors into two pumps, vctrl held at 0.55 vdd, ideal 4.0 GHz clocks at offsets 0 and +2 ps; t_on the mean width of up and dn at zero offset; zero_charge_ps the t(fb) - t(ref) of zero net charge, from the two charges a cycle (linear): the static phase error of detector and pump together. model/core.py reads offset_ps as the detector's input imbalance and takes the pump's mismatch from the currents, so offset_ps = m - zero_charge_ps with m = t_on (Idn - Iup) / Iup at 0.55 vdd: the model then locks at the measured point; the lock window takes it back out (counted once) |
| park.v_park, tau_ps | pump.sp | rst high at 100 ps, vctrl on Cf (read from cells/dotap.sp) and its cnet, from 0.40 vdd; the value at 4 ns and the t63 |
| vwin.v_hi, v_hi_fall, v_lo, v_lo_fall | vwin.sp | vctrl ramped up and down (2 mV/ns near each threshold); each output's crossing of vdd/2 (`*_cross`: vctrl there), and the threshold as the ramp's vctrl one delay (below) before that crossing, the instant the comparator decided: the model adds the delay to its own crossing, so the delay is counted once |
| vwin.t_hi_rise_ps, t_hi_fall_ps, t_lo_rise_ps, t_lo_fall_ps | vwin_delay.sp | apart from the ramp, after it: four comparators, each set 40 mV beyond one crossing's vctrl, brought to 10 mV short of it and stepped (5 ps) to 10 mV past it; the delay from the step's middle to the output's vdd/2 crossing |
| flop.t_ps | flags.sp (deck flags) | the decision flop and its inverter (div8_ff and cells/inv.sp, as in the flags' blocks) clocked by the ideal 4.0 GHz ref, d toggling every second cycle 125 ps before the edge; clock -> output at vdd/2, the mean of rising and falling (t_rise_ps, t_fall_ps) |
| win.tau_w_lag_ps, tau_w_lead_ps | flags.sp | the detector with ideal clocks whose offset steps 2 ps a cycle from -40 to +40 ps, driving dotap_lockwin; the thresholds of lag_w and lead_w (half-way between the last 0 and the first 1), as offsets of the detector's inputs |
| line.hdet_inv_ps | line.sp | in the same runs: p4 falling -> p4b rising (measured and kept in the file; the pattern detector does not use p4b, so the model no longer reads it) |
| hdet.tap2_ps, tap3_ps, tap6_ps, tap7_ps, t_ck_ps | flags.sp | dotap_hdet with stand-ins of vcdl's detector dummies on ideal edges: each tap's edge swept -20 to +60 ps against p8's, the least offset from which the tap reads as the pattern's level (a single step each); t_ck_ps: p8's rise to the detector's output change |
| skew.c_lo_ps, c_hi_ps (theta_lo_ps, theta_hi_ps, h_ps, vctrl, code) | flags.sp (deck skew, after the corner's line deck) | dotap_skewhc (late) and dotap_skewov (over), each instanced from its port list in cells/dotap.sp (a0 .. a4 and c0 .. c4: cells 1 and 5's five band bits; a0 .. a2, c0 .. c2 on the line of three bits), on a set bias: cells/bias.sp on vctrl fixed at L_START's 4.0 GHz lock point on the corner's own line table (`skew.vctrl`), loaded as in the IP (the whole line's starving gates with its input low, the pump's reference mirror, {cnet} on vbn and vbp: without the line the decisions' switching kicked vbn by 7 to 13 mV and moved the 2.0 GHz threshold by 2 ps at tt, scratch runs /work/runs/B/skew_t2 against skew_t4), the band bits of L_START's cells 1 and 5 (sub-band 2 at L_START = 16); ideal clk and ret (15 ps edges), x = t(ret) - t(clk) stepped 1 ps a cycle over 31 cycles from 15 ps before the nominal -T/16 (late) and +3T/32 (over); theta_lo_ps and theta_hi_ps the least x from which late (over) reads 1, half-way between the last 0 and the first 1 (a single step required, so known to +-0.5 ps); h_ps a quarter of cells 1 and 5's delays at that vctrl on the line's table as the model reads it; c_lo = -theta_lo - h, c_hi = theta_hi - 1.5 h. `skew.checks`: the same deck at BAND_LONG's 2.0 GHz lock point (code 80, code 20 on the line of three bits; where its sub-bands are measured at the corner's temperature: benches model and the full scope), err_lo_ps and err_hi_ps the measured thresholds less the model's -(c_lo + H) and c_hi + 1.5 H there |
| path.t_mux_obuf_ps | path.sp | mux8 (select 0) -> obuf -> 20 fF with ideal taps; tap -> clk_out rising |
| div.t_ps | path.sp | div8 on an ideal 4.0 GHz clock; clk rising -> clk_lg rising |
| tree.t_ps | path.sp | the loop bench's tree fixture (benches/tree.sp, tps = 200) on that clk_out, driven as in the loop bench; clk_out -> the tree's out rising at vdd/2, the median of the last six edges: the model's tree where a run names none |

The pump, bias, detector, park, window, flags, path and divider are measured at the
corner's own temperature only; in the temperature ramp only the line follows the
temperature.

tests/cases/analog_tt.json is this file at tt (scope full: every band at 0, 25, 50 and
100 C), for the logic bench; its first field says how it was made and how to regenerate it.
Each file's `cpu` field gives each deck's CPU time (its ngspice process's rusage).

## Bench model (`python3 model/bench.py model`)

The parameters at the corner, then model.loop for: the ramp (0 -> 100 C over 1 ms at
4.0 GHz; ramp_err_ps, ramp_band_steps), started in the band that the ramp forces to step: the
limit asks for a ramp "that forces a band step", and from the controller's own start code
(L_START = 4 on the line of three bits) the 4.0 GHz lock point stayed inside the control
window over the whole ramp at tt and the fast corners (0 band steps: the line's delay at
the lock point follows the temperature little). model/bench.py's ramp_start_code() takes
the code nearest L_START, among the codes within RAMP_CODES of it (those measured at 0 and
100 C), whose
lock point, from the measured tables, lies inside the window at 0 C with 15 mV to spare and
beyond it by 15 mV at 100 C; the run writes it as L_START (register LSTART) and restarts the
controller after the release, so that the loop acquires and locks in that band before the
ramp (the log's "ramp start band code" line names the code and its lock points). Then the frequency steps 4.0 -> 2.0 and 2.0 -> 4.0 GHz at
input phases 0, 0.125, ..., 0.875 of the new period (lock_4to2_ns, lock_2to4_ns: the worst
time from the step until locked is set and |D - T| <= 15 ps at every edge from then on to
the end of the run, 1500 ns after the step; a run that never locks gives 2500), and a 40 ps
phase step after lock at 2.0 and 4.0 GHz for the bandwidths (below, "How a phase step's
response is measured"). The rows bandwidth_2g and bandwidth_4g judge bw_2g_mhz and
bw_4g_mhz: the -3 dB point of the loop's phase transfer, from the per-edge response to that
step. Beside them the bench prints, for each frequency, peaking_2g (the transfer's largest
magnitude, 1 for a loop that does not peak) and f_peak_2g_mhz (where it lies), h0_2g (the
transfer at f = 0, 1 for a loop that returns to its vctrl: a check of the window and
baseline), tau_env_2g_ns (the decay of the response's envelope) and bw_env_2g_mhz =
1 / (2 pi tau_env), the first-order figure that the rows judged before (a loop that rings
has its -3 dB point well away from it), settle_2g_ns and kick_2g_ps (the response's
settling time and peak), and likewise for 4g. Beside them also g_2g, g_4g and bw_g_2g_mhz,
bw_g_4g_mhz: g = I |K| / CF at the model's lock point after the phase step (its band code
and vctrl; I the mean pump current there, K the slope of the line's table there) and
g f_in / (2 pi), the bandwidth of the equations without the bias's lag. Each run's log
names the state at the step (band code, sel, locked, vctrl). cpu_s is the CPU time of every
process that the command ran.

**The tracking row** (model.loop's scenario track, issue 13 part 3, the tap followed in lock):
4.0 GHz from the release (from reset and the park, as the other rows' runs; the loop locks in
about 20 ns, so the run's 2.1 us are nearly all in lock); at the first logic edge at which
`locked` reads 1 the tree's delay starts a ramp of +60 ps over 1 us, then -60 ps over the
next 1 us (two ramps of add_tree_ramp), and the run goes on 100 ns after them. The bench
prints track_skew_ps (the largest |skew| of the return edge over every input edge from 100 ns
after the first `locked` to the end, the skew folded to the nearest input edge: t(return) -
t(its input edge) less the nearest whole number of periods), track_steps (sel changes after
the first `locked`: the tracking's tap steps, as track_up for +1 and track_down for -1),
track_min_pulse_ps (the least high or low pulse of the model's clk_out after the first
`locked`), track_unlocked_cycles, track_first_locked_ns and track_cpu_s. The model's clk_out
for the pulses is mux8's output with the select retimed (above, "clk_out's pulses"): tap k
rises at its p_k and falls half a period later plus the falling edge's excess delay through
the input stage and cells 0..k-1 (line.t_in_fall_ps and cell_fall_ps less the rising delays,
read at the edge's bias); the output path adds the same t_mux_obuf_ps to both edges (its
falling delay is not measured apart), so the widths are the mux's. Beside the least pulse
model.loop's result has track_min_high_ps and track_min_low_ps; track_cut_beyond_step_ps,
the largest, over the pulses after the first `locked`, of a pulse's shortening (the width of
the tap in the tree's own pulse of that level at the pulse's start, less the pulse's width)
less the tap step of the switch nearest it (the later tap's rise less the earlier's at that
input edge): the issue's "no pulse of clk_out shortened by more than one tap's step" holds
where it is at most 0; track_up_margin_ps, the least time from a +1 switch to the old tap's
next rise (a switch after that rise cuts a pulse); track_d_sw_ps, the corner's d_sw. Before
the retiming the model switched the select at clk_lg's edge, at once, and its short pulses
were the model's (docs/failures/model_clk_out_select_at_clk_lg.md).

The track scenario with the retimed select (model.loop, the parameter files of the
fresh-clone run of f0d3f7d, build/signoff/dotap/spec/model/<corner>/params.json of
/work/main, with d_sw of the buffered mux above; runs /work/runs/coord/s6/track/<corner>, the
tracking itself unchanged from that run's: track_skew_ps 24.17, 24.09, 24.26, 22.09 and
23.20 ps, 4, 2, 4, 2 and 4 steps):

| corner | track_min_pulse_ps | high, low (least) ps | the least pulse, at the switch nearest it | tap step there ps | track_cut_beyond_step_ps | track_up_margin_ps |
|---|---|---|---|---|---|---|
| tt | 101.97 | 120.21, 101.97 | low, step 6 -> 5 | 26.74 | 0.000 | 48.56 |
| ss_hot | 106.32 | 106.32, 107.45 | high, step 2 -> 1 | 37.48 | -15.165 | 21.07 |
| ss_cold | 103.60 | 110.81, 103.60 | low, step 3 -> 2 | 36.17 | -10.154 | 24.87 |
| ff_hot | 100.46 | 121.25, 100.46 | low, step 0 -> 7 | 26.99 | -0.222 | 55.75 |
| ff_cold | 91.96 | 122.21, 91.96 | low, step 1 -> 0 | 35.82 | 0.000 | 50.08 |

No runt at any corner; every pulse is shortened by at most the tap step of its switch. The
least pulse is under T/2 - T/8 = 93.75 ps at ff_cold: there the -1 step 1 -> 0 is over cell
0, in band 1 at band code 4, a 35.8 ps step (the taps' departure from T/8, issue 14's); the
taps' own high pulse is 120 to 122 ps at tt, ff_hot and ff_cold (the line's falling edge is
faster than its rising one). With the mux before the buffers (d_sw 66.55 to 91.88 ps; runs
/work/runs/H/track_<corner>) the least pulses were 101.97 (tt), 85.66 (ss_hot), 90.83
(ss_cold), 100.46 (ff_hot) and 91.96 ps (ff_cold), and a +1 switch came 0.41 ps before the
old tap's next rise at ss_hot; with the buffered mux that margin is 21.07 ps there.
Measured at tt before the retiming (bench model, run /work/runs/B/gen_tt/bench, the
controller of w-C's 48a3087 with the tap tracking and the tap search on two agreeing
samples): skew.c_lo_ps 0.88 and c_hi_ps 0.06 (theta_lo -16.5 ps and theta_hi +23.5 ps at
band code 4's 4.0 GHz lock, H 15.62 ps); at code 20's 2.0 GHz lock (H 31.25 ps) the model's
thresholds lie -0.38 ps (late) and +0.56 ps (over) from the measured -32.5 and +47.5 ps;
track_skew_ps 24.17, track_steps 4 (two -1 as the tree's delay rises, two +1 as it falls
back), the first `locked` 25.1 ns after the release, no unlocked cycle after it. The other
rows there: ramp_err_ps 5.87, ramp_band_steps 1, bw_2g_mhz 169.1, bw_4g_mhz 160.9 as in the
README's tt figures; lock_4to2_ns 191.1 and lock_2to4_ns 53.3 (the README's 179.1 and 49.3
with the controller before: the tap search on two agreeing samples takes its edges);
cpu_s 839.9.
At ff_cold (run /work/runs/B/gen_ff_cold/bench, the same controller): c_lo_ps -0.12, c_hi_ps
-0.94 (theta_lo -15.5, theta_hi +22.5 ps at code 4's 4.0 GHz lock; at code 20's 2.0 GHz lock
the model's thresholds lie -0.38 and +1.56 ps from the measured -31.5 and +47.5 ps);
track_skew_ps 23.20, track_steps 4 (two -1, two +1), first `locked` 17.1 ns after the
release. The other rows there: ramp_err_ps 3.88, ramp_band_steps 1, bw_2g_mhz 242.2,
bw_4g_mhz 235.6 as in the README's ff_cold figures; lock_4to2_ns 122.6 and lock_2to4_ns 49.2
(README 98.6 and 47.2); cpu_s 638.5.

**On the line of five bits a cell** (issue 14, part 2: the cells of c6ad751, the controller of
w-C1 with L_START 16, BAND_FAST 48, BAND_LONG 80, PROBE 144, ACQ_STEP 32; bench model at tt,
run /work/runs/s7/C2/model_tt2, commit c248e7d): every row as before but the bandwidths
(pending before): ramp_err_ps 1.61 from start code 48 (lock at 0.4719 V at 0 C, 0.6193 V at
100 C; window 0.2765 to 0.4908 V) with 13 drift steps (ramp_band_steps; it ends at code 35),
lock_4to2_ns 207.1 (code 144 at the end of every phase), lock_2to4_ns 49.3 (code 16),
bw_2g_mhz 168.0 and bw_4g_mhz 158.1 (before 169.1 and 160.9), track_skew_ps 24.22 with 4
steps, track_min_pulse_ps 91.88 (before 101.97), track_cut_beyond_step_ps 0.000,
track_up_margin_ps 38.48; skew.c_lo_ps 0.88 and c_hi_ps 0.06 at L_START's 4.0 GHz lock
(0.3691 V, H 15.63 ps), the check at BAND_LONG's 2.0 GHz lock -0.38 (late) and +1.56 ps
(over). The bench's CPU: 959.2 s (615.5 s on the line of three bits, fresh-clone run of
654b73f), of which the decks 825.9 s and the line decks 593.0 s (254.1 s before): 38
sweeps of a sub-band in place of 22 of a band (0 C 11 + 2, 25 C 8 + 6, 100 C 9 + 2), each
some 15.6 CPU s in place of 11.6 (the cells' four varactors and two resistors more a cell).
Bench agreement at tt on the same line (run /work/runs/s7/C2/agree_tt): settle_err_pct 4.43
(settle_tran_ns 4.093, settle_model_ns 3.912; 6.78 on the line of three bits), both sides in
code 16 and locked at the step, sel 6 (transistors) and 7 (model), vctrl 4.75 mV apart;
the bench 756.8 CPU s (692.8 before), its decks 167.5 (three sub-bands at 25 C) and the
transistor deck 588.1.
Bench model at ff_cold (run /work/runs/s7/C2/model_ff_cold, DOTAP_JOBS=1): every row as
before but the bandwidths: ramp_err_ps 1.85 from start code 80 (lock at 0.4862 V at 0 C,
0.5969 V at 100 C) with 10 drift steps, lock_4to2_ns 134.6, lock_2to4_ns 49.2, bw_2g_mhz
242.9 and bw_4g_mhz 238.4, track_skew_ps 24.25, track_min_pulse_ps 94.45 (91.96 before),
track_up_margin_ps 52.57; skew.c_lo_ps -0.12, c_hi_ps 0.06 (checks at code 80, 2.0 GHz:
-1.38 and +1.56 ps); 789.1 CPU s (526.1 before), the decks 658.4, the line decks 417.2 (17
sub-bands at 0 C, 11 at 100 C).
Bench model at ss_hot (run /work/runs/s7/C2/model_ss_hot): every row as before but the
bandwidths: ramp_err_ps 1.53 from start code 16 (L_START: lock at 0.4231 V at 0 C, 0.4843 V
at 100 C) with 3 drift steps, lock_4to2_ns 243.1, lock_2to4_ns 49.3, bw_2g_mhz 100.5 and
bw_4g_mhz 59.0 (101.0 and 66.8 before), track_skew_ps 23.36, track_min_pulse_ps 101.79,
track_cut_beyond_step_ps -7.751, track_up_margin_ps 22.54; 780.0 CPU s (541.5 before).

## How a phase step's response is measured (model/response.py)

One set of functions, with no fit, for every response that the benches compare or judge:
the transistors' and the model's in bench agreement, the model's in the bandwidths.

- **Data.** One value an input edge: e_n = D_n - T, the line's delay from p0 to p8 of the
  edge that entered at input edge n, less the period. The transistors' edges are followed
  through the taps of the deck's waveform (benches/loop_post.py's edge following) and
  labelled by their clk_in edge (at vdd/2); the model's are its per-edge record (every
  input edge's time and D - T, model/tb_loop.py's trace). Both sides have every input edge.
- **Time reference, baseline, window.** The first shifted edge (the first input edge that
  the step moved) is u = 0, and each edge is labelled by its input edge's time from it. The
  baseline is the mean of e over the 16 edges (two logic cycles: the transistors' D - T
  carries a kick from the logic clock every eighth edge) before the first shifted edge; the
  response is x = e less the baseline over a window from the first shifted edge (13 ns in
  bench agreement, 150 ns for the bandwidths). A window with a missing edge, or whose edges end
  before the window does, fails.
- **Settling time.** The time from the first shifted edge at which |x| comes into a band of
  30 % of a reference peak for good: the response's own peak (the largest |x| in the window)
  for the model bench's figures, and in bench agreement one reference for both sides, the
  transistors' peak (below, "Bench agreement": both sides then settle to the same error in
  ps); the last edge k
  in the window whose |x| exceeds the band, and the crossing of the band on the straight
  line through |x| at edges k and k + 1, so that the figure is not quantised to whole edges
  (a quarter of a nanosecond, about 6 % of a 4 ns settling); 0 when no edge leaves the band.
  At least 2 ns of edges must follow edge k in the window, or the settling is not observed
  and the bench fails. The band must be at least twice the response's floor (the largest |x|
  over the baseline's 16 edges, what the loop does without a step: the logic clock's kick
  and a slow wander), or the bench fails: a band near the floor would time the floor, not
  the step. The share is of the peak, not of the step: the peak is about g s, and g differs
  threefold between corners (the transistors' peaks for the 60 ps step: 5.83 ps at tt, 7.71
  at ff_hot, 3.16 at ss_cold), so a band fixed to the step measures a deep decay at one
  corner and none at another (5 % of the step is 95 % of the peak at ss_cold). 30 % is the
  least round share that clears twice the transistors' floor at every corner measured (the
  floor is at most 13 % of the peak, at tt: 0.77 of 5.83 ps); shares of the step (2 % and
  5 %) and of the peak (15 % to 37 %) are compared in "model_agreement, attempt 4". For the
  equations' loop, x_n = g s (1 - g)^n, k is the largest n with (1 - g)^n above the share
  c, and the settling time is (k + ((1 - g)^k - c) / (g (1 - g)^k)) T.
- **The loop's phase transfer.** The line's delay follows the input's period: for the
  equations' loop D_(n+1) = D_n - g (D_n - T_n), the closed loop from the input's period
  (the first difference of its phase) to D, H(z) = g z^-1 / (1 - (1 - g) z^-1), a low-pass
  of unit gain at f = 0. A phase step s is an impulse s in the input's period, so x / s is
  the loop's impulse response and H(f) = sum_k x_k / s exp(-j 2 pi f (k + 1) T). The -3 dB
  point is the least f up to f_in / 2 with |H(f)| <= 1 / sqrt(2) (a response whose |H| stays
  above fails); for the equations' loop it is f_in / (2 pi) arccos((1 + (1 - g)^2 - 2 g^2) /
  (2 (1 - g))), g f_in / (2 pi) for g << 1. The peaking is the largest |H| up to f_in / 2.
- **Envelope decay.** The time constant of a least-squares line through the logarithm of
  the response's upper envelope (the largest |x| from each edge to the window's end),
  between 80 % of the peak and the higher of 5 % of it and twice the response's floor:
  -T / ln(1 - g) for the equations' loop.

tests/unit/test_response.py (make unit, run by make test before the sign-off) checks each
on exact first- and second-order responses, the (1 - g)^n decay among them, against their
closed forms.

## Bench agreement (`python3 model/bench.py agreement`)

The parameters at the corner's temperature, then the corner's whole transistor deck
(benches/model/agree.sp: cells/dotap.sp, the controller in d_cosim, 4.0 GHz, the 200 ps tree
fixture; an ideal 200 ps delay in its place saved about 30 % of the deck's CPU but moved the
transistors' response, "model_agreement, attempt 4") started near lock (vctrl held at the
start code's lock point and the detector held in reset for 5 ns, docs/failures/model_agree_start.md),
and the model (phase_step) from reset and the park; each side takes the 60 ps phase step by
one rule, and the responses are measured from the first shifted edge on.

**The rule of the step** (the same on both sides; model/response.py's first_held decides it
on each side's record). At each falling edge of clk_lg (half a logic cycle after the
controller's outputs change) locked, the band word and sel are sampled; a sample is held
when locked is 1 and the band word and sel equal the previous sample's. The step is armed at
the first falling edge with 8 held samples in a row (HOLD_CYCLES; 8 = BLANK + DWELL, the
least spacing of two drift steps in rtl/dotap_ctrl.sv, so a state held that long has outlasted
a drift step already due), and taken at the first falling edge of the shifted source after
that: the input switches from source a to source b (b later by the step) while both are low,
and b's next rise is the first shifted edge. In the transistor deck a trigger in XSPICE digital
(a bench fixture: flops on the 27 output bits, their XOR with the previous sample, an 8-flop
shift register and an AND) arms `armed`, latches `sw` at b's falling edge and stops the run
13.6 ns after `sw` (`stop when`: the 13 ns window and its tail, a stop by count); the .tran's
stop time is only a cap (90 ns of arming), and a run that never arms fails on its measures.
model/bench.py checks the rule again on the deck's own record (locked, the band word and sel
at every falling edge of clk_lg in agree.dat): the trigger must arm at the edge that
first_held names, within 20 ps. The model (model/tb_loop.py, phase_step with hold_cycles)
applies first_held to its per-cycle record after each logic cycle and shifts its schedule
from the input edge after the next fall of the shifted source (its first shifted edge within
400 ns of its start, or the run fails). Both print the arming edge and the first shifted
edge (tran_arm_ns, tran_first_edge_ns, model_arm_after_release_ns, model_first_edge_ns), and
the first shifted edge's distance from the arming edge (tran_first_after_arm_ps,
model_first_after_arm_ps: equal but for the two dividers' delays).

Both sides are measured by one function (model/bench.py's response_figures, the measures
above) with the same time reference, baseline and window (13 ns), each side's edges read
from its own record (the transistors' through the taps of agree.dat, the model's from its
per-edge trace). **The settling band is one for both sides**: 30 % of the transistors' peak
(settle_band_ps), so that both settling times are to the same error in ps. settle_err_pct =
100 |settle_model_ns - settle_tran_ns| / settle_tran_ns, the row's figure. Beside it the
definition used before, each side's band 30 % of its own peak (settle_model_own_ns,
settle_band_model_own_ps, settle_err_own_pct: the transistors' figure is the same under
both). With bands of their own peaks, a model whose kick is too large gets a wider band and
so an earlier settling, which offsets the faster decay that comes with the larger kick
("model_agreement, attempt 3": the model's peak 16 to 28 % above the transistors' at the fast
corners); with one band the row sees both. Each side's band must be at least twice its own
floor. Beside these, for each side (tran, model): the peak and its time, the envelope's decay,
the -3 dB point, peaking and h0 of its transfer, the baseline and the floor;
tran_deck_cpu_s is the transistor deck's own CPU time (benches/cpu.sh, the rusage of its
ngspice process), tran_stop_ns where it stopped.

The state at the step, on both sides at the first shifted edge's input time: the band code
(and word), sel, locked, vctrl, vbn and vbp (start_code_tran, start_code_model and so on;
the transistors' from the deck's measures at that instant, the model's from its analog
part brought up to that instant, its bias's gates as voltages through the bias's dc curves);
start_dvctrl_mv is the model's vctrl less the transistors', start_sel_equal whether the two
taps agree. The rule makes the two moments of the same kind (both locked, band and tap
still for 8 cycles); the states themselves are recorded and compared, not forced. The bench
fails when the two band codes differ (lines of different gain would be compared), and when
either side's band is under twice its floor. Measured in the runs of "model_agreement,
attempt 5": the same band code on both sides at every corner (3 at ss_hot, where both
sides make the drift step 4 -> 3 about 8 ns after lock, before the step; 4 elsewhere), both
locked, vctrl -4.4 to +6.6 mV apart, sel equal at tt only; settle_err_pct 12.2 % at ss_hot,
0.5 to 1.4 % at tt, ss_cold, ff_hot and ff_cold (own-peak bands: 1.2 to 9.2 %). That held
with the controller of those runs (the tap search on one sample): with the tap search on two
agreeing samples (issue 13) the transistors lock earlier at ss_hot and stay in code 4 (vctrl
0.4577 V, inside vc_hi's hysteresis, vc_hi released before the drift step), while the
model's code-4 lock point, 0.4707 V, lies above vc_hi's rise threshold and it steps to code 3:
the bench stops there (docs/attempts: "model_agreement, attempt 6"; signoff/pending). The deck runs
50 to 59 ns (armed 36.5 to 45.5 ns after its start; it stopped at 34 ns with the fixed step),
1.48 to 1.74 times the simulated time; its CPU, the old and new decks started together at
ss_hot, 475.6 and 827.9 s (1.74 times).
