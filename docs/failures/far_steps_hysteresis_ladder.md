# Far-drift losses in slow drifts that tracking followed (FAR_STEPS = 4 on the ladder of 0..248)

**What failed.** The logic bench's drift_lo_up_4g and drift_lo_up_2g (slow temperature ramps
with the lock point at the window's slow end) ended in far-drift losses on the ladder of
0..248 (run /work/runs/s7/C2/logic2: 235 cases, 5 failures, these two among them): the
controller re-acquired during a drift that tracking was following.

**Cause.** The far-drift rule counts drift steps whose flag never cleared. A flag clears only
once vctrl has passed the comparator's other threshold, and a step of one code moves the
lock point by 0.0016 to 0.0066 vdd at the slow end (the tables of tt and ff_cold), against a
hysteresis of 0.0153 to 0.0167 vdd (their vwin entries): up to 10 steps pass with the flag
set in a drift that tracking follows. FAR_STEPS = 4 was set for steps four times larger
(rtl/README.md, "Loss and re-acquisition", the arithmetic by corner; run
/work/runs/s7/C1b/far_arith).

**Fix.** FAR_STEPS = 16 (a 5-bit count, range 2..31): above the 11 that the measured tables
need, and the line delay of the old rule's 4 steps. Logic bench on it: both drift cases met
(peak |D - T| 2.64 and 2.95 ps, 6 and 11 band steps, no cycle unlocked; run
/work/runs/s7/C1b/logic). It costs time after a 4.0 to 2.0 GHz step: 15 steps at 32 ns
before the far loss, with locked high and the old tap; the bench's step_4_to_2_ph0.71 fails
on its skew at a lock taken 17.6 ns after the step (run /work/runs/s7/C1b/logic), and the
loop is locked on the right tap 590 ns after the step (run /work/runs/s7/C1b/scratch_step).
That case stays failing; a count alone cannot tell a drift inside the hysteresis from the
walk of a period step.
