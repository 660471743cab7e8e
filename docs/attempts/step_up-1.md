# step_up, attempt 1: the 2.0 to 4.0 GHz step on transistors at ff_cold, against the model

This is issue 13 part 6's transistor side: the whole IP locked at 2.0 GHz from reset, the
input stepped to 4.0 GHz, and about 40 ns after the step, at ff_cold, compared with the
model's step scenario over the same span. Rows step_up and step_down are judged by the model
(model.lock_2to4_ns, model.lock_4to2_ns, at most 1000 ns); this record asks whether the
model's first 40 ns after the step are what the transistors do. No design was changed.

**Outcome.** Both sides leave the 2.0 GHz lock in the same way and re-acquire in the same
way, and both drop `locked` within 16 to 18 ns of the step; they part in the 16 ns between:
the transistors settle into a quiet harmonic lock (the line at 2.0 periods of 4.0 GHz, its
old 500 ps) within about 4.5 ns and the harmonic rule drops `locked` at 15.76 ns, while
the model rings about that harmonic (the line between 1.62 and 2.54 periods, every half
swing out of the lock window, with no decay) and drops `locked` one logic cycle later, at
17.76 ns, by the out-of-window rule. After the loss both park in code 4, release and
settle to one period (|D - T| within 15 ps for good from 29.25 ns on transistors and
33.0 ns in the model); `locked` has not risen again on either side by 40 ns (the model's own
lock_after_step_ns for this step is 73.3 ns in the fresh-clone run of 7e95ae2). The
wandering state of the failure note "After a 2.0 to 4.0 GHz step, `locked` stayed high
while the line wandered" does not occur on either side at this phase. In the step down
(4.0 to 2.0 GHz, same deck) both sides run vctrl to the rail in code 4 and step to code 5;
they part on the line's slowest delay, about 15 ps (3 %) longer on transistors than in the
model's tables, so the transistors' error comes inside the window in code 5 and `locked`
stays high, while the model's stays outside and it restarts at 35 ns (section "The step
down").

## What was run

- **Deck** benches/blocks/step.sp: benches/loop.sp's netlist, controller (d_cosim, the
  RTL of main 3a81730, `make rtl`), 200 ps tree fixture (tree12), `.ic` start state, solver
  options and release of rst_n (8 input periods), copied line for line; the input is two
  ideal pulse sources with loop.sp's edges, 2.0 GHz until the last old rising edge (edge
  nstep = 120, at 60.0 ns) and 4.0 GHz from the first new edge, which comes
  min(T0, T1) + phase T1 = 250 + 0.5 x 250 = 375 ps after it (model/tb_loop.py's rule of
  the step); the switch lies where both sources are low, so the last old pulse is 250 ps high
  and the low before the first new edge 125 ps (the post measured clk_in's least pulse at
  125.0 ps). Phase 0.5 was taken because it needs no short pulse on clk_in (phase 0 would
  start the new edge on the old falling edge). The run stops by count at the first new edge
  + 40 ns (100.38 ns). Run up1 ran on the deck of commit 58096b4, before the switch
  instant was mended for the step down (below); for this step up both place the switch at
  the same instant (half-way between the end of the old falling edge and the first new edge).
- **Configuration** benches/blocks/step.toml (signoff/dotap.toml's library: inv and dffn
  are not in benches/blocks/blocks.toml's), with the post benches/blocks/step_post.py:
  `signoff sim benches/blocks/step.toml step --corner ff_cold -j 1 --out /work/runs/step/up1`.
  The post ran outside signoff on that folder (`SIGNOFF_VDD=0.735 python3
  benches/blocks/step_post.py FOLDER`; the run started before the post was in the
  configuration): /work/runs/step/up1_post.log.
- **Model** python3 scripts/plot_step.py (model.loop's build and run, the real controller
  through cocotb, scenario step, f0 = 2.0, f1 = 4.0, phase 0.5, on the parameters that
  bench model measured at ff_cold in the fresh-clone run of 7e95ae2, copied to
  /work/runs/step/params/ff_cold_7e95ae2.json; main 3a81730 differs from 7e95ae2 only in
  README.md and signoff/pending). The script wraps model/tb_loop.py's make_analog so that
  the step scenario keeps its per-edge record (nothing in model/ changed). The model's
  step comes as long after its own first rise of `locked` as the transistors' does (7.98 ns
  from the rise to the last old edge; the model locks at 58.68 ns from its start, so its
  step is at t_ns = 66.91 and its first new edge at 67.04 ns). Runs /work/runs/step/cmp_up1
  (log /work/runs/step/cmp_up1.log, series.npz) and, with the step at t_ns = 300.2 (the
  bench's settled lock), /work/runs/step/cmp_up1_t300.
- **One function, both sides**: benches/blocks/step_post.py's series() and step_figures()
  on the same kinds of data: per input edge, the edge's time and the line's delay p0 -> p8
  (the transistors: rising crossings at vdd/2, each edge followed tap by tap as in
  benches/loop_post.py; the model: its per-edge delay); per logic cycle at clk_lg's rise,
  vctrl, the band code, sel, locked and lol, and the window flags at clk_lg's falling edge
  before it. Time is counted from the first new edge; the delay is in periods of the input
  (T0 = 500 ps before it, T1 = 250 ps from it).
- **CPU**: the transistor run 2248.5 CPU s (ngspice's rusage, benches/cpu.sh), 60 ns at
  2.0 GHz and 40 ns at 4.0 GHz (the loop bench's 80 ns at 2.0 GHz took 1343.1 s in run
  /work/runs/ctrl2/l2_ff_cold and 1239.2 s in the fresh-clone run of 7e95ae2; the machine
  was shared with other simulations); each model run about 4 s.
- **Plot** docs/plots/step_up_ff_cold.png (scripts/plot_step.py, run cmp_up1): the line's
  delay in periods, vctrl, the band code and locked against the time from the first new
  edge, both sides.

## Figures (run /work/runs/step/up1 against the model of run /work/runs/step/cmp_up1)

| | transistors | model |
|---|---|---|
| `locked` rose (from the start) | 52.03 ns | 58.68 ns |
| before the step: D / T0 (16 edges), vctrl, code, sel | 1.0021, 0.3217 V, 36, 4 | 1.0028, 0.3263 V, 36, 4 |
| 0 to 10 ns: D / T1 least, greatest, mean | 1.650, 2.305, 1.981 | 1.622, 2.526, 2.042 |
| 0 to 10 ns: vctrl least, greatest (per cycle) | 0.268, 0.318 V | 0.242, 0.438 V |
| 10 to 20 ns: D / T1 least, greatest, mean | 0.597, 2.031, 1.429 | 0.628, 2.537, 1.804 |
| 20 to 30 ns: D / T1 least, greatest, mean | 0.596, 1.228, 0.838 | 0.595, 1.236, 0.740 |
| 30 to 40 ns: D / T1 least, greatest, mean | 0.944, 1.029, 0.997 | 0.933, 1.177, 1.007 |
| 30 to 40 ns: vctrl least, greatest | 0.308, 0.320 V | 0.304, 0.341 V |
| `locked` falls; the band code 36 -> 4 (the restart's L_START) | 15.76 ns | 17.76 ns |
| the rule that dropped it | harmonic: 4 in-window samples with hdet = 0 (cycles at 7.76 to 13.76 ns) | out of window: 8 samples (1.76 to 15.76 ns, lag_w and lead_w in turn) |
| D at the park (code 4, vctrl at v_park 0.533 V) | 0.596 periods, 17.75 to 24.25 ns | 0.595 periods, 20.0 to 26.25 ns |
| the first overshoot after the release | 1.225 periods | 1.236 periods |
| \|D - T1\| <= 15 ps at every edge from | 29.25 ns | 33.0 ns |
| edges of 30 to 40 ns within 15 ps | 39 of 39 | 33 of 40 |
| at 40 ns: D / T1, vctrl, code, sel, locked | 1.009, 0.314 V, 4, 3, 0 | 1.000, 0.312 V, 4, 2, 0 |
| share of the 20 cycles with lag_w, lead_w, hdet, vc_hi, vc_lo | 0.15, 0.10, 0.50, 0.15, 0.20 | 0.55, 0.30, 0.45, 0.20, 0.25 |

The cycles after the step (D / T1 of the last edge before the cycle's rise; flags at the
falling edge before it):

| t (ns) | transistors: D, vctrl, code, sel, locked; flags set | model: D, vctrl, code, sel, locked; flags set |
|---|---|---|
| 1.76 | 1.79, 0.318, 36, 4, 1; lag_w | 1.68, 0.326, 36, 4, 1; lag_w |
| 3.76 | 2.23, 0.268, 36, 4, 1; lead_w, vc_lo | 2.51, 0.294, 36, 4, 1; lead_w |
| 5.76 | 2.04, 0.312, 36, 4, 1; lag_w, hdet, vc_lo | 1.63, 0.408, 36, 4, 1; lag_w, hdet, vc_lo |
| 7.76 | 1.97, 0.318, 36, 4, 1; none | 2.45, 0.242, 36, 4, 1; lead_w |
| 9.76 | 2.03, 0.306, 36, 4, 1; none | 1.81, 0.438, 36, 4, 1; lag_w, hdet, vc_lo |
| 11.76 | 1.99, 0.317, 36, 4, 1; none | 2.10, 0.241, 36, 4, 1; lead_w |
| 13.76 | 2.01, 0.309, 36, 4, 1; none | 2.16, 0.394, 36, 4, 1; lag_w, vc_lo |
| 15.76 | 1.93, 0.314, 4, 5, 0 | 1.74, 0.299, 36, 4, 1; lag_w |
| 17.76 | 0.62, 0.532, 4, 6, 0; hdet | 2.48, 0.316, 4, 5, 0; lead_w |

With the model's step at t_ns = 300.2 (run cmp_up1_t300) the model rings the same way (D
1.62 to 2.54 periods in 0 to 20 ns) and drops `locked` at 19.01 ns: the clk_lg phase at the
step differs, so the eighth out-of-window sample comes one cycle later.

## Where the two sides part, and why

- **They agree for the first 1.5 ns and after the loss.** The first dip (1.65 against 1.62
  periods at 1.0 to 1.25 ns: the first new edge comes 125 ps early and the line holds its
  500 ps) is the same on both sides. After the loss both park in code 4 at 0.533 V (0.596
  periods), release after the same park, overshoot to 1.23 periods and settle: code 4 at
  4.0 GHz is where bench agreement validates the model (codes 2 to 6), and it agrees here
  too, shifted by the one logic cycle of the later loss.
- **They part at the first overshoot (about 3.5 ns) in code 36 at the harmonic.** After the
  step the line's 500 ps is two periods of 4.0 GHz: the detector pairs each line edge with
  the input edge two periods later, the error there is near zero and the loop can sit still.
  The transistors overshoot to 2.30 periods and settle within about 4.5 ns (1.96 to 2.06
  periods from 4.5 to 15.25 ns, vctrl 0.306 to 0.318 V); the model overshoots to 2.52 and
  rings with a period of about 4.6 ns (peaks 2.522, 2.526, 2.536 at 3.5, 8.25, 12.75 ns;
  troughs 1.62), vctrl swinging 0.24 to 0.44 V, with no decay. The model's loop gain there is
  large: g = I |K| / CF = 0.58 an update at code 36 and 0.322 V (model/bench.py's loop_gain
  on this parameter file), against 0.27 at code 4 and 0.314 V, and at the harmonic the
  error that an update acts on is two input periods old, with the bias's two poles (about
  770 and 560 ps at 0.32 V, 3.1 and 2.2 periods of 4.0 GHz) behind it. No bench measures
  the model's loop in code 36 against the transistors (bench agreement covers codes 2 to 6
  at 4.0 GHz; the bandwidth rows' model runs show peaking up to 2.0 at ff_cold), and this
  run is the first comparison there: the model's loop in the 2.0 GHz bands rings where the
  transistors' does not. The model's detector pairs each line edge with the input edge two
  periods later throughout the ring (its pairing record, written by scripts/plot_step.py
  beside the trace, is 2 in every cycle from 1.76 to 25.76 ns and 1 from 27.76 ns, after
  the release), so the ring is the loop's own about the harmonic, not a change of pairing.
  Which of the model's parts makes the difference (the bias's poles read at small signal
  against a swing of 0.2 V, K at code 36, the pump's charge with the pairing two periods
  apart) is not measured here.
- **A diagnostic on the model's parameters (not a change of the model).** The same model
  step on copies of the parameter file with one part scaled (run /work/runs/step/diag:
  the pump's i_up_ua and i_dn_ua, or the bias's tau_p_ps and tau_n_ps, times a factor;
  figures by step_post.py's step_figures):

  | copy | D / T1 0 to 10 ns | D / T1 10 to 20 ns | `locked` falls |
  |---|---|---|---|
  | as measured | 1.622 to 2.526 | 0.628 to 2.537 | 17.76 ns |
  | pump x 0.7 (g 0.41) | 1.703 to 2.263 | 1.927 to 2.093 | 25.76 ns |
  | pump x 0.5 (g 0.29) | 1.766 to 2.136 | 1.992 to 2.035 | 19.76 ns |
  | bias poles x 0.5 | 1.545 to 2.526 | 1.815 to 2.183 | 31.76 ns |
  | bias poles x 0.25 | 1.486 to 2.471 | 1.981 to 2.044 | 21.76 ns |
  | transistors | 1.650 to 2.305 | 0.597 to 2.031 (1.96 to 2.06 before the loss) | 15.76 ns |

  With 0.7 of the pump's current the model's first overshoot (2.26 periods) is the
  transistors' (2.30) and its ring decays (1.97 to 2.06 periods edge by edge from 13.76
  ns to its loss), still slower than the transistors' 4.5 ns; faster poles alone damp the ring but keep the
  overshoot. So the model's loop in code 36 acts as if its gain were too high and its lag
  too long there; where in the model that comes from is the open question above.
- **So `locked` falls by different rules.** On transistors the quiet harmonic gives four
  in-window samples with hdet = 0 (the cycles at 7.76 to 13.76 ns: hdet reads two periods
  correctly at 2T) and the harmonic rule fires; in the model the ring puts lag_w and lead_w
  in every sample, which breaks the harmonic run but completes the out-of-window run (8
  samples) one cycle later. Neither side shows the wandering state of the failure note: at
  this phase the controller of main finds the loss either way, and the model's figure for
  the row (lock_2to4_ns 73.3 ns at phase 0.5, fresh-clone run of 7e95ae2) rests on a loss
  that comes one cycle late against the transistors' and by the other rule.

## The step down, 4.0 to 2.0 GHz, at ff_cold

- **Run**: the same deck with `--at f0_ghz=4.0 --at f1_ghz=2.0 --at nstep=103`
  (`signoff sim benches/blocks/step.toml step --corner ff_cold -j 1 ... --out
  /work/runs/step/down2`; post in the run's post.log): `locked` at 4.0 GHz rose at
  21.53 ns (19.52 ns after the release, code 4, sel 1), the last old edge at 25.76 ns, the
  first new edge 500 ps later (phase 0.5: 250 + 0.5 x 500 ps), 40 ns after it; 1334.4 CPU s.
  The model side: scripts/plot_step.py, run /work/runs/step/cmp_down2 (log
  /work/runs/step/cmp_down2.log; its plot step_down_ff_cold.png there, not committed); the
  model's step 4.23 ns after its own lock (23.40 ns), first new edge at 28.13 ns.
- **The first step-down run was not valid** (/work/runs/step/down1, 1540.4 CPU s): the
  deck then switched the input half-way to the first new edge, which at 4.0 -> 2.0 GHz lies
  after the old clock's next rising edge, so clk_in carried a 62.5 ps pulse at the step; the
  post's input check failed the run. The deck now switches before the old clock's next
  rising edge as well (down2: least pulse 125.0 ps).

| | transistors | model |
|---|---|---|
| before: D / T0, vctrl, code, sel | 1.0069, 0.3168 V, 4, 1 | 1.0054, 0.3120 V, 4, 1 |
| 0 to 10 ns: D / T1 least, greatest; vctrl least | 0.537, 0.951; 0.044 V | 0.513, 0.920; 0.027 V |
| 10 to 20 ns: D / T1 (code 4 at the slow end); vctrl | 0.951 (D - T1 = -24.4 ps); 0.032 to 0.036 V | 0.920 (-39.9 ps); 0.017 to 0.018 V |
| drift step 4 -> 5 | 23.01 ns | 27.01 ns |
| D - T1 in code 5 | -9.4 ps (inside the 15 ps) | -23.5 ps (outside) |
| `locked` | 1 to 40 ns (out of the window, lead_w, from 3.01 to 27.01 ns: 7 samples) | falls at 35.01 ns (8 out-of-window samples, 3.01 to 31.01 ns), back to code 4 and the park |
| at 40 ns: D / T1, vctrl, code, locked | 0.981, 0.046 V, 5, 1 (vc_lo set) | 0.298 (parked), 0.533 V, 4, 0 |

**Where they part.** Both run vctrl to the bottom rail within about 7 ns and sit at the
slowest delay of code 4, below one period of 2.0 GHz, with lead_w and vc_lo set; both step
the band up one code by drift tracking. They part on the line's slowest delay: 475.6 ps on
transistors against 460 ps in the model's tables (code 4 at vctrl 0 to 0.05 V: model/core.py's
line_delay on this parameter file gives 460.3 ps at 0 V and 459.1 ps at 0.045 V), and in
code 5 490.6 ps against 476.5 ps, about 15 ps (3 %) each. On transistors code 5 brings the
error inside the window (-9.4 ps) on the seventh out-of-window sample, so the out-of-window
run stops at 7 and `locked` stays high (the error is within the model rows' 15 ps from
22.5 ns on, but vctrl sits at the rail with vc_lo set, so the loop has no range left in
code 5); in the model code 5 still leaves -23.5 ps, the eighth sample completes the run and
the loop restarts (its own figure for the row at phase 0.5 is 98.90 ns, fresh-clone run of
7e95ae2). The model's vctrl also settles lower (0.018 against 0.032 V; not examined) and its first drift step comes one cycle later, since its vc_lo is first seen
one cycle later (7.01 against 3.01 ns). Both sides hold `locked` high with |D - T| beyond the
15 ps of the rows (231 ps at the first new edges, then 24.4 ps in code 4 on transistors;
244 and 39.9 ps in the model) for 22.5 ns on transistors and 35 ns in the model (LOSS_CNT
= 8 samples is 32 ns at 2.0 GHz): part 1 of the issue (loss by share) is about this.

## What is left

- The other phases (phase 0 needs a short pulse on clk_in; 0.125 and 0.25 were
  the phases of the failure note) and the other corners are not run; neither run goes on
  to the next lock (the step down's transistors would need the drift steps above code 5).
- For the model (not changed here; model/ is not this record's): a comparison of the loop
  in the 2.0 GHz bands (code 36) against the transistors, for example bench agreement's
  phase step at 2.0 GHz in the lock band, would say whether the ring is the model's or the
  harmonic's; until then the model's step rows at ff_cold rest on a loss rule that the
  transistors did not use.
- Past 40 ns: neither side has set `locked` again by 40 ns (both in the tap search, sel 2
  and 3); the transistors' lock time after the step is not measured.
