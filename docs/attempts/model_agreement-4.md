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
- one fit-free settling time: the crossing into a band of 30 % of the response's own peak
  after the last edge outside it, interpolated between that edge and the next; the band
  must be at least twice the response's floor (the largest |x| over the baseline's edges)
  or the bench fails;
- the state at the step on both sides at the first shifted edge (band code, sel, locked,
  vctrl, vbn, vbp), printed; the bench fails when the band codes differ;
- the lever of issue 12, part 1, for this bench (only what a phase step at 4.0 GHz uses),
  measured and not taken: the 200 ps tree fixture (twenty inverter stages) replaced by an
  ideal 200 ps delay from clk_out to fb_in (a lossless line), the model's own tree. Its
  saving is not established: the bench's CPU at tt fell from 1240.0 to 921.8 s and the deck's
  at ss_hot from 710.6 to 482.5 s (benches/cpu.sh, runs agree_ss_hot_fixture and
  agree_ss_hot), but the same ideal-tree deck at tt took 598.5 s in one run (agree_tt) and
  846.5 s in another (agree_tt_final): on this machine, shared by five helpers, one deck's CPU
  time spread by 40 %. And it moved the transistors' response: at ss_hot their peak for
  the 60 ps step fell from 2.64 to 1.65 ps and D - T drifted by 4.5 ps over the 12 ns before the step (the fixture
  deck: 2.64 ps, floor 0.21 ps), at tt their settling time went from 4.027 to 4.109 ns. The
  tree sets only the tap search's late flag, so the tap search's moves during the window (the
  transistors are not yet locked at the step, and sel moves after lock) reach D - T, through
  the mux's selects or load; not measured further. The committed deck keeps the fixture.
  The run ends 13.4 ns after the first shifted edge (was 34 ns, now 33.97 ns: the 13 ns
  window needs it).

**The band.** Three definitions were measured on the same saved runs (settle_tran_ns /
settle_model_ns / settle_err_pct, the functions of c692cd2 with the band changed):

| Band | tt | ff_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 2 % of the step (1.2 ps) | 4.375 / 6.527 / 49.2 % | 8.424 / 6.414 / 23.9 % | 4.706 / 5.112 / 8.6 % | 6.376 / 8.043 / 26.1 % |
| 5 % of the step (3 ps) | 3.539 / 3.448 / 2.6 % | 5.671 / 5.323 / 6.1 % | 1.845 / 3.621 / 96.3 % | 5.382 / 5.056 / 6.1 % |
| 20 % of each peak | 4.393 / 4.114 / 6.3 % | 6.444 / 6.113 / 5.1 % | 5.484 / 5.445 / 0.7 % | 6.155 / 5.376 / 12.7 % |
| 25 % of each peak | 4.243 / 3.980 / 6.2 % | 6.258 / 5.872 / 6.2 % | 5.300 / 5.212 / 1.7 % | 5.888 / 5.187 / 11.9 % |
| **30 % of each peak (taken)** | 4.109 / 3.854 / 6.2 % | 6.105 / 5.590 / 8.4 % | 5.094 / 4.996 / 1.9 % | 5.646 / 4.979 / 11.8 % |

A band fixed to the step fails two ways: at 2 % it lies on the first undershoot of the
responses at tt (the model's -1.22 ps, the transistors' -0.90 ps) and the figure jumps by a
whole lobe for 0.02 ps; at 5 % it lies at 95 % of the transistors' 3.16 ps peak at ss_cold,
where the loop gain is low, so no decay is measured at all. The responses' peaks are about
g s, and g differs threefold between corners (the transistors' peaks 5.83 ps at tt, 7.71 at
ff_hot, 3.16 at ss_cold). A share of each side's own peak measures the same depth of decay
at every corner. The transistors' floor is at most 13 % of their peak (tt: 0.77 of 5.83 ps;
ff_hot 0.95 of 7.71; ss_cold 0.37 of 3.16), so the band must be at least 26 % of the peak to
clear twice the floor: 30 % is the least round share that does at every corner measured (20
and 25 % fail the floor check at tt). The 5 % row was the bench of cf444ef (the runs
agree_ff_hot, agree_ss_hot, agree_ss_cold and agree_ff_cold printed it).

**Figures, the old and the new metric side by side** (tran / model / settle_err_pct; old:
67fbd39's fitted settling(); new: the per-edge measure of c692cd2, from the runs' saved
series where the bench printed another version's figure):

| Corner, run | New metric | Old metric, same run | Attempt 3 (fixture deck) |
|---|---|---|---|
| tt, old_agree_tt (fixture deck, 67fbd39) | 4.027 / 3.854 / 4.3 % | 7.951 / 7.370 / 7.30 % (the bench's) | 7.95 / 7.37 / 7.3 % |
| tt, agree_tt (ideal tree) | 4.109 / 3.854 / 6.2 % | 7.509 / 7.370 / 1.85 % | |
| ff_hot, agree_ff_hot | 6.105 / 5.590 / 8.4 % | 10.863 / 9.201 / 15.3 % | 10.69 / 9.20 / 13.9 % |
| ss_cold, agree_ss_cold | 5.094 / 4.996 / 1.9 % | 6.378 / 6.589 / 3.3 % | 7.01 / 6.59 / 6.0 % |
| ff_cold, agree_ff_cold | 5.646 / 4.979 / 11.8 % | 9.557 / 9.020 / 5.6 % | 9.09 / 9.02 / 0.8 % |
| ss_hot, agree_ss_hot | fails: band codes 4 / 3 | 3.799 / 6.652 / 75.1 % | 7.13 / 6.65 / 6.7 % |

Both sides' model runs on one corner use one parameter file (the old and the new tt runs'
files are equal). The old-metric figures on the new runs and the new-metric figures on the
old run come from a private script of the run folder (cross.py) that calls 67fbd39's and
this change's model/bench.py functions on the saved agree.dat and model traces. The ideal
tree moves the transistors' new figure at tt by 0.08 ns (2 %) and their fitted one by 0.44 ns.

Beside it at tt (agree_tt): peaks 5.83 ps at 2.0 ns (transistors) and 6.39 ps at 1.75 ns
(model); the -3 dB point of the per-edge transfer 147.1 and 158.4 MHz, peaking 1.26 and
1.22, h0 1.26 and 1.04 (the transistors' h0 and peaking at f = 0 carry their wander after
the step: x returns to +0.6 to +0.9 ps after 9 ns). ff_hot: peaks 7.71 / 8.98 ps at 2.0 /
1.5 ns, -3 dB 198.7 / 209.2 MHz, peaking 1.53 / 1.62. ss_cold: peaks 3.16 / 4.39 ps (the
model's 39 % larger); the transistors' response has not returned the step in the window (h0
0.68), so it has no -3 dB point; the model's 106.7 MHz. ff_cold: peaks 8.34 / 10.63 ps at
1.5 / 1.25 ns (the model's 28 % larger), h0 0.55 / 1.05 (the transistors' again without a
-3 dB point), the model's 241.5 MHz.

State at the step (transistors / model): tt band code 4 / 4, vctrl 0.35877 / 0.36206 V
(+3.29 mV), vbn 0.30894 / 0.31059 V, vbp 0.34417 / 0.34098 V, sel 4 / 6, locked 0 / 1;
ff_hot code 4 / 4, vctrl 0.31284 / 0.31461 V (+1.77 mV), sel 5 / 7, locked 0 / 1; ss_cold
code 4 / 4, vctrl 0.41332 / 0.41912 V (+5.80 mV), sel 4 / 5, locked 0 / 1; ss_hot code 4 / 3
(vctrl 0.46188 / 0.44525 V); ff_cold code 4 / 4, vctrl 0.31640 / 0.31734 V (+0.94 mV), sel
5 / 7, locked 0 / 1. The transistors' lock detector sets locked at 22.59 ns at
every corner, 2.0 ns after the step, while the model steps 300 ns after its release, locked,
its tap search done. D - T does not pass through sel or locked except through the mux's load
on the selected tap; not measured here.

ss_hot on the fixture deck (agree_ss_hot_fixture, the committed deck): the bench fails
likewise (band codes 4 / 3; vctrl 0.45988 / 0.44525 V, sel 3 / 5, locked 0 / 1); the
transistors' response peaks at 2.64 ps (the model's 2.85 ps), floor 0.21 ps, baseline 2.01
ps; with 30 % bands its settling would be measurable; the old fit on it reads 7.13 ns
(attempt 3: 7.13). cpu_s 1250.6, the deck's own 710.6.

ss_hot on the ideal-tree deck: the bench fails, as it should: the model's own start-up ends in band code 3, the
transistors' deck is started and stays in code 4, so the two responses come from lines of
different gains. The transistors were also still drifting at the step (D - T rising from
-1.8 ps at 8 ns to +2.5 ps at 20 ns, vctrl from 0.4834 V at the start to 0.4606 V at 17 ns),
and their response to the 60 ps step peaks at only 1.65 ps (the model's 2.85 ps), so its
band would lie under twice its floor (0.40 ps) as well. The old bench read 6.7 % there
(attempt 3) without comparing the band codes.

**CPU at tt.** The bench's cpu_s (rusage of its children): 1240.0 s on 67fbd39 (fixture
tree), 921.8 s and 1324.4 s in two runs of the ideal-tree deck (agree_tt, agree_tt_final;
the decks' own 598.5 and 846.5 s, benches/cpu.sh; the old deck printed only ngspice's
elapsed time, 836 s). The committed deck (the fixture, the state measures, a stop at
33.97 ns for 34 ns) simulates what 67fbd39's did: its CPU is 67fbd39's. The machine was shared by five helpers: the model
bench, unchanged in its simulations, took 1084.5 s on 67fbd39 and 886.0 s with this change
(the same figures to the last digit but the bandwidths), so CPU times here spread by about
20 %.

**Runs** (worktree w-mmetric, DOTAP_JOBS=1, `signoff sim signoff/dotap.toml BENCH --corner C
-j 1 --out /work/runs/mmetric/NAME`, each from a copy of the tree in the run folder):
- old_agree_tt: agreement at tt on 67fbd39: settle_err_pct 7.30 %, cpu_s 1240.0.
- old_model_tt: model at tt on 67fbd39: bw_2g_mhz 44.94, bw_4g_mhz 60.44, cpu_s 1084.5.
- agree_tt: agreement at tt on the working tree just before 0549236 (12-edge baseline, 2 %
  band, no interpolation, the ideal tree): the
  bench failed ("the edges end 12.750 ns after the step, the window is 13.000 ns": the
  window's last edge lay 4e-8 ps beyond it); cpu_s 921.8. Its saved series give the figures
  above with the functions of cf444ef, which keep that edge.
- model_tt: model at tt on the same working tree (a copy): bw_2g_mhz 169.47, bw_4g_mhz 151.62 (below), cpu_s 886.0.
- agree_tt_final: agreement at tt on the ideal-tree deck with the final measures (6685441):
  the bench printed 4.1094 / 3.8544 ns, settle_err_pct 6.2031 %, as computed above from
  agree_tt's series (the same deck, the same figures); cpu_s 1324.4, the deck's own 846.5
  (agree_tt's: 921.8 and 598.5 for the same deck).
- agree_ss_hot_fixture: agreement at ss_hot on the fixture deck with the measures of
  cf444ef: fails (band codes 4 / 3), cpu_s 1250.6, the deck's own 710.6.
- agree_ff_hot, agree_ss_hot, agree_ss_cold, agree_ff_cold: agreement on cf444ef (the 5 %
  band; the ideal tree): 6.13 %, fails (band codes), 96.26 %, 6.05 %; cpu_s 1148.1, 879.6,
  1253.1, 1487.7 (the decks' own 777.9, 482.5, 686.7, 972.3); attempt 3's runs of the
  fixture deck, on another day: 1277.8, 1087.1, 1189.7, 1477.1. The figures above are these
  runs' saved series through the functions of the final change.

**Bandwidth (the model bench, tt).** The rows now judge the -3 dB point of the loop's phase
transfer from the per-edge response to the 40 ps step: 169.5 MHz at 2.0 GHz (peaking 1.38 at
103 MHz) and 151.6 MHz at 4.0 GHz (peaking 1.16 at 81 MHz), both missed (37.5 to 62.5 and 75
to 125 MHz); the envelope's decays, 3.74 and 1.17 ns, give the first-order figures 42.5 and
135.7 MHz with the functions of that run (the envelope down to 0.8 ps); with those of the
final change (down to 5 % of the peak, the slower tail included) 3.42 and 3.15 ns, 46.5 and
50.5 MHz (the same run's traces); the fit of 67fbd39 gave 44.9 and 60.4 MHz (met at 2.0 GHz,
missed at 4.0 GHz).
The loop rings (the bias's two poles in the loop), so its -3 dB point lies well above its
envelope's figure; g f_in / (2 pi) at the lock points, 109.0 and 90.1 MHz, is the equations'
figure without the bias's lag.

**Where it stands.** Met at tt (6.2 %; 4.3 % on the fixture deck), ff_hot (8.4 %), ss_cold
(1.9 %) and ff_cold (11.8 %) with the new metric, the last three measured on the ideal-tree
deck only (the committed deck has the fixture: to be rerun); fails at ss_hot, where the two sides' band codes differ at the step (a
start-state mismatch that the old bench did not see; the model would have to start in the
transistors' code, or the deck in the model's). At the fast corners the model's response
peaks 16 to 28 % above the transistors' and decays sooner (attempt 3 saw the same in the
first kick); at every corner the transistors are not yet locked at the step. The rows
bandwidth_2g and bandwidth_4g are missed at tt with the -3 dB point (169.5 and 151.6 MHz).
