# The tap search decided a tap while the loop still settled, and chose the farther tap

**What failed.** At ss_hot, 2.0 GHz, tree 200 ps, the residual skew was 39.13 ps (return
edge late, sel 1, code 20) against the row near_skew_2g's 33.5 ps (T/16 + 2.25), run
/work/runs/A/trk_ss_hot_2g (717 CPU s). On the settled loop tap 0 gives -22.7 ps, the
nearer tap (run /work/runs/E/w1_ss_hot_2g, below).

**Cause.** The tap search started on the release after the park scan's band pick
(BAND_LONG, code 20, 31 ns after the release of rst_n), with the loop far from lock: the
line's delay was 403 ps against the 500 ps period (vctrl 0.478 V at the park, lead_w set),
and a tap's return edge moves with the line's delay (tap 0 at -38.4 ps there). The search
read late(0) = 0 twice (x = -38.5 and -37.2 ps, below theta_lo = -32.5 ps at ss_hot: run
/work/runs/A/sk3_ss_hot) and walked up to tap 1. As vctrl settled to 0.354 V (lead_w until
37 ns, lag_w 41 to 43 ns: the loop rings after the park's release), tap 0 moved to -22.7 ps
and tap 1 to +39.2 ps, inside the tracking window [-T/16, +3T/32), so tap tracking does not
step it back. The decision's two agreeing samples (issue 13, part 4) do not help: both
samples are of the same unsettled loop.

**Fix.** The tap search starts only on a settled loop (rtl/dotap_ctrl.sv; rtl/README.md,
"Tap search"): after its settle count, on the first edge whose last SRCH_IN = 2 lock-detector
samples were inside the lock window (neither lag_w nor lead_w), SRCH_CAP = 12 edges after
the settle count at the latest. At ss_hot, 2.0 GHz, tree 200 ps the search then starts at
about 51 ns, reads late(0) = 1, finds late(7) = 0 and chooses tap 0: skew 22.81 ps
(signed -22.81), tlock 67.03 ns (55.03 before), 515.6 CPU s (run /work/runs/E/w1_ss_hot_2g).
The cost is lock time at every corner where the loop rings after the park (the record
"near_skew_2g, attempt 2", docs/attempts, has every run); the testbench's reference of the
search's entry (srch_from) and the deliberate test bugs m73 to m75 hold the rule.
