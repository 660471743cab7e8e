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
2. **The bias's poles at nine levels**, 0.1 to 0.9 vdd by 0.1 (before: 14, with 0.35 to 0.75
   by 0.05). The three below 0.4 vdd keep their 12.2 ns runs.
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
- Lever 2: PCHIP through the nine levels reads the five levels left out (0.35 to 0.75 by
  0.1) of run base_tt's 14-level table within 0.39 % (tau_p) and 0.30 % (tau_n). The
  figures that it moves are the bandwidths' side figures, by at most 0.07 % (below).
- Lever 3: on tests/cases/analog_tt.json (17 points, 0, 25, 50 and 100 C, every band and
  every line table), PCHIP without the 0.1 vdd point reads it within 0.45 to 1.23 % of the
  delay over 0 to 0.2 vdd (the largest in cell_fall_ps at 100 C and cell_ps at 0 to 50 C),
  and the line's gain K over 0.3 to 0.85 vdd not at all (0.00 %: PCHIP's slopes are local).
  The rows' figures at tt, ss_hot and ss_cold that it could move (the 4 -> 2 GHz step,
  which passes below 0.2 vdd in band 0) are unchanged (below).
- Lever 4: each band's points depend on that band alone (attempt 8), so the bands 0 and 1
  that bench agreement measures are the same table as bench model's there.

## Figures

TABLES_HERE

## Where it stands

STANDS_HERE
