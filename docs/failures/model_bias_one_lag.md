# The model's bias as one lag from a large step: its ring decayed too fast

**What failed.** Row model_agreement at ff_hot: settle_err_pct 24.6 % (at most 20), the
model's ring after the 60 ps phase step decaying with tau 2.79 ns against the transistors'
4.72 ns (settle_model_ns 8.06, settle_tran_ns 10.69; `signoff sim signoff/dotap.toml
agreement --corner ff_hot` on 3946c87, cpu_s 1314). At tt the model settled 13.6 % early
(tau 2.50 against 3.37 ns).

**Cause.** The model's line followed vctrl through one first-order lag, the mean of the t63
of vbn and vbp after a step of vctrl from 0.45 to 0.60 vdd. Three things were wrong with
that number for the loop's ring about its lock point:
- the step was large and above the lock point (0.43 vdd at ff_hot): the bias's poles scale
  with its current, and a step of 0.02 vdd about the lock point reads t63 of 0.89 ns for
  vbp and 1.57 ns for vbn at ff_hot, against 0.72 and 1.21 ns for the large step;
- vbn is not a pole of its own: NB3 mirrors vbp's current into NB4, so vbn follows vbp
  (its step response starts flat, as two poles in cascade do), a second pole of 0.61 ns
  after vbp's 0.89 ns at ff_hot;
- the line's delay does not follow one mean of the two: a rising edge through a cell is
  pulled down through the vbn-starved first stage (0.41 to 0.42 of the cell's delay at
  ff_hot, measured) and up through the vbp-starved second stage.
The loop's ring decays at about half the bias's lag rate, so a lag too short by a third
gave a decay too short by about as much.

**Fix.** The bias as its two measured poles in cascade, each read at its own level from a
table over vctrl (benches/model/blocks.sp: small steps at 0.35 to 0.75 vdd), and each
cell's delay split into its two stages, each read at the vctrl that its lagged gate
corresponds to (benches/model/line.sp measures the first stage's share); the pump's
currents are read at vbp's lagged level (its reference mirror is on vbp). With the slower,
truer bias the loop's other delay showed at ff_cold (41 %, the model now decaying too
slowly): the line was read at each edge's entry, half a period before the edge passes the
middle cell. The cells are now read at the middle of the edge's trip. The figures:
"model_agreement, attempt 2" and "attempt 3".
