# model_agreement, attempt 2

**What was tried.** The bias as its two measured poles and the line's delay following each
starving gate ("The edge-by-edge model and its parameters", the model in words: line, bias):
- the poles measured about the loop's own operating point instead of after one large step:
  benches/model/blocks.sp steps vctrl by 0.02 vdd from the operating point at each level
  0.35 to 0.75 vdd (by 0.05), and model/measure.py takes vbp's t63 as its pole tau_p and,
  since vbn is mirrored from vbp's current (its response starts flat), the second pole
  tau_n that puts the two in cascade at vbn's t63. At ff_hot about the lock point (0.43
  vdd): vbp 0.89 ns, vbn 1.57 ns (t63), tau_n 0.61 ns; the large step of attempt 1 read 0.72
  and 1.21 ns;
- each cell's delay split into its vbn-starved first stage and its vbp-starved second stage,
  the first stage's share measured in the line deck (p3 rising -> x3.mid falling over p3 ->
  p4: 0.41 to 0.44 over the corners), each part read from the table at the vctrl that its
  lagged gate corresponds to;
- the pump's currents read at vbp's lagged level (its reference mirror is on vbp).
The line is still read at each edge's entry time. Together with the model's measured
constants of this change (the window comparators' four delays, the decision flop's delay,
the tables from 0 to vdd).

**Figures** (settle_err_pct; settle_tran_ns and settle_model_ns in brackets): ff_hot 13.9 %
(10.69, 12.17; decays 4.72 and 4.42 ns, rings 135.7 and 143.3 MHz), tt 8.7 % (7.95, 8.64),
ss_hot 2.1 % (7.12, 6.97), ss_cold 2.8 % (7.03, 7.23), ff_cold 41.2 % (9.09, 12.84; decays
3.35 and 4.46 ns): missed at ff_cold. Attempt 1 for comparison: ff_hot 24.6 %, tt 13.6 %,
ss_hot 8.6 %, ss_cold 6.2 %, ff_cold 9.5 %.

**Runs** (working tree on top of 3946c87; only the model block's files changed: a copy of
3946c87 with them, run from the run folder; fb7c995, committed meanwhile, changes none of
them).
- ff_hot, the whole bench: `signoff sim signoff/dotap.toml agreement --corner ff_hot -j 1
  --out /work/runs/model3/final_ff_hot` (DOTAP_JOBS=1), cpu_s 1357.7 (1314 on 3946c87 itself,
  `--out /work/runs/model3/base_ff_hot`, which gave attempt 1's 24.64 % again).
- tt: the same bench on 3946c87 (`--out /work/runs/model3/base_tt`, cpu_s 1120.5, 13.57 %)
  for the transistor run; the model side on this attempt's parameters (model/measure.py
  --scope agreement at tt, through the corner's header and netlist) against that run's saved
  transistor series, by model/bench.py's own model_run and settling() (a private script of
  the run folder). At ff_hot the same script gave the bench's figure to the last digit.
- ss_hot, ss_cold, ff_cold: the model side likewise, against the transistor series of the
  fresh-clone run of 0206571 (the same deck: the start's vctrl, vbn and vbp come from table
  points that this change keeps, and the controller's RTL is the same).

**Where it stands.** Met at four corners, missed at ff_cold, where the loop gain is highest
(the ring near 165 MHz) and the decay most sensitive to the loop's delays: the model now
decays more slowly than the transistors there. Read with the bias's measured poles, the
transistors' own vctrl waveform explains their D - T after the step better when each edge's
delay is taken at the middle of its trip through the line than at its entry (a least-squares
line of D - T on the lagged gates' vctrl: rms 0.41 against 0.50 ps at ff_hot, 0.40 against
0.56 ps at ff_cold, 0.35 against 0.41 ps at tt; a diagnosis only, no model number comes from
it): the model's line reads the bias about half a period too early, an extra delay in the
loop. The
next attempt reads the cells at the middle of each edge's trip.
