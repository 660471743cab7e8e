# The loop bench measured across a band step after lock (ss_hot, 4.0 GHz)

**What failed.** With the still-window check of benches/loop_post.py (a window of at least
50 cycles in which `locked`, the band code and sel hold still), the loop run at ss_hot,
4.0 GHz, tree 200 ps that stopped 55 cycles after `locked` rose had no such window: locked
at 22.53 ns, the band code stepped from 4 to 3 at 30.53 ns (run /work/runs/loop/N4_ss_hot_t55
of the change that brought the check). Until then the post had measured the delay, the
phase error and the skew over a window that straddled the step.

**Cause.** At ss_hot the loop locks in its start band a little above the control window's
fast end (rtl/README.md: L_START = 4, ss_hot's line at about 0.73 vdd), so drift tracking
steps the band down by one cell after lock, as designed; the bench's timer counted 55
cycles from the rise of `locked` only.

**Fix.** The bench's timer (benches/loop.sp, an ideal integrator outside the IP) is
discharged by any change of `locked`, the band code or sel, so the run stops 55 cycles
after the last of them and the post's window starts 4 cycles after the step (31.53 ns; run
/work/runs/loop/N4_ss_hot, 696.6 CPU s against 464.7). A run with no still window fails.
