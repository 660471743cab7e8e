# near_skew_4g, attempt 1: the skew decision whose threshold follows -T/16, in the IP

**Row.** near_skew_4g (signoff/dotap.toml, issue 13 part 3): the residual skew at 4.0 GHz,
trees 100 to 400 ps, at most T/16 plus the skew decision's stated error, 15.625 + 2.25 =
17.875 ps, at every corner.

**What was tried.** cells/dotap.sp's Xskd takes dotap_skewhc (late = 1 for a return edge later
than theta_lo, theta_lo = clk_in sampled at fb_in delayed by a half cell on the line's own
bias and cell 1's and cell 5's bands) in place of dotap_skewdec (a fixed threshold of about
-16 ps). Its threshold lies within -2.25 to +1.12 ps of -T/16 at 2.0, 3.0 and 4.0 GHz at
every corner (benches/blocks/skewdet.sp, runs /work/runs/A/sk3_C). The tap search (the first
tap at which late turns 0 -> 1, now on two agreeing samples) and tap tracking in lock
(late and over, dotap_skewov at +3T/32) as committed with it.

**Figure.** ff_hot, 4.0 GHz, tree 400 ps: skew 21.41 ps (return edge late), 882.1 CPU s
(run /work/runs/A/trk3_ff_hot_4g400; 21.69 ps with the old controller, run
/work/runs/A/near_ff_hot_4g400; the README's 21.52 ps with dotap_skewdec). tt, 4.0 GHz,
tree 200 ps: 1.92 ps (run /work/runs/A/trk3_tt_4g). The other points: the fresh-clone run.

**Why it stays over.** At ff_hot, code 4 (cells 0 to 3 in band 1, 4 to 7 in band 0), the tap
step beside the chosen tap is 37.8 ps, 1.21 T/8 (cell 3, 34.5 ps, plus about 3.3 ps of the
mux path): the first tap past theta_lo = -14.5 ps can leave the return edge up to
-14.5 + 37.8 = 23.3 ps late. The decision is within its stated error; the taps' departure
from T/8 is not in it. Equal taps at the lock code are issue 14's.
