# model_agreement, attempt 6

**The miss.** In the fresh-clone run whose reports stand in /work/main/build/signoff/dotap/spec
(the design of 500f4de and f0d3f7d) bench agreement stopped at ss_hot on "the two sides' band
codes at the step differ (transistors 4, model 3)": the transistors met the rule of the step
(8 held logic cycles after locked rose, "model_agreement, attempt 5") at 35.54 ns in code 4,
vctrl 0.4576 V; the model made the drift step 4 -> 3 before its 8 held cycles and armed at
58.40 ns in code 3, vctrl 0.4411 V. The other corners: tt 5.78 %, ss_cold 0.10 %, ff_hot
8.30 %, ff_cold 9.72 % (the limit 20 %).

**What was tried.** A rule of the step under which both sides step from the same band code,
applied alike to both sides by one function (model/response.py's first_held), without easing
the row or the check that the codes agree. Two candidates, each first read on the records,
then the first one run in the bench:
- **R1, nothing pending in drift tracking**: a sample is held only when, beside locked 1 and
  the band word and sel unchanged, the controller's synchronised vc_hi and vc_lo are both 0
  (the window flags as its first synchroniser flop takes them, at clk_lg's falling edge
  before the sample), so that neither side is within DWELL of a drift step at the step. In
  the deck: two more flops on vc_hi and vc_lo in the trigger, and vc_hi and vc_lo in the
  record for the rule's check; in the model, first_held given the same flags from its
  per-cycle record (the falling-edge flags of each cycle). The change was made in a copy of
  51ecbf7, /work/runs/I/src_r1 (model/response.py, model/bench.py, model/tb_loop.py's _arm
  and benches/model/agree.sp's wrdata line; the diff is /work/runs/I/r1.diff).
- **R2, a longer hold**: HOLD_CYCLES 10, 12 or 16 (more than BLANK + DWELL after the last
  move), read on the records only.

**What the records show first** (a diagnostic copy of the fresh-clone run's ss_hot deck, the
same deck with vc_hi, vc_lo and the controller's Schmitt-trigger inputs added to its record
and its cap at 40 ns: it armed at 35.5442 ns as that run did, the same trajectory; run
/work/runs/I/diag_ss_hot, the deck's CPU 295.3 s):
- The transistors' vc_hi stands from the start (vctrl held at 0.4776 V for 5 ns, above the
  comparator's rise threshold) and creeps off only after lock: at clk_lg's falling edges
  0.665 V up to 19.54 ns, 0.663 V at 21.54 ns (the first sample with locked 1), 0.596 V at
  23.54 ns (the controller still reads 1), 0.004 V at 25.54 ns. vctrl has stood at 0.4577 V
  (0.4573 to 0.4589 V within a cycle) since 17.5 ns: 1 to 2.5 mV above vc_hi's fall threshold
  at ss_hot (0.4564 V, the corner's parameters' vwin.v_hi_fall, which the model uses) and
  6 to 8 mV under its rise threshold (0.4652 V). The controller steps the band down 4 logic
  cycles after locked rose where vc_hi still stands then (the loop bench and the model
  alike, below); here the controller read it for the last time at 23.54 ns, one sample after
  the first locked one, so no drift step came, and from 25.54 ns on nothing is pending: code
  4 is the transistors' stationary state.
- The model (the fresh-clone run's phase_step record at ss_hot) settles in code 4 at
  0.4707 V from its cycle 6 on, 5.5 mV above the rise threshold: its vc_hi never falls there,
  and drift tracking steps to code 3 at cycle 20, 4 cycles after locked rose (cycle 16);
  vc_hi falls at cycle 23 (0.4424 V). Code 4 is not a stationary state of the model.
- The loop bench in the same fresh-clone run (ss_hot, 4.0 GHz, the whole IP from its own
  start) shows the same race between the comparator's release and the drift step: tree 100
  ps, vc_hi fell at 21.40 ns, locked at 22.53 ns, code 4 at the end (vctrl 0.4587 V); tree
  200 ps, locked at 22.53 ns, vc_hi fell at 25.31 ns, code 4 (0.4578 V); tree 300 ps, locked
  at 30.53 ns, code 3 at 38.53 ns, vc_hi fell at 40.08 ns (code 3, 0.4346 V); tree 400 ps,
  locked at 18.53 ns, code 3 at 26.53 ns, vc_hi fell at 28.50 ns (0.4364 V). At ss_hot the
  transistors' code after lock is history's: which comes first, vc_hi's slow release a few mV
  above its fall threshold or the drift step 4 cycles after lock. The drift step that the
  loop bench sees at ss_hot comes at trees 300 and 400 ps, not at 200 ps, the agreement
  deck's tree.

**The rules on the records** (first_held with and without the flags on the diagnostic
record of the transistors and on the fresh-clone run's model records; /work/runs/I/rules.py):

| Rule | transistors, ss_hot | model, ss_hot | model, other corners |
|---|---|---|---|
| R0, 8 held (the rule now) | sample 18, 35.54 ns, code 4 | cycle 28, code 3 | tt 22, ss_cold 24, ff_hot 20, ff_cold 20, code 4 |
| R1, 8 held, nothing pending | sample 21, 41.54 ns, code 4 | cycle 30, code 3 | as R0 (flags 0 over the held samples) |
| R2, 10 held | sample 20, 39.60 ns, code 4 | cycle 30, code 3 | each 2 cycles later, code 4 |
| R2, 12 / 16 held | code 4 (the state stands still from 25.54 ns) | cycles 32 / 36, code 3 | 4 / 8 cycles later, code 4 |

(The model's cycles past 28 are read on the record of its run with R0, which took the step at
cycle 28; the step moves neither locked, the band nor sel.)

Every rule that asks for a still state takes the transistors in code 4 and the model in code 3,
because those are the two sides' stationary states at ss_hot; a rule that armed the model
before its drift step (it comes 4 cycles after its lock) would take the step with that band
move pending inside the 13 ns window.

**Figures** (the whole bench, `signoff sim signoff/dotap.toml agreement --corner C -j 1`,
DOTAP_JOBS=1, from the copy /work/runs/I/src_r1 with R1):
- ss_hot, run /work/runs/I/r1_ss_hot: fails as the records said, "the two sides' band codes
  at the step differ (transistors 4, model 3)"; the transistors armed at 41.5442 ns (clk_lg
  falling edge 21; the deck's trigger and the rule on its record agree), vctrl 0.45759 V,
  sel 2; the model at 62.4008 ns (cycle 30, 58.132 ns after its release), vctrl 0.44107 V,
  sel 5; cpu_s 547.6, the deck's own 418.3 s (run to 55.32 ns, 6.0 ns further than R0's
  49.32 ns: +12 % of the deck's span). For the record only, not comparable: with one band of
  0.66 ps, 6.603 ns (transistors, code 4) against 7.117 ns (model, code 3).
- tt, run /work/runs/I/r1_tt: met, settle_err_pct 5.7774 % (settle_tran_ns 4.1547, settle_model_ns
  3.9147; the fresh-clone run's 5.77744 % to the digit): both sides armed where R0 armed them
  (the transistors at 41.5380 ns, clk_lg falling edge 21; the model at cycle 22, 42.128 ns
  after its release), code 4 and sel 6 on both; cpu_s 677.9, the deck's own 547.0 s (run to
  55.32 ns, as in the fresh-clone run).
- The diagnostic copy of the tt deck (run /work/runs/I/diag_tt, capped at 42 ns, the deck's CPU
  412.4 s): vc_hi and vc_lo 0 at every falling edge from 3.53 ns on, so R1 arms at sample 21
  (41.53 ns), where R0 armed in the fresh-clone run (41.538 ns).

**What R1 costs** (where it arms against R0): nothing at tt (measured on the record, above);
at ss_hot 3 logic cycles more of the deck (6.0 ns, run r1_ss_hot) and 2 of the model; at
ss_cold, ff_hot and ff_cold nothing on the model's side (its records), and on the transistors'
the flags were not recorded: their vctrl at the step (0.4114, 0.3128 and 0.3151 V) lies 45 mV
under vc_hi's fall threshold at ss_cold and 11 and 14 mV above vc_lo's release threshold at
ff_hot and ff_cold (cells/vwin.sp's measured thresholds), so none is expected, not measured.
R2 costs 2, 4 or 8 logic cycles (4, 8 or 16 ns) of both sides at every corner: 16 ns is 29
to 35 % of the decks' 46 to 55 ns.

**Where it stands.** Missed at ss_hot, and not by the rule: no rule of the step on the two
records gives one code there, since the model's stationary code at ss_hot (3) is not the
transistors' at the deck's tree (4). R1 is not kept (it gives ss_hot no figure); bench.py
and response.py stay as they were. The difference is the model's lock point in code 4:
- the two sides' D - T at lock in code 4 are +2.67 ps (transistors: the response's baseline)
  and +1.81 ps (model: its per-edge record from 14 to 41 ns), 0.86 ps apart (the detector's
  offset is calibrated at 0.55 vdd only, signoff/pending's model_offset; here vctrl is at
  0.69 vdd);
- the transistors' running line in code 4 is 2.38 ps faster than the model's line at the same
  vctrl (D = 252.67 ps at 0.4586 V, the cycle's mean, against 255.05 ps from model/core.py's
  line_delay on the corner's parameters; 3.24 ps at 0.468 V, 8 to 10 ns; each edge followed
  through the taps of the diagnostic record, /work/runs/I/linecmp.py), while the model's own
  line is its table (D = 251.81 ps at 0.4707 V, the table's 251.79 ps);
- at the line's gain between the two points, -293 to -251 ps/V, the 3.2 ps together are
  about 12 mV, as the two lock points (0.4707 V against 0.4586 V, the cycle's mean) are.
Even with that lock point right, the model's window comparator, an ideal hysteresis released
at 0.4564 V, would hold vc_hi at 0.4577 V, where the transistors' comparator let it go about
8 ns after vctrl came there, at 1 to 2.5 mV of overdrive: the model would still step and the
transistors at tree 200 ps would not. What could give one code, both outside the rule of the
step: (a) the step taken in a band whose lock point lies clear of the window's hysteresis on
both sides, code 3
at ss_hot (0.434 to 0.441 V, 15 mV or more under vc_hi's fall threshold), which needs both
sides to start in it: the model can write LSTART, the deck's controller has its register block
tied off in the co-simulation wrapper; (b) the model's lock point and window comparator at the
window's fast end.

**An experiment for (a), not a change** (run /work/runs/I/l3_ss_hot: the bench at ss_hot, R0,
from a copy of 51ecbf7, /work/runs/I/src_l3, whose controller's reset code L_START is 3 in
place of 4 on both sides, the deck started at code 3's lock point from the line table,
0.4433 V, the model from its park; the diff is /work/runs/I/l3.diff): met, settle_err_pct
12.10 % (settle_tran_ns 6.1406, settle_model_ns 6.8836; own-peak bands 6.70 %); both in code
3, locked, sel 2 against 5, vctrl 0.43233 V against 0.44106 V (+8.73 mV); the transistors
armed at 35.5435 ns (clk_lg falling edge 18), the model at cycle 24 (46.132 ns after its
release); baselines +2.14 ps and +0.85 ps; cpu_s 494.8, the deck's own 360.4 s (run to
49.32 ns). Attempt 5's bench at ss_hot, where both sides made the drift step 4 -> 3 with the
controller before the tap search on two agreeing samples, gave 12.21 %. Of the five corners
only ss_hot has its code-4 lock point inside a window flag's hysteresis (ff_hot's 0.3128 V
and ff_cold's 0.3151 V lie 11 and 14 mV above vc_lo's release threshold, tt's and
ss_cold's far inside the window), so a start code chosen by that test, like the ramp's
start code of bench model (model/bench.py's ramp_start_code), would be 3 at ss_hot and 4
elsewhere.
