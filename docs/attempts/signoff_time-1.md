# signoff_time, attempt 1: lock faster

The project's own row signoff_time: issue 5 asks the whole `signoff run` in at most 45
minutes on 8 cores on a fresh clone (never more than 80).

**What was tried.** The loop bench's cost is its simulated time: every run starts from
reset, and the specification's rows ask for the start-up, the lock and 50 cycles after lock
(static phase error and skew: "the mean, over at least 50 cycles after lock"). The lock
time was cut in the controller and the loop (issue 5, part 1): the loop released with
rst_n, the pump parked at the window's fast end, the tap scan pipelined and stopped at the
first change of `late`, ACQ_SETTLE and SCAN_SETTLE set from the loop's measured settling
(rtl/README.md, "Timing").

**Figure.** Lock 50.5 to 66.5 ns at 4.0 GHz and 141 to 205 ns at 2.0 GHz (first cut)
became 18.5 to 23.5 ns and 75 to 85 ns; the whole sign-off run took 5555 s and 7607 s
before (fresh clones of b7a4952 and f1647e6) and 3676 s after (fresh clone of 0d201c6, the
line and loop benches only); with the benches of issue 5's parts 2 to 7 (model, agreement,
power-up, logic) 5787 s (fresh clone of 0206571).

**Where it stands.** Over the 45 minutes asked and the 80 allowed: the loop bench alone is
25 runs (five corners, four trees at 4.0 GHz and one run at 2.0 GHz) of 625 to 2680 CPU
seconds, about 31000 CPU seconds, 65 minutes on 8 cores with no other bench.
