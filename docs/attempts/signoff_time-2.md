# signoff_time, attempt 2: faster solver settings for the loop bench

**What was tried.** Each on a copy of benches/loop.sp with only its `.options` line (and a
short stop time) changed, by `signoff sim` at the corner named: xtrtol = 7, 3 and 2,
chgtol at 1e-14 and 3e-15 C, reltol = 2e-3, trap, a larger step cap (10 and 20 ps), KLU,
gshunt and gmin, and a forced short step over the first 2 ns only. The record of each, with
its figure, is in docs/failures/loop_solver_start.md ("Faster settings, tried and not taken",
"xtrtol = 7 again, with the fast start-up").

**Figure.** xtrtol = 7 took 56 % of the CPU time over the first 12 ns at tt, 4.0 GHz, but
stopped the deck ("timestep too small") at ff_cold at 2.0 GHz (0.53 ns) and 4.0 GHz
(8.68 ns and 11.8 ns in two designs); xtrtol = 3 75 % (stopped at ff_cold, 2.0 GHz);
reltol = 2e-3 83 %; trap 76 % (stopped at tt and ff_cold); chgtol = 3e-15 C and xtrtol = 2
ran the ff_cold starts with 13 to 16 % fewer points; a larger step cap gave no fewer steps;
KLU took 2.2 times as long.

**Where it stands.** No setting was both robust at every corner and much cheaper; none was
taken, and none went to the A/B run that a solver change needs.
