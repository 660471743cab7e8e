# signoff_time, attempt 3: xtrtol = 7 at 4.0 GHz, with its A/B run

**What was tried.** The 20 runs at 4.0 GHz are two thirds of the loop bench's CPU time. A
copy of benches/loop.sp set xtrtol = 7 from its control section at 4.0 GHz only (a
`.csparam` of fin_ghz; the 2.0 GHz runs keep trtol 1, whose xtrtol = 7 run stopped at
ff_cold at 20.79 ns), and ran at every corner at 4.0 GHz, tree 200 ps, on a clone of
3946c87 with only that change (`signoff sim signoff/dotap.toml loop --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold --at fin_ghz=4.0 --at tree_ps=200`), against the same
points of the fresh-clone run of 0206571.

**Figure.** Every run locked (tlock_ns within 3 ps of the A side), but spe_ps moved by up to
0.93 ps (ss_cold), delay_periods by up to 0.0037 periods (0.93 ps), skew_ps by 3.0 to
11.7 ps (ss_cold: another tap chosen): beyond the 0.2 ps that a solver change may move a
figure. CPU 674 to 950 s against 681 to 1296 s (at most 27 % less, at ff_cold; 1 % at
ss_hot). Details: docs/failures/loop_solver_start.md ("xtrtol = 7 at 4.0 GHz only, A/B").

**Where it stands.** Not taken. The sign-off run stays over 80 minutes (5787 s at 0206571;
6544 s at f2f154b, whose loop runs took 34248 CPU s in all, the machine about 15 % slower
for the same runs, and whose model bench measures more);
what is left is the loop bench's number of runs and their length, which the specification's
rows set (five corners, four trees at 4.0 GHz, start-up from reset, 50 cycles after lock).
