# model_agreement, attempt 5

**What was tried.** The measurement, not the model ("Room for the last benches", part 3: "the
same start"). Until attempt 4 the two sides took the 60 ps phase step at different kinds of
moment: the transistor deck started near lock in code 4, was released at 0.01 ns and took the
step at a fixed 20 ns, when at every corner it was not yet `locked` and its tap search was
still moving sel; the model started from reset and took it at a fixed 300 ns, long after its
lock. At ss_hot the model had by then made the drift step 4 -> 3 that the transistors make
about 8 ns after lock, and the bench stopped on the band codes (4 and 3; failure note "The
agreement bench's phase step: the two sides stepped at different kinds of moment"). Now
("The edge-by-edge model and its parameters", bench agreement):
- **one rule of the step on both sides**: at each falling edge of clk_lg, a sample of locked,
  the band word and sel; a sample is held when locked is 1 and the band word and sel equal the
  previous sample's; the step is armed at the first falling edge with 8 held samples in a row
  (8 = BLANK + DWELL, the least spacing of two drift steps in the controller) and taken at the
  next falling edge of the shifted source (the input switched from source a to source b while
  both are low; b's next rise is the first shifted edge). One function decides it on each
  side's record (model/response.py's first_held; unit-tested);
- in the transistor deck (benches/model/agree.sp) a trigger in XSPICE digital inside the bench
  (flops on the 27 output bits and their XOR with the previous sample, an 8-flop shift
  register, an AND, a latch clocked by source b's fall), and a stop by count: `done` is the
  switch delayed by 13.6 ns (the 13 ns window and its tail), `stop when v(done) > 0.5`; the
  .tran's stop time (103.85 ns) is only a cap, and a run that never arms fails on its
  measures. The bench checks the trigger against the rule on the deck's own record (locked,
  the band word and sel at every falling edge of clk_lg in agree.dat): it must arm at the
  edge that first_held names, within 20 ps;
- in the model (model/tb_loop.py, phase_step with hold_cycles = 8) first_held on the per-cycle
  record after each logic cycle, the schedule shifted from the input edge after the next
  fall of the shifted source;
- the first shifted edge read from each side's own record (the deck's clk_in crossing after
  the switch, checked to be one period and the step after the last unshifted edge; the
  model's schedule), the state at the step printed and compared on both sides (band code and
  word, sel, locked, vctrl, vbn, vbp); the bench still fails when the band codes differ;
- **the settling band from one shared reference**: 30 % of the transistors' peak on both
  sides (settle_band_ps), beside the definition before (each side 30 % of its own peak:
  settle_model_own_ns, settle_err_own_pct), both measured on the same runs (below).
The deck is as short as the rule allows: started near lock as before (vctrl held at the
start code's lock point for 5 ns), it arms 8 logic cycles after its last change of state and
stops 13.6 ns after the switch. The 200 ps tree fixture stays.

**Figures** (runs below; tran / model settling in ns, the row's settle_err_pct with the shared
band, and beside it the own-peak figure):

| Corner | settle tran / model (shared band) | settle_err_pct | model, own peak | settle_err_own_pct | band (ps) tran / model own |
|---|---|---|---|---|---|
| ss_hot | 5.922 / 6.645 | 12.21 % | 6.467 | 9.21 % | 0.810 / 0.892 |
| tt | 3.823 / 3.876 | 1.40 % | 3.778 | 1.16 % | 1.719 / 1.977 |
| ss_cold | 5.197 / 5.171 | 0.50 % | 5.028 | 3.25 % | 1.165 / 1.307 |
| ff_hot | 5.880 / 5.918 | 0.66 % | 5.552 | 5.57 % | 2.198 / 2.620 |
| ff_cold | 5.282 / 5.255 | 0.51 % | 4.971 | 5.89 % | 2.564 / 3.089 |

Met at every corner measured (the limit 20 %). The ss_hot figures come from the run
new_ss_hot's saved records (agree.log's measures, agree.dat, phase_step.json and .npz)
through this change's model/bench.py agreement_figures (/work/runs/agree/post.py): that run's
bench stopped after both simulations on a keyword that response_figures did not yet take
(fixed in 8ca7dd4); the run new2_ss_hot of 8ca7dd4 printed the same figures to the last digit
(settle_err_pct 12.2073 %, own peak 9.21338 %).

**The state at the step** (transistors / model):

| Corner | code | sel | locked | vctrl (V) | dvctrl (mV) | vbn (V) | vbp (V) | armed (ns) | first shifted edge after the arming edge (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 3 / 3 | 2 / 5 | 1 / 1 | 0.43441 / 0.44105 | +6.64 | 0.32696 / 0.32884 | 0.28122 / 0.27793 | 45.54 / 48.13 after release | 283.6 / 292.8 |
| tt | 4 / 4 | 6 / 6 | 1 / 1 | 0.35769 / 0.35761 | -0.08 | 0.30879 / 0.30937 | 0.34440 / 0.34272 | 39.54 / 40.13 after release | 289.6 / 296.2 |
| ss_cold | 4 / 4 | 2 / 5 | 1 / 1 | 0.41217 / 0.41523 | +3.06 | 0.32801 / 0.32918 | 0.28860 / 0.28640 | 37.54 / 40.13 after release | 285.3 / 293.0 |
| ff_hot | 4 / 4 | 0 / 7 | 1 / 1 | 0.31352 / 0.30908 | -4.44 | 0.29212 / 0.29190 | 0.39944 / 0.39833 | 37.53 / 40.13 after release | 293.2 / 298.6 |
| ff_cold | 4 / 4 | 1 / 7 | 1 / 1 | 0.31584 / 0.31205 | -3.79 | 0.29710 / 0.29662 | 0.39175 / 0.39125 | 36.53 / 40.13 after release | 294.0 / 298.7 |

The transistors' "armed" is from the deck's start (released at 0.01 ns), the model's from its
release (4 to 6 ns after its start). The first shifted edge lies 5 to 9 ps later after the
arming edge in the model than in the transistors: the two dividers' delays (clk_in -> clk_lg)
differ by that much. At ss_hot both sides now make the drift step before the step: the
transistors locked at 21.5 ns (the sample at the falling edge), stepped 4 -> 3 at 29.5 ns
(8 ns after lock) and armed 8 cycles later at 45.5 ns; the model locked 23.1 ns after its
release, stepped 4 -> 3 8 ns after its lock and armed at cycle 25. The codes agree at every
corner measured; sel agrees at tt only (the two tap searches run in opposite directions from
sel 0: the transistors' 0 -> 1 -> 2 ..., the model's 0 -> 7 -> 6 ..., at ss_hot; the tap choice
is not this row's, and D - T sees sel only through the mux's load on the chosen tap).

**The band.** Both definitions on the same runs (the table above). The own-peak band makes the
model's band wider wherever its peak is larger than the transistors' (tt 6.59 against 5.73 ps,
ss_cold 4.36 against 3.88, ss_hot 2.98 against 2.70, ff_hot 8.73 against 7.33, ff_cold 10.30
against 8.55), so the model is timed to a larger error
than the transistors: the larger kick, which itself comes with a faster early decay, buys an
earlier settling, and the two errors offset each other or add, by corner (own-peak figures at
tt, ss_cold, ss_hot, ff_hot, ff_cold 1.16 %, 3.25 %, 9.21 %, 5.57 %, 5.89 % against the shared
band's 1.40 %, 0.50 %, 12.21 %, 0.66 %, 0.51 %). Taken: **the shared
band** (30 % of the transistors' peak on both sides), for its reason, not its figures: one band
in ps times both responses to the same error, the model against the transistors, as the row
asks ("the model's settling time within 20 % of the transistors'"). The transistors' floor
check is unchanged (their band is the same under both definitions; at most 0.384 ps of floor
against 1.72 ps of band, at tt); the model's floor is at most 0.05 ps.

**CPU, old deck against new, side by side** (started together at ss_hot on this machine,
shared with the other helpers, DOTAP_JOBS=1 each): the transistor deck's own CPU (benches/cpu.sh,
the rusage of its ngspice process) 475.6 s on b3bf83a (run old_ss_hot, the deck of
attempt 4, stepped at 20 ns, stopped at 34 ns) against 827.9 s with the rule (run new_ss_hot,
armed at 45.5 ns, stopped at 59.3 ns): 1.74 times, as its simulated time (1.74 times). The
bench's cpu_s (rusage of all its children): 853.9 s old (old_ss_hot: it stopped on the band
codes, 4 and 3, after both runs). A second pair started together (old2_ss_hot, new2_ss_hot of
8ca7dd4): the deck 568.2 s old against 1033.3 s new (1.82 times), the bench 1027.4 s against
1521.4 s (1.48 times); the two pairs' old decks spread by 1.19 times with the machine's load. The other corners' decks with the rule: tt 1239.0 s
(stopped at 53.3 ns; the bench 1595.3 s), ss_cold 1075.0 s (51.3 ns; 1457.1 s), ff_hot 1287.9 s (51.3 ns; 1778.7 s), ff_cold 1370.0 s (50.3 ns;
1865.7 s) (runs
new_tt, new_ss_cold, new_ff_hot, new_ff_cold, two at a time). The cost is the rule's: the
transistors lock about 20.5 to 22.5 ns after their release at every corner, the tap search
and (at ss_hot) the drift step take their cycles after it, and 8 held cycles are 16 ns. The
agreement bench's `minutes = 80` in signoff/dotap.toml is over twice its longest measured CPU
time here (1865.7 s at ff_cold: 62 minutes twice over), though its comment still
names the old step at 20 ns and stop at 34 ns.

**Runs** (worktree w-agree, DOTAP_JOBS=1, `signoff sim signoff/dotap.toml agreement --corner C
-j 1 --out /work/runs/agree/NAME`, each from a copy of the committed tree in the run folder):
- old_ss_hot: b3bf83a (src_old): fails (band codes 4 / 3), cpu_s 853.9, deck 475.6.
- new_ss_hot: f694981 (src_new1): both runs done, the bench stopped on response_figures's
  keyword; figures from its records through 8ca7dd4's functions; deck 827.9.
- new_tt, new_ss_cold, new_ff_hot, new_ff_cold: 8ca7dd4 (src_new3).
- new2_ss_hot and old2_ss_hot: 8ca7dd4 and b3bf83a at ss_hot again, started together (below).

**Where it stands.** Met at every corner with the rule and the shared band: the worst
12.21 % at ss_hot (the limit 20 %), the others 0.5 to 1.4 %. The two sides now step at the
same kind of moment (locked, band and tap still for 8 cycles) and in the same band code at
every corner; vctrl at the step lies -4.4 to +6.6 mV apart (the model's lock point against
the transistors'), and sel differs at every corner but tt (the two tap searches run in
opposite directions; not this row's). What the comparison still shows, for a later change:
the model's response peaks 10 to 20 % above the transistors' (ss_hot 2.98 against 2.70 ps,
ff_cold 10.30 against 8.55), as in attempts 3 and 4; at ss_cold the transistors' envelope
decays faster (1.43 against 2.31 ns) while both settle within 0.5 %; and at ss_hot the
transistors' response does not return the step within the 13 ns window (h0 0.69, no -3 dB
point; the model's h0 0.94), so its settling there is the early decay's. At ss_hot the bench
printed its figure itself in new2_ss_hot (12.21 %, as from new_ss_hot's records). signoff/pending's model_agreement line (not
this change's file) still gives the ss_hot miss.
