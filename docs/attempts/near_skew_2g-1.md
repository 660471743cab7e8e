# near_skew_2g, attempt 1: the skew decision whose threshold follows -T/16, in the IP

**Row.** near_skew_2g (signoff/dotap.toml, issue 13 part 3): the residual skew at 2.0 GHz at
most T/16 plus the skew decision's stated error, 31.25 + 2.25 = 33.5 ps, at every corner.

**What was tried.** As in "near_skew_4g, attempt 1": dotap_skewhc as the IP's skew decision
(theta_lo within -2.25 to +1.12 ps of -T/16 at every corner and frequency, runs
/work/runs/A/sk3_C), with the tap search on two agreeing samples and tap tracking in lock.

**Figure.** ss_hot, 2.0 GHz, tree 200 ps: skew 39.13 ps (return edge late), tlock 55.03 ns,
717.0 CPU s (run /work/runs/A/trk_ss_hot_2g); 39.52 ps with the controller before (run
/work/runs/A/near_ss_hot_2g); the README's 39.70 ps with dotap_skewdec. The other corners:
the fresh-clone run.

**Why it stays over.** The tap search runs while vctrl still slews after the park scan's band
pick (0.478 to 0.337 V over the search): late turned at tap 0 with the return edge at
-32.2 ps, inside the decision's error of -T/16, and the line's settling afterwards moved the
chosen tap's edge to +39.5 ps. That lies inside the tracking window [-T/16, +3T/32) =
[-31.25, +46.9) ps at 2.0 GHz, so tap tracking does not step it. A tap search that waits for
vctrl to settle would cost 2.0 GHz lock time (acquisition_2g), and a narrower tracking
window would lose the hysteresis (track_hysteresis); neither is tried here.
