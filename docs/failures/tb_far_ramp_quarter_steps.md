# The far-drift cases' fast ramps lost the lock window before the far loss

**What failed.** With the band code of 0..248 (a drift step a quarter of the 0..56 ladder's)
the testbench's fast-ramp cases (drift: fast ramp; far drift: fast ramp up; far drift: a
restart clears the far count) ended in a window loss after 2 drift steps in place of the
far-drift loss on the FAR_STEPS-th (4th) step (run /work/runs/s7/C1/tb1.log, 57 failures
in all with the other cases not yet moved to the new codes).

**Cause.** The ramps ended at fixed corners (c = 0.62 at T = 250 ps, 0.80 at T = 333 ps)
chosen for steps of a band's eighth: three such steps kept D = T within the pump's reach
until the fourth. A quarter step gives a quarter of the delay, so the line left the pump's
reach (vctrl at the model's floor, V_BELOW) and the lock window before the fourth step came.
The controller's far rule did what it states; the cases no longer reached it.

**Fix.** The ramps now end at c_far (rtl/tb/tb_dotap_ctrl.sv): the corner at which the slow
end of code L + FAR_STEPS - 1 lies at 0.98 T, so vc_lo stays set through FAR_STEPS - 1 steps
while D = T stays within the pump's reach at L (far_ok checks it, and a case fails when it
does not hold). 204 cases, 0 failures (run /work/runs/s7/C1/tb3.log); the far losses come on
the 4th step as before.
