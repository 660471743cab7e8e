# signoff_time, attempt 5: a shorter wait before the release, from a set start state

**What was tried.** The loop bench held rst_n low for trel = 4 ns, about 9 % of a
4.0 GHz run (issue 12), because its `uic` start left every node at 0 V but vctrl, vbn and
vbp: the line's cells started with their first inverter's output low, all taps rose
together and the line flushed one cell at a time, and a detector released before p8 made
its edges drove vctrl the wrong way (the failure note "The loop bench released reset before
the line passed edges"). Now benches/loop.sp's `.ic` also sets the supplies (v(vdd) and the
tree's v(vddt), which it left at 0 V) and the line's start state as clk_in's low level gives
it: in each of the ten dly_cells (the input stage, the eight cells, the dummy) mid and the
pull-up sources sp1 and sp2 at vdd, every tap low, and the outputs of the detector dummies
(p1b, dd2, dd3, p4b, dd5 to dd7) and the mux dummy at vdd. The release then waits one logic
cycle, trel = 8 input periods: 2 ns at 4.0 GHz, and 4 ns, as before, at 2.0 GHz (the same
phase of rst_n to clk_lg as the old 4 ns, which was 16 periods at 4.0 GHz and 8 at
2.0 GHz).

**Checks that the early-release failure is gone** (from each run's loop.dat, script
/work/runs/loop/summ.py): the number of p8 rising edges before the release equals the
number of input edges before it (every input edge passed the line: 7 of 7 at 4.0 GHz,
where today's start gave 9 edges in 15 periods, the first 0.91 ns in, all taps together),
and vctrl's largest rise in the 3 ns after the release (the failure drove it up by 11 % of
vdd): 7.82 mV in both runs below, as in today's deck (7.78 mV).

**Figure** (the loop bench at tt, 4.0 GHz, tree_ps = 200, this machine; both runs with the
tree lever of attempt 4 in, so that the row shows this lever alone; `signoff sim
signoff/dotap.toml loop --corner tt --at fin_ghz=4.0 --at tree_ps=200 -j 1`):

| run (folder /work/runs/loop/...)           | cpu_s | tlock_ns | delay_periods | spe (signed), ps | skew (signed), ps | band, sel |
|--------------------------------------------|-------|----------|---------------|------------------|-------------------|-----------|
| A4: tree12, trel = 4 ns, today's .ic       | 766.5 | 22.5237  | 1.00695       | +1.7376          | +1.4399           | 4, 6      |
| ABk4: tree12, trel = 2 ns, the start state | 665.6 | 22.5238  | 1.00697       | +1.7437          | +1.4429           | 4, 6      |

(ABk4 also saves clk_out and the flags in loop.dat, issue 12's part 4, and its post
prints the new figures: a few columns more in the file, no more simulation.)
Saving: 13.2 % of A4's CPU (101 s; 11 % of today's deck at this point; the earlier
measurement on another machine: 5 %). Figures moved by at most 0.006 ps; the lock time
(counted from the release) by 0.1 ps; the same band and tap. The 2.0 GHz runs keep the
4 ns wait, so this lever saves nothing there beyond the set start state.

**Where it stands.** Taken (benches/loop.sp). The other corners: attempt 6's record lists
the final deck's runs and their start checks.
