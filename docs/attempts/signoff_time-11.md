# signoff_time, attempt 11: the model bench's levers after attempt 8

Issue 12, part 1: the model bench measuring only what its rows use, the agreement bench
only what a phase step at 4.0 GHz uses. Attempt 8 left no saving (1.05 of the old CPU) and
named the next levers; each is measured here before it is taken.

## What was tried

Levers taken (model/measure.py, model/core.py):

1. **The model runs' own arithmetic, unchanged in value** (model/core.py). Each input edge
   looked up its grids by name and band (a dozen dictionary reads and calls an edge); now
   the grids of a band word are looked up once per band word and temperature
   (`_line_grids`), hdet's falling-edge tables and p4 -> p4b are summed into one grid per
   band word (one reading an edge in place of three to four), the line's, the bias's and
   the pump's grids are read inline with Grid's own arithmetic, the schedule's last
   segment and clk_in's level likewise with Schedule's, and the ramp's temperature is
   checked only once it can have moved the 0.02 C that rebuilds the grids. PCHIP is
   computed in numpy with scipy's arithmetic (its slopes, coefficients, intervals and
   evaluation order), so that a model run no longer imports scipy.
2. **The bias's poles at ten levels**, 0.1 to 0.9 vdd by 0.1 and 0.35 vdd (before: 14, with
   0.35 to 0.75 by 0.05). The four below 0.4 vdd keep their 12.2 ns runs: 86 ns of
   simulated time against 110.8. (Nine levels, without 0.35, were tried first: the ss_hot
   and ss_cold pairs below ran them.)
3. **The line table without its 0.1 vdd point** (16 points: 0, 0.2 to 0.8 by 0.05, 0.9 and
   1.0 vdd), at every temperature and for both benches (one table still).
4. **Bench agreement's line at the bands of codes 2 to 6 only** (bands 0 and 1: the codes
   within two of L_START = 4, where both sides start, settle and step; no park scan at
   4.0 GHz; the drift steps one code at a time). A model run that would read another band
   stops with TableRange and the bench fails.

Lever measured and not taken:

- **The falling edge apart** (hdet's tables at a few lock points, the rising edge alone
  elsewhere). One band's deck (band 3, tt, 25 C, 17 points; /work/runs/mcpu/exp) took
  19.64 CPU s and 3358 time points with both edges, 18.71 s and 3265 points with the
  rising edge alone (the pulse's falling edge after the stop, the run stopped on p8): the
  falling edge costs 3 to 5 % of the line's decks, since it travels half a line behind
  the rising edge and the run ends when p8 rises either way. A separate falling-edge deck
  at lock points would cost more than that (its own operating point and pulse a point).

## Why the moved figures are as right as the old

- Lever 1 moves no figure: at tt, with one parameter file, a 200 us ramp (802094 edges),
  a 2 -> 4 GHz step and a 2.0 GHz phase step gave traces equal to b3bf83a's to the last
  bit (every per-cycle series and the per-edge record; /work/runs/mcpu/prof, runs o*_ and
  n*_), and the logic bench's ramp cases drift_up_4g, drift_down_4g and drift_track_dis
  gave the same figures (/work/runs/mcpu/logic_old.log, logic_new.log). The numpy PCHIP
  equals scipy's on every table of tests/cases/analog_tt.json and of run base_tt's
  parameter file (330 tables, each on its 0.5 mV grid, at its points and at 777 more):
  largest difference 0.0 (/work/runs/mcpu/prof/pchip_check.py). hdet's summed grid is
  the parts' sum to the rounding of the last bit (a linear interpolation of a sum is the
  sum of the interpolations).
- Lever 2: PCHIP through the ten levels reads the levels left out of the old runs'
  14-level tables (base_tt, old_sshot, old_sscold: 0.45 to 0.75 vdd by 0.1) within 0.73 %
  (tau_n at 0.45 vdd, ss_hot; tau_p within 0.46 %), where every bandwidth run locks (0.51
  to 0.66 vdd at the three corners: the runs' "state at the step" lines). Nine levels,
  without 0.35 vdd, read it farther off where the poles bend (tau_n 0.66, 3.4 and 2.2 % at
  tt, ss_hot and ss_cold), so the tenth was kept. The figures that the levels move are the
  bandwidths' and their side figures, by at most 0.07 % (below).
- Lever 3: on tests/cases/analog_tt.json (17 points, 0, 25, 50 and 100 C, every band and
  every line table), PCHIP without the 0.1 vdd point reads it within 0.45 to 1.23 % of the
  delay over 0 to 0.2 vdd (the largest in cell_fall_ps at 100 C and cell_ps at 0 to 50 C),
  and the line's gain K over 0.3 to 0.85 vdd not at all (0.00 %: PCHIP's slopes are local).
  The rows' figures at tt, ss_hot and ss_cold that it could move (the 4 -> 2 GHz step,
  which passes below 0.2 vdd in band 0) are unchanged (below).
- Lever 4: each band's points depend on that band alone (attempt 8), so the bands 0 and 1
  that bench agreement measures are the same table as bench model's there.

## Figures

`DOTAP_JOBS=1 signoff sim signoff/dotap.toml model --corner C -j 1`, the bench's own
`cpu_s` (the command's children's rusage); the old bench from a clone of b3bf83a
(/work/runs/mcpu/base), on this machine, 2026-12-21, shared with other helpers' runs (load
about 8 on 8 cores for most of it). At ss_hot and ss_cold the old and new benches were
started together, one process each (two in all); at tt the first runs (base_tt, new_tt; the
new one of 5f7adeb, whose ramp started before the numpy PCHIP and the inline reads, which
move no figure) overlapped only in part; the side-by-side pair at tt is old_tt3 and
new_tt3 (5b46b60, the change as committed, ten bias levels). The ss_hot and ss_cold pairs
ran nine bias levels (9614245: without the 0.35 vdd level, which 5b46b60 restored after
them, and without the last inline pushes and flags of b09b7c5, which move no figure);
new10_sshot and new10_sscold are 5b46b60 there (below).

| figure | tt old (base_tt) | tt new (new_tt) | ss_hot old (old_sshot) | ss_hot new (new_sshot) | ss_cold old (old_sscold) | ss_cold new (new_sscold) |
|---|---|---|---|---|---|---|
| ramp_err_ps | 5.87101 | 5.87101 | 7.85155 | 7.85155 | 7.31974 | 7.31974 |
| ramp_band_steps | 1 | 1 | 2 | 2 | 2 | 2 |
| lock_4to2_ns | 219.085 | 219.085 | 219.088 | 219.088 | 223.088 | 223.088 |
| lock_2to4_ns | 49.4 | 49.4 | 43.341 | 43.341 | 45.278 | 45.278 |
| bw_2g_mhz | 170.812 | 170.777 | 92.4174 | 92.4261 | 122.048 | 122.032 |
| bw_4g_mhz | 160.903 | 160.899 | 66.8214 | 66.7761 | 103.478 | 103.486 |
| peaking_2g | 1.39682 | 1.39721 | 1.03825 | 1.03812 | 1.14121 | 1.14152 |
| peaking_4g | 1.22926 | 1.22929 | 0.974305 | 0.974303 | 1.02709 | 1.02696 |
| tau_env_2g_ns | 3.44978 | 3.45099 | 3.47502 | 3.47304 | 3.80964 | 3.81259 |
| tau_env_4g_ns | 3.22392 | 3.22442 | 1.85586 | 1.85541 | 2.29955 | 2.29681 |
| settle_2g_ns | 3.54994 | 3.55094 | 5.79877 | 5.79751 | 4.69225 | 4.6939 |
| settle_4g_ns | 3.77657 | 3.77666 | 6.59507 | 6.58645 | 5.03769 | 5.03502 |
| kick_2g_ps | 9.49061 | 9.48933 | 4.99388 | 4.99408 | 6.58779 | 6.58691 |
| kick_4g_ps | 4.34804 | 4.34801 | 2.00535 | 2.0064 | 2.87511 | 2.87567 |
| g_2g | 0.340558 | 0.340558 | 0.170073 | 0.170073 | 0.227766 | 0.227766 |
| g_4g | 0.163997 | 0.163997 | 0.0659606 | 0.0659606 | 0.098737 | 0.098737 |
| k_2g_ps_per_v | -1433.92 | -1433.92 | -920.58 | -920.58 | -1424.45 | -1424.45 |
| k_4g_ps_per_v | -739.376 | -739.376 | -331.386 | -331.386 | -559.304 | -559.304 |
| cf_ff (params.json) | 114.24 | 114.24 | 131.55 | 131.55 | 130.95 | 130.95 |
| tau_held (every model run) | 0 | 0 | 0 | 0 | 0 | 0 |
| cpu_s | 819.1 | 739.8 | 827.3 | 631.4 (0.76) | 1153.9 | 911.3 (0.79) |

The pair at tt (old_tt3 of b3bf83a and new_tt3 of 5b46b60, started together, the machine
at a load of about 8): every figure as in new_tt above (the tenth level, 0.35 vdd, moves
no tt figure: the lock points lie in the 0.5 to 0.6 vdd piece of the PCHIP, whose slopes do
not depend on it), and

| part (tt pair) | old_tt3 | new_tt3 |
|---|---|---|
| cpu_s (the bench) | 1116.9 | 890.8 (0.80) |
| line at 25 C (8 bands) | 274.9 (29546 points) | 263.9 (26882) |
| line at 0 and 100 C (bands 0 to 2) | 72.9 + 84.9 (8078 + 7918) | 52.7 + 70.4 (7449 + 7293) |
| blocks (14 and 10 levels) | 112.2 | 99.8 |
| the other decks | 109.2 | 103.0 |
| the ramp's model run | 331.9 | 253.8 |
| the other model runs | 8.2 | 7.3 |
| start-ups (the rest) | 122.7 | 39.9 |

Every row's figure (ramp_err_ps, ramp_band_steps, lock_4to2_ns, lock_2to4_ns) and g, K and
cf_ff are unchanged to the printed digit at the three corners; the bandwidths and their side
figures move by at most 0.07 % (bw_4g_mhz at ss_hot, 66.82 to 66.78 MHz), which the bias's
levels move (the poles read between levels by PCHIP, above); bandwidth_2g and bandwidth_4g
keep their verdicts (run folders /work/runs/mcpu/NAME; `python3 /work/runs/mcpu/table.py`
prints this table).

The change as committed (5b46b60, ten bias levels) at ss_hot and ss_cold (runs
new10_sshot and new10_sscold, started together with each other, not beside an old run):
every figure above equal to the nine-level runs' to the printed digit (the lock points,
0.58 to 0.66 vdd there, lie in PCHIP pieces that the 0.35 vdd level does not reach);
cpu_s 743.7 and 793.0.

Where the CPU went (each deck's and each model run's own rusage, from params.json's cpu
field and the runs' JSON):

| part | ss_hot old | ss_hot new | ss_cold old | ss_cold new |
|---|---|---|---|---|
| line at the corner's temperature (8 bands) | 221.1 (35349 points) | 210.1 (32215) | 337.3 (36012) | 309.5 (32819) |
| line at the ramp's other temperature | 37.0 (5401) | 41.1 (4992) | 89.3 (8752) | 82.4 (8041) |
| blocks (the bias's poles) | 90.2 | 66.5 | 125.4 | 80.2 |
| the other decks | 86.2 | 86.5 | 112.7 | 111.9 |
| the ramp's model run | 260.4 | 183.5 | 347.4 | 277.2 |
| the other model runs (18) | 9.3 | 6.9 | 6.7 | 7.8 |
| start-ups (the rest of cpu_s: 19 model runs' Python, cocotb and Icarus, the bench's Python) | 123.1 | 36.8 | 135.2 | 42.3 |

The line decks' time points, which the load does not move, fall to 0.91 (the 0.1 vdd point
was one of the dearest: the delay there is near its largest); the bias's simulated time to
0.67 with nine levels (73.8 ns against 110.8 ns) and 0.78 with ten (86.0 ns), its CPU less
(0.74 and 0.64 at ss_hot and ss_cold with nine, 0.89 at tt with ten): each level's
operating point is a fixed cost. The start-ups fall by about 90 s a bench: scipy's import
(about 1 s of CPU a run unloaded, more under load) in each of 19 model runs is gone.

Bench agreement's measurement (model/measure.py --scope agreement at tt, the corner's
header and cells netlist of run base_tt, started together, one ngspice at a time each;
/work/runs/mcpu/agr/old_tt and new_tt, measure_pair.py; the new side of b09b7c5, nine bias
levels: ten add one 12.2 ns run to its blocks deck, about 10 to 15 s): 511.6 CPU s old
(line at 25 C 275.4, blocks 121.8) against 247.7 new (line 51.2, blocks 87.9): 0.48. Its bands 0 and 1 are
bench model's table at 25 C to the last digit (new_tt's), and b3bf83a's at every common
point but 0 vdd, whose pulse width follows the previous point's delay (now 0.2 vdd's): up
to 0.020 ps of a 55 to 76 ps cell (cell_ps) and 0.060 ps (cell_fall_ps). The agreement's
model side (the 60 ps phase step at 4.0 GHz after the model's start-up, bench model's
options; /work/runs/mcpu/agr/model_side.py) visits codes 4 (tt, ss_cold) and 3 and 4
(ss_hot), all inside bands 0 and 1, with tau_held 0; on the new agreement file at tt it runs
(code 4, settling 3.7784 ns, peak 6.5888 ps, -3 dB 161.827 MHz) as on b3bf83a's agreement
file with b3bf83a's model (code 4, 3.7783 ns, 6.5888 ps, 161.831 MHz; runs
/work/runs/mcpu/agr/new_tt_side and old_tt_side): the model side of settle_err_pct moves by
0.002 %.

## Where it stands

Taken. Side by side, bench model takes 0.76 (ss_hot), 0.79 (ss_cold) and 0.80 (tt) of
b3bf83a's CPU, short of issue 12's 0.6; bench agreement's measurement takes 0.48 of its old
CPU (247.7 against 511.6 s at tt). The whole agreement bench was not run here (its
transistor deck and its comparison are another change's): with its 1100 to 1500 CPU s a
corner before, the saving of about 260 s makes it about 0.8 of that, an estimate. Every
row's figure is unchanged at tt, ss_hot and ss_cold; the bandwidths move by at most 0.07 %; tau_held stays 0 in every run.

What is left of bench model's CPU, and the levers not yet taken:

- The line at the corner's temperature (every band, 16 points: 210 to 310 CPU s). The
  bands cannot be cut: the park scan probes bands 3, 5 and 7 at 2.0 GHz and the 2.0 GHz
  lock lies in bands 2 to 5. The time step cap (est / 80, 2 to 4 ps) sets the points: a
  point costs its delay over the cap.
- The ramp's model run (180 to 280 CPU s: 4 million input edges). After lever 1 the Python
  per edge is the analog part's event order (a heap of three events an edge) and the
  controller's cocotb loop once a logic cycle (model/tb_loop.py).
- The blocks deck (66 to 100 s): its ten operating points each take dynamic gmin
  stepping, most of the deck's cost: at a 20 ps step cap in place of 5 ps (time points a
  quarter) the deck took 39.7 against 49.1 CPU s and moved the poles by at most 0.2 ps of
  500 to 1240 (/work/runs/mcpu/exp/bias_20p, nine levels, tt): not taken here. A warm start
  of each level's operating point from the last (no `reset`) is the next lever to measure.
- The model runs' start-ups: about 2 CPU s a run after scipy's import left them (cocotb,
  Icarus, Python), 19 runs a bench; one Icarus process for the 16 frequency-step runs would
  save most of it (model/bench.py and model/loop.py: not this change's files).
- tests/cases/analog_tt.json (the logic bench's parameters, scope full) is not regenerated:
  it holds 17 line points and 14 bias levels measured at tt, all still valid measurements
  read through the same interpolant; model/measure.py --scope full would now give 16 and
  10.
