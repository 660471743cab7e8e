# From a park at vdd the slow corners came down to the window slowly

**What failed.** Loop bench at ss_hot, 4.0 GHz, tree 400 ps (design run, start band code 3,
pump parked at vdd): vctrl took 9 ns to come down from vdd to the window's fast end, vc_hi was
still high when the tap search was due, and the controller (which then stepped the band down
on vc_hi) stepped twice, re-parking each time: locked came 45.5 ns after the release.

**Cause.** Near vdd the line's delay hardly follows vctrl (band 0 at ss_hot: 198.8 ps at vdd,
216.3 ps at 0.70*vdd, line bench figures), so the loop gain there is a few hundredths, and at
ss_hot the start band's delay is within 10 % of the period: the error that drives the pump
is small as well.

**Fix.** The pump's rst parks vctrl just above the window's fast end, with a switched divider
in place of the pull-up (cells/cp.sp), and vc_hi is not acted on before lock: a loop that locks
a little above the window is locked, and drift tracking steps the band down after lock
(rtl/dotap_ctrl.sv). With both, ss_hot at 4.0 GHz locks 20.5 to 22.5 ns after the release
(fresh-clone signoff run at 0d201c6, the four trees).
