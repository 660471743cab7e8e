# The whole loop stopped the solver ("timestep too small")

**What failed.** The loop bench on transistors (design runs of `scripts/behav_loop.py`,
typical corner) stopped with "Timestep too small" at varying times: in the first
nanosecond (the supply ramp and the bias coming up) and, with trap, once at 23 ns. The
trouble node, where ngspice named one, was the starving node sn1 of the line's input stage
with the input low, or an inner node of the output buffer; with d_cosim in the deck it
named none ("cause unrecorded"). The same happened with the behavioural stand-ins of
benches/behav/, whose kit-flop stand-ins (XSPICE flops behind bridges) stopped it within
a few nanoseconds; the loop could not be closed on all stand-ins at once.

**Cause.** From all nodes at 0 V (uic) the bias took about 2 ns to charge its 10 fF gate
capacitors: vbn was still 0.03 V at 0.9 ns, so the starved cells' inner nodes sat between
two devices that were both off. Trap's ringing at fast edges made it worse.

**Fix.** The bench starts vctrl, vbn and vbp at their parked values (`.ic`), and runs gear
with abstol = 0.1 nA, vntol = 10 uV, itl4 = 100 and chgtol = 1e-15 C. Each alone was not enough in the runs
made (gear alone stopped at 89 ps at 2.0 GHz; a slower supply ramp, a later clock, rshunt
or minbreak did not help). The charge tolerance sets how closely the step follows the
charge on small nets; every net here holds a fraction of a femtofarad, against the
default's 1e-14 C. With chgtol = 1e-16 C eight whole runs (all corners at 2.0 GHz, tt at
4.0 GHz) ran 30 minutes without a stop, at 1070 time steps a nanosecond at 4.0 GHz; with
the default (317 steps a nanosecond) two of five 2.0 GHz runs stopped, at 0.53 ns
(ff_hot, node sn1 of the input stage) and at 23.7 ns (ff_cold), and 10 ps steps at
2.0 GHz stopped every corner in the first nanosecond; 1e-15 C (510 steps a nanosecond)
ran the ff_hot case through. The step is at most 5 ps at every frequency. The bias's own start-up from 0 V is not verified.

**And a flop that resolved on a clock edge.** With those settings the run at ff_cold,
2.0 GHz still stopped at 25.26 ns, every time (two runs), and an ideal Schmitt trigger on
the controller's inputs (benches/ctrl_cosim.inc) did not change it: at that moment clk_in
fell while the delayed return edge clocked the skew decision's kit flop, which sampled
clk_in on its edge. The skew decision and the `lag` flop now use the TSPC flop of
cells/div8.sp, which has no regenerative loop to resolve (cells/dotap.sp). The Schmitt
trigger stays as a guard for comparator outputs that creep through the threshold; that it
prevents any stop is not measured.

**Faster settings, tried and not taken.** The whole signoff run was over its time (about
25 loop runs of 20 to 60 CPU minutes each), so the loop's solver settings were tried again,
each on benches/loop.sp with only its `.options` line (and a stop time of 12 to 24 ns)
changed, by `signoff sim` of such a copy at the corner named; the copies are not committed.
The kept settings (gear, chgtol = 1e-15 C, trtol 1, steps of at most 5 ps) at tt, 4.0 GHz,
12 ns: 6140 accepted and 2266 rejected time points, 30398 Newton iterations, 219 s, of
which 187 s device evaluation (`rusage everything`). The steps are set by the edges: after
the start, 96 % of them are under 4 ps, and the 5 ps cap binds only 1 %.
- xtrtol = 7 (ngspice otherwise lowers trtol to 1 when XSPICE devices are present): 3533
  points, 113 s at tt, half the cost; but it stopped ("timestep too small") at ff_cold,
  2.0 GHz at 0.53 ns (node bd of the pfd, at the first clock edge) and at ff_cold,
  4.0 GHz at 8.68 ns (node sn1 of the line's input stage). With gshunt = 1e-12 or 1e-10 S,
  or gmin = 1e-10 S, it stopped at the same two points. xtrtol = 3 stopped at ff_cold,
  2.0 GHz at 13.2 ns ("cause unrecorded").
- chgtol at its default (1e-14 C): 3807 points, 120 s at tt; stopped at ff_cold at 0.53 ns
  (2.0 GHz) and 5.53 ns (4.0 GHz).
- chgtol = 3e-15 C and xtrtol = 2 each ran both ff_cold starts through (14 ns at 4.0 GHz,
  24 ns at 2.0 GHz) with 16 % and 13 % fewer points than the kept settings at ff_cold,
  4.0 GHz (8119 and 8640 against 9961); two short runs are too few to trust them over the
  whole set of runs, so they were not taken.
- A larger step cap (10 or 20 ps) gave no fewer steps at 2.0 or 4.0 GHz, and 20 ps stopped
  at 19.1 ns at 2.0 GHz; a voltage source with corners every 2 ps over the first 2 ns (to
  force short steps at the start only) added about 1000 steps and saved none later; KLU in
  place of Sparse 1.3 took 2.2 times as long.
The run time was cut instead in the controller: its tap scan is now pipelined (rtl/README.md),
14 logic cycles shorter.

**xtrtol = 7 again, with the fast start-up.** With the controller of the fast start-up (the
loop released with rst_n, the pump parked at the window's fast end, reset released at 4 ns)
xtrtol = 7 took 56 % of the CPU time of the kept settings over the first 12 ns at tt,
4.0 GHz (160 against 283 s; 3914 against 8003 accepted points), xtrtol = 3 75 %, reltol =
2e-3 83 %, trap 76 % (each on a copy of benches/loop.sp with only its `.options` line and the
stop time changed, run by `signoff sim` at the corner named; the copies are not committed).
But xtrtol = 7 stopped the whole deck at ff_cold, 2.0 GHz, at 0.53 ns ("trouble with node
xip.xline.xin.mid", the line's input stage while the line flushes from its `uic` start), and,
in an intermediate design of the same change (start band 3), at ff_cold, 4.0 GHz, at 11.8 ns; and trap with xtrtol = 7 stopped at tt, 4.0 GHz at 3.0 ns
and at ff_cold, 2.0 GHz at 0.53 ns. The kept settings stand, and no A/B run of a new setting
was made.


**xtrtol = 7 at 4.0 GHz only, A/B (issue 5, after the fresh-clone run of 0206571).** A
copy of benches/loop.sp with xtrtol = 7 (set from the control section at 4.0 GHz only, by a
`.csparam` of fin_ghz; the 2.0 GHz runs keep trtol 1) ran the whole bench at every corner
at 4.0 GHz, tree 200 ps (`signoff sim signoff/dotap.toml loop --at fin_ghz=4.0 --at
tree_ps=200`, on a clone of 3946c87 with only that change; the B side), against the same
points of the fresh-clone run of 0206571 (the A side, the same design). The stop of the
earlier tries did not come at 4.0 GHz (every run locked, tlock_ns within 3 ps of A), but the
figures moved beyond the 0.2 ps that a solver change may move them: spe_ps by 0.33 (tt),
0.28 (ss_hot), 0.93 (ss_cold), 0.04 (ff_hot), 0.07 ps (ff_cold); delay_periods by up to
0.0037 periods (0.93 ps); skew_ps by 4.4 (tt), 3.5 (ss_hot), 11.7 (ss_cold: tap 2 chosen in
place of 3), 3.4 (ff_hot), 3.0 ps (ff_cold). CPU: 832 against 984 s (tt), 674 / 681
(ss_hot), 736 / 836 (ss_cold), 896 / 1130 (ff_hot), 950 / 1296 s (ff_cold), with the
machine loaded about as much as in the A run. Not taken. With xtrtol = 7 at 2.0 GHz the
deck stopped again at ff_cold, at 20.79 ns ("timestep too small", cause unrecorded: the
park scan's first probe, when the park swings vctrl from about 0.03 V back to the fast end).
