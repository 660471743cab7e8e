# model_agreement, attempt 4

**What was tried.** The measurement, not the model ("Room for the last benches", part 3:
the model measured as the transistors are). Until attempt 3 the two sides of the agreement
were measured differently: the transistors' D - T at every input edge, labelled at its p8
time, over 14 ns with a 3 ns baseline; the model's once a logic cycle, labelled at clk_lg,
over 40 ns with a 40 ns baseline; and the settling time came from a least-squares fit of a
damped ring or two decays (model/bench.py's settling(), ill-posed when the ring's frequency
nears zero). Now ("The edge-by-edge model and its parameters", how a phase step's response
is measured):
- both sides per edge: the transistors' edges followed through the taps and labelled by
  their clk_in edge, the model's from a per-edge record that model/tb_loop.py now writes into
  its trace (every input edge's time and D - T); the same time reference (the first shifted
  edge), baseline (the mean of the 16 edges before it), window (13 ns) and measure
  (model/bench.py's response_figures, model/response.py);
- one fit-free settling time: the crossing into a band of 5 % of the step (3 ps) after the
  last edge outside it, interpolated between that edge and the next; the band must be at
  least twice the response's floor (the largest |x| over the baseline's edges) or the bench
  fails;
- the state at the step on both sides at the first shifted edge (band code, sel, locked,
  vctrl, vbn, vbp), printed; the bench fails when the band codes differ;
- the lever of issue 12, part 1, for this bench (only what a phase step at 4.0 GHz uses): the
  200 ps tree fixture (twenty inverter stages) replaced in benches/model/agree.sp by an ideal
  200 ps delay from clk_out to fb_in, which is the model's tree (tree_ps); the step's response
  does not pass through the tree, which only sets the tap search's late flag. The run ends
  13.4 ns after the first shifted edge (was 34 ns, now 33.97 ns: the 13 ns window needs it).

**Why 5 % and not 2 %.** At 2 % (1.2 ps) the same data gave settle_tran_ns 4.375 and
settle_model_ns 6.527 at tt, 49.2 %: the band lay on the first undershoot of the
responses (the model's -1.22 ps, the transistors' -0.90 ps), and the model's figure jumps
by a whole lobe (2.1 ns) for 0.02 ps. The transistors' floor before the step is 0.77 ps at
tt (the logic clock's kick every eighth edge and a slow wander), so a 1.2 ps band is only
1.6 floors. At 2.5, 3, 4, 5 and 6 % the same run gives 4.8, 4.5, 3.7, 2.6 and 0.4 %. 5 % is
the usual share of a settling time that clears the floor by more than three times.

**Figures at tt, the old and the new metric side by side** (settle_tran_ns / settle_model_ns
/ settle_err_pct; the same model on both rows: the two runs' parameter files are equal):

| Deck | Old metric (fit, settling()) | New metric (per edge, 5 % band) |
|---|---|---|
| fixture tree, to 34 ns (old run) | 7.951 / 7.370 / 7.30 % | 3.411 / 3.448 / 1.07 % |
| ideal tree, to 33.97 ns (new run) | 7.509 / 7.370 / 1.85 % | 3.539 / 3.448 / 2.58 % |

The fixture's row in the old metric is the bench's own output on 67fbd39; the other three
are the two runs' saved series (agree.dat and the model's trace) through the old and the new
functions (a private script of the run folder, cross.py, calling model/bench.py's
functions of 67fbd39 and of this change). The ideal tree moves the transistors' new figure
by 0.13 ns (3.8 %) and their fitted one by 0.44 ns.

Beside it at tt (new deck): peak 5.83 ps at 2.0 ns (transistors), 6.39 ps at 1.75 ns
(model); envelope decay 1.46 and 1.58 ns; the -3 dB point of the per-edge transfer 147.1 and
158.4 MHz, peaking 1.26 and 1.22, h0 1.26 and 1.04 (the transistors' h0 and peaking at
f = 0 carry their wander after the step: x returns to +0.6 to +0.9 ps after 9 ns).

State at the step at tt (new deck): band code 4 on both sides (band word 000249); vctrl
0.35877 V (transistors) and 0.36206 V (model), start_dvctrl_mv +3.29 (the model's lock point
3.3 mV above the transistors'); vbn 0.30894 / 0.31059 V, vbp 0.34417 / 0.34098 V; sel 4 /
6; locked 0 / 1: the transistors' lock detector sets locked at 22.59 ns, 2.0 ns after the
step (in both decks), while the model steps 300 ns after its release, locked, its tap
search done. D - T does not pass through sel or locked except through the mux's load on
the selected tap; not measured here.

**CPU at tt.** The bench's cpu_s (rusage of its children): 1240.0 s on 67fbd39 (fixture
tree), 921.8 s with this change (the ideal tree; the run stopped on the window error below,
after the deck and the model had run), 318 s (26 %) less; the deck's own CPU time with the
ideal tree 598.5 s (benches/cpu.sh; the old deck printed only ngspice's elapsed time, 836 s,
on a machine loaded by other runs). The machine was shared by five helpers: the model
bench, unchanged in its simulations, took 1084.5 s on 67fbd39 and 886.0 s with this change
(the same figures to the last digit but the bandwidths), so CPU times here spread by about
20 %.

**Runs** (worktree w-mmetric, DOTAP_JOBS=1, `signoff sim signoff/dotap.toml BENCH --corner C
-j 1 --out /work/runs/mmetric/NAME`, each from a copy of the tree in the run folder):
- old_agree_tt: agreement at tt on 67fbd39: settle_err_pct 7.30 %, cpu_s 1240.0.
- old_model_tt: model at tt on 67fbd39: bw_2g_mhz 44.94, bw_4g_mhz 60.44, cpu_s 1084.5.
- agree_tt: agreement at tt on 0549236 (12-edge baseline, 2 % band, no interpolation): the
  bench failed ("the edges end 12.750 ns after the step, the window is 13.000 ns": the
  window's last edge lay 4e-8 ps beyond it); cpu_s 921.8. Its saved series give the figures
  above with the functions of cf444ef, which keep that edge.
- model_tt: model at tt on 0549236: bw_2g_mhz 169.47, bw_4g_mhz 151.62 (below), cpu_s 886.0.

**Bandwidth (the model bench, tt).** The rows now judge the -3 dB point of the loop's phase
transfer from the per-edge response to the 40 ps step: 169.5 MHz at 2.0 GHz (peaking 1.38 at
103 MHz) and 151.6 MHz at 4.0 GHz (peaking 1.16 at 81 MHz), both missed (37.5 to 62.5 and 75
to 125 MHz); the envelope's decays, 3.74 and 1.17 ns, give the first-order figures 42.5 and
135.7 MHz, and the fit of 67fbd39 gave 44.9 and 60.4 MHz (met at 2.0 GHz, missed at 4.0 GHz).
The loop rings (the bias's two poles in the loop), so its -3 dB point lies well above its
envelope's figure; g f_in / (2 pi) at the lock points, 109.0 and 90.1 MHz, is the equations'
figure without the bias's lag.

**Other corners** (the whole bench on cf444ef, `--out /work/runs/mmetric/agree_C`; old metric
on the same runs' series through 67fbd39's settling(), and attempt 3's bench figure on the
fixture deck):

| Corner | New metric: tran / model / % | Old metric, same runs | Attempt 3 (fixture deck) | cpu_s (deck's own) |
|---|---|---|---|---|
| tt (agree_tt, functions of cf444ef) | 3.539 / 3.448 / 2.58 % | 7.509 / 7.370 / 1.85 % | 7.95 / 7.37 / 7.3 % | 921.8 (598.5) |
| ff_hot | 5.671 / 5.323 / 6.13 % (met) | 10.863 / 9.201 / 15.3 % | 10.69 / 9.20 / 13.9 % | 1148.1 (777.9) |
| ss_hot | fails: band codes 4 / 3 | 3.799 / 6.652 / 75.1 % | 7.13 / 6.65 / 6.7 % | 879.6 (482.5) |

ff_hot: state at the step band code 4 / 4, vctrl 0.31284 / 0.31461 V (+1.77 mV), vbn
0.29225 / 0.29350 V, vbp 0.39953 / 0.39607 V, sel 5 / 7, locked 0 / 1 (the transistors'
locked rises at 22.59 ns); peaks 7.71 / 8.98 ps at 2.0 / 1.5 ns, -3 dB points 198.7 / 209.2
MHz, peaking 1.53 / 1.62, floor 0.95 ps (the band 3.2 floors).

ss_hot: the bench fails, as it should: the model's own start-up ends in band code 3 (vctrl
0.44525 V), the transistors' deck is started and stays in code 4 (0.46188 V at the step),
so the two responses come from lines of different gains. The transistors were still
drifting at the step (D - T rising from -1.8 ps at 8 ns to +2.5 ps at 20 ns, vctrl from
0.4834 V at the start to 0.4606 V at 17 ns), and their response to the 60 ps step peaks at
only 1.65 ps (the model's 2.85 ps), under the 3 ps band: at this corner a 60 ps step barely
rises above the transistors' drift. The old metric on the same data reads 75 %, attempt 3's
bench 6.7 % on the fixture deck, with the band codes never compared.

**Where it stands.** Met at tt (2.6 %) and ff_hot (6.1 %) with the new metric; fails at
ss_hot, where the two sides' band codes differ at the step (a start-state mismatch that the
old bench did not see); ff_cold and ss_cold below.
