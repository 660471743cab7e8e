# The loop bench released reset before the line passed edges

**What failed.** With the new start-up (the loop released with rst_n), the loop bench at 1 ns
release first drove vctrl the wrong way: at ff_cold, 4.0 GHz, from the park at 0.72*vdd up to
0.83*vdd in the first nanosecond, and at ss_hot to 0.92*vdd over 2 ns, before it turned and
came down. At ff_cold the undershoot that followed crossed vc_lo for 1.8 ns.

**Cause.** The bench starts with `uic` (every node at 0 V except vctrl, vbn and vbp). From
that state every cell's first inverter output is low, so all the taps rise together about
1.1 ns in and then fall one cell at a time through the starved pull-downs: p8 first toggled
as the input does 1.5 ns (ff_cold) to 3.3 ns (ss_cold) after the start. The main detector,
armed at the release, met a p8 that had not yet made its edge and paired the line's edge
with the wrong input edge until the line flushed. The first cut parked vctrl at vdd, where
the line is fastest and flushes sooner, and released at 1 ns.

**Fix.** The bench holds reset until 4 ns (benches/loop.sp, trel), after the line toggles
regularly at every corner; tlock_ns counts from the release. Also tried: starting from the
operating point with the supply on (no `uic`): it gives a clean start where it converges
(ss_hot), but with the pump's 64-fin mirrors the operating point failed at tt, ss_cold and
ff_cold (gmin and source stepping, also with itl1 = 1000); .ic on the cells' inner nodes
alone did not shorten the flush. The power-up from 0 V of the IP itself is a bench of its
own (not built yet: signoff/pending).

**Later fix (the sign-off time's attempt 5).** The wait was a cost (about 9 % of a 4.0 GHz
run). The bench's `.ic` now also sets the supplies (v(vdd) and v(vddt), which started at
0 V) and the line's start state as clk_in's low level gives it (each dly_cell's mid and
pull-up sources high, every tap low, the dummies' outputs high), so the line passes the
first input edge and needs no flush, and the release waits one logic cycle (8 input
periods: 2 ns at 4.0 GHz, 4 ns at 2.0 GHz). At tt, 4.0 GHz, tree 200 ps, every one of the
7 input edges before the release reached p8 (with the old start, 9 edges in 15 periods),
and vctrl rose by 7.82 mV at most in the 3 ns after the release, as with the old start
(7.78 mV); the lock time from the release and the figures moved by at most 0.006 ps
(runs /work/runs/loop/A4 and ABk4; docs/attempts: "signoff_time, attempt 5"; the other
corners in attempt 6's record).
