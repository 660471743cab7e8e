# The agreement bench's floor counted the edge in flight at the step

**What failed.** With the nearer tap and tap tracking in the IP (dotap_skewhc as Xskd,
dotap_skewov as Xsko, both with their half-cell stage on the line's vbn and vbp), the bench
agreement stopped at tt: "the band (1.599 ps) is less than 2 times the response's floor
before the step (0.945 ps)" (run /work/runs/B/agree_tt, 1249.5 CPU s). The transistors'
per-edge record (agree_series.npz there) is flat before the step (2.00 to 2.06 ps) but for
the last edge before the first shifted one: 3.03 ps, 1.0 ps over the baseline.

**Cause.** That edge enters the line one period before the first shifted input edge, and its
last tap's edge comes with it: it is in the line while the input moves. dotap_skewov's
half-cell stage is driven by clk_in, dotap_skewhc's by fb_in, and each stage's starving
devices (12 fins on each rail) kick vbn and vbp as they switch; at lock the kick of clk_in's
edge falls while the line's last cells switch, so moving clk_in's edge by the step moves the
kick out from under that edge and its delay changes by about 1 ps. The model has no such
path (its floor is about 1e-4 ps). model/response.py took the baseline and the floor over the
n_base edges just before the first shifted edge, so that edge was counted as the loop
"without a step". The old decision, dotap_skewdec, was not on the line's bias.

**Fix.** model/response.py takes the baseline and the floor over the n_base edges before the
edge in flight, on both sides alike (one function), and the response from the first shifted
edge as before; the floor's rule (the band at least twice the floor) is unchanged. A unit test
(tests/unit/test_response.py, test_edge_in_flight) holds it. The coupling itself stays: a
feed-forward path from the input's phase into the line's delay of about 1 ps on one edge at
tt, which the model does not have (signoff/pending, skew_bias_coupling); giving the two
decisions' half cells a bias of their own (a copy of cells/bias.sp on vctrl, with the load
that keeps their own kicks as small as on the line's bias) would remove it, and is not built.
