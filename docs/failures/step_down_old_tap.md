# A 4.0 to 2.0 GHz step followed in the old band, with the old tap

**What failed.** The logic bench's cases step_4_to_2_ph0.00, 0.37 and 0.71 (tests/logic, the
controller in closed loop with the model's analog part at tt): after the step the loop
reached D = T in the 4.0 GHz band (code 4) with vctrl below the window's slow end (the line
table extrapolated there). The lock window (lag_w, lead_w) was met, so no loss was seen;
vc_lo stayed set and drift tracking walked 14 cells, one each DWELL + BLANK cycles (about
226 ns), and the tap chosen at 4.0 GHz stayed: the tree's return edge ended 248 ps early
to 146 ps late. step_down's own figure (|D - T| within 15 ps) was met; the deskew was not.

**Cause.** Drift tracking is made for slow drift (temperature, supply): one cell a step, the
tap kept. A frequency step that the loop can still follow by vctrl alone leaves the window
flag set through many steps, and nothing in the controller chose the band and the tap again.

**Fix.** The far-drift loss (rtl/dotap_ctrl.sv, FAR_STEPS = 4): the drift step that would be
the fourth in a row in one direction, with the flag that asks for it never clear since the
step before, is a loss, and the controller re-acquires (the restart sequence: the scan below
about 3.7 GHz, then the tap search). Only going up, or down from above L_START: a walk down
at or below L_START is the start-up's own tracking of a slow line (the lock above the fast
end at 4.0 GHz, ss_hot), which a restart would repeat for ever. After the fix the three cases
pass; the model bench's lock_4to2_ns is 215 ns at every corner. A slow ramp clears the flag
after each step and takes no loss (rtl/tb: 10 steps in a row, no loss).
