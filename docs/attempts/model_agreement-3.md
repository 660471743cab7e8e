# model_agreement, attempt 3

**What was tried.** Attempt 2 (the bias's two measured poles, each cell's two stages on
their own gates, the pump on vbp's lagged level) and the cells read at the middle of each
edge's trip through the line instead of at its entry ("The edge-by-edge model and its
parameters", the model in words: line). An edge takes about a period to pass the eight
cells, and the pump's charge of the pair that the edge's own p0 closes comes about 50 ps
after p0: reading the whole line at the entry gave the loop half a period of delay that
the transistors do not have, and at the fast corners, where the loop gain is highest, that
delay set the ring's damping. The model now brings the detector's events and the bias up
to p0 + D/2 (D the last edge's) before it reads the cells; no number was changed or added.

**Figures** (the whole bench at each corner, `signoff sim signoff/dotap.toml agreement`;
settle_err_pct; settle_tran_ns, settle_model_ns; the fits' decays; cpu_s): ff_hot 13.9 %
(10.69, 9.20; 4.72 and 3.32 ns; 1277.8), tt 7.3 % (7.95, 7.37; 3.37 and 2.73 ns; 1194.0),
ss_hot 6.7 % (7.13, 6.65; 2.95 and 2.61 ns; 1087.1), ss_cold 6.0 % (7.01, 6.59; 2.52 and
2.51 ns; 1189.7), ff_cold 0.8 % (9.09, 9.02; 3.35 and 3.09 ns; 1477.1): met at every
corner. The model side alone against the saved transistor runs (below) gave the same to the
last digit at ff_hot, tt and ff_cold, and 6.5 and 6.3 % at ss_hot and ss_cold, whose
transistor runs started 1.1 mV (ss_hot) and well under 1 mV apart from this change's (the
start's vctrl is interpolated from the line table, whose transient steps follow the points
before them, and the table now has more points).
Attempt 2: 13.9, 8.7, 2.1, 2.8 and 41.2 %; attempt 1: 24.6, 13.6, 8.6, 6.2 and 9.5 %.
The model bench at tt on the same model (its model side, on the parameters of the run
below): ramp_err_ps 5.87, ramp_band_steps 1, lock_4to2_ns 215.1, lock_2to4_ns 49.4,
bw_2g_mhz 44.9, bw_4g_mhz 60.4 (the fresh-clone run of 0206571: 5.87, 1, 215.1, 55.4,
41.5, 65.8).

**Runs** (working tree on top of 3946c87; only the model block's files changed: a copy of
3946c87 with them, run from the run folder; fb7c995, committed meanwhile, changes none of
them).
- The model side at every corner: model/bench.py's own model_run (the real controller through
  cocotb, phase_step) and settling() on the parameters that model/measure.py --scope
  agreement measured at the corner (through the corner's header and netlist, by hand, into
  /work/runs/model3/m_CORNER), against the saved transistor series of one run of the
  agreement deck a corner: ff_hot and tt from the bench on 3946c87 itself (`signoff sim
  signoff/dotap.toml agreement --corner C -j 1 --out /work/runs/model3/base_C`, cpu_s 1314
  and 1120.5), ss_hot, ss_cold and ff_cold from the fresh-clone run of 0206571 (the same
  deck). A private script of the run folder; at ff_hot it gave attempt 2's bench figure to
  the last digit.
- The whole bench at every corner: `signoff sim signoff/dotap.toml agreement --corner C -j 1
  --out /work/runs/model3/final3_C` (DOTAP_JOBS=1), cpu_s as above.
- The model bench at tt: `signoff sim signoff/dotap.toml model --corner tt -j 1 --out
  /work/runs/model3/model_tt` (DOTAP_JOBS=1; attempt 2's model, cpu_s 1119.2, its
  params.json is tests/cases/analog_tt.json), then its model side again on attempt 3's
  model (model/bench.py's model_figures on that params.json, cpu_s 331.5).
- The logic bench on the regenerated tests/cases/analog_tt.json: `python3 tests/logic/run.py
  --jobs 1 --no-mutants` on 3946c87's RTL: 128 cases, 2 failures (start_4g_s1.45 and
  start_4g_scan_edge, the two of signoff/pending), cpu_s 41.5; on fb7c995's RTL (the park
  scan's first probe standing three cycles, committed meanwhile): 128 cases, 1 failure
  (start_4g_s1.45), cpu_s 48.5. The deliberate test bugs were not run.

**Where it stands.** Met at every corner, the worst 13.9 % at ff_hot (the limit 20 %). What the
comparison still shows, for a later change: the model's first kick of vctrl after the step
is 6 to 12 % larger than the transistors' (ff_hot 20.1 against 18.0 mV for the 60 ps step:
the detector and pump deck at the lock point gives 1.84 fC for a 60 ps error where the dc
currents give 1.91 fC, while the transistors' per-cycle change of vctrl for small errors
is 3.5 % above the dc currents' at ff_hot), so the model's ring starts larger (peak 8.8 against 6.6 ps at ff_hot)
and decays faster (3.32 against 4.72 ns), the two nearly cancelling in the settling time;
the edge that carries the step comes out 2.6 ps slower in the transistors, and the next
1.3 ps, before the bias has moved (not in the model; its cause is not measured: the cells'
longer low phase before that edge, or the pump's kick on vbp through its mirror); and the running line's
gain, read from the transistors' own waveform, lies 3 to 8 % below the single-edge table's
at the fast corners. At the slow corners, where the decay is barely a ring, the fitted ring
frequencies differ more (ss_hot 46.5 against 33.3 MHz, ss_cold 74.5 against 46.4 MHz)
while the decays agree within 12 %. The bench and its definitions are as the specification gives them (a
60 ps step after lock at 4.0 GHz, the corner's whole transistor deck, 1 ps).
